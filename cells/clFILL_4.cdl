* ----------------------------------------------------------------------------
* clFILL_4.cdl    filler, 4 sites
* ----------------------------------------------------------------------------
.SUBCKT clFILL_4 VDD VSS
*.PININFO VDD:P VSS:G
.ENDS clFILL_4
