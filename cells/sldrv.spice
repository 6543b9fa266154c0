* sldrv: searchline driver of one column, return to zero
* VDDL: the input latches' supply, VDD in the macro
.include dlat.spice
.subckt sldrv K KM LE SLEN SL SLB VDD VDDL VSS
* LEB for both latches
XPLE leb LE VDDL VDDL sg13_lv_pmos w=0.30u l=0.13u
XNLE leb LE VSS  VSS  sg13_lv_nmos w=0.20u l=0.13u
XLK K  LE leb kl  VDDL VSS dlat
XLM KM LE leb kml VDDL VSS dlat
XIK kb  kl  VDD VSS sg13g2_inv_1
XIM kmb kml VDD VSS sg13g2_inv_1
* select NAND3s, SLEN next to the output for the fastest edge; minimum PMOS and a 0.50 um NMOS
* stack into about 4 fF
* Own gates, not kit nand3_1: SLEN sees 1.2 fF a gate against 2.9 fF, on 34 gates twice a search.
XPS1 sln  SLEN VDD  VDD sg13_lv_pmos w=0.30u l=0.13u
XPS3 sln  kl   VDD  VDD sg13_lv_pmos w=0.30u l=0.13u
XPS4 sln  kmb  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u
XNS1 sln  SLEN ns1  VSS sg13_lv_nmos w=0.50u l=0.13u
XNS3 ns1  kl   ns2  VSS sg13_lv_nmos w=0.50u l=0.13u
XNS4 ns2  kmb  VSS  VSS sg13_lv_nmos w=0.50u l=0.13u
XPB1 slbn SLEN VDD  VDD sg13_lv_pmos w=0.30u l=0.13u
XPB3 slbn kb   VDD  VDD sg13_lv_pmos w=0.30u l=0.13u
XPB4 slbn kmb  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u
XNB1 slbn SLEN nb1  VSS sg13_lv_nmos w=0.50u l=0.13u
XNB3 nb1  kb   nb2  VSS sg13_lv_nmos w=0.50u l=0.13u
XNB4 nb2  kmb  VSS  VSS sg13_lv_nmos w=0.50u l=0.13u
* line drivers: P 1.60 / N 0.80 um, 10-90% in 0.19 ns at ss_cold into 16 gates and 16 fF
XPS SL  sln  VDD VDD sg13_lv_pmos w=1.60u l=0.13u
XNS2 SL  sln  VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XPB SLB slbn VDD VDD sg13_lv_pmos w=1.60u l=0.13u
XNB2 SLB slbn VSS VSS sg13_lv_nmos w=0.80u l=0.13u
.ends sldrv
