clTIE power-up levels after a supply ramp with 1 uA on each output
* ----------------------------------------------------------------------------
* tie_powerup.sp    clTIE output levels after power-up
* ----------------------------------------------------------------------------

* models and cell
* Both lines are replaced at each corner by the run's models and netlist.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../../cells/clTIE.cdl

* supply level
* vdd is not set here. It comes from the corner file that the runner writes
* beside the deck (corner.spi of cladomo.ngspice, or signoff's corner
* parameters), from the corner's vdd in the limits file.

* supply timing
* The supply is held 20 us after the ramp. The cross-coupled pair took up to
* 16 us to leave its wrong state, and the clTIE outputs move less than
* 0.01 mV after 20 us.
.param tramp=1u thold=20u
.csparam supply={vdd}
.csparam t_end={tramp+thold}

* cell and loads
* Each load is a resistor of vdd/1 uA, so it draws 1 uA at a full level and never drives an off output past its rail.
XDUT HI LO VDD 0 clTIE
RHI  HI  0  {vdd/1u}
RLO  VDD LO {vdd/1u}

* supply ramp
VVDD VDD 0 PWL(0 0 {tramp} {vdd})

.control
set num_threads=1
tran 10n $&t_end

* figures
let last   = length(time) - 1
let hi_pct = 100*v(hi)[last]/supply
let lo_pct = 100*v(lo)[last]/supply
let powerup_pct = hi_pct
if 100 - lo_pct < hi_pct
  let powerup_pct = 100 - lo_pct
end
echo "hi_pct = $&hi_pct"
echo "lo_pct = $&lo_pct"
echo "powerup_pct = $&powerup_pct"
quit
.endc

.end
