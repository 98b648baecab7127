clDAND2 review case 1, input A falls while CK is high
* ----------------------------------------------------------------------------
* case1_input_fall.sp    input falling during evaluate
* ----------------------------------------------------------------------------

.include corner.spi
.include clDAND2.spice

* stimulus timing
.param tr=20p tck=1n teval=2n tafall=150p
.csparam supply={vdd}
.csparam t_rise={tck}
.csparam t_afall={tck+tafall}
.csparam t_settle={tck+tafall+100p}
.csparam t_end={tck+teval-tr/2}

* cell and load
XDUT A B CK Y VDD VSS clDAND2
CY   Y VSS 10f

* supplies and inputs
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCK  CK  0 PWL(0 0 {tck-tr/2} 0 {tck+tr/2} {vdd} {tck+teval-tr/2} {vdd} {tck+teval+tr/2} 0)
VA   A   0 PWL(0 {vdd} {tck+tafall-tr/2} {vdd} {tck+tafall+tr/2} 0)
VB   B   0 {vdd}

.control
set num_threads=1
tran 1p 3.5n

* figures
let half = supply/2
meas tran m_rise trig v(ck) val=$&half rise=1 targ v(y) val=$&half rise=1
meas tran m_yend find v(y) at=$&t_end
meas tran m_yafall find v(y) at=$&t_afall
meas tran m_ymin min v(y) from=$&t_settle to=$&t_end
meas tran m_xmin min v(xdut.x) from=$&t_rise to=$&t_end
meas tran m_xend find v(xdut.x) at=$&t_end

let y_rise_ps   = m_rise/1p
let y_end_pct   = 100*m_yend/supply
let y_afall_pct = 100*m_yafall/supply
let y_min_pct   = 100*m_ymin/supply
let x_min_pct   = 100*m_xmin/supply
let x_end_pct   = 100*m_xend/supply
echo "y_rise_ps = $&y_rise_ps"
echo "y_end_pct = $&y_end_pct"
echo "y_afall_pct = $&y_afall_pct"
echo "y_min_pct = $&y_min_pct"
echo "x_min_pct = $&x_min_pct"
echo "x_end_pct = $&x_end_pct"
quit
.endc

.end
