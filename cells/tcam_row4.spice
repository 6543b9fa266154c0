* tcam_row4: drawn core of a row, cells 0..3 with mlpre and mlsa beside cell 0
* No wire here: the extraction of layout/tcam_row4.py brings it, so the schematic alone has none.
.include tcam_cell.spice
.include mlpre.spice
.include mlsa.spice
.subckt tcam_row4 BLX0 BLBX0 BLY0 BLBY0 BLX1 BLBX1 BLY1 BLBY1 BLX2 BLBX2 BLY2 BLBY2 BLX3 BLBX3 BLY3 BLBY3 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 WL PREB MLE MLDB ML MISS VDD VDDA VSS
XC0 BLX0 BLBX0 BLY0 BLBY0 WL SL0 SLB0 ML VDDA VSS tcam_cell
XC1 BLX1 BLBX1 BLY1 BLBY1 WL SL1 SLB1 ML VDDA VSS tcam_cell
XC2 BLX2 BLBX2 BLY2 BLBY2 WL SL2 SLB2 ML VDDA VSS tcam_cell
XC3 BLX3 BLBX3 BLY3 BLBY3 WL SL3 SLB3 ML VDDA VSS tcam_cell
XPRE ML PREB VDDA mlpre
XSA ML MLE MLDB MISS VDD VDDA VSS mlsa
.ends tcam_row4
