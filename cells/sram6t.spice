* sram6t: one 6T storage cell of the ternary cell (first cut; sizes fixed by the butterfly runs)
* Ports: BL BLB WL Q QB VDDA VSS.  Q is the node on the BL side.
.subckt sram6t BL BLB WL Q QB VDDA VSS
* pull-downs: cell ratio PD/PG = 0.45/0.20 = 2.25 (read SNM needs at least 2)
XMN1 Q  QB VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMN2 QB Q  VSS VSS sg13_lv_nmos w=0.45u l=0.13u
* pull-ups: minimum width, weaker than the access device so that a write wins
XMP1 Q  QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XMP2 QB Q  VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
* access devices
XMA1 BL  WL Q  VSS sg13_lv_nmos w=0.20u l=0.13u
XMA2 BLB WL QB VSS sg13_lv_nmos w=0.20u l=0.13u
.ends sram6t
