* tcam_row16: one 16-bit entry: tcam_row4 (cells 0..3, mlpre, mlsa) and cells 4..15 on one
* matchline, with the estimated ML and WL wire over cells 4..15.
* Ports: WL PREB MLE MLEB MISS VDD VDDA VSS, BLX0 BLBX0 BLY0 BLBY0 .. BLX15 BLBX15 BLY15 BLBY15,
* SL0 SLB0 .. SL15 SLB15. Supplies and controls come first: ngspice 45 takes a node named like a
* parameter (VDD, for the parameter vdd) for that parameter when it stands past the 100th node of
* an instance line, and an instance of this row has 104 nodes.
* Wire of cells 4..15, estimated from the drawn core's extraction (tcam_row4, Magic, capacitance
* only; Drawn core document): a ternary cell is 8.17 um wide, and the core's wiring gives ML 8.09 fF
* (about 2 fF of it the run to mlpre and mlsa, so 1.5 fF a cell) and WL 10.63 fF (2.66 fF a cell:
* Metal3 over the cells and the poly and via stacks of eight access gates). Lumped every four
* cells: 6.1 fF of ML and 10.6 fF of WL a lump. The wire's resistance (about 50 ohm over 130 um)
* against about 45 fF of ML is a few ps, so it is left out.
.include tcam_row4.spice
.subckt tcam_row16 WL PREB MLE MLEB MISS VDD VDDA VSS BLX0 BLBX0 BLY0 BLBY0 BLX1 BLBX1 BLY1 BLBY1 BLX2 BLBX2 BLY2 BLBY2 BLX3 BLBX3 BLY3 BLBY3 BLX4 BLBX4 BLY4 BLBY4 BLX5 BLBX5 BLY5 BLBY5 BLX6 BLBX6 BLY6 BLBY6 BLX7 BLBX7 BLY7 BLBY7 BLX8 BLBX8 BLY8 BLBY8 BLX9 BLBX9 BLY9 BLBY9 BLX10 BLBX10 BLY10 BLBY10 BLX11 BLBX11 BLY11 BLBY11 BLX12 BLBX12 BLY12 BLBY12 BLX13 BLBX13 BLY13 BLBY13 BLX14 BLBX14 BLY14 BLBY14 BLX15 BLBX15 BLY15 BLBY15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15
XR4 BLX0 BLBX0 BLY0 BLBY0 BLX1 BLBX1 BLY1 BLBY1 BLX2 BLBX2 BLY2 BLBY2 BLX3 BLBX3 BLY3 BLBY3 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 WL PREB MLE MLEB ML MISS VDD VDDA VSS tcam_row4
XC4 BLX4 BLBX4 BLY4 BLBY4 WL SL4 SLB4 ML VDDA VSS tcam_cell
XC5 BLX5 BLBX5 BLY5 BLBY5 WL SL5 SLB5 ML VDDA VSS tcam_cell
XC6 BLX6 BLBX6 BLY6 BLBY6 WL SL6 SLB6 ML VDDA VSS tcam_cell
XC7 BLX7 BLBX7 BLY7 BLBY7 WL SL7 SLB7 ML VDDA VSS tcam_cell
XC8 BLX8 BLBX8 BLY8 BLBY8 WL SL8 SLB8 ML VDDA VSS tcam_cell
XC9 BLX9 BLBX9 BLY9 BLBY9 WL SL9 SLB9 ML VDDA VSS tcam_cell
XC10 BLX10 BLBX10 BLY10 BLBY10 WL SL10 SLB10 ML VDDA VSS tcam_cell
XC11 BLX11 BLBX11 BLY11 BLBY11 WL SL11 SLB11 ML VDDA VSS tcam_cell
XC12 BLX12 BLBX12 BLY12 BLBY12 WL SL12 SLB12 ML VDDA VSS tcam_cell
XC13 BLX13 BLBX13 BLY13 BLBY13 WL SL13 SLB13 ML VDDA VSS tcam_cell
XC14 BLX14 BLBX14 BLY14 BLBY14 WL SL14 SLB14 ML VDDA VSS tcam_cell
XC15 BLX15 BLBX15 BLY15 BLBY15 WL SL15 SLB15 ML VDDA VSS tcam_cell
* wire over cells 4..7
XWML0 ML VSS cparasitic c=6.1f
XWWL0 WL VSS cparasitic c=10.6f
* wire over cells 8..11
XWML1 ML VSS cparasitic c=6.1f
XWWL1 WL VSS cparasitic c=10.6f
* wire over cells 12..15
XWML2 ML VSS cparasitic c=6.1f
XWWL2 WL VSS cparasitic c=10.6f
.ends tcam_row16
