clDAND2 review case 3, short CK low phase
* ----------------------------------------------------------------------------
* case3_short_precharge.sp    partial precharge after a short CK low
* ----------------------------------------------------------------------------

.include corner.spi
.include clDAND2.spice

* stimulus timing
* The first evaluate phase discharges X with A = B = 1. A falls with CK, so
* the next evaluate phase should hold X high on its precharge alone. X is
* read where CK starts to rise, because the edge then couples X above VDD.
.param tr=20p tck=1n tfall=2n tlow=20 tnext=1n
.csparam supply={vdd}
.csparam t_fall={tfall}
.csparam t_edge={tfall+tlow*1p-tr/2}
.csparam t_on={tfall+tlow*1p+tr/2}
.csparam t_end={tfall+tlow*1p+tnext}

* cell and load
XDUT A B CK Y VDD VSS clDAND2
CY   Y VSS 10f

* supplies and inputs
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCK  CK  0 PWL(0 0 {tck-tr/2} 0 {tck+tr/2} {vdd} {tfall-tr/2} {vdd} {tfall+tr/2} 0
+              {tfall+tlow*1p-tr/2} 0 {tfall+tlow*1p+tr/2} {vdd})
VA   A   0 PWL(0 {vdd} {tfall-tr/2} {vdd} {tfall+tr/2} 0)
VB   B   0 {vdd}

.control
set num_threads=1

* low phase scan, 20 to 300 ps
let low = 20
while low <= 300
  alterparam tlow = $&low
  reset
  tran 1p 3.5n

  meas tran m_xedge find v(xdut.x) at=$&t_edge
  meas tran m_xon find v(xdut.x) at=$&t_on
  meas tran m_ymin min v(y) from=$&t_fall to=$&t_end
  meas tran m_ynext find v(y) at=$&t_end
  let x_pct      = 100*m_xedge/supply
  let x_on_pct   = 100*m_xon/supply
  let y_min_pct  = 100*m_ymin/supply
  let y_next_pct = 100*m_ynext/supply
  echo "x_pct_t$&low = $&x_pct"
  echo "x_on_pct_t$&low = $&x_on_pct"
  echo "y_min_pct_t$&low = $&y_min_pct"
  echo "y_next_pct_t$&low = $&y_next_pct"

  destroy all
  let low = low + 10
end
quit
.endc

.end
