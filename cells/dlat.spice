* dlat: transparent-high D latch of the macro's input registers (clocked-inverter latch, 10T).
* Ports: D LE LEB Q VDD VSS.  Q follows D while LE = 1 (LEB = not LE); holds while LE = 0.
* LE and LEB come buffered from the block that owns the latches, so one pair serves many latches.
.subckt dlat D LE LEB Q VDD VSS
* input clocked inverter: X = not D while LE = 1; minimum devices, it drives only node X
XP1 p1 D   VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XP2 X  LEB p1  VDD sg13_lv_pmos w=0.30u l=0.13u
XN2 X  LE  n1  VSS sg13_lv_nmos w=0.20u l=0.13u
XN1 n1 D   VSS VSS sg13_lv_nmos w=0.20u l=0.13u
* output inverter: drives the block's logic (a few gates), 2:1 P/N for equal edges
XP3 Q X VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XN3 Q X VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* feedback clocked inverter: holds X while LE = 0; minimum, so the input stage never fights it
XP4 p2 Q  VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XP5 X  LE p2  VDD sg13_lv_pmos w=0.15u l=0.13u
XN5 X  LEB n2 VSS sg13_lv_nmos w=0.15u l=0.13u
XN4 n2 Q  VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends dlat
