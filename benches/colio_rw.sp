colio_rw: one column of tcam16x16 under its ctrl and dec4to16, write / read three times
* The other 15 columns are present only as their load on WL0 and on the control lines.

.include ../cells/ctrl.spice
.include ../cells/dec4to16.spice
.include ../cells/colio.spice
.include loads.spice

Vdd  VDD  0 {vdd}
Vdda VDDA 0 {vdd}
Vss  VSS  0 0

* ---- pins through kit buffers
* write (WD,WM) = (1,0), read, write (0,0), read, write (0,1), read; 20 ns cycles
* WD and WM carry other values on reads, which must not reach the cells.
Vclk clk_s 0 PULSE(0 {vdd} 2n 100p 100p 9.9n 20n)
Vwe  we_s  0 PWL(0 {vdd} 12.2n {vdd} 12.3n 0 32.2n 0 32.3n {vdd} 52.2n {vdd} 52.3n 0 72.2n 0 72.3n {vdd} 92.2n {vdd} 92.3n 0)
Vre  re_s  0 PWL(0 0 12.2n 0 12.3n {vdd} 32.2n {vdd} 32.3n 0 52.2n 0 52.3n {vdd} 72.2n {vdd} 72.3n 0 92.2n 0 92.3n {vdd})
Vwd  wd_s  0 PWL(0 {vdd} 12.2n {vdd} 12.3n 0 52.2n 0 52.3n {vdd} 72.2n {vdd} 72.3n 0 92.2n 0 92.3n {vdd})
Vwm  wm_s  0 PWL(0 0 12.2n 0 12.3n {vdd} 32.2n {vdd} 32.3n 0 52.2n 0 52.3n {vdd} 92.2n {vdd} 92.3n 0)
XBclk CLK clk_s VDD VSS sg13g2_buf_1
XBwe  WE  we_s  VDD VSS sg13g2_buf_1
XBre  RE  re_s  VDD VSS sg13g2_buf_1
XBwd  WD  wd_s  VDD VSS sg13g2_buf_1
XBwm  WM  wm_s  VDD VSS sg13g2_buf_1

* ---- sequencer, decoder at address 0, SE low
* DONE1..DONE15 tied high: this column is the last to resolve
XCTRL CLK WE RE VSS DONE VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD LEA LEW LEK
+ WLEN WEN SAE SLEN BLPB PREB MLE MLDB VDD VDD VSS ctrl
XDEC VSS VSS VSS VSS LEA WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VDD VSS dec4to16

* ---- control line loads and wire
XLCT PREB MLE MLDB SLEN LEK VDD VDDA VSS ctlload rows=16
XLCL LEW LEK WEN SAE BLPB VDD VDDA VSS colload cols=15
XWLA LEA  VSS cparasitic c=4f
XWWE WLEN VSS cparasitic c=16f
XWDN DONE VSS cparasitic c=13f

* ---- WL0: the other 60 access gates, half facing a node at 0 V, and the row's wire
XA0 VDDA WL0 VSS  VSS sg13_lv_nmos w=6.0u l=0.13u ng=30
XA1 VDDA WL0 VDDA VSS sg13_lv_nmos w=6.0u l=0.13u ng=30
XWWL WL0 VSS cparasitic c=42.6f
* WL1..WL15 carry only this column's gates. They stay low, and the light load lets the bitlines
* couple more onto them, the harder case for the unaddressed cells.

* ---- column under test, output loads
Xcol WD WM LEW WEN BLPB SAE BLX BLBX BLY BLBY RD RM DONE VDD VDD VDDA VSS colio
XOrd rdp RD VDD VSS sg13g2_buf_2
XOrm rmp RM VDD VSS sg13g2_buf_2
XWrd rdp VSS cparasitic c=5f
XWrm rmp VSS cparasitic c=5f

* ---- bitline wire
XCbx  BLX  VSS cparasitic c=16f
XCbbx BLBX VSS cparasitic c=16f
XCby  BLY  VSS cparasitic c=16f
XCbby BLBY VSS cparasitic c=16f

* ---- 16 storage cells on each pair, row r on WLr
Xcx0  BLX BLBX WL0  qx0 qbx0 VDDA VSS sram6t
Xcx1  BLX BLBX WL1  qx1 qbx1 VDDA VSS sram6t
Xcx2  BLX BLBX WL2  qx2 qbx2 VDDA VSS sram6t
Xcx3  BLX BLBX WL3  qx3 qbx3 VDDA VSS sram6t
Xcx4  BLX BLBX WL4  qx4 qbx4 VDDA VSS sram6t
Xcx5  BLX BLBX WL5  qx5 qbx5 VDDA VSS sram6t
Xcx6  BLX BLBX WL6  qx6 qbx6 VDDA VSS sram6t
Xcx7  BLX BLBX WL7  qx7 qbx7 VDDA VSS sram6t
Xcx8  BLX BLBX WL8  qx8 qbx8 VDDA VSS sram6t
Xcx9  BLX BLBX WL9  qx9 qbx9 VDDA VSS sram6t
Xcx10 BLX BLBX WL10 qx10 qbx10 VDDA VSS sram6t
Xcx11 BLX BLBX WL11 qx11 qbx11 VDDA VSS sram6t
Xcx12 BLX BLBX WL12 qx12 qbx12 VDDA VSS sram6t
Xcx13 BLX BLBX WL13 qx13 qbx13 VDDA VSS sram6t
Xcx14 BLX BLBX WL14 qx14 qbx14 VDDA VSS sram6t
Xcx15 BLX BLBX WL15 qx15 qbx15 VDDA VSS sram6t
Xcy0  BLY BLBY WL0  qy0 qby0 VDDA VSS sram6t
Xcy1  BLY BLBY WL1  qy1 qby1 VDDA VSS sram6t
Xcy2  BLY BLBY WL2  qy2 qby2 VDDA VSS sram6t
Xcy3  BLY BLBY WL3  qy3 qby3 VDDA VSS sram6t
Xcy4  BLY BLBY WL4  qy4 qby4 VDDA VSS sram6t
Xcy5  BLY BLBY WL5  qy5 qby5 VDDA VSS sram6t
Xcy6  BLY BLBY WL6  qy6 qby6 VDDA VSS sram6t
Xcy7  BLY BLBY WL7  qy7 qby7 VDDA VSS sram6t
Xcy8  BLY BLBY WL8  qy8 qby8 VDDA VSS sram6t
Xcy9  BLY BLBY WL9  qy9 qby9 VDDA VSS sram6t
Xcy10 BLY BLBY WL10 qy10 qby10 VDDA VSS sram6t
Xcy11 BLY BLBY WL11 qy11 qby11 VDDA VSS sram6t
Xcy12 BLY BLBY WL12 qy12 qby12 VDDA VSS sram6t
Xcy13 BLY BLBY WL13 qy13 qby13 VDDA VSS sram6t
Xcy14 BLY BLBY WL14 qy14 qby14 VDDA VSS sram6t
Xcy15 BLY BLBY WL15 qy15 qby15 VDDA VSS sram6t
* Row 0 starts at (1,0), so the first write flips both cells. Rows 1..15 hold (1,1), against the
* data of the reads, so that their access leakage works against the split.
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
* read latches start opposite to read 1
.ic v(xcol.xr)=0 v(xcol.xrb)={vdd} v(RD)=0 v(xcol.yrb)={vdd}

.csparam half = {vdd/2}
.csparam vddc = {vdd}
* This .option takes over from the configuration's gear. Trap with a 500 ps step kept every figure
* within 0.2% of gear with 100 ps, and reltol 3e-4 within 0.3% of 1e-4, each in about 60% of the
* time points (ss_cold).
.option reltol=3e-4
.option klu method=trap
.save v(CLK) v(WD) v(WM) v(LEW) v(WEN) v(BLPB) v(SAE) v(WLEN) v(WL0) v(xctrl.pre) v(BLX) v(BLBX)
+ v(BLY) v(BLBY) v(RD) v(RM) v(DONE) v(qx0) v(qy0) v(qx1) v(qy1) v(qx15) v(qy15)
+ v(xcol.sxp) v(xcol.sxn) v(xcol.syp) v(xcol.syn)

.control
tran 500p 122n 0 500p
let nfail = 0
let nerr = 0
* ---- logic checks just before the next CLK rise: a failed meas counts in nfail, a wrong level in nerr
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

* ---- sense timing and split of each read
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

* ---- precharge restore after each operation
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
