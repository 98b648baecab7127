clDAND2 late rise of a data pin before the CK fall
* ----------------------------------------------------------------------------
* dand2_late_rise.sp    clDAND2 data rise against CK fall
* ----------------------------------------------------------------------------

* cladomo.ngspice supplies corner.spi and clDAND2.spice in the run folder.
* constraint_bench.py sets each of the .param lines below to its own figures.
.include corner.spi
.include clDAND2.spice

* rising pin and its timing
.param lead       = 0.15n
.param data_slew  = 0.174n
.param clock_slew = 0.174n
.param slew_span  = 0.6
.param load       = 1f
.param a_rises    = 1
.param b_rises    = 0

* edges
* lead runs from the pin's 50% point to the CK fall's 50% point.
.param data_ramp   = {data_slew / slew_span}
.param clock_ramp  = {clock_slew / slew_span}
.param clock_rise  = 0.5n
.param clock_fall  = {clock_rise + clock_ramp + 1.5n}
.param data_start  = {clock_fall + clock_ramp / 2 - lead - data_ramp / 2}
.param stop        = {max(clock_fall + clock_ramp, data_start + data_ramp) + 1.5n}

.csparam supply      = {vdd}
.csparam sweep_step  = {vdd / 1200}
.csparam window_from = {data_start}
.csparam run_to      = {stop}

* cell under test
XDUT A B CK Y VDD 0 clDAND2
CY   Y 0 {load}

VVDD VDD 0 {vdd}
VCK  CK  0 PWL(0 0 {clock_rise} 0 {clock_rise + clock_ramp} {vdd} {clock_fall} {vdd} {clock_fall + clock_ramp} 0)
VA   A   0 PWL(0 {vdd * (1 - a_rises)} {data_start} {vdd * (1 - a_rises)} {data_start + data_ramp} {vdd})
VB   B   0 PWL(0 {vdd * (1 - b_rises)} {data_start} {vdd * (1 - b_rises)} {data_start + data_ramp} {vdd})

* output stage copy for the threshold sweep
XSTAGE 0 0 VDD YSTAGE VDD 0 clDAND2
VNODE  XSTAGE.X 0 DC 0

.option method=gear reltol=1e-4

.control
set num_threads=1
set numdgt=7

dc vnode 0 $&supply $&sweep_step
meas dc stage_cross when v(ystage)=v(xstage.x)
let threshold = stage_cross
print threshold

tran 1p $&run_to 0 2p
meas tran y_high  max v(y)      from=$&window_from to=$&run_to
meas tran node_lo min v(xdut.x) from=$&window_from to=$&run_to

let y_max    = y_high
let node_min = node_lo
print y_max
print node_min
quit
.endc

.end
