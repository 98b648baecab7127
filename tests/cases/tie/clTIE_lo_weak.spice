* ----------------------------------------------------------------------------
* clTIE_lo_weak.spice    resistor stand-in for clTIE, weak LO
* ----------------------------------------------------------------------------
.subckt clTIE HI LO VDD VSS
RHI VDD HI 24k
RLO LO  VSS 60k
.ends clTIE
