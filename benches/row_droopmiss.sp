row_droopmiss: the droop deck with column 15 missing (known answer of the droop measure)
* Column 15's key is 1 against X = 1, so ML falls to 0 V: droop_mv must read the whole swing, vdd
* plus the PREB kick (about 1340 at ff_hot), not half of it and not a negative figure.
.param tr=2n tf=12n
* ctrl.spice includes sldrv.spice (its searchline replica is an sldrv)
.include ../cells/ctrl.spice
.include ../cells/tcam_row16.spice
.include loads.spice
.csparam half = {vdd/2}

* supplies: VDDA for the array, VDDP for the periphery
* The periphery node is not named VDD: past the 100th node of an instance line ngspice 45 takes a
* node named like the parameter vdd for it.
VDDP  VDDP  0 {vdd}
VDDA VDDA 0 {vdd}

* bench clock through kit cells to the CLK pin
VCK  ck0 0 PWL(0 0 {tr} 0 {tr+0.1n} {vdd} {tf} {vdd} {tf+0.1n} 0)
XCK1 ck1 ck0 VDDP 0 sg13g2_buf_1
XCK2 CLK ck1 VDDP 0 sg13g2_buf_4

* sequencer on a search cycle
XCTRL CLK 0 0 VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP LEA LEW LEK WLEN WEN SAE SLEN BLPB PREB MLE MLDB VDDP VDDP 0 ctrl
* control line loads of 15 more rows
XLCT PREB MLE MLDB SLEN LEK VDDP VDDA 0 ctlload rows=15

* key tied to the rails, KM = 0: every column pulses SL or SLB
* column 15: misses (X = 1, key 1)
* column 0: stored (X, Y) = (1, 0), key 0
XSD0 0 0 LEK SLEN SL0 SLB0 VDDP VDDP 0 sldrv
* column 1: stored (X, Y) = (0, 1), key 1
XSD1 VDDP 0 LEK SLEN SL1 SLB1 VDDP VDDP 0 sldrv
* column 2: stored (X, Y) = (0, 0), key 0
XSD2 0 0 LEK SLEN SL2 SLB2 VDDP VDDP 0 sldrv
* column 3: stored (X, Y) = (1, 0), key 0
XSD3 0 0 LEK SLEN SL3 SLB3 VDDP VDDP 0 sldrv
* column 4: stored (X, Y) = (0, 1), key 1
XSD4 VDDP 0 LEK SLEN SL4 SLB4 VDDP VDDP 0 sldrv
* column 5: stored (X, Y) = (0, 0), key 1
XSD5 VDDP 0 LEK SLEN SL5 SLB5 VDDP VDDP 0 sldrv
* column 6: stored (X, Y) = (1, 0), key 0
XSD6 0 0 LEK SLEN SL6 SLB6 VDDP VDDP 0 sldrv
* column 7: stored (X, Y) = (0, 1), key 1
XSD7 VDDP 0 LEK SLEN SL7 SLB7 VDDP VDDP 0 sldrv
* column 8: stored (X, Y) = (0, 0), key 0
XSD8 0 0 LEK SLEN SL8 SLB8 VDDP VDDP 0 sldrv
* column 9: stored (X, Y) = (1, 0), key 0
XSD9 0 0 LEK SLEN SL9 SLB9 VDDP VDDP 0 sldrv
* column 10: stored (X, Y) = (0, 1), key 1
XSD10 VDDP 0 LEK SLEN SL10 SLB10 VDDP VDDP 0 sldrv
* column 11: stored (X, Y) = (0, 0), key 1
XSD11 VDDP 0 LEK SLEN SL11 SLB11 VDDP VDDP 0 sldrv
* column 12: stored (X, Y) = (1, 0), key 0
XSD12 0 0 LEK SLEN SL12 SLB12 VDDP VDDP 0 sldrv
* column 13: stored (X, Y) = (0, 1), key 1
XSD13 VDDP 0 LEK SLEN SL13 SLB13 VDDP VDDP 0 sldrv
* column 14: stored (X, Y) = (0, 0), key 0
XSD14 0 0 LEK SLEN SL14 SLB14 VDDP VDDP 0 sldrv
XSD15 VDDP 0 LEK SLEN SL15 SLB15 VDDP VDDP 0 sldrv

* searchline load of 15 matching rows, storage-gated devices off, and the column wire
XLS0 SL0 VDDA 0 slload_off rows=15
XLB0 SLB0 VDDA 0 slload_off rows=15
XLS1 SL1 VDDA 0 slload_off rows=15
XLB1 SLB1 VDDA 0 slload_off rows=15
XLS2 SL2 VDDA 0 slload_off rows=15
XLB2 SLB2 VDDA 0 slload_off rows=15
XLS3 SL3 VDDA 0 slload_off rows=15
XLB3 SLB3 VDDA 0 slload_off rows=15
XLS4 SL4 VDDA 0 slload_off rows=15
XLB4 SLB4 VDDA 0 slload_off rows=15
XLS5 SL5 VDDA 0 slload_off rows=15
XLB5 SLB5 VDDA 0 slload_off rows=15
XLS6 SL6 VDDA 0 slload_off rows=15
XLB6 SLB6 VDDA 0 slload_off rows=15
XLS7 SL7 VDDA 0 slload_off rows=15
XLB7 SLB7 VDDA 0 slload_off rows=15
XLS8 SL8 VDDA 0 slload_off rows=15
XLB8 SLB8 VDDA 0 slload_off rows=15
XLS9 SL9 VDDA 0 slload_off rows=15
XLB9 SLB9 VDDA 0 slload_off rows=15
XLS10 SL10 VDDA 0 slload_off rows=15
XLB10 SLB10 VDDA 0 slload_off rows=15
XLS11 SL11 VDDA 0 slload_off rows=15
XLB11 SLB11 VDDA 0 slload_off rows=15
XLS12 SL12 VDDA 0 slload_off rows=15
XLB12 SLB12 VDDA 0 slload_off rows=15
XLS13 SL13 VDDA 0 slload_off rows=15
XLB13 SLB13 VDDA 0 slload_off rows=15
XLS14 SL14 VDDA 0 slload_off rows=15
XLB14 SLB14 VDDA 0 slload_off rows=15
XLS15 SL15 VDDA 0 slload_off rows=15
XLB15 SLB15 VDDA 0 slload_off rows=15

* row under test, bitlines at VDDA, WL low
XROW 0 PREB MLE MLDB MISS VDDP VDDA 0
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 tcam_row16
* MISS load
XLD  missb MISS VDDP 0 sg13g2_buf_1
XWMS MISS 0 cparasitic c=5f

* stored data
.ic v(xrow.ml)={vdd} v(xrow.xr4.xsa_m)={vdd} v(MISS)=0
+ v(xrow.xr4.xc0_x)={vdd} v(xrow.xr4.xc0_xb)=0 v(xrow.xr4.xc0_y)=0 v(xrow.xr4.xc0_yb)={vdd}
+ v(xrow.xr4.xc1_x)=0 v(xrow.xr4.xc1_xb)={vdd} v(xrow.xr4.xc1_y)={vdd} v(xrow.xr4.xc1_yb)=0
+ v(xrow.xr4.xc2_x)=0 v(xrow.xr4.xc2_xb)={vdd} v(xrow.xr4.xc2_y)=0 v(xrow.xr4.xc2_yb)={vdd}
+ v(xrow.xr4.xc3_x)={vdd} v(xrow.xr4.xc3_xb)=0 v(xrow.xr4.xc3_y)=0 v(xrow.xr4.xc3_yb)={vdd}
+ v(xrow.xc4.x)=0 v(xrow.xc4.xb)={vdd} v(xrow.xc4.y)={vdd} v(xrow.xc4.yb)=0
+ v(xrow.xc5.x)=0 v(xrow.xc5.xb)={vdd} v(xrow.xc5.y)=0 v(xrow.xc5.yb)={vdd}
+ v(xrow.xc6.x)={vdd} v(xrow.xc6.xb)=0 v(xrow.xc6.y)=0 v(xrow.xc6.yb)={vdd}
+ v(xrow.xc7.x)=0 v(xrow.xc7.xb)={vdd} v(xrow.xc7.y)={vdd} v(xrow.xc7.yb)=0
+ v(xrow.xc8.x)=0 v(xrow.xc8.xb)={vdd} v(xrow.xc8.y)=0 v(xrow.xc8.yb)={vdd}
+ v(xrow.xc9.x)={vdd} v(xrow.xc9.xb)=0 v(xrow.xc9.y)=0 v(xrow.xc9.yb)={vdd}
+ v(xrow.xc10.x)=0 v(xrow.xc10.xb)={vdd} v(xrow.xc10.y)={vdd} v(xrow.xc10.yb)=0
+ v(xrow.xc11.x)=0 v(xrow.xc11.xb)={vdd} v(xrow.xc11.y)=0 v(xrow.xc11.yb)={vdd}
+ v(xrow.xc12.x)={vdd} v(xrow.xc12.xb)=0 v(xrow.xc12.y)=0 v(xrow.xc12.yb)={vdd}
+ v(xrow.xc13.x)=0 v(xrow.xc13.xb)={vdd} v(xrow.xc13.y)={vdd} v(xrow.xc13.yb)=0
+ v(xrow.xc14.x)=0 v(xrow.xc14.xb)={vdd} v(xrow.xc14.y)=0 v(xrow.xc14.yb)={vdd}
+ v(xrow.xc15.x)={vdd} v(xrow.xc15.xb)=0 v(xrow.xc15.y)=0 v(xrow.xc15.yb)={vdd}

.tran 50p 15n 0 50p
.save v(PREB) v(xrow.ml) v(MISS)
.control
run
let tpr = -1
let tpf = -1
let vpre = -99
let vmin = -99
meas tran tpr when v(PREB)=half rise=1
meas tran tpf when v(PREB)=half fall=1
if tpr < 0 or tpf < tpr
  echo "ERROR: droop: precharge edges not found"
else
  meas tran vpre find v(xrow.ml) at=tpr
  meas tran vmin min v(xrow.ml) from=tpr to=tpf
  if vpre < -9 or vmin < -9
    echo "ERROR: droop: ML not measured"
  else
    let droop = (vpre - vmin)*1e3
    echo "droop_mv = $&droop"
  end
end
.endc
.end
