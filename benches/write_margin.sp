* write_margin: wordline write margin of one sram6t in its column, through the real write driver
* Every trial runs on the same instance, so that one mismatch sample is one cell.

.param wpulse = 3n
.csparam vsup = {vdd}

* the cell under test, Q = 1 at the start
XDUT BL BLB WL Q QB VDDA 0 sram6t
* 15 more cells, WL low, Q = 1 against the written 0, so that they leak into the falling BL
XC1  BL BLB wloff q1  qb1  VDDA 0 sram6t
XC2  BL BLB wloff q2  qb2  VDDA 0 sram6t
XC3  BL BLB wloff q3  qb3  VDDA 0 sram6t
XC4  BL BLB wloff q4  qb4  VDDA 0 sram6t
XC5  BL BLB wloff q5  qb5  VDDA 0 sram6t
XC6  BL BLB wloff q6  qb6  VDDA 0 sram6t
XC7  BL BLB wloff q7  qb7  VDDA 0 sram6t
XC8  BL BLB wloff q8  qb8  VDDA 0 sram6t
XC9  BL BLB wloff q9  qb9  VDDA 0 sram6t
XC10 BL BLB wloff q10 qb10 VDDA 0 sram6t
XC11 BL BLB wloff q11 qb11 VDDA 0 sram6t
XC12 BL BLB wloff q12 qb12 VDDA 0 sram6t
XC13 BL BLB wloff q13 qb13 VDDA 0 sram6t
XC14 BL BLB wloff q14 qb14 VDDA 0 sram6t
XC15 BL BLB wloff q15 qb15 VDDA 0 sram6t
* estimated bitline wire and drains; BLB floats, precharge off
XCWBL  BL  0 cparasitic c=12f
XCWBLB BLB 0 cparasitic c=12f

* write driver: the column's stack, on from t = 0 (enabled with the wordline at CLK rise)
XW1 BL  VDD wd1 0 sg13_lv_nmos w=0.8u l=0.13u
XW2 wd1 VDD 0 0 sg13_lv_nmos w=0.8u l=0.13u

* supplies
VDDA VDDA 0 {vdd}
VDD  VDD  0 {vdd}
VWLS vwls 0 {vdd}

* wordline: 3 ns pulse, its high level set by the buffer's supply VWLS
VWLIN wlin 0 PWL(0 0 0.2n 0 0.3n {vdd} {0.3n+wpulse} {vdd} {0.4n+wpulse} 0)
XWL WL wlin vwls 0 sg13g2_buf_1
* wordlines of the other rows: held low by a kit inverter
XWLOFF wloff VDD VDD 0 sg13g2_inv_1

.ic v(q)={vdd} v(qb)=0 v(bl)={vdd} v(blb)={vdd}
.ic v(q1)={vdd} v(qb1)=0 v(q2)={vdd} v(qb2)=0 v(q3)={vdd} v(qb3)=0 v(q4)={vdd} v(qb4)=0
.ic v(q5)={vdd} v(qb5)=0 v(q6)={vdd} v(qb6)=0 v(q7)={vdd} v(qb7)=0 v(q8)={vdd} v(qb8)=0
.ic v(q9)={vdd} v(qb9)=0 v(q10)={vdd} v(qb10)=0 v(q11)={vdd} v(qb11)=0 v(q12)={vdd} v(qb12)=0
.ic v(q13)={vdd} v(qb13)=0 v(q14)={vdd} v(qb14)=0 v(q15)={vdd} v(qb15)=0
.save v(q) v(qb) v(bl) v(wl)

.control
let half = vsup / 2
* bisection on the WL level: a trial writes if Q is below and QB above vdd/2 after the pulse
let lo = 0.2
let hi = vsup + 0.2
let ntrial = 0
* the WL at vdd must write, or the bisection has no upper end inside its range
alter VWLS dc = $&hi
tran 10p 4.6n 0 20p
if length(v(q)) < 100
  echo "error: write_margin transient did not complete"
  quit 1
end
let qend = v(q)[length(v(q)) - 1]
let qbend = v(qb)[length(v(qb)) - 1]
if (qend > half) | (qbend < half)
  echo "error: write_margin: the cell is not written even with the WL at vdd + 0.2 V"
  quit 1
end
destroy all
while (hi - lo) > 0.004
  let mid = (hi + lo) / 2
  alter VWLS dc = $&mid
  tran 10p 4.6n 0 20p
  if length(v(q)) < 100
    echo "error: write_margin transient did not complete"
    quit 1
  end
  let qend = v(q)[length(v(q)) - 1]
  let qbend = v(qb)[length(v(qb)) - 1]
  if (qend < half) & (qbend > half)
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let ntrial = ntrial + 1
end
let wm = (vsup - hi) * 1000
echo "wm_mv = $&wm"
.endc
.end
