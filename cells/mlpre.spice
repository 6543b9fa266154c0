* mlpre: matchline precharge. Ports: ML PREB VDDA.
* One PMOS from VDDA, gate PREB from the sequencer (low = precharge on, never overlapping a driven
* searchline). 0.50/0.13 um: recharges about 40 fF of ML from 0 V within about 1 ns at ss_cold,
* well inside the precharge phase; its drain adds under 1 fF to ML.
.subckt mlpre ML PREB VDDA
XMP ML PREB VDDA VDDA sg13_lv_pmos w=0.50u l=0.13u
.ends mlpre
