* tcam_cell: ternary cell, 16T, two sram6t and a NOR compare stack
* X = 1 discharges ML when SL = 1, Y = 1 when SLB = 1; (0, 0) is don't care.
* The storage-gated device sits on the ML side (ML - N(X) - n1 - N(SL) - VSS), so its inner node
* is isolated or charged with ML, and no charge is shared onto ML when SL rises.
.include sram6t.spice
.subckt tcam_cell BLX BLBX BLY BLBY WL SL SLB ML VDDA VSS
XSX BLX BLBX WL x xb VDDA VSS sram6t
XSY BLY BLBY WL y yb VDDA VSS sram6t
* compare stack, 0.30 um: 30 uA at ss_cold, ML at vdd/2, 40 fF of ML to vdd/2 in 0.71 ns;
* wider adds ML drain capacitance and standby leakage
XMX1 ML x   n1  VSS sg13_lv_nmos w=0.30u l=0.13u
XMX2 n1 SL  VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMY1 ML y   n2  VSS sg13_lv_nmos w=0.30u l=0.13u
XMY2 n2 SLB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends tcam_cell
