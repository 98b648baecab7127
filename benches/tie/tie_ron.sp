clTIE output on-resistance at each rail
* ----------------------------------------------------------------------------
* tie_ron.sp    clTIE output resistance near the rails
* ----------------------------------------------------------------------------

* models and cell
* Both lines are replaced at each corner by the run's models and netlist.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../../cells/clTIE.cdl

* sweep step
.param dv=1m
.csparam supply={vdd}
.csparam dv_step={dv}
.csparam hi_to={vdd-10*dv}
.csparam lo_to={10*dv}

* cell with both outputs forced
XDUT HI LO VDD 0 clTIE
VVDD VDD 0 {vdd}
VHI  HI  0 {vdd}
VLO  LO  0 0

.control
set num_threads=1

* Each sweep starts at its rail, so points 0 and 1 are the rail and one
* step inside it whatever the rounding of the end point. Each figure is
* printed before the next sweep, because a new plot hides the old vectors.
dc VHI $&supply $&hi_to -$&dv_step
let hi_ron_ohm = dv_step/abs(i(vhi)[1] - i(vhi)[0])
echo "hi_ron_ohm = $&hi_ron_ohm"

dc VLO 0 $&lo_to $&dv_step
let lo_ron_ohm = dv_step/abs(i(vlo)[1] - i(vlo)[0])
echo "lo_ron_ohm = $&lo_ron_ohm"
quit
.endc

.end
