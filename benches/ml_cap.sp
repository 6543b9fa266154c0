ml_cap: matchline capacitance of the drawn core, from the charge that recharges it
* The recharge also counts cell 3's inner node n1, which follows ML while X = 1.
.include ../cells/tcam_row4.spice

VDDP VDDP 0 {vdd}
VDDA VDDA 0 {vdd}

* precharge off 1 to 3 ns, SL3 high 1.2 to 2.9 ns
VPR pr0 0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
XPR PREB pr0 VDDP 0 sg13g2_buf_1
VSL sl0 0 PWL(0 0 1.2n 0 1.3n {vdd} 2.9n {vdd} 3n 0)
XSL SL3 sl0 VDDP 0 sg13g2_buf_4

XDUT VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ 0 0 0 0 0 0 SL3 0 0 PREB VDDP 0 ML MISS VDDP VDDA 0 tcam_row4
XLD missb MISS VDDP 0 sg13g2_buf_1

.ic v(xdut.xc3.x)={vdd} v(xdut.xc3.xb)=0 v(xdut.xc3.y)=0 v(xdut.xc3.yb)={vdd}
+ v(xdut.xc0.x)=0 v(xdut.xc0.xb)={vdd} v(xdut.xc0.y)=0 v(xdut.xc0.yb)={vdd}
+ v(xdut.xc1.x)=0 v(xdut.xc1.xb)={vdd} v(xdut.xc1.y)=0 v(xdut.xc1.yb)={vdd}
+ v(xdut.xc2.x)=0 v(xdut.xc2.xb)={vdd} v(xdut.xc2.y)=0 v(xdut.xc2.yb)={vdd}

.tran 5p 6n 0 10p
.save v(ML) i(VDDA)
.control
run
let iq = -1
let qch = -1
let v0 = -1
let v1 = -1
meas tran iq avg i(VDDA) from=0.6n to=0.9n
meas tran v0 find v(ML) at=2.95n
meas tran v1 find v(ML) at=5.9n
meas tran qch integ i(VDDA) from=2.95n to=5.9n
if v1 - v0 < 0.5
  echo "ERROR: ml_cap: ML did not discharge and recharge"
else
  let cml = -(qch - iq*2.95e-9)/(v1 - v0)*1e15
  echo "c_ml_ff = $&cml"
end
.endc
.end
