* sram6t: 6T storage cell, Q on the BL side
* Every NMOS takes L = 0.13 um: the kit's NMOS leaks more as L grows (ff_hot: 1.9 nA/um at
* 0.13 um, 9.9 nA/um at 0.3 um).
.subckt sram6t BL BLB WL Q QB VDDA VSS
* pull-downs: cell ratio 0.40/0.20 = 2.0 for read SNM at fs_hot
XMN1 Q  QB VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XMN2 QB Q  VSS VSS sg13_lv_nmos w=0.40u l=0.13u
* pull-ups: 0.15/0.30 um, 13 uA against the access device's 80 uA, so a write wins at sf_cold;
* L = 0.3 um also leaks 8x less than 0.13 um
XMP1 Q  QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.30u
XMP2 QB Q  VDDA VDDA sg13_lv_pmos w=0.15u l=0.30u
* access devices: 0.20 um, 80 uA of read current at tt
XMA1 BL  WL Q  VSS sg13_lv_nmos w=0.20u l=0.13u
XMA2 BLB WL QB VSS sg13_lv_nmos w=0.20u l=0.13u
.ends sram6t
