* ----------------------------------------------------------------------------
* clFILL_1.cdl    filler, 1 sites
* ----------------------------------------------------------------------------
.SUBCKT clFILL_1 VDD VSS
*.PININFO VDD:P VSS:G
.ENDS clFILL_1
