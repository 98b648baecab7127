clDAND2 setup of a falling data pin to the CK rise
* ----------------------------------------------------------------------------
* dand2_setup.sp    clDAND2 data fall against CK rise
* ----------------------------------------------------------------------------

* cladomo.ngspice supplies corner.spi and clDAND2.spice in the run folder.
* setup_bench.py sets each of the .param lines below to its own figures.
.include corner.spi
.include clDAND2.spice

* falling pin and its timing
.param setup      = -0.13125n
.param data_slew  = 0.174n
.param clock_slew = 0.174n
.param slew_span  = 0.6
.param evaluate   = 50n
.param a_final    = 0
.param b_final    = 1

* The node's lowest point lies on the input's falling edge, so a pulse train
* puts a time point every grid_step from just before the first edge to 1.5 ns
* after the last, and the rest of the phase runs at step_limit. On an 18.6 ps
* CK edge (ss, A falling 131.25 ps after CK) a plain 5 ps step limit read the
* node 3.1 mV low, while this grid at 2 ps and a 1 ps step limit over the
* whole phase agreed within 0.1 mV.
.param grid_step  = 2p
.param step_limit = 100p

* edges
.param data_ramp   = {data_slew / slew_span}
.param clock_ramp  = {clock_slew / slew_span}
.param clock_start = {1n + data_ramp + clock_ramp + max(setup, 0)}
.param fall_start  = {clock_start + clock_ramp / 2 - setup - data_ramp / 2}
.param stop        = {clock_start + evaluate}
.param grid_from   = {min(fall_start, clock_start) - 0.2n}
.param grid_count  = {ceil((max(fall_start + data_ramp, clock_start + clock_ramp) + 1.5n - grid_from) / (4 * grid_step))}

* measure window and run length
* The run ends 0.625 ps after the window. Where the step grid lands a few
* ulps short of the last time point, ngspice takes that sliver as a step
* and stops with a timestep too small, and the offset keeps the grid clear
* of it for setup values on a 1.25 ps grid.
.csparam supply      = {vdd}
.csparam sweep_step  = {vdd / 1200}
.csparam window_from = {clock_start}
.csparam window_to   = {stop}
.csparam run_to      = {stop + 0.625p}
.csparam longest     = {step_limit}

* cell under test
XDUT A B CK Y VDD 0 clDAND2
CY   Y 0 1f

VVDD VDD 0 {vdd}
VCK  CK  0 PWL(0 0 {clock_start} 0 {clock_start + clock_ramp} {vdd})
VA   A   0 PWL(0 {vdd} {fall_start} {vdd} {fall_start + data_ramp} {vdd * a_final})
VB   B   0 PWL(0 {vdd} {fall_start} {vdd} {fall_start + data_ramp} {vdd * b_final})

* time grid over the edges
* Each period of the pulse has four corners, one grid_step apart.
VGRID GRID 0 PULSE(0 1m {grid_from} {grid_step} {grid_step} {grid_step} {4 * grid_step} {grid_count})
RGRID GRID 0 1k

* output stage copy for the threshold sweep
* A second instance carries the forced node, so the cell under test never
* has a source on its dynamic node.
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

tran $&longest $&run_to 0 $&longest
meas tran node_low min v(xdut.x) from=$&window_from to=$&window_to
meas tran y_high   max v(y)      from=$&window_from to=$&window_to

let node_min = node_low
let y_max    = y_high
print node_min
print y_max
quit
.endc

.end
