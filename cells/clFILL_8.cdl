* ----------------------------------------------------------------------------
* clFILL_8.cdl    filler, 8 sites
* ----------------------------------------------------------------------------
.SUBCKT clFILL_8 VDD VSS
*.PININFO VDD:P VSS:G
.ENDS clFILL_8
