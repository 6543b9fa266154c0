* tcam_row4: the drawn core of a row: ternary cells 0..3 on the row's matchline, with its
* precharge (mlpre) and sense amplifier (mlsa) at the end of the row beside cell 0.
* Ports: BLX0 BLBX0 BLY0 BLBY0 .. BLX3 BLBX3 BLY3 BLBY3, SL0 SLB0 .. SL3 SLB3, WL PREB MLE MLEB ML
* MISS VDD VDDA VSS.
* Wire, estimated until the layout replaces this schematic: a ternary cell (two 6T cells side by
* side and the compare stack) is about 6 um wide along the row; ML and WL each run on one metal at
* about 0.2 fF/um, so 1.2 fF a cell, and 2 um more to mlpre and mlsa on ML: 5.2 fF on ML, 4.8 fF on WL.
.include tcam_cell.spice
.include mlpre.spice
.include mlsa.spice
.subckt tcam_row4 BLX0 BLBX0 BLY0 BLBY0 BLX1 BLBX1 BLY1 BLBY1 BLX2 BLBX2 BLY2 BLBY2 BLX3 BLBX3 BLY3 BLBY3 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 WL PREB MLE MLEB ML MISS VDD VDDA VSS
XC0 BLX0 BLBX0 BLY0 BLBY0 WL SL0 SLB0 ML VDDA VSS tcam_cell
XC1 BLX1 BLBX1 BLY1 BLBY1 WL SL1 SLB1 ML VDDA VSS tcam_cell
XC2 BLX2 BLBX2 BLY2 BLBY2 WL SL2 SLB2 ML VDDA VSS tcam_cell
XC3 BLX3 BLBX3 BLY3 BLBY3 WL SL3 SLB3 ML VDDA VSS tcam_cell
XPRE ML PREB VDDA mlpre
XSA ML MLE MLEB MISS VDD VDDA VSS mlsa
XWML ML VSS cparasitic c=5.2f
XWWL WL VSS cparasitic c=4.8f
.ends tcam_row4
