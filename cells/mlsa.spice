* mlsa: matchline sense inverter, keeper and MISS output latch
* The output latch opens in two steps: the miss side (MISS 0 to 1) from MLE, the match side only
* from the deadline MLD (MLDB low), so a repeated miss never dips. Both close at CLK fall.
.subckt mlsa ML MLE MLDB MISS VDD VDDA VSS
* sense inverter: P 1.00 / N 0.30, its trip above vdd/2, so that a falling ML is seen early;
* a matching row's ML droops under 50 mV
XSP s ML VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XSN s ML VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* keeper: 0.15/4.0 um, 3.9% of one stack's current at sf_cold (limit 5%), about 100x a matching
* row's leakage at ff_hot; L = 3 um gave 5.2%
* Its gate hangs on its own minimum inverter, so that s drives only the latch.
XKIP kg ML VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XKIN kg ML VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XKP ML kg VDDA VDDA sg13_lv_pmos w=0.15u l=4.0u
* latch input: miss side on MLE, match side on MLDB
* Between MLE and MLD a matching row's m floats high for a few ns.
XIP1 p1 s    VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XIP2 m  MLDB p1  VDD sg13_lv_pmos w=0.40u l=0.13u
* N 0.45 um: with the 1.00 um sense PMOS, 70 ps off the miss at ss_cold, for a little more load on s
XIN2 m  MLE  n1  VSS sg13_lv_nmos w=0.45u l=0.13u
XIN1 n1 s    VSS VSS sg13_lv_nmos w=0.45u l=0.13u
* output inverter: MISS into a cell input and about 5 fF of wire
XOP MISS m VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XON MISS m VSS VSS sg13_lv_nmos w=0.40u l=0.13u
* feedback, minimum: each half off while its input side is on
XFP1 p2 MISS VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XFP2 m  MLE  p2  VDD sg13_lv_pmos w=0.15u l=0.13u
XFN2 m  MLDB n2  VSS sg13_lv_nmos w=0.15u l=0.13u
XFN1 n2 MISS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends mlsa
