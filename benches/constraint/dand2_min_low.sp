clDAND2 precharge after a short CK low phase
* ----------------------------------------------------------------------------
* dand2_min_low.sp    clDAND2 node level after a CK low phase
* ----------------------------------------------------------------------------

* cladomo.ngspice supplies corner.spi and clDAND2.spice in the run folder.
* constraint_bench.py sets each of the .param lines below to its own figures.
.include corner.spi
.include clDAND2.spice

* low phase and data state
* low runs from the CK fall's 50% point to the next CK rise's 50% point.
* A and B are high through the first evaluate, which discharges X and the
* stack, and move to a_final and b_final at the CK fall's 50% point.
.param low        = 0.3n
.param clock_slew = 0.174n
.param data_slew  = 0.0186n
.param slew_span  = 0.6
.param a_final    = 1
.param b_final    = 1

* edges
* A low phase shorter than one ramp is a runt: the next rise leaves the
* falling ramp where the two lines cross, with the same slope. X is read
* where the next rise starts, because the rising edge couples X upwards.
.param clock_ramp = {clock_slew / slew_span}
.param data_ramp  = {data_slew / slew_span}
.param rise_one   = 0.5n
.param fall_start = {rise_one + clock_ramp + 1n}
.param fall_mid   = {fall_start + clock_ramp / 2}
.param rise_start = {fall_mid + low - clock_ramp / 2}
.param turn       = {(clock_ramp + fall_start + rise_start) / 2}
.param bottom_at  = {min(fall_start + clock_ramp, turn)}
.param bottom     = {vdd * max(0, (turn - rise_start) / clock_ramp)}
.param read_at    = {max(rise_start, bottom_at + 1f)}
.param top_at     = {read_at + clock_ramp * (1 - bottom / vdd)}

.csparam read_time = {read_at}
.csparam run_to    = {top_at + 0.1n}

* cell under test
XDUT A B CK Y VDD 0 clDAND2
CY   Y 0 1f

VVDD VDD 0 {vdd}
VCK  CK  0 PWL(0 0 {rise_one} 0 {rise_one + clock_ramp} {vdd} {fall_start} {vdd} {bottom_at} {bottom}
+              {read_at} {bottom} {top_at} {vdd})
VA   A   0 PWL(0 {vdd} {fall_mid} {vdd} {fall_mid + data_ramp} {vdd * a_final})
VB   B   0 PWL(0 {vdd} {fall_mid} {vdd} {fall_mid + data_ramp} {vdd * b_final})

.option method=gear reltol=1e-4

.control
set num_threads=1
set numdgt=7

tran 1p $&run_to 0 2p
meas tran node_read find v(xdut.x) at=$&read_time

let node_at_rise = node_read
print node_at_rise
quit
.endc

.end
