* tcam_cell: ternary CAM cell, 16T: two sram6t (X, Y) and a four-transistor NOR compare stack.
* Ports: BLX BLBX BLY BLBY WL SL SLB ML VDDA VSS.
* X = 1 stores "matches 0 only" (discharges ML when SL = 1), Y = 1 "matches 1 only" (discharges
* when SLB = 1), (0, 0) is don't care. Paths ML - N(X) - n1 - N(SL) - VSS and ML - N(Y) - n2 -
* N(SLB) - VSS: the storage-gated device sits on the ML side, so its inner node is either isolated
* (stored 0) or already charged with ML in precharge, and no charge is shared onto ML when SL rises.
.include sram6t.spice
.subckt tcam_cell BLX BLBX BLY BLBY WL SL SLB ML VDDA VSS
XSX BLX BLBX WL x xb VDDA VSS sram6t
XSY BLY BLBY WL y yb VDDA VSS sram6t
* compare stack, 0.30/0.13 um both: one stack sinks 30 uA at ss_cold with ML at vdd/2 (row_char,
* schematic), taking a row's 40 fF ML from vdd to vdd/2 in 0.71 ns after SL (search_delay,
* ss_cold, schematic); wider adds drain capacitance on ML (32 drains a row) and standby leakage
* (512 stacks share 0.2 uA at ff_hot; a matching row leaks 15 nA at ff_hot, row_cml)
XMX1 ML x   n1  VSS sg13_lv_nmos w=0.30u l=0.13u
XMX2 n1 SL  VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMY1 ML y   n2  VSS sg13_lv_nmos w=0.30u l=0.13u
XMY2 n2 SLB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends tcam_cell
