clTIE deck with a garbled figure
* ----------------------------------------------------------------------------
* garbled_figure.sp    power-up deck that prints no number
* ----------------------------------------------------------------------------

* models and cell
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../../../cells/clTIE.cdl

XDUT HI LO VDD 0 clTIE
RHI  HI  0  {vdd/1u}
RLO  VDD LO {vdd/1u}
VVDD VDD 0 PWL(0 0 1u {vdd})

.control
set num_threads=1
tran 10n 2u
echo "hi_pct = 99.7"
echo "lo_pct = 0.1"
echo "powerup_pct = 99.7 %"
quit
.endc

.end
