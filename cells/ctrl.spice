* ctrl: input latches of the operation and the one-clock sequencer of tcam16x16.
* Ports: CLK WE RE SE DONE0..DONE15 LE WLEN WEN SAE SLEN BLPB PREB MLE MLEB VDD VSS
* Logic from the kit's standard cells (sg13_lv transistors); the searchline replica is a real sldrv.
*
* Sequence (Architecture, Timing), CLK high = evaluate:
*   CLK rise : PRE latch resets -> PREB high (ML precharge off), LE low (input latches close);
*              then BLPB high on reads and writes (BL precharge off), then WLEN, WEN, SLEN, MLE.
*   CLK fall : WLEN, WEN, SLEN, MLE fall; SAE fires on a read (held RE).
*   PRE      : set once CLK is low, the replica searchline has fallen, DSHORT (about 2 delay cells
*              after CLK fall, covering the wordline and write-driver fall) has passed, and on a read
*              every column has resolved (DONE) or DLONG (7 delay cells) has passed. DLONG keeps a
*              sense amplifier that never resolves (power-up, bitlines at 0 V) from locking PRE out.
*              PRE is an SR latch reset by CLK, so SAE falling at PRE (and DONE with it) cannot undo it.
.include dlat.spice
.include sldrv.spice
.subckt ctrl CLK WE RE SE DONE0 DONE1 DONE2 DONE3 DONE4 DONE5 DONE6 DONE7 DONE8 DONE9 DONE10
+ DONE11 DONE12 DONE13 DONE14 DONE15 LE WLEN WEN SAE SLEN BLPB PREB MLE MLEB VDD VSS

* clock in: one inverter on the pin (light load for the bench clock), then both phases buffered
XICB  ckb   CLK  VDD VSS sg13g2_inv_1
XICK  ck    ckb  VDD VSS sg13g2_inv_2
XICB2 ckbb  ck   VDD VSS sg13g2_inv_2

* held operation: latches transparent while PRE (LE), closed from CLK rise until PRE
XLWE WE  lei leib wel VDD VSS dlat
XLRE RE  lei leib rel VDD VSS dlat
XLSE SE  lei leib sel VDD VSS dlat
XWR  wr  wel rel VDD VSS sg13g2_or2_1

* PRE: NOR SR latch, reset by CLK, set by S
XPRE pre  ck  pren VDD VSS sg13g2_nor2_1
XPRN pren set pre  VDD VSS sg13g2_nor2_1
* S = CLK low and replica SL low and DSHORT and (not read, or all DONE, or DLONG)
XDS1 d1 ckbb VDD VSS sg13g2_dlygate4sd3_1
XDS2 d2 d1   VDD VSS sg13g2_dlygate4sd3_1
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
XREP VDD VSS VDD SLEN slrep slrepb VDD VSS sldrv
XCRP slrep VSS cparasitic c=30f
XSLL sllow slrep VDD VSS sg13g2_inv_1
XSET set ckbb sllow d2 rdok VDD VSS sg13g2_and4_1

* input latch enable: buffered once here, each block makes its own LEB from LE
XLEI lei  pre  VDD VSS sg13g2_buf_1
XLEB leib pren VDD VSS sg13g2_buf_1
* LE fans out to 70 latches in the decoder, the columns and the searchline drivers
XLEO LE   pre  VDD VSS sg13g2_buf_8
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
* MISS output latches transparent in a search's evaluate, closed at CLK fall
XMLE mle_i ck sel VDD VSS sg13g2_and2_1
XMLO MLE  mle_i  VDD VSS sg13g2_buf_4
XMLI mleb_i mle_i  VDD VSS sg13g2_inv_1
XMLB MLEB mleb_i VDD VSS sg13g2_buf_4
* read sense enable: CLK low, RE held, PRE not yet on
XSAE sae_i ckbb rel pren VDD VSS sg13g2_and3_1
XSAB SAE sae_i VDD VSS sg13g2_buf_8
.ends ctrl
