* write_margin: wordline write margin of one sram6t in its column, through the real write driver
* The DUT starts holding Q = 1 and is written to Q = 0 by the write-driver stack (two series
* sg13_lv_nmos 0.8/0.13 um, gates at vdd) pulling BL from its precharge level. The bitline carries
* its column: 15 more sram6t with WL low holding Q = 1 (opposite to the written 0, so their
* access devices leak into the falling BL) and an estimated wire of 12 fF on BL and on BLB
* (16 rows of metal-2 bitline plus the column's precharge and sense-amplifier drains). BLB is
* precharged and floats, as in a write cycle with the precharge off.
* The wordline comes from a kit buffer whose supply VWLS sets the WL high level. A bisection on
* that level finds the lowest WL level that still writes the cell within a 3 ns WL pulse (Q below
* and QB above vdd/2 once WL has fallen). Figure: wm_mv = vdd - that level, in mV. Each trial
* is a transient on the same instance, so one mismatch sample is one cell.

.param wpulse = 3n
.csparam vsup = {vdd}

* the cell under test, Q = 1 at the start
XDUT BL BLB WL Q QB VDDA 0 sram6t
* 15 more cells of the column, WL low, Q = 1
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
* estimated bitline wire
XCWBL  BL  0 cparasitic c=12f
XCWBLB BLB 0 cparasitic c=12f

* write driver: the column's stack, on from t = 0 (enabled with the wordline at CLK rise)
XW1 BL  VDD wd1 0 sg13_lv_nmos w=0.8u l=0.13u
XW2 wd1 VDD 0 0 sg13_lv_nmos w=0.8u l=0.13u

* supplies
VDDA VDDA 0 {vdd}
VDD  VDD  0 {vdd}
VWLS vwls 0 {vdd}

* wordline of the DUT: a 100 ps edge into a kit buffer supplied from VWLS; 3 ns pulse from 0.2 ns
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
* a trial writes if, 1.2 ns after the WL has fallen, Q is below and QB above vdd/2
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
