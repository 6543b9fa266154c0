* loads: the parts of the macro beyond a row bench's own circuit, as transistors where they are
* gates, for the row benches (search_delay, miss_hold, droop, row_droopmiss). Not a block of the
* macro: each deck includes this file and instantiates what it leaves out.

* ctlload: the control lines' load of `rows` more rows and their wire.
* PREB: one mlpre gate a row (0.50 um PMOS); MLE: the mlsa latch's 0.30 um N of the input stage
* and 0.15 um P of the feedback; MLEB: its 0.40 um P of the input stage and 0.15 um N of the
* feedback; each as one device of `rows` fingers.
* Wire: PREB, MLE, MLEB run past 16 rows (about 80 um, 16 fF); SLEN and LE across 16 columns
* (about 100 um, 20 fF); LE also reaches the latches of the decoder and 16 colio (about 40 fF).
.subckt ctlload PREB MLE MLEB SLEN LE VDDP VDDA VSS rows=15
XLPR  VDDA PREB VDDA VDDA sg13_lv_pmos w={0.50u*rows} l=0.13u ng={rows}
XLMN  VSS MLE VSS VSS sg13_lv_nmos w={0.30u*rows} l=0.13u ng={rows}
XLMP  VDDP MLE VDDP VDDP sg13_lv_pmos w={0.15u*rows} l=0.13u ng={rows}
XLBP  VDDP MLEB VDDP VDDP sg13_lv_pmos w={0.40u*rows} l=0.13u ng={rows}
XLBN  VSS MLEB VSS VSS sg13_lv_nmos w={0.15u*rows} l=0.13u ng={rows}
XWPR  PREB VSS cparasitic c=16f
XWME  MLE  VSS cparasitic c=16f
XWMB  MLEB VSS cparasitic c=16f
XWSE  SLEN VSS cparasitic c=20f
XWLE  LE   VSS cparasitic c=60f
.ends ctlload

* Searchline L's load beyond the rows a deck simulates: the column wire (16 rows, about 80 um,
* 16 fF) and the compare stacks of `rows` more rows, each a searchline-gated device (gate L) under
* its storage-gated device, as one device of `rows` fingers each.
* slload_off: the storage-gated device off (gate at VSS): its inner node floats, the lightest load.
.subckt slload_off L VDDA VSS rows=15
XB n L VSS VSS sg13_lv_nmos w={0.30u*rows} l=0.13u ng={rows}
XT VDDA VSS n VSS sg13_lv_nmos w={0.30u*rows} l=0.13u ng={rows}
XW L VSS cparasitic c=16f
.ends slload_off
* slload_on: the storage-gated device on (gate at VDDA), so the inner node hangs on a matchline
* held at VDDA and swings as the line rises: the heaviest load.
.subckt slload_on L VDDA VSS rows=14
XB n L VSS VSS sg13_lv_nmos w={0.30u*rows} l=0.13u ng={rows}
XT VDDA VDDA n VSS sg13_lv_nmos w={0.30u*rows} l=0.13u ng={rows}
XW L VSS cparasitic c=16f
.ends slload_on
