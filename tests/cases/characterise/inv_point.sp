clINV_2 A to Y delay at one table point, plain measures
* ----------------------------------------------------------------------------
* inv_point.sp    second deck for the clINV_2 arc, apart from the characteriser
* ----------------------------------------------------------------------------

* Run by tests/test_characterise.py through cladomo.ngspice.run, which supplies
* corner.spi and clINV_2.spice. The input edges have a 96.6 ps 20% to 80%
* slew, so each ramp lasts 161 ps from 0% to 100%.
.include corner.spi
.include clINV_2.spice

.param ramp=161p
.csparam half={vdd/2}

XDUT A Y VDD 0 clINV_2
CY   Y 0 46.8f
VVDD VDD 0 {vdd}
VA   A   0 PWL(0 0 0.5n 0 {0.5n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)

.control
set num_threads=1
tran 1p 6n
meas tran fall_delay trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran rise_delay trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
echo "fall_s = $&fall_delay"
echo "rise_s = $&rise_delay"
quit
.endc

.end
