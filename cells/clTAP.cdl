* ----------------------------------------------------------------------------
* clTAP.cdl    well and substrate tie
* ----------------------------------------------------------------------------
.SUBCKT clTAP VDD VSS
*.PININFO VDD:P VSS:G
.ENDS clTAP
