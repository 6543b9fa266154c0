colio_rw: one column periphery with two loaded bitline pairs, write / read / write / read / write / read
* One colio; each bitline pair carries 16 sram6t (row 0 on the driven wordline wl0, rows 1..15 off)
* and a wire load. Control signals come from a bench clock through kit standard cells, in the
* order that ctrl gives them (a stand-in of ctrl, in this bench only):
*   pre  = set-reset latch: reset by CLK rise; set once CLK is low and, on a read, DONE has risen,
*          or on a write a short delay after CLK fall, or a long fixed delay after CLK fall
*   BLPB = (WE or RE held) and not pre   (rises at CLK rise, falls at pre)
*   WLEN = CLK and BLPB (after BLPB, falls at CLK fall);  WEN = WLEN and WE held
*   SAE  = RE held and not CLK and not pre  (rises at CLK fall, falls at pre);  LE = pre
* WE, RE, WD, WM switch 0.2 ns after CLK fall (the wrapper's launch); WE and RE are held by
* latches open while pre = 1, as ctrl holds them.
* Cycle 20 ns, CLK high 10 ns; rise k at 2 + 20k ns, fall k at 12 + 20k ns.
*   k=0 write (WD,WM) = (1,0) -> (X,Y) = (0,1)     k=1 read -> RD = 1, RM = 0
*   k=2 write (0,0)           -> (X,Y) = (1,0)     k=3 read -> RD = 0, RM = 0
*   k=4 write (0,1) (don't care) -> (X,Y) = (0,0)  k=5 read -> RD = 0, RM = 1
* On read cycles WD and WM carry other values, which must not reach the cells.
* Row 0 starts at (X,Y) = (1,0) so that the first write flips both cells; rows 1..15 hold
* (1,1) (a power-up state), opposite to the read data of X in reads 1 and 5 and of Y in
* reads 3 and 5, so that their access leakage works against the split.
* Prints: errors (wrong RD/RM at the next CLK rise after each read, and again after the next
* write for reads 1 and 3; wrong X/Y of row 0, or a changed row 1 or 15, after each write),
* t_sa_ps (SAE rise to DONE rise, the slowest of the 3 reads), bl_split_mv (|BL - BLB| at SAE
* rise, the smallest over both pairs and the 3 reads), t_pre_ps (BLPB fall to all four
* bitlines above 95% of VDDA, the slowest of the 6 cycles).

.include ../cells/colio.spice

Vdd  VDD  0 {vdd}
Vdda VDDA 0 {vdd}
Vss  VSS  0 0

* ---- bench inputs, each through a kit buffer (100 ps source edges)
Vclk clk_s 0 PULSE(0 {vdd} 2n 100p 100p 9.9n 20n)
Vwe  we_s  0 PWL(0 {vdd} 12.2n {vdd} 12.3n 0 32.2n 0 32.3n {vdd} 52.2n {vdd} 52.3n 0 72.2n 0 72.3n {vdd} 92.2n {vdd} 92.3n 0)
Vre  re_s  0 PWL(0 0 12.2n 0 12.3n {vdd} 32.2n {vdd} 32.3n 0 52.2n 0 52.3n {vdd} 72.2n {vdd} 72.3n 0 92.2n 0 92.3n {vdd})
Vwd  wd_s  0 PWL(0 {vdd} 12.2n {vdd} 12.3n 0 52.2n 0 52.3n {vdd} 72.2n {vdd} 72.3n 0 92.2n 0 92.3n {vdd})
Vwm  wm_s  0 PWL(0 0 12.2n 0 12.3n {vdd} 32.2n {vdd} 32.3n 0 52.2n 0 52.3n {vdd} 92.2n {vdd} 92.3n 0)
XBclk clk clk_s VDD VSS sg13g2_buf_1
XBwe  we  we_s  VDD VSS sg13g2_buf_1
XBre  re  re_s  VDD VSS sg13g2_buf_1
XBwd  WD  wd_s  VDD VSS sg13g2_buf_1
XBwm  WM  wm_s  VDD VSS sg13g2_buf_1

* ---- ctrl stand-in
* held operation flags (latches open while pre = 1)
XLwe weh we pre VDD VSS sg13g2_dlhq_1
XLre reh re pre VDD VSS sg13g2_dlhq_1
XOop op  weh reh VDD VSS sg13g2_or2_1
XIre rehb reh VDD VSS sg13g2_inv_1
* delays after CLK (short: wordline and write drivers off; long: fallback for a read)
XD1 clkd1 clk   VDD VSS sg13g2_dlygate4sd3_1
XD2 clkd2 clkd1 VDD VSS sg13g2_dlygate4sd3_1
XD3 clkd3 clkd2 VDD VSS sg13g2_dlygate4sd3_1
XD4 clkd4 clkd3 VDD VSS sg13g2_dlygate4sd3_1
XD5 clkd5 clkd4 VDD VSS sg13g2_dlygate4sd3_1
XD6 clkd6 clkd5 VDD VSS sg13g2_dlygate4sd3_1
XSw setw  reh clkd1 VDD VSS sg13g2_nor2_1
XIl setl  clkd6 VDD VSS sg13g2_inv_1
XSo set   setw DONE setl VDD VSS sg13g2_or3_1
* pre latch: pre = NOR(clk, preq), preq = NOR(set, pre)
XR1 pre  clk preq VDD VSS sg13g2_nor2_1
XR2 preq set pre  VDD VSS sg13g2_nor2_1
XBle LE pre VDD VSS sg13g2_buf_1
XBp  blpb0 pre op VDD VSS sg13g2_nor2b_1
XBb  BLPB blpb0 VDD VSS sg13g2_buf_2
XWl  wlen clk BLPB VDD VSS sg13g2_and2_1
XWd  wl0  wlen VDD VSS sg13g2_buf_2
XWe  WEN  wlen weh VDD VSS sg13g2_and2_1
XSa  sae0 rehb clk pre VDD VSS sg13g2_nor3_1
XSb  SAE  sae0 VDD VSS sg13g2_buf_2

* ---- device under test
Xcol WD WM LE WEN BLPB SAE BLX BLBX BLY BLBY RD RM DONE VDD VDDA VSS colio
* outputs loaded by a standard-cell input each
XLrd rdo RD VDD VSS sg13g2_inv_1
XLrm rmo RM VDD VSS sg13g2_inv_1

* ---- bitline wire: 16 rows at about 3 um plus the run to colio, about 60 um of metal, 10 fF
XCbx  BLX  VSS cparasitic c=10f
XCbbx BLBX VSS cparasitic c=10f
XCby  BLY  VSS cparasitic c=10f
XCbby BLBY VSS cparasitic c=10f

* ---- 16 storage cells on each pair (only row 0's wordline is driven)
Xcx0  BLX BLBX wl0  qx0 qbx0 VDDA VSS sram6t
Xcx1  BLX BLBX VSS  qx1 qbx1 VDDA VSS sram6t
Xcx2  BLX BLBX VSS  qx2 qbx2 VDDA VSS sram6t
Xcx3  BLX BLBX VSS  qx3 qbx3 VDDA VSS sram6t
Xcx4  BLX BLBX VSS  qx4 qbx4 VDDA VSS sram6t
Xcx5  BLX BLBX VSS  qx5 qbx5 VDDA VSS sram6t
Xcx6  BLX BLBX VSS  qx6 qbx6 VDDA VSS sram6t
Xcx7  BLX BLBX VSS  qx7 qbx7 VDDA VSS sram6t
Xcx8  BLX BLBX VSS  qx8 qbx8 VDDA VSS sram6t
Xcx9  BLX BLBX VSS  qx9 qbx9 VDDA VSS sram6t
Xcx10 BLX BLBX VSS  qx10 qbx10 VDDA VSS sram6t
Xcx11 BLX BLBX VSS  qx11 qbx11 VDDA VSS sram6t
Xcx12 BLX BLBX VSS  qx12 qbx12 VDDA VSS sram6t
Xcx13 BLX BLBX VSS  qx13 qbx13 VDDA VSS sram6t
Xcx14 BLX BLBX VSS  qx14 qbx14 VDDA VSS sram6t
Xcx15 BLX BLBX VSS  qx15 qbx15 VDDA VSS sram6t
Xcy0  BLY BLBY wl0  qy0 qby0 VDDA VSS sram6t
Xcy1  BLY BLBY VSS  qy1 qby1 VDDA VSS sram6t
Xcy2  BLY BLBY VSS  qy2 qby2 VDDA VSS sram6t
Xcy3  BLY BLBY VSS  qy3 qby3 VDDA VSS sram6t
Xcy4  BLY BLBY VSS  qy4 qby4 VDDA VSS sram6t
Xcy5  BLY BLBY VSS  qy5 qby5 VDDA VSS sram6t
Xcy6  BLY BLBY VSS  qy6 qby6 VDDA VSS sram6t
Xcy7  BLY BLBY VSS  qy7 qby7 VDDA VSS sram6t
Xcy8  BLY BLBY VSS  qy8 qby8 VDDA VSS sram6t
Xcy9  BLY BLBY VSS  qy9 qby9 VDDA VSS sram6t
Xcy10 BLY BLBY VSS  qy10 qby10 VDDA VSS sram6t
Xcy11 BLY BLBY VSS  qy11 qby11 VDDA VSS sram6t
Xcy12 BLY BLBY VSS  qy12 qby12 VDDA VSS sram6t
Xcy13 BLY BLBY VSS  qy13 qby13 VDDA VSS sram6t
Xcy14 BLY BLBY VSS  qy14 qby14 VDDA VSS sram6t
Xcy15 BLY BLBY VSS  qy15 qby15 VDDA VSS sram6t
.ic v(qx1)={vdd} v(qbx1)=0 v(qy1)={vdd} v(qby1)=0
.ic v(qx2)={vdd} v(qbx2)=0 v(qy2)={vdd} v(qby2)=0
.ic v(qx3)={vdd} v(qbx3)=0 v(qy3)={vdd} v(qby3)=0
.ic v(qx4)={vdd} v(qbx4)=0 v(qy4)={vdd} v(qby4)=0
.ic v(qx5)={vdd} v(qbx5)=0 v(qy5)={vdd} v(qby5)=0
.ic v(qx6)={vdd} v(qbx6)=0 v(qy6)={vdd} v(qby6)=0
.ic v(qx7)={vdd} v(qbx7)=0 v(qy7)={vdd} v(qby7)=0
.ic v(qx8)={vdd} v(qbx8)=0 v(qy8)={vdd} v(qby8)=0
.ic v(qx9)={vdd} v(qbx9)=0 v(qy9)={vdd} v(qby9)=0
.ic v(qx10)={vdd} v(qbx10)=0 v(qy10)={vdd} v(qby10)=0
.ic v(qx11)={vdd} v(qbx11)=0 v(qy11)={vdd} v(qby11)=0
.ic v(qx12)={vdd} v(qbx12)=0 v(qy12)={vdd} v(qby12)=0
.ic v(qx13)={vdd} v(qbx13)=0 v(qy13)={vdd} v(qby13)=0
.ic v(qx14)={vdd} v(qbx14)=0 v(qy14)={vdd} v(qby14)=0
.ic v(qx15)={vdd} v(qbx15)=0 v(qy15)={vdd} v(qby15)=0
.ic v(qx0)={vdd} v(qbx0)=0 v(qy0)=0 v(qby0)={vdd}
* the stand-in's latches start in the precharge state of the low phase before the first write
* (without this, the operating point fails on some mismatch samples at ss_cold)
.ic v(pre)={vdd} v(preq)=0 v(weh)={vdd} v(reh)=0 v(op)={vdd} v(LE)={vdd} v(BLPB)=0
.ic v(SAE)=0 v(DONE)=0 v(WEN)=0 v(wl0)=0
* colio's read latches start at (X,Y) = (0,0): RD = 0, RM = 1, opposite to read 1 on both outputs
.ic v(xcol.xr)=0 v(xcol.xrb)={vdd} v(RD)=0 v(xcol.yrb)={vdd}

.csparam half = {vdd/2}
.csparam vddc = {vdd}
.option reltol=1e-4
* trap with KLU and a 500 ps maximum step (schematic): errors 0 at every corner; at sf_cold
* t_sa_ps 221.9, bl_split_mv 1109.9, t_pre_ps 385.1 against 218.2, 1109.9 and 384.8 with gear and
* 100 ps, in 62% of the Newton iterations; at ss_cold t_sa_ps 285.7 against 279.0 (+2.4%, the
* largest move), bl_split_mv 1105.8 against 1106.1. Gear with 500 ps keeps t_sa_ps within 0.4%
* but saves only a tenth of the iterations. reltol stays at 1e-4: at 3e-4 (a further 30% fewer
* iterations) t_pre_ps moved by a further 1.8% at sf_cold (392.1), and the reason for 1e-4 in this
* deck is not recorded. This .option takes over from the configuration's gear.
.option klu method=trap
.save v(clk) v(WD) v(WM) v(LE) v(WEN) v(BLPB) v(SAE) v(wl0) v(pre) v(BLX) v(BLBX) v(BLY) v(BLBY)
+ v(RD) v(RM) v(DONE) v(qx0) v(qy0) v(qx1) v(qy1) v(qx15) v(qy15)
+ v(xcol.sxp) v(xcol.sxn) v(xcol.syp) v(xcol.syn)

.control
tran 500p 122n 0 500p
let nfail = 0
let nerr = 0
* ---- logic checks: node level at a time (just before the next CLK rise) against 0 / 1
* each check: let lv = -1, meas, then a failed meas counts in nfail, a wrong level in nerr
let lv = -1
meas tran lv find v(qx0) at=21.9n
let nfail = nfail + (lv lt -0.5)
let nerr = nerr + abs((lv gt half) - 0)
let lv = -1
meas tran lv find v(qy0) at=21.9n
let nfail = nfail + (lv lt -0.5)
let nerr = nerr + abs((lv gt half) - 1)
let lv = -1
meas tran lv find v(RD) at=41.9n
let nfail = nfail + (lv lt -0.5)
let nerr = nerr + abs((lv gt half) - 1)
let lv = -1
meas tran lv find v(RM) at=41.9n
let nfail = nfail + (lv lt -0.5)
let nerr = nerr + abs((lv gt half) - 0)
let lv = -1
meas tran lv find v(qx0) at=61.9n
let nfail = nfail + (lv lt -0.5)
let nerr = nerr + abs((lv gt half) - 1)
let lv = -1
meas tran lv find v(qy0) at=61.9n
let nfail = nfail + (lv lt -0.5)
let nerr = nerr + abs((lv gt half) - 0)
let lv = -1
meas tran lv find v(RD) at=61.9n
let nfail = nfail + (lv lt -0.5)
let nerr = nerr + abs((lv gt half) - 1)
let lv = -1
meas tran lv find v(RM) at=61.9n
let nfail = nfail + (lv lt -0.5)
let nerr = nerr + abs((lv gt half) - 0)
let lv = -1
meas tran lv find v(RD) at=81.9n
let nfail = nfail + (lv lt -0.5)
let nerr = nerr + abs((lv gt half) - 0)
let lv = -1
meas tran lv find v(RM) at=81.9n
let nfail = nfail + (lv lt -0.5)
let nerr = nerr + abs((lv gt half) - 0)
let lv = -1
meas tran lv find v(qx0) at=101.9n
let nfail = nfail + (lv lt -0.5)
let nerr = nerr + abs((lv gt half) - 0)
let lv = -1
meas tran lv find v(qy0) at=101.9n
let nfail = nfail + (lv lt -0.5)
let nerr = nerr + abs((lv gt half) - 0)
let lv = -1
meas tran lv find v(RD) at=101.9n
let nfail = nfail + (lv lt -0.5)
let nerr = nerr + abs((lv gt half) - 0)
let lv = -1
meas tran lv find v(RM) at=101.9n
let nfail = nfail + (lv lt -0.5)
let nerr = nerr + abs((lv gt half) - 0)
let lv = -1
meas tran lv find v(RD) at=121.9n
let nfail = nfail + (lv lt -0.5)
let nerr = nerr + abs((lv gt half) - 0)
let lv = -1
meas tran lv find v(RM) at=121.9n
let nfail = nfail + (lv lt -0.5)
let nerr = nerr + abs((lv gt half) - 1)
* rows 1 and 15 keep (1,1) through all writes and reads
let lv = -1
meas tran lv min v(qx1) from=2n to=121.9n
let nfail = nfail + (lv lt -0.5)
let nerr = nerr + abs((lv gt half) - 1)
let lv = -1
meas tran lv min v(qy1) from=2n to=121.9n
let nfail = nfail + (lv lt -0.5)
let nerr = nerr + abs((lv gt half) - 1)
let lv = -1
meas tran lv min v(qx15) from=2n to=121.9n
let nfail = nfail + (lv lt -0.5)
let nerr = nerr + abs((lv gt half) - 1)
let lv = -1
meas tran lv min v(qy15) from=2n to=121.9n
let nfail = nfail + (lv lt -0.5)
let nerr = nerr + abs((lv gt half) - 1)

* ---- sense timing and split, for each of the 3 reads (SAE rises once a read)
let dx = abs(v(BLX) - v(BLBX))
let dy = abs(v(BLY) - v(BLBY))
let tsa_max = 0
let split_min = 1e3
let k = 1
while k le 3
  let ts = -1
  let tsa = -1
  let sx = -1
  let sy = -1
  meas tran ts when v(SAE)=half rise=$&k
  meas tran tsa trig v(SAE) val=half rise=$&k targ v(DONE) val=half rise=$&k
  if ts gt 0
    meas tran sx find dx at=$&ts
    meas tran sy find dy at=$&ts
  end
  let nfail = nfail + (ts lt 0) + (tsa lt 0) + (sx lt 0) + (sy lt 0)
  if tsa gt tsa_max
    let tsa_max = tsa
  end
  if sx lt split_min
    let split_min = sx
  end
  if sy lt split_min
    let split_min = sy
  end
  let k = k + 1
end

* ---- precharge restore after each of the 6 operations
let b1 = (v(BLX) lt v(BLBX)) * v(BLX) + (v(BLX) ge v(BLBX)) * v(BLBX)
let b2 = (v(BLY) lt v(BLBY)) * v(BLY) + (v(BLY) ge v(BLBY)) * v(BLBY)
let blmin = (b1 lt b2) * b1 + (b1 ge b2) * b2
let lvl = 0.95 * vddc
let tpre_max = 0
let k = 1
while k le 6
  let tf = -1
  let tr = -1
  meas tran tf when v(BLPB)=half fall=$&k
  if tf gt 0
    meas tran tr when blmin=$&lvl rise=1 td=$&tf
  end
  let nfail = nfail + (tf lt 0) + (tr lt 0)
  let dt = tr - tf
  if dt gt tpre_max
    let tpre_max = dt
  end
  let k = k + 1
end

let npts = length(time)
echo "colio_rw: $&npts time points"
if nfail gt 0
  echo "ERROR: colio_rw: $&nfail measurements failed; no figures printed"
else
  let tsa_ps = tsa_max * 1e12
  let split_mv = split_min * 1e3
  let tpre_ps = tpre_max * 1e12
  echo "errors = $&nerr"
  echo "t_sa_ps = $&tsa_ps"
  echo "bl_split_mv = $&split_mv"
  echo "t_pre_ps = $&tpre_ps"
end
.endc
.end
