clDAND2 evaluate and precharge delay at one table point
* ----------------------------------------------------------------------------
* evaluate.sp    clDAND2 CK to Y delays, 10 fF load
* ----------------------------------------------------------------------------

* Not part of make check. cladomo.ngspice.run sets up its folder, with
* corner.spi and clDAND2.spice (the netlist from signoff extract):
* run("benches/dand2/evaluate.sp", {"clDAND2": "build/extracted/clDAND2.spice"},
*     "tt", folder, ["evaluate_ps", "precharge_ps"])
.include corner.spi
.include clDAND2.spice

* ramp is the 0% to 100% time of the CK edges
.param ramp=20p
.csparam half={vdd/2}

XDUT A B CK Y VDD 0 clDAND2
CY   Y 0 10f

VVDD VDD 0 {vdd}
VA   A   0 {vdd}
VB   B   0 {vdd}
VCK  CK  0 PWL(0 0 1n 0 {1n+ramp} {vdd} 2n {vdd} {2n+ramp} 0)

.control
set num_threads=1
tran 0.5p 3n
meas tran ck_rise when v(ck)=$&half rise=1
meas tran y_rise  when v(y)=$&half rise=1
meas tran ck_fall when v(ck)=$&half fall=1
meas tran y_fall  when v(y)=$&half fall=1
let evaluate_ps  = (y_rise - ck_rise) / 1p
let precharge_ps = (y_fall - ck_fall) / 1p
echo "evaluate_ps = $&evaluate_ps"
echo "precharge_ps = $&precharge_ps"
quit
.endc

.end
