* mlsa: matchline sense amplifier with its MISS output latch. Ports: ML MLE MLDB MISS VDD VDDA VSS.
* A sense inverter on ML (output s) and a long-L PMOS keeper from VDDA gated by s: a half latch
* that holds a matching ML high against leakage and lets go, regeneratively, once a discharging ML
* passes the trip. Then an output latch that opens in two steps: its pull-down side (MISS 0 to 1)
* from MLE, its pull-up side (MISS 1 to 0) only from the deadline MLD (MLDB low). A miss sets MISS
* as soon as ML falls; a match is the absence of a miss by MLD, so a repeated miss never dips.
* Both sides close at CLK fall and hold MISS through the low phase while ML precharges again.
* MISS = 1: the row missed (ML discharged). No bias, no reference, no static current.
.subckt mlsa ML MLE MLDB MISS VDD VDDA VSS
* sense inverter: P 0.60 / N 0.30 puts the trip near vdd/2 (0.55 V at ss_cold, 0.68 V at ff_hot,
* row_char, schematic): a droop margin of several hundred mV, and ML need fall only half way
XSP s ML VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XSN s ML VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* keeper: 0.15/4.0 um from VDDA, on while ML is high. At ML = vdd/2 (row_char, schematic): 1.33 uA
* at sf_cold against 34 uA from one stack (3.9%, limit 5%); 1.59 uA at ff_hot against 15 nA of
* leakage from a matching row (row_cml, ff_hot), about 100x (at least 10x). L = 3 um gave 5.2%.
XKP ML s VDDA VDDA sg13_lv_pmos w=0.15u l=4.0u
* output latch input: pull-down (m to 0, a miss) while MLE = 1, pull-up (m to 1, a match) while
* MLDB = 0; between MLE and MLD a matching row's m floats high for a few ns
XIP1 p1 s    VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XIP2 m  MLDB p1  VDD sg13_lv_pmos w=0.40u l=0.13u
XIN2 m  MLE  n1  VSS sg13_lv_nmos w=0.30u l=0.13u
XIN1 n1 s    VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* output inverter: MISS drives a standard-cell input and the wire to it (about 5 fF); sense
* inverter and latch take 0.75 ns from ML at vdd/2 to MISS at vdd/2 at ss_cold (search_delay)
XOP MISS m VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XON MISS m VSS VSS sg13_lv_nmos w=0.40u l=0.13u
* feedback: its pull-up off while MLE = 1, its pull-down off while MLD = 1, so neither side of
* the input fights it; minimum devices
XFP1 p2 MISS VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XFP2 m  MLE  p2  VDD sg13_lv_pmos w=0.15u l=0.13u
XFN2 m  MLDB n2  VSS sg13_lv_nmos w=0.15u l=0.13u
XFN1 n2 MISS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends mlsa
