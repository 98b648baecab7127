* ----------------------------------------------------------------------------
* clTIE_unknown_device.spice    clTIE calling a device no kit has
* ----------------------------------------------------------------------------
.subckt clTIE HI LO VDD VSS
XHI HI VDD nokit_resistor
XLO LO VSS nokit_resistor
.ends clTIE
