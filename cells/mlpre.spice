* mlpre: matchline precharge
.subckt mlpre ML PREB VDDA
* 0.50 um: 40 fF of ML from 0 V in about 1 ns at ss_cold, under 1 fF of drain on ML
XMP ML PREB VDDA VDDA sg13_lv_pmos w=0.50u l=0.13u
.ends mlpre
