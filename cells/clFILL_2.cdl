* ----------------------------------------------------------------------------
* clFILL_2.cdl    filler, 2 sites
* ----------------------------------------------------------------------------
.SUBCKT clFILL_2 VDD VSS
*.PININFO VDD:P VSS:G
.ENDS clFILL_2
