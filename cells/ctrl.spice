* ctrl: operation latches and one-clock sequencer of tcam16x16
* VDDL feeds the input latches apart for the energy bench; the macro ties it to VDD.
.include dlat.spice
.include sldrv.spice

* mldly: delay stage, about 0.2 ns at ss 1.08 V for a fifth of a kit delay cell's energy
* Its delay rises about 12% from -20 to 85 C (ss), which the deadline's place allows for.
.subckt mldly Y A VDD VSS
* stacked minimum devices, half the current
XP1 p A VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XP2 Y A p   VDD sg13_lv_pmos w=0.15u l=0.13u
XN2 Y A n   VSS sg13_lv_nmos w=0.15u l=0.13u
XN1 n A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* 0.5/0.5 um gate as the load
XC  VSS Y VSS VSS sg13_lv_nmos w=0.5u l=0.5u
.ends mldly
.subckt ctrl CLK WE RE SE DONE0 DONE1 DONE2 DONE3 DONE4 DONE5 DONE6 DONE7 DONE8 DONE9 DONE10
+ DONE11 DONE12 DONE13 DONE14 DONE15 LEA LEW LEK WLEN WEN SAE SLEN BLPB PREB MLE MLDB VDD VDDL VSS

* clock in: inv_2 on the pin, as ckb also drives PREB's NAND
XICB  ckb   CLK  VDD VSS sg13g2_inv_2
XICK  ck    ckb  VDD VSS sg13g2_inv_2
XICB2 ckbb  ck   VDD VSS sg13g2_inv_2

* held operation, closed from CLK rise until PRE
XLWE WE  lei leib wel VDDL VSS dlat
XLRE RE  lei leib rel VDDL VSS dlat
XLSE SE  lei leib sel VDDL VSS dlat
XWR  wr  wel rel VDD VSS sg13g2_or2_1

* PRE: NOR SR latch reset by CLK, so SAE and DONE falling at PRE cannot undo it
XPRE pre  ck  pren VDD VSS sg13g2_nor2_1
XPRN pren set pre  VDD VSS sg13g2_nor2_1
* S = CLK low and replica SL low and DSHORT and (not read, or all DONE, or DLONG)
* DSHORT: four mldly, about 1 ns at ss 1.08 V, past the wordline and write-driver fall
XDS1 d1a ckbb VDD VSS mldly
XDS2 d1  d1a  VDD VSS mldly
XDS3 d2a d1   VDD VSS mldly
XDS4 d2  d2a  VDD VSS mldly
* DLONG keeps a sense amplifier that never resolves (power-up, bitlines at 0 V) from locking PRE
* out. It runs on reads only, so its five delay cells stay still on other cycles.
XDLG dlg d2 rel VDD VSS sg13g2_and2_1
XDL3 d3 dlg  VDD VSS sg13g2_dlygate4sd3_1
XDL4 d4 d3   VDD VSS sg13g2_dlygate4sd3_1
XDL5 d5 d4   VDD VSS sg13g2_dlygate4sd3_1
XDL6 d6 d5   VDD VSS sg13g2_dlygate4sd3_1
XDL7 d7 d6   VDD VSS sg13g2_dlygate4sd3_1
* all columns resolved: DONE0..15 -> 4 x NAND4 -> NOR4
XDN0 dn0 DONE0  DONE1  DONE2  DONE3  VDD VSS sg13g2_nand4_1
XDN1 dn1 DONE4  DONE5  DONE6  DONE7  VDD VSS sg13g2_nand4_1
XDN2 dn2 DONE8  DONE9  DONE10 DONE11 VDD VSS sg13g2_nand4_1
XDN3 dn3 DONE12 DONE13 DONE14 DONE15 VDD VSS sg13g2_nand4_1
XDNA done dn0 dn1 dn2 dn3 VDD VSS sg13g2_nor4_1
* rdok = not rel or done or d7
XRW1 nodl done d7 VDD VSS sg13g2_nor2_1
XRW2 rdok rel nodl VDD VSS sg13g2_nand2_1
* searchline replica: a real sldrv into one line's load, 30 fF; its fall ends the search
* Its latches stay transparent (LE at VDD), so K = 1 and KM = 0 hold from power-up.
XREP VDD VSS VDD SLEN slrep slrepb VDD VDD VSS sldrv
XCRP slrep VSS cparasitic c=30f
XSLL sllow slrep VDD VSS sg13g2_inv_1
XSET set ckbb sllow d2 rdok VDD VSS sg13g2_and4_1

* input latch enables: each group opens at PRE only for the operation that uses it, and a
* closed group keeps its old value
XLEI lei  pre  VDD VSS sg13g2_buf_1
XLEB leib pren VDD VSS sg13g2_buf_1
XOWR wrpin WE RE VDD VSS sg13g2_or2_1
XLAA lea_i pre wrpin VDD VSS sg13g2_and2_1
XLAB LEA lea_i VDD VSS sg13g2_buf_2
XLWA lew_i pre WE VDD VSS sg13g2_and2_1
XLWB LEW lew_i VDD VSS sg13g2_buf_4
XLKA lek_i pre SE VDD VSS sg13g2_and2_1
XLKB LEK lek_i VDD VSS sg13g2_buf_4
* PREB into 16 precharge gates, straight from ckb: the ML precharge is off two stages after
* the CLK pin rises, and back on once PRE sets in the low phase
XPRB PREB ckb pre VDD VSS sg13g2_nand2_2

* bitline precharge off from CLK rise to PRE, reads and writes only
XBLP blp pren wr VDD VSS sg13g2_and2_1
XBLB BLPB blp VDD VSS sg13g2_buf_8
* wordlines and write drivers after the bitline precharge
XWLE wlen_i ck blp VDD VSS sg13g2_and2_1
XWLB WLEN wlen_i VDD VSS sg13g2_buf_4
XWEN wen_i ck blp wel VDD VSS sg13g2_and3_1
XWEB WEN wen_i VDD VSS sg13g2_buf_4
* searchlines after the ML precharge: SLEN takes PREB itself, so no searchline can rise while
* a precharge gate is still on
XSLN slen_n PREB ck sel VDD VSS sg13g2_nand3_1
XSLB SLEN slen_n VDD VSS sg13g2_inv_4
* MISS latches: miss side from MLE, match side from MLD
XMLE mle_i ck sel VDD VSS sg13g2_and2_1
XMLO MLE  mle_i  VDD VSS sg13g2_buf_4
* deadline MLD: from the replica's rise, so only searches open it; placed after the slowest
* nominal single-bit miss passes the trip at ss 1.08 V -20 C
XMD1 md1 slrep VDD VSS mldly
XMD2 md2 md1   VDD VSS mldly
XMD3 md3 md2   VDD VSS mldly
XMD4 md4 md3   VDD VSS mldly
XMDN mldb_i mle_i md4 VDD VSS sg13g2_nand2_1
XMDB MLDB mldb_i VDD VSS sg13g2_buf_4
* read sense enable
XSAE sae_i ckbb rel pren VDD VSS sg13g2_and3_1
XSAB SAE sae_i VDD VSS sg13g2_buf_8
.ends ctrl
