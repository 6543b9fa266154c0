* sldrv: searchline driver of one ternary column, return to zero.
* Ports: K KM LE SLEN SL SLB VDD VDDL VSS (VDDL: the input latches' supply, VDD in the macro).
* K and KM are held in dlat latches (transparent while LE = 1, i.e. during PRE; closed from CLK
* rise until the evaluate has ended). SL = SLEN and K and not KM, SLB = SLEN and not K and not KM;
* both are low while SLEN = 0, so the searchlines return to zero before the ML precharge.
* Load of each line: 16 compare gates (0.30/0.13 um, about 13 fF) and the column wire (about 16 fF).
.include dlat.spice
.subckt sldrv K KM LE SLEN SL SLB VDD VDDL VSS
* LEB: one minimum inverter for the two latches' clocked gates (as in colio), a light load on LE
XPLE leb LE VDDL VDDL sg13_lv_pmos w=0.30u l=0.13u
XNLE leb LE VSS  VSS  sg13_lv_nmos w=0.20u l=0.13u
XLK K  LE leb kl  VDDL VSS dlat
XLM KM LE leb kml VDDL VSS dlat
XIK kb  kl  VDD VSS sg13g2_inv_1
XIM kmb kml VDD VSS sg13g2_inv_1
* select: sln = NAND(SLEN, kl, kmb), slbn = NAND(SLEN, kb, kmb), SLEN next to the output so that
* the enable edge is fastest. Each drives only its line driver's gates (about 4 fF), so minimum
* PMOS and a 0.50 um NMOS stack serve: SLEN sees about 1.2 fF a gate, against 2.9 fF of a kit
* nand3_1, on a line that reaches 34 of them and switches twice a search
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
* line drivers: P 1.60 / N 0.80 um into 16 compare gates and 16 fF of wire: SL rises 10-90% in
* 0.19 ns at ss_cold (limit 0.6), SLEN to SL 0.31 ns (search_delay circuit, schematic); about 4 fF
* on the NAND3
XPS SL  sln  VDD VDD sg13_lv_pmos w=1.60u l=0.13u
XNS2 SL  sln  VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XPB SLB slbn VDD VDD sg13_lv_pmos w=1.60u l=0.13u
XNB2 SLB slbn VSS VSS sg13_lv_nmos w=0.80u l=0.13u
.ends sldrv
