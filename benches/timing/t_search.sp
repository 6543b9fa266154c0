t_search: the shortest CLK high and low times for two searches in a row
* A high time too short closes the MISS latches before the missing row's flag has risen; a low
* time too short leaves the first search's matchline below the trip when the second starts.
.param tr=0.5n th=10n tl=10n
.option klu method=trap noopiter
* ctrl.spice includes sldrv.spice (its searchline replica is an sldrv)
.include ../../cells/ctrl.spice
.include ../../cells/tcam_row16.spice
.include ../loads.spice
.csparam half = {vdd/2}
.csparam vddc = {vdd}

* supplies: VDDA for the array, VDDP for the periphery
* The periphery node is not named VDD: past the 100th node of an instance line ngspice 45 takes a
* node named like the parameter vdd for it.
VDDP  VDDP  0 {vdd}
VDDA VDDA 0 {vdd}

* bench clock to the CLK pin: three rises, high th, low tl
VCK  ck0 0 PWL(0 0 {tr} 0 {tr+0.1n} {vdd} {tr+th} {vdd} {tr+th+0.1n} 0 {tr+th+tl} 0
+ {tr+th+tl+0.1n} {vdd} {tr+2*th+tl} {vdd} {tr+2*th+tl+0.1n} 0 {tr+2*th+2*tl} 0
+ {tr+2*th+2*tl+0.1n} {vdd})
XCK1 ck1 ck0 VDDP 0 sg13g2_buf_1
XCK2 CLK ck1 VDDP 0 sg13g2_buf_4

* sequencer on a search cycle
XCTRL CLK 0 0 VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP LEA LEW LEK WLEN WEN SAE SLEN BLPB PREB MLE MLDB VDDP VDDP 0 ctrl
* control line loads of 14 more rows
XLCT PREB MLE MLDB SLEN LEK VDDP VDDA 0 ctlload rows=14

* key tied to the rails
* column 0: stored (X, Y) = (1, 0) in both rows, key 0
XSD0 0 0 LEK SLEN SL0 SLB0 VDDP VDDP 0 sldrv
* column 1: stored (X, Y) = (0, 1) in both rows, key 1
XSD1 VDDP 0 LEK SLEN SL1 SLB1 VDDP VDDP 0 sldrv
* column 2: stored (X, Y) = (0, 0) in both rows, key 0
XSD2 0 0 LEK SLEN SL2 SLB2 VDDP VDDP 0 sldrv
* column 3: stored (X, Y) = (1, 0) in both rows, key 0
XSD3 0 0 LEK SLEN SL3 SLB3 VDDP VDDP 0 sldrv
* column 4: stored (X, Y) = (0, 1) in both rows, key 1
XSD4 VDDP 0 LEK SLEN SL4 SLB4 VDDP VDDP 0 sldrv
* column 5: stored (X, Y) = (0, 0) in both rows, key 1
XSD5 VDDP 0 LEK SLEN SL5 SLB5 VDDP VDDP 0 sldrv
* column 6: stored (X, Y) = (1, 0) in both rows, key 0
XSD6 0 0 LEK SLEN SL6 SLB6 VDDP VDDP 0 sldrv
* column 7: stored (X, Y) = (0, 1) in both rows, key 1
XSD7 VDDP 0 LEK SLEN SL7 SLB7 VDDP VDDP 0 sldrv
* column 8: stored (X, Y) = (0, 0) in both rows, key 0
XSD8 0 0 LEK SLEN SL8 SLB8 VDDP VDDP 0 sldrv
* column 9: stored (X, Y) = (1, 0) in both rows, key 0
XSD9 0 0 LEK SLEN SL9 SLB9 VDDP VDDP 0 sldrv
* column 10: stored (X, Y) = (0, 1) in both rows, key 1
XSD10 VDDP 0 LEK SLEN SL10 SLB10 VDDP VDDP 0 sldrv
* column 11: stored (X, Y) = (0, 0) in both rows, key 1
XSD11 VDDP 0 LEK SLEN SL11 SLB11 VDDP VDDP 0 sldrv
* column 12: stored (X, Y) = (1, 0) in both rows, key 0
XSD12 0 0 LEK SLEN SL12 SLB12 VDDP VDDP 0 sldrv
* column 13: stored (X, Y) = (0, 1) in both rows, key 1
XSD13 VDDP 0 LEK SLEN SL13 SLB13 VDDP VDDP 0 sldrv
* column 14: stored (X, Y) = (0, 0) in both rows, key 0
XSD14 0 0 LEK SLEN SL14 SLB14 VDDP VDDP 0 sldrv
* column 15: key 1, then 0 from 0.2 ns after the first CLK fall; row A holds (1, 0), row B (0, 1)
VK15 k15s 0 PWL(0 {vdd} {tr+th+0.2n} {vdd} {tr+th+0.3n} 0)
XBK15 K15 k15s VDDP 0 sg13g2_buf_1
XSD15 K15 0 LEK SLEN SL15 SLB15 VDDP VDDP 0 sldrv

* searchline load of 14 more matching rows, storage-gated devices off, and the column wire
XLS0 SL0 VDDA 0 slload_off rows=14
XLB0 SLB0 VDDA 0 slload_off rows=14
XLS1 SL1 VDDA 0 slload_off rows=14
XLB1 SLB1 VDDA 0 slload_off rows=14
XLS2 SL2 VDDA 0 slload_off rows=14
XLB2 SLB2 VDDA 0 slload_off rows=14
XLS3 SL3 VDDA 0 slload_off rows=14
XLB3 SLB3 VDDA 0 slload_off rows=14
XLS4 SL4 VDDA 0 slload_off rows=14
XLB4 SLB4 VDDA 0 slload_off rows=14
XLS5 SL5 VDDA 0 slload_off rows=14
XLB5 SLB5 VDDA 0 slload_off rows=14
XLS6 SL6 VDDA 0 slload_off rows=14
XLB6 SLB6 VDDA 0 slload_off rows=14
XLS7 SL7 VDDA 0 slload_off rows=14
XLB7 SLB7 VDDA 0 slload_off rows=14
XLS8 SL8 VDDA 0 slload_off rows=14
XLB8 SLB8 VDDA 0 slload_off rows=14
XLS9 SL9 VDDA 0 slload_off rows=14
XLB9 SLB9 VDDA 0 slload_off rows=14
XLS10 SL10 VDDA 0 slload_off rows=14
XLB10 SLB10 VDDA 0 slload_off rows=14
XLS11 SL11 VDDA 0 slload_off rows=14
XLB11 SLB11 VDDA 0 slload_off rows=14
XLS12 SL12 VDDA 0 slload_off rows=14
XLB12 SLB12 VDDA 0 slload_off rows=14
XLS13 SL13 VDDA 0 slload_off rows=14
XLB13 SLB13 VDDA 0 slload_off rows=14
XLS14 SL14 VDDA 0 slload_off rows=14
XLB14 SLB14 VDDA 0 slload_off rows=14
XLS15 SL15 VDDA 0 slload_off rows=14
XLB15 SLB15 VDDA 0 slload_off rows=14

* rows under test, bitlines at VDDA, WL low
XROWA 0 PREB MLE MLDB MISSA VDDP VDDA 0
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 tcam_row16
XROWB 0 PREB MLE MLDB MISSB VDDP VDDA 0
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 tcam_row16
* MISS loads
XLDA  missab MISSA VDDP 0 sg13g2_buf_1
XWSA  MISSA 0 cparasitic c=5f
XLDB  missbb MISSB VDDP 0 sg13g2_buf_1
XWSB  MISSB 0 cparasitic c=5f

* stored data; both latches start at MISS = 0, so row A's 1 must be captured in this evaluate
.ic v(xrowa.ml)={vdd} v(xrowa.xr4.xsa_m)={vdd} v(MISSA)=0
+ v(xrowb.ml)={vdd} v(xrowb.xr4.xsa_m)={vdd} v(MISSB)=0
+ v(xrowa.xr4.xc0_x)={vdd} v(xrowa.xr4.xc0_xb)=0 v(xrowa.xr4.xc0_y)=0 v(xrowa.xr4.xc0_yb)={vdd}
+ v(xrowa.xr4.xc1_x)=0 v(xrowa.xr4.xc1_xb)={vdd} v(xrowa.xr4.xc1_y)={vdd} v(xrowa.xr4.xc1_yb)=0
+ v(xrowa.xr4.xc2_x)=0 v(xrowa.xr4.xc2_xb)={vdd} v(xrowa.xr4.xc2_y)=0 v(xrowa.xr4.xc2_yb)={vdd}
+ v(xrowa.xr4.xc3_x)={vdd} v(xrowa.xr4.xc3_xb)=0 v(xrowa.xr4.xc3_y)=0 v(xrowa.xr4.xc3_yb)={vdd}
+ v(xrowa.xc4.x)=0 v(xrowa.xc4.xb)={vdd} v(xrowa.xc4.y)={vdd} v(xrowa.xc4.yb)=0
+ v(xrowa.xc5.x)=0 v(xrowa.xc5.xb)={vdd} v(xrowa.xc5.y)=0 v(xrowa.xc5.yb)={vdd}
+ v(xrowa.xc6.x)={vdd} v(xrowa.xc6.xb)=0 v(xrowa.xc6.y)=0 v(xrowa.xc6.yb)={vdd}
+ v(xrowa.xc7.x)=0 v(xrowa.xc7.xb)={vdd} v(xrowa.xc7.y)={vdd} v(xrowa.xc7.yb)=0
+ v(xrowa.xc8.x)=0 v(xrowa.xc8.xb)={vdd} v(xrowa.xc8.y)=0 v(xrowa.xc8.yb)={vdd}
+ v(xrowa.xc9.x)={vdd} v(xrowa.xc9.xb)=0 v(xrowa.xc9.y)=0 v(xrowa.xc9.yb)={vdd}
+ v(xrowa.xc10.x)=0 v(xrowa.xc10.xb)={vdd} v(xrowa.xc10.y)={vdd} v(xrowa.xc10.yb)=0
+ v(xrowa.xc11.x)=0 v(xrowa.xc11.xb)={vdd} v(xrowa.xc11.y)=0 v(xrowa.xc11.yb)={vdd}
+ v(xrowa.xc12.x)={vdd} v(xrowa.xc12.xb)=0 v(xrowa.xc12.y)=0 v(xrowa.xc12.yb)={vdd}
+ v(xrowa.xc13.x)=0 v(xrowa.xc13.xb)={vdd} v(xrowa.xc13.y)={vdd} v(xrowa.xc13.yb)=0
+ v(xrowa.xc14.x)=0 v(xrowa.xc14.xb)={vdd} v(xrowa.xc14.y)=0 v(xrowa.xc14.yb)={vdd}
+ v(xrowa.xc15.x)={vdd} v(xrowa.xc15.xb)=0 v(xrowa.xc15.y)=0 v(xrowa.xc15.yb)={vdd}
+ v(xrowb.xr4.xc0_x)={vdd} v(xrowb.xr4.xc0_xb)=0 v(xrowb.xr4.xc0_y)=0 v(xrowb.xr4.xc0_yb)={vdd}
+ v(xrowb.xr4.xc1_x)=0 v(xrowb.xr4.xc1_xb)={vdd} v(xrowb.xr4.xc1_y)={vdd} v(xrowb.xr4.xc1_yb)=0
+ v(xrowb.xr4.xc2_x)=0 v(xrowb.xr4.xc2_xb)={vdd} v(xrowb.xr4.xc2_y)=0 v(xrowb.xr4.xc2_yb)={vdd}
+ v(xrowb.xr4.xc3_x)={vdd} v(xrowb.xr4.xc3_xb)=0 v(xrowb.xr4.xc3_y)=0 v(xrowb.xr4.xc3_yb)={vdd}
+ v(xrowb.xc4.x)=0 v(xrowb.xc4.xb)={vdd} v(xrowb.xc4.y)={vdd} v(xrowb.xc4.yb)=0
+ v(xrowb.xc5.x)=0 v(xrowb.xc5.xb)={vdd} v(xrowb.xc5.y)=0 v(xrowb.xc5.yb)={vdd}
+ v(xrowb.xc6.x)={vdd} v(xrowb.xc6.xb)=0 v(xrowb.xc6.y)=0 v(xrowb.xc6.yb)={vdd}
+ v(xrowb.xc7.x)=0 v(xrowb.xc7.xb)={vdd} v(xrowb.xc7.y)={vdd} v(xrowb.xc7.yb)=0
+ v(xrowb.xc8.x)=0 v(xrowb.xc8.xb)={vdd} v(xrowb.xc8.y)=0 v(xrowb.xc8.yb)={vdd}
+ v(xrowb.xc9.x)={vdd} v(xrowb.xc9.xb)=0 v(xrowb.xc9.y)=0 v(xrowb.xc9.yb)={vdd}
+ v(xrowb.xc10.x)=0 v(xrowb.xc10.xb)={vdd} v(xrowb.xc10.y)={vdd} v(xrowb.xc10.yb)=0
+ v(xrowb.xc11.x)=0 v(xrowb.xc11.xb)={vdd} v(xrowb.xc11.y)=0 v(xrowb.xc11.yb)={vdd}
+ v(xrowb.xc12.x)={vdd} v(xrowb.xc12.xb)=0 v(xrowb.xc12.y)=0 v(xrowb.xc12.yb)={vdd}
+ v(xrowb.xc13.x)=0 v(xrowb.xc13.xb)={vdd} v(xrowb.xc13.y)={vdd} v(xrowb.xc13.yb)=0
+ v(xrowb.xc14.x)=0 v(xrowb.xc14.xb)={vdd} v(xrowb.xc14.y)=0 v(xrowb.xc14.yb)={vdd}
+ v(xrowb.xc15.x)=0 v(xrowb.xc15.xb)={vdd} v(xrowb.xc15.y)={vdd} v(xrowb.xc15.yb)=0

.save v(CLK) v(MISSA) v(MISSB)
.control
* Every vector that outlives one transient is made here, in the const plot, and each transient's
* plot is destroyed once read: a let on an existing const vector updates it in place.
let errors = 0
let lo = 0
let hi = 0
let mid = 0
let it = 0
let nbad = 0
let tstop = 0
let phase = 0
* bisection of the high time (phase 0), then of the low time (phase 1), the other at 10 ns; nbad
* counts wrong or missing MISS samples, and the first run of a phase is at its 10 ns end
while phase < 2
  if phase = 0
    alterparam tl = 10n
    let lo = 1e-9
  else
    alterparam th = 10n
    let lo = 0.5e-9
  end
  let hi = 10e-9
  let it = 0
  while it < 8
    if it = 0
      let mid = hi
    else
      let mid = (lo + hi) / 2
    end
    if phase = 0
      alterparam th = $&mid
    else
      alterparam tl = $&mid
    end
    reset
    let tstop = 0.5e-9 + 2 * (mid + 10e-9) + 0.8e-9
    tran 50p $&tstop 0 50p
    let va1 = -1
    let vb1 = -1
    let va2 = -1
    let vb2 = -1
    meas tran tr2 when v(CLK)=half rise=2
    meas tran tr3 when v(CLK)=half rise=3
    let ts2 = tr2 - 0.1n
    let ts3 = tr3 - 0.1n
    meas tran va1 find v(MISSA) at=$&ts2
    meas tran vb1 find v(MISSB) at=$&ts2
    meas tran va2 find v(MISSA) at=$&ts3
    meas tran vb2 find v(MISSB) at=$&ts3
    let nbad = (va1 lt half) + (vb1 gt half) + (vb1 lt -0.5) + (va2 gt half) + (va2 lt -0.5) + (vb2 lt half)
    if it = 0
      if nbad > 0
        echo "ERROR: t_search: the search pair fails with 10 ns phases (phase $&phase)"
        let errors = errors + 1
      end
    else
      if nbad = 0
        let hi = mid
      else
        let lo = mid
      end
    end
    destroy all
    let it = it + 1
  end
  if phase = 0
    let t_high_min_ns = hi * 1e9
  else
    let t_low_min_ns = hi * 1e9
  end
  let phase = phase + 1
end
print t_high_min_ns t_low_min_ns errors
.endc
.end
