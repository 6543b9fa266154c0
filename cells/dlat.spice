* dlat: transparent-high D latch, clocked inverters (10T)
* LEB comes from the owning block, one inverter for several latches.
.subckt dlat D LE LEB Q VDD VSS
* input clocked inverter, minimum: it drives only X
XP1 p1 D   VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XP2 X  LEB p1  VDD sg13_lv_pmos w=0.30u l=0.13u
XN2 X  LE  n1  VSS sg13_lv_nmos w=0.20u l=0.13u
XN1 n1 D   VSS VSS sg13_lv_nmos w=0.20u l=0.13u
* output inverter, 2:1 P/N into a few gates
XP3 Q X VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XN3 Q X VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* feedback clocked inverter, minimum so that the input stage wins
XP4 p2 Q  VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XP5 X  LE p2  VDD sg13_lv_pmos w=0.15u l=0.13u
XN5 X  LEB n2 VSS sg13_lv_nmos w=0.15u l=0.13u
XN4 n2 Q  VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends dlat
