* ctrl: input latches of the operation and the one-clock sequencer of tcam16x16.
* Ports: CLK WE RE SE DONE0..DONE15 LEA LEW LEK WLEN WEN SAE SLEN BLPB PREB MLE MLDB VDD VDDL VSS
* Logic from the kit's standard cells (sg13_lv transistors); the searchline replica is a real sldrv.
* VDDL feeds the input latches (the energy bench supplies it apart); the macro ties it to VDD.
*
* Sequence (Architecture, Timing), CLK high = evaluate:
*   CLK rise : PRE latch resets -> PREB high (ML precharge off), LEA/LEW/LEK low (input latches
*              close); then BLPB high on reads and writes (BL precharge off), then WLEN, WEN,
*              SLEN, MLE; on a search MLD a deadline after MLE.
*   CLK fall : WLEN, WEN, SLEN, MLE, MLD fall; SAE fires on a read (held RE).
*   PRE      : set once CLK is low, the replica searchline has fallen, DSHORT (about 2 delay cells
*              after CLK fall, covering the wordline and write-driver fall) has passed, and on a read
*              every column has resolved (DONE) or DLONG (7 delay cells) has passed. DLONG keeps a
*              sense amplifier that never resolves (power-up, bitlines at 0 V) from locking PRE out.
*              PRE is an SR latch reset by CLK, so SAE falling at PRE (and DONE with it) cannot undo it.
*   Each group of input latches opens at PRE only when the pins ask for the operation that uses
*   it: the address on a write or read (LEA), the write data on a write (LEW), the key on a
*   search (LEK). A closed group keeps its old value, which no other operation reads.
.include dlat.spice
.include sldrv.spice

* mldly: a delay stage (DSHORT and the MLD deadline). Two minimum devices in series on each side halve
* the current and a 0.5/0.5 um NMOS gate capacitor loads the output: about 0.2 ns a stage at ss
* 1.08 V for about 6 fF switched, a fifth of a kit delay cell's energy. Its delay rises about
* 12% from -20 to 85 C (ss), which the deadline's place allows for.
.subckt mldly Y A VDD VSS
XP1 p A VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XP2 Y A p   VDD sg13_lv_pmos w=0.15u l=0.13u
XN2 Y A n   VSS sg13_lv_nmos w=0.15u l=0.13u
XN1 n A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XC  VSS Y VSS VSS sg13_lv_nmos w=0.5u l=0.5u
.ends mldly
.subckt ctrl CLK WE RE SE DONE0 DONE1 DONE2 DONE3 DONE4 DONE5 DONE6 DONE7 DONE8 DONE9 DONE10
+ DONE11 DONE12 DONE13 DONE14 DONE15 LEA LEW LEK WLEN WEN SAE SLEN BLPB PREB MLE MLDB VDD VDDL VSS

* clock in: one inverter on the pin (light load for the bench clock), then both phases buffered
XICB  ckb   CLK  VDD VSS sg13g2_inv_1
XICK  ck    ckb  VDD VSS sg13g2_inv_2
XICB2 ckbb  ck   VDD VSS sg13g2_inv_2

* held operation: latches transparent while PRE (LE), closed from CLK rise until PRE
XLWE WE  lei leib wel VDDL VSS dlat
XLRE RE  lei leib rel VDDL VSS dlat
XLSE SE  lei leib sel VDDL VSS dlat
XWR  wr  wel rel VDD VSS sg13g2_or2_1

* PRE: NOR SR latch, reset by CLK, set by S
XPRE pre  ck  pren VDD VSS sg13g2_nor2_1
XPRN pren set pre  VDD VSS sg13g2_nor2_1
* S = CLK low and replica SL low and DSHORT and (not read, or all DONE, or DLONG)
* DSHORT: four mldly stages (about 1 ns at ss 1.08 V), at a fifth of a kit delay cell's energy,
* since they switch on every cycle
XDS1 d1a ckbb VDD VSS mldly
XDS2 d1  d1a  VDD VSS mldly
XDS3 d2a d1   VDD VSS mldly
XDS4 d2  d2a  VDD VSS mldly
* DLONG runs only while the held RE is 1: on search, write and idle cycles its five delay cells
* stay low instead of toggling twice a cycle (rdok is 1 there whatever d7 is)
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
* searchline replica: a real sldrv driving one searchline's load (16 compare gates, about 13 fF,
* and 16 cell pitches of wire, about 17 fF); its fall ends the search before the ML precharge
* its latches stay transparent (LE at VDD), so that K = 1 and KM = 0 hold from power-up
XREP VDD VSS VDD SLEN slrep slrepb VDD VDD VSS sldrv
XCRP slrep VSS cparasitic c=30f
XSLL sllow slrep VDD VSS sg13g2_inv_1
XSET set ckbb sllow d2 rdok VDD VSS sg13g2_and4_1

* input latch enables: PRE and the pins' next operation; each block makes its own LEB
XLEI lei  pre  VDD VSS sg13g2_buf_1
XLEB leib pren VDD VSS sg13g2_buf_1
XOWR wrpin WE RE VDD VSS sg13g2_or2_1
XLAA lea_i pre wrpin VDD VSS sg13g2_and2_1
XLAB LEA lea_i VDD VSS sg13g2_buf_2
XLWA lew_i pre WE VDD VSS sg13g2_and2_1
XLWB LEW lew_i VDD VSS sg13g2_buf_4
XLKA lek_i pre SE VDD VSS sg13g2_and2_1
XLKB LEK lek_i VDD VSS sg13g2_buf_4
* PREB drives 16 matchline precharge gates
XPRB PREB pren VDD VSS sg13g2_buf_4

* BLPB high (bitline precharge off) from the PRE reset to PRE, on reads and writes only
XBLP blp pren wr VDD VSS sg13g2_and2_1
XBLB BLPB blp VDD VSS sg13g2_buf_8
* wordlines and write drivers only once the bitline precharge is off; both end at CLK fall
XWLE wlen_i ck blp VDD VSS sg13g2_and2_1
XWLB WLEN wlen_i VDD VSS sg13g2_buf_4
XWEN wen_i ck blp wel VDD VSS sg13g2_and3_1
XWEB WEN wen_i VDD VSS sg13g2_buf_4
* searchlines only once the ML precharge is off (pren high)
XSLN slen_i ck sel pren VDD VSS sg13g2_and3_1
XSLB SLEN slen_i VDD VSS sg13g2_buf_4
* MISS output latches: the miss side open from MLE, the match side from the deadline MLD; both
* close at CLK fall, long before the ML precharge
XMLE mle_i ck sel VDD VSS sg13g2_and2_1
XMLO MLE  mle_i  VDD VSS sg13g2_buf_4
* deadline: a chain from the replica searchline's rise (sllow falls), which moves on searches
* only, so read, write and idle cycles never open MLD; placed after the slowest nominal
* single-bit miss has passed the sense trip at ss 1.08 V -20 C
XMD1 md1 sllow VDD VSS mldly
XMD2 md2 md1   VDD VSS mldly
XMD3 md3 md2   VDD VSS mldly
XMD4 md4 md3   VDD VSS mldly
XMD5 md5 md4   VDD VSS mldly
XMDN mldb_i mle_i md5 VDD VSS sg13g2_nand2_1
XMDB MLDB mldb_i VDD VSS sg13g2_buf_4
* read sense enable: CLK low, RE held, PRE not yet on
XSAE sae_i ckbb rel pren VDD VSS sg13g2_and3_1
XSAB SAE sae_i VDD VSS sg13g2_buf_8
.ends ctrl
