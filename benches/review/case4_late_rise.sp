clDAND2 review case 4, input A rises late in the evaluate phase
* ----------------------------------------------------------------------------
* case4_late_rise.sp    late rising input before CK fall
* ----------------------------------------------------------------------------

.include corner.spi
.include clDAND2.spice

* stimulus timing
* lead is the time from the 50% point of A's rise to the 50% point of CK's
* fall, in ps.
.param tr=20p tck=1n tfall=2n tstop=2.6n lead=0
.csparam supply={vdd}
.csparam t_rise={tck}
.csparam t_fall={tfall}
.csparam t_stop={tstop}

* cell and load
XDUT A B CK Y VDD VSS clDAND2
CY   Y VSS 10f

* supplies and inputs
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCK  CK  0 PWL(0 0 {tck-tr/2} 0 {tck+tr/2} {vdd} {tfall-tr/2} {vdd} {tfall+tr/2} 0)
VA   A   0 PWL(0 0 {tfall-lead*1p-tr/2} 0 {tfall-lead*1p+tr/2} {vdd})
VB   B   0 {vdd}

.control
set num_threads=1

* lead scan, 0 to 300 ps
let lead = 0
while lead <= 300
  alterparam lead = $&lead
  reset
  tran 1p $&t_stop

  meas tran m_ymax max v(y) from=$&t_rise to=$&t_fall
  meas tran m_xmin min v(xdut.x) from=$&t_rise to=$&t_fall
  meas tran m_ypeak max v(y) from=$&t_rise to=$&t_stop
  let y_max_pct  = 100*m_ymax/supply
  let x_min_pct  = 100*m_xmin/supply
  let y_peak_pct = 100*m_ypeak/supply
  echo "y_max_pct_l$&lead = $&y_max_pct"
  echo "x_min_pct_l$&lead = $&x_min_pct"
  echo "y_peak_pct_l$&lead = $&y_peak_pct"

  destroy all
  let lead = lead + 10
end
quit
.endc

.end
