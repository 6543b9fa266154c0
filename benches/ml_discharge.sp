ml_discharge: matchline discharge through one compare stack of the drawn core, to the sense trip
.include ../cells/tcam_row4.spice
.include loads.spice
.csparam half = {vdd/2}

VDDP VDDP 0 {vdd}
VDDA VDDA 0 {vdd}

* precharge off at 1 ns, SL3 up at 2 ns
VPR pr0 0 PWL(0 0 1n 0 1.1n {vdd})
XPR PREB pr0 VDDP 0 sg13g2_buf_1
VSL sl0 0 PWL(0 0 2n 0 2.1n {vdd})
XSL SL3 sl0 VDDP 0 sg13g2_buf_4
* SL3 load of 15 more rows, storage-gated devices off
XSL3 SL3 VDDA 0 slload_off rows=15

* drawn core, cell 3 (farthest from mlsa) misses on its X path
XDUT VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ 0 0 0 0 0 0 SL3 0 0 PREB VDDP 0 ML MISS VDDP VDDA 0 tcam_row4
* MISS load
XLD missb MISS VDDP 0 sg13g2_buf_1
XWMS MISS 0 cparasitic c=5f

* cells 4..15, don't care, with their ML wire (WL tied low, its wire left out)
XL4 VDDA VDDA VDDA VDDA 0 0 0 ML VDDA 0 tcam_cell
XL5 VDDA VDDA VDDA VDDA 0 0 0 ML VDDA 0 tcam_cell
XL6 VDDA VDDA VDDA VDDA 0 0 0 ML VDDA 0 tcam_cell
XL7 VDDA VDDA VDDA VDDA 0 0 0 ML VDDA 0 tcam_cell
XL8 VDDA VDDA VDDA VDDA 0 0 0 ML VDDA 0 tcam_cell
XL9 VDDA VDDA VDDA VDDA 0 0 0 ML VDDA 0 tcam_cell
XL10 VDDA VDDA VDDA VDDA 0 0 0 ML VDDA 0 tcam_cell
XL11 VDDA VDDA VDDA VDDA 0 0 0 ML VDDA 0 tcam_cell
XL12 VDDA VDDA VDDA VDDA 0 0 0 ML VDDA 0 tcam_cell
XL13 VDDA VDDA VDDA VDDA 0 0 0 ML VDDA 0 tcam_cell
XL14 VDDA VDDA VDDA VDDA 0 0 0 ML VDDA 0 tcam_cell
XL15 VDDA VDDA VDDA VDDA 0 0 0 ML VDDA 0 tcam_cell
XWML ML 0 cparasitic c=18.3f

* stored data: cell 3 X = 1, Y = 0; every other cell (0, 0)
.ic v(xdut.xc3.x)={vdd} v(xdut.xc3.xb)=0 v(xdut.xc3.y)=0 v(xdut.xc3.yb)={vdd}
+ v(xdut.xc0.x)=0 v(xdut.xc0.xb)={vdd} v(xdut.xc0.y)=0 v(xdut.xc0.yb)={vdd}
+ v(xdut.xc1.x)=0 v(xdut.xc1.xb)={vdd} v(xdut.xc1.y)=0 v(xdut.xc1.yb)={vdd}
+ v(xdut.xc2.x)=0 v(xdut.xc2.xb)={vdd} v(xdut.xc2.y)=0 v(xdut.xc2.yb)={vdd}
+ v(xl4.x)=0 v(xl4.xb)={vdd} v(xl4.y)=0 v(xl4.yb)={vdd} v(xl5.x)=0 v(xl5.xb)={vdd} v(xl5.y)=0 v(xl5.yb)={vdd}
+ v(xl6.x)=0 v(xl6.xb)={vdd} v(xl6.y)=0 v(xl6.yb)={vdd} v(xl7.x)=0 v(xl7.xb)={vdd} v(xl7.y)=0 v(xl7.yb)={vdd}
+ v(xl8.x)=0 v(xl8.xb)={vdd} v(xl8.y)=0 v(xl8.yb)={vdd} v(xl9.x)=0 v(xl9.xb)={vdd} v(xl9.y)=0 v(xl9.yb)={vdd}
+ v(xl10.x)=0 v(xl10.xb)={vdd} v(xl10.y)=0 v(xl10.yb)={vdd} v(xl11.x)=0 v(xl11.xb)={vdd} v(xl11.y)=0 v(xl11.yb)={vdd}
+ v(xl12.x)=0 v(xl12.xb)={vdd} v(xl12.y)=0 v(xl12.yb)={vdd} v(xl13.x)=0 v(xl13.xb)={vdd} v(xl13.y)=0 v(xl13.yb)={vdd}
+ v(xl14.x)=0 v(xl14.xb)={vdd} v(xl14.y)=0 v(xl14.yb)={vdd} v(xl15.x)=0 v(xl15.xb)={vdd} v(xl15.y)=0 v(xl15.yb)={vdd}

.tran 10p 5n 0 20p
.save v(SL3) v(ML) v(MISS)
.control
run
let tsl = -1
let tml = -1
meas tran tsl when v(SL3)=half rise=1
meas tran tml when v(ML)=half fall=1
if tsl < 0 or tml < tsl
  echo "ERROR: ml_discharge: SL3 or ML edge not found"
else
  let dml = (tml - tsl)*1e9
  echo "t_ml_ns = $&dml"
end
.endc
.end
