* mlsa: matchline sense amplifier with its MISS output latch. Ports: ML MLE MLEB MISS VDD VDDA VSS.
* A sense inverter on ML (output s) and a long-L PMOS keeper from VDDA gated by s: a half latch
* that holds a matching ML high against leakage and lets go, regeneratively, once a discharging ML
* passes the trip. Then a clocked latch (as dlat): transparent while MLE = 1, holding MISS while
* MLE = 0, so that MISS stays valid through the low phase while ML precharges again.
* MISS = 1: the row missed (ML discharged). No bias, no reference, no static current.
.subckt mlsa ML MLE MLEB MISS VDD VDDA VSS
* sense inverter: P 0.60 / N 0.30 puts the trip near vdd/2 (0.55 V at ss_cold, 0.68 V at ff_hot,
* row_char, schematic): a droop margin of several hundred mV, and ML need fall only half way
XSP s ML VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XSN s ML VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* keeper: 0.15/4.0 um from VDDA, on while ML is high. At ML = vdd/2 (row_char, schematic): 1.33 uA
* at sf_cold against 34 uA from one stack (3.9%, limit 5%); 1.59 uA at ff_hot against 15 nA of
* leakage from a matching row (row_cml, ff_hot), about 100x (at least 10x). L = 3 um gave 5.2%.
XKP ML s VDDA VDDA sg13_lv_pmos w=0.15u l=4.0u
* output latch, input clocked inverter: m = not s while MLE = 1
XIP1 p1 s    VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XIP2 m  MLEB p1  VDD sg13_lv_pmos w=0.40u l=0.13u
XIN2 m  MLE  n1  VSS sg13_lv_nmos w=0.30u l=0.13u
XIN1 n1 s    VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* output inverter: MISS drives a standard-cell input and the wire to it (about 5 fF); sense
* inverter and latch take 0.75 ns from ML at vdd/2 to MISS at vdd/2 at ss_cold (search_delay)
XOP MISS m VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XON MISS m VSS VSS sg13_lv_nmos w=0.40u l=0.13u
* feedback clocked inverter: holds m while MLE = 0; minimum, so the input stage never fights it
XFP1 p2 MISS VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XFP2 m  MLE  p2  VDD sg13_lv_pmos w=0.15u l=0.13u
XFN2 m  MLEB n2  VSS sg13_lv_nmos w=0.15u l=0.13u
XFN1 n2 MISS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends mlsa
