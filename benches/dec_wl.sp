dec_wl: the wordline decoder under the macro's ctrl, one idle cycle then one write cycle to row 15
.param tr0=2n tf0=12n tr1=22n tf1=32n tin0=12.15n tin1=32.15n
.include ../cells/ctrl.spice
.include ../cells/dec4to16.spice
.include ../cells/tcam_row16.spice
.include loads.spice
.csparam half = {vdd/2}
.csparam vlow = {0.1*vdd}
.csparam v90 = {0.9*vdd}
.csparam tfall1 = {tf1}
.csparam trise1 = {tr1}

* The periphery node is VDDP, not VDD: past the 100th node of an instance line ngspice 45 takes a
* node named like the parameter vdd for it, and the row's line has 104.
VDDP VDDP 0 {vdd}
VDDA VDDA 0 {vdd}

* bench clock through kit cells to the CLK pin
VCK  ck0 0 PWL(0 0 {tr0} 0 {tr0+0.1n} {vdd} {tf0} {vdd} {tf0+0.1n} 0 {tr1} 0 {tr1+0.1n} {vdd} {tf1} {vdd} {tf1+0.1n} 0)
XCK1 ck1 ck0 VDDP 0 sg13g2_buf_1
XCK2 CLK ck1 VDDP 0 sg13g2_buf_4
* WE and A0..A3 high from 0.15 ns after the first CLK fall, every address bit flipping while the
* latches are open, and low again after the write
VIN  in0 0 PWL(0 0 {tin0} 0 {tin0+0.1n} {vdd} {tin1} {vdd} {tin1+0.1n} 0)
XBWE WE in0 VDDP 0 sg13g2_buf_1
XBA0 A0 in0 VDDP 0 sg13g2_buf_1
XBA1 A1 in0 VDDP 0 sg13g2_buf_1
XBA2 A2 in0 VDDP 0 sg13g2_buf_1
XBA3 A3 in0 VDDP 0 sg13g2_buf_1

* sequencer, no read or search
XCTRL CLK WE 0 0 VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP LEA LEW LEK WLEN WEN SAE SLEN BLPB PREB MLE MLDB VDDP VDDP 0 ctrl
* the decoder under test
XDEC A0 A1 A2 A3 LEA WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VDDP 0 dec4to16
XWLA LEA 0 cparasitic c=4f
XWWE WLEN 0 cparasitic c=16f
* control line loads of 16 columns and 16 rows
XLCL LEW LEK WEN SAE BLPB VDDP VDDA 0 colload cols=16
XLCT PREB MLE MLDB SLEN LEK VDDP VDDA 0 ctlload rows=16

* one row's wordline load: 64 access gates, half facing a node at 0, and the row's wire
.subckt wlrow WL VDDA VSS
XA0 VDDA WL VSS  VSS sg13_lv_nmos w=6.4u l=0.13u ng=32
XA1 VDDA WL VDDA VSS sg13_lv_nmos w=6.4u l=0.13u ng=32
XW  WL VSS cparasitic c=42.6f
.ends wlrow
XL0 WL0 VDDA 0 wlrow
XL1 WL1 VDDA 0 wlrow
XL2 WL2 VDDA 0 wlrow
XL3 WL3 VDDA 0 wlrow
XL4 WL4 VDDA 0 wlrow
XL5 WL5 VDDA 0 wlrow
XL6 WL6 VDDA 0 wlrow
XL7 WL7 VDDA 0 wlrow
XL8 WL8 VDDA 0 wlrow
XL9 WL9 VDDA 0 wlrow
XL10 WL10 VDDA 0 wlrow
XL11 WL11 VDDA 0 wlrow
XL12 WL12 VDDA 0 wlrow
XL13 WL13 VDDA 0 wlrow
XL14 WL14 VDDA 0 wlrow
* row 15: a real entry, bitlines at VDDA, searchlines low
XROW WL15 PREB MLE MLDB MISS15 VDDP VDDA 0
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 tcam_row16
XLMS miss15b MISS15 VDDP 0 sg13g2_buf_1
* row 15 holds (1, 0) in every cell
.ic v(xrow.ml)={vdd} v(xrow.xr4.xc0_x)={vdd} v(xrow.xr4.xc0_xb)=0 v(xrow.xr4.xc0_y)=0 v(xrow.xr4.xc0_yb)={vdd} v(xrow.xr4.xc1_x)={vdd} v(xrow.xr4.xc1_xb)=0 v(xrow.xr4.xc1_y)=0 v(xrow.xr4.xc1_yb)={vdd} v(xrow.xr4.xc2_x)={vdd} v(xrow.xr4.xc2_xb)=0 v(xrow.xr4.xc2_y)=0 v(xrow.xr4.xc2_yb)={vdd}
.ic v(xrow.xr4.xc3_x)={vdd} v(xrow.xr4.xc3_xb)=0 v(xrow.xr4.xc3_y)=0 v(xrow.xr4.xc3_yb)={vdd} v(xrow.xc4.x)={vdd} v(xrow.xc4.xb)=0 v(xrow.xc4.y)=0 v(xrow.xc4.yb)={vdd} v(xrow.xc5.x)={vdd} v(xrow.xc5.xb)=0 v(xrow.xc5.y)=0 v(xrow.xc5.yb)={vdd} v(xrow.xc6.x)={vdd} v(xrow.xc6.xb)=0 v(xrow.xc6.y)=0 v(xrow.xc6.yb)={vdd}
.ic v(xrow.xc7.x)={vdd} v(xrow.xc7.xb)=0 v(xrow.xc7.y)=0 v(xrow.xc7.yb)={vdd} v(xrow.xc8.x)={vdd} v(xrow.xc8.xb)=0 v(xrow.xc8.y)=0 v(xrow.xc8.yb)={vdd} v(xrow.xc9.x)={vdd} v(xrow.xc9.xb)=0 v(xrow.xc9.y)=0 v(xrow.xc9.yb)={vdd} v(xrow.xc10.x)={vdd} v(xrow.xc10.xb)=0 v(xrow.xc10.y)=0 v(xrow.xc10.yb)={vdd}
.ic v(xrow.xc11.x)={vdd} v(xrow.xc11.xb)=0 v(xrow.xc11.y)=0 v(xrow.xc11.yb)={vdd} v(xrow.xc12.x)={vdd} v(xrow.xc12.xb)=0 v(xrow.xc12.y)=0 v(xrow.xc12.yb)={vdd} v(xrow.xc13.x)={vdd} v(xrow.xc13.xb)=0 v(xrow.xc13.y)=0 v(xrow.xc13.yb)={vdd} v(xrow.xc14.x)={vdd} v(xrow.xc14.xb)=0 v(xrow.xc14.y)=0 v(xrow.xc14.yb)={vdd}
.ic v(xrow.xc15.x)={vdd} v(xrow.xc15.xb)=0 v(xrow.xc15.y)=0 v(xrow.xc15.yb)={vdd}

.options reltol=1e-4 klu
.save v(CLK) v(BLPB) v(WLEN)
.save v(WL0) v(WL1) v(WL2) v(WL3) v(WL4) v(WL5) v(WL6) v(WL7) v(WL8) v(WL9) v(WL10) v(WL11) v(WL12) v(WL13) v(WL14) v(WL15)
* The 500 ps maximum step moved each delay by at most 3 ps and each level by under 0.1 mV against
* a 20 ps step (tt, ss_cold, sf_cold, ff_hot), with errors 0, for half the Newton iterations.
.tran 500p 40n 0 500p
.control
run
let nerr = 0
* the write's CLK edges and the bitline precharge's return
let tck = -1
let tckf = -1
let tbl = -1
meas tran tck when v(CLK)=half rise=2
meas tran tckf when v(CLK)=half fall=2
meas tran tbl when v(BLPB)=half fall=1 td=$&tfall1
if tck < 0 or tckf < tck or tbl < tckf
  echo "ERROR: dec_wl: CLK or BLPB edge not found"
  let nerr = nerr + 1
end
* WL15 above 90% within the evaluate, below 10% before the bitline precharge returns
let twr = -1
let t90 = -1
let twf = -1
let t10 = -1
meas tran twr when v(WL15)=half rise=1 td=$&trise1
meas tran t90 when v(WL15)=v90 rise=1 td=$&trise1
meas tran twf when v(WL15)=half fall=1 td=$&trise1
meas tran t10 when v(WL15)=vlow fall=1 td=$&trise1
if twr < tck or t90 < twr or t90 > tckf
  echo "ERROR: dec_wl: WL15 did not reach 90% of vdd within the write's evaluate"
  let nerr = nerr + 1
else
  let t_wl_ns = (twr - tck)*1e9
  echo "t_wl_ns = $&t_wl_ns"
  let whi = -1
  let wend = -1
  meas tran whi min v(WL15) from=$&t90 to=$&tckf
  meas tran wend find v(WL15) at=$&tckf
  let wl_high_mv = wend*1e3
  echo "wl_high_mv = $&wl_high_mv"
  if whi < v90
    echo "ERROR: dec_wl: WL15 fell below 90% of vdd before CLK fall"
    let nerr = nerr + 1
  end
end
if twf < tckf or t10 < twf or t10 > tbl
  echo "ERROR: dec_wl: WL15 did not fall after CLK fall and below 10% of vdd before BLPB fell"
  let nerr = nerr + 1
else
  let t_wl_off_ns = (twf - tckf)*1e9
  echo "t_wl_off_ns = $&t_wl_off_ns"
  let t_wl_pre_ns = (tbl - t10)*1e9
  echo "t_wl_pre_ns = $&t_wl_pre_ns"
end
* every other wordline below 10% over the run, and WL15 outside its pulse
let vmax = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let lv = -1
  meas tran lv max v(WL$n) from=0 to=40n
  if lv > vlow
    echo "ERROR: dec_wl: WL$n rose to $&lv V"
    let nerr = nerr + 1
  end
  if lv > vmax
    let vmax = lv
  end
end
let lv = -1
meas tran lv max v(WL15) from=0 to=$&tck
if lv > vlow
  echo "ERROR: dec_wl: WL15 rose before the write's CLK rise, to $&lv V"
  let nerr = nerr + 1
end
if lv > vmax
  let vmax = lv
end
if tbl > 0
  let lv = -1
  meas tran lv max v(WL15) from=$&tbl to=40n
  if lv > vlow
    echo "ERROR: dec_wl: WL15 high again after the precharge returned, at $&lv V"
    let nerr = nerr + 1
  end
  if lv > vmax
    let vmax = lv
  end
end
let wl_other_mv = vmax*1e3
echo "wl_other_mv = $&wl_other_mv"
echo "errors = $&nerr"
.endc
.end
