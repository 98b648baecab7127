clDAND2 energy of B toggling in precharge with A high, plain measures
* ----------------------------------------------------------------------------
* dand2_quiet_b.sp    second deck for a clDAND2 quiet toggle
* ----------------------------------------------------------------------------

* Run by tests/test_characterise.py through cladomo.ngspice.run, which supplies
* corner.spi and clDAND2.spice. B rises and falls with an 18.6 ps 20% to 80%
* slew (31 ps ramps) while CK is low and A is high, so Y holds. With pulse = 1
* an evaluate phase with B low comes first and leaves the stack node under B
* discharged; with pulse = 0 the run starts from the operating point.
* The node under B charges through subthreshold current for nanoseconds, so
* the figure grows with the window: the edges are 1.087 ns apart and the
* window ends 1.087 ns after the fall, the characteriser's settle time at 1 fF.
.include corner.spi
.include clDAND2.spice

.param pulse=1
.param ramp=31p
.param rise_at=3n
.param fall_at=4.087n
.param settle_to=5.174n
.csparam from={rise_at - 0.5n}
.csparam start={rise_at}
.csparam stop={settle_to}
.csparam supply={vdd}
.csparam window={settle_to - rise_at}

XDUT A B CK Y VDD 0 clDAND2
CY   Y 0 1f
VVDD VDD 0 {vdd}
VA   A   0 {vdd}
VB   B   0 PWL(0 0 {rise_at} 0 {rise_at + ramp} {vdd} {fall_at} {vdd} {fall_at + ramp} 0)
VCK  CK  0 PWL(0 0 0.5n 0 {0.5n + ramp} {vdd * pulse} 1.5n {vdd * pulse} {1.5n + ramp} 0)

.control
set num_threads=1
tran 1p 5.2n
meas tran current_before avg i(vvdd) from=$&from to=$&start
meas tran charge integ i(vvdd) from=$&start to=$&stop
let energy = -supply * (charge - current_before * window)
echo "energy_j = $&energy"
quit
.endc

.end
