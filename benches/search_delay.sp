search_delay: CLK edge at the macro pin to valid MISS, single-bit miss in the cell farthest from mlsa
* CLK rises 0.5 ns in, from the settled precharge; a MISS later than 4.5 ns voids the run.
.param tr=0.5n tf=12n
* This .option takes over from the configuration's gear. Trap with a 20 ps step is within 1.4% of
* gear with 5 ps (ss_cold -20 C), and it catches the bottom of the stored 1's dip, which lasts tens
* of ps. noopiter goes straight to gmin stepping, which the operating point needs anyway.
.option klu method=trap noopiter
* ctrl.spice includes sldrv.spice (its searchline replica is an sldrv)
.include ../cells/ctrl.spice
.include ../cells/tcam_row16.spice
.include loads.spice
.csparam half = {vdd/2}
.csparam vddc = {vdd}
.csparam pre_off = {0.9*vdd}
.csparam sl_on = {0.1*vdd}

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
* column 14: key 0; row A's cell 14 (0, 0) matches, row B's cell 15 (0, 1) misses (Y path)
XSD14 0 0 LEK SLEN SL14 SLB14 VDDP VDDP 0 sldrv
* column 15: key 1; row A's cell 15 (X, Y) = (1, 0) misses (X path), row B's cell 14 (0, 0) matches
XSD15 VDDP 0 LEK SLEN SL15 SLB15 VDDP VDDP 0 sldrv

* searchline load of 14 more rows in their heaviest state, storage-gated devices on, and the
* column wire
XLS0 SL0 VDDA 0 slload_on rows=14
XLB0 SLB0 VDDA 0 slload_on rows=14
XLS1 SL1 VDDA 0 slload_on rows=14
XLB1 SLB1 VDDA 0 slload_on rows=14
XLS2 SL2 VDDA 0 slload_on rows=14
XLB2 SLB2 VDDA 0 slload_on rows=14
XLS3 SL3 VDDA 0 slload_on rows=14
XLB3 SLB3 VDDA 0 slload_on rows=14
XLS4 SL4 VDDA 0 slload_on rows=14
XLB4 SLB4 VDDA 0 slload_on rows=14
XLS5 SL5 VDDA 0 slload_on rows=14
XLB5 SLB5 VDDA 0 slload_on rows=14
XLS6 SL6 VDDA 0 slload_on rows=14
XLB6 SLB6 VDDA 0 slload_on rows=14
XLS7 SL7 VDDA 0 slload_on rows=14
XLB7 SLB7 VDDA 0 slload_on rows=14
XLS8 SL8 VDDA 0 slload_on rows=14
XLB8 SLB8 VDDA 0 slload_on rows=14
XLS9 SL9 VDDA 0 slload_on rows=14
XLB9 SLB9 VDDA 0 slload_on rows=14
XLS10 SL10 VDDA 0 slload_on rows=14
XLB10 SLB10 VDDA 0 slload_on rows=14
XLS11 SL11 VDDA 0 slload_on rows=14
XLB11 SLB11 VDDA 0 slload_on rows=14
XLS12 SL12 VDDA 0 slload_on rows=14
XLB12 SLB12 VDDA 0 slload_on rows=14
XLS13 SL13 VDDA 0 slload_on rows=14
XLB13 SLB13 VDDA 0 slload_on rows=14
XLS14 SL14 VDDA 0 slload_on rows=14
XLB14 SLB14 VDDA 0 slload_on rows=14
XLS15 SL15 VDDA 0 slload_on rows=14
XLB15 SLB15 VDDA 0 slload_on rows=14

* rows under test, bitlines at VDDA, WL low
XROWA 0 PREB MLE MLDB MISSA VDDP VDDA 0
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 tcam_row16
* row B: cells 14 and 15 on each other's searchlines, so that both paths run in one transient
XROWB 0 PREB MLE MLDB MISSB VDDP VDDA 0
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL15 SLB15 SL14 SLB14 tcam_row16
* row C matches from a miss before: cell 15 (0, 1), key 1
XROWC 0 PREB MLE MLDB MISSC VDDP VDDA 0
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 tcam_row16
* MISS pins: buffer, wire and a cell input
XOA MISSA PINA VDDP 0 missout
XOB MISSB PINB VDDP 0 missout
XOC MISSC PINC VDDP 0 missout

* stored data
.ic v(xrowa.ml)={vdd} v(xrowa.xr4.xsa_m)={vdd} v(MISSA)=0
+ v(xrowb.ml)={vdd} v(xrowb.xr4.xsa_m)={vdd} v(MISSB)=0
+ v(xrowc.ml)={vdd} v(xrowc.xr4.xsa_m)=0 v(MISSC)={vdd}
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
+ v(xrowc.xr4.xc0_x)={vdd} v(xrowc.xr4.xc0_xb)=0 v(xrowc.xr4.xc0_y)=0 v(xrowc.xr4.xc0_yb)={vdd}
+ v(xrowc.xr4.xc1_x)=0 v(xrowc.xr4.xc1_xb)={vdd} v(xrowc.xr4.xc1_y)={vdd} v(xrowc.xr4.xc1_yb)=0
+ v(xrowc.xr4.xc2_x)=0 v(xrowc.xr4.xc2_xb)={vdd} v(xrowc.xr4.xc2_y)=0 v(xrowc.xr4.xc2_yb)={vdd}
+ v(xrowc.xr4.xc3_x)={vdd} v(xrowc.xr4.xc3_xb)=0 v(xrowc.xr4.xc3_y)=0 v(xrowc.xr4.xc3_yb)={vdd}
+ v(xrowc.xc4.x)=0 v(xrowc.xc4.xb)={vdd} v(xrowc.xc4.y)={vdd} v(xrowc.xc4.yb)=0
+ v(xrowc.xc5.x)=0 v(xrowc.xc5.xb)={vdd} v(xrowc.xc5.y)=0 v(xrowc.xc5.yb)={vdd}
+ v(xrowc.xc6.x)={vdd} v(xrowc.xc6.xb)=0 v(xrowc.xc6.y)=0 v(xrowc.xc6.yb)={vdd}
+ v(xrowc.xc7.x)=0 v(xrowc.xc7.xb)={vdd} v(xrowc.xc7.y)={vdd} v(xrowc.xc7.yb)=0
+ v(xrowc.xc8.x)=0 v(xrowc.xc8.xb)={vdd} v(xrowc.xc8.y)=0 v(xrowc.xc8.yb)={vdd}
+ v(xrowc.xc9.x)={vdd} v(xrowc.xc9.xb)=0 v(xrowc.xc9.y)=0 v(xrowc.xc9.yb)={vdd}
+ v(xrowc.xc10.x)=0 v(xrowc.xc10.xb)={vdd} v(xrowc.xc10.y)={vdd} v(xrowc.xc10.yb)=0
+ v(xrowc.xc11.x)=0 v(xrowc.xc11.xb)={vdd} v(xrowc.xc11.y)=0 v(xrowc.xc11.yb)={vdd}
+ v(xrowc.xc12.x)={vdd} v(xrowc.xc12.xb)=0 v(xrowc.xc12.y)=0 v(xrowc.xc12.yb)={vdd}
+ v(xrowc.xc13.x)=0 v(xrowc.xc13.xb)={vdd} v(xrowc.xc13.y)={vdd} v(xrowc.xc13.yb)=0
+ v(xrowc.xc14.x)=0 v(xrowc.xc14.xb)={vdd} v(xrowc.xc14.y)=0 v(xrowc.xc14.yb)={vdd}
+ v(xrowc.xc15.x)=0 v(xrowc.xc15.xb)={vdd} v(xrowc.xc15.y)={vdd} v(xrowc.xc15.yb)=0

.tran 20p 5n 0 20p
.save v(CLK) v(SL15) v(SLB14) v(PINA) v(PINB) v(PINC) v(MLDB) v(xrowa.xc15.x) v(xrowb.xc15.y)
+ v(xrowa.ml) v(xrowb.ml) v(PREB)
.control
run
set wr_singlescale
set wr_vecnames
* waveforms for the datasheet's plot
wrdata search_wave.txt v(CLK) v(SL15) v(xrowa.ml) v(PINA) v(SLB14) v(xrowb.ml) v(PINB)
let tclk = -1
let tslx = -1
let tsly = -1
let tmx = -1
let tmy = -1
let tmc = -1
let tmld = -1
let tpre = -1
let tslon = -1
let qx = -1
let qy = -1
meas tran tclk when v(CLK)=half rise=1
meas tran tslx when v(SL15)=half rise=1
meas tran tsly when v(SLB14)=half rise=1
meas tran tmx when v(PINA)=half rise=1
meas tran tmy when v(PINB)=half rise=1
meas tran tmc when v(PINC)=half fall=1
meas tran tmld when v(MLDB)=half fall=1
* the precharge gates off (PREB at 90%) against the first searchline leaving 0 V (10%)
meas tran tpre when v(PREB)=pre_off rise=1
meas tran tslon when v(SL15)=sl_on rise=1
if tclk > 0
  meas tran qx min v(xrowa.xc15.x) from=$&tclk
  meas tran qy min v(xrowb.xc15.y) from=$&tclk
end
if tclk < 0 or tslx < tclk or tsly < tclk or tmx < tclk or tmy < tclk or tmc < tclk or tmld < tclk or tpre < 0 or tslon < 0 or qx < 0 or qy < 0
  echo "ERROR: search_delay: CLK, PREB, searchline, MLD, MISS edge or stored level not found"
else
  let dslx = (tslx - tclk)*1e9
  let dmx = (tmx - tclk)*1e9
  let dsly = (tsly - tclk)*1e9
  let dmy = (tmy - tclk)*1e9
  let dmc = (tmc - tclk)*1e9
  let dmld = (tmld - tclk)*1e9
  let dpresl = (tslon - tpre)*1e12
  let worst = dmx
  if dmy > worst
    let worst = dmy
  end
  let dipx = (vddc - qx)*1e3
  let dipy = (vddc - qy)*1e3
  let dip = dipx
  if dipy > dip
    let dip = dipy
  end
  let tsearch = worst
  if dmc > tsearch
    let tsearch = dmc
  end
  echo "t_sl_x_ns = $&dslx"
  echo "t_miss_x_ns = $&dmx"
  echo "t_sl_y_ns = $&dsly"
  echo "t_miss_y_ns = $&dmy"
  echo "t_miss_ns = $&worst"
  echo "t_mld_ns = $&dmld"
  echo "t_pre_sl_ps = $&dpresl"
  echo "t_match_ns = $&dmc"
  echo "t_search_ns = $&tsearch"
  echo "q_dip_x_mv = $&dipx"
  echo "q_dip_y_mv = $&dipy"
  echo "q_dip_mv = $&dip"
end
.endc
.end
