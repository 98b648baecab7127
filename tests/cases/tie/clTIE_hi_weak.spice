* ----------------------------------------------------------------------------
* clTIE_hi_weak.spice    resistor stand-in for clTIE, weak HI
* ----------------------------------------------------------------------------
.subckt clTIE HI LO VDD VSS
RHI VDD HI 120k
RLO LO  VSS 24k
.ends clTIE
