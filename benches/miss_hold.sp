miss_hold: each row's MISS changes at most once a search and is held until the next CLK rise
* A latch that opens its match side with its miss side dips row R to a match until the matchline
* falls; one left transparent follows the recharged matchline; one reset while closed clears MISS
* at CLK fall.
.param tr=0.5n tf=10.5n
* trap, as search_delay; the step ceiling is set at the .tran line
.option klu method=trap noopiter
* ctrl.spice includes sldrv.spice (its searchline replica is an sldrv)
.include ../cells/ctrl.spice
.include ../cells/tcam_row16.spice
.include loads.spice
.csparam half = {vdd/2}
.csparam vddc = {vdd}

* supplies: VDDA for the array, VDDP for the periphery
* The periphery node is not named VDD: past the 100th node of an instance line ngspice 45 takes a
* node named like the parameter vdd for it.
VDDP  VDDP  0 {vdd}
VDDA VDDA 0 {vdd}

* bench clock to the CLK pin: one 20 ns cycle and the next rise
VCK  ck0 0 PWL(0 0 {tr} 0 {tr+0.1n} {vdd} {tf} {vdd} {tf+0.1n} 0 {tr+20n} 0 {tr+20.1n} {vdd})
XCK1 ck1 ck0 VDDP 0 sg13g2_buf_1
XCK2 CLK ck1 VDDP 0 sg13g2_buf_4

* sequencer on a search cycle
XCTRL CLK 0 0 VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP LEA LEW LEK WLEN WEN SAE SLEN BLPB PREB MLE MLDB VDDP VDDP 0 ctrl
* control line loads of 12 more rows
XLCT PREB MLE MLDB SLEN LEK VDDP VDDA 0 ctlload rows=12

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
* column 14: key 0; cell 14 (0, 0) matches in every row
XSD14 0 0 LEK SLEN SL14 SLB14 VDDP VDDP 0 sldrv
* column 15: key 1; cell 15 (X, Y) = (1, 0) misses in rows A and R, (0, 1) matches in B and C
XSD15 VDDP 0 LEK SLEN SL15 SLB15 VDDP VDDP 0 sldrv

* searchline load of 12 more rows in their heaviest state, and the column wire
XLS0 SL0 VDDA 0 slload_on rows=12
XLB0 SLB0 VDDA 0 slload_on rows=12
XLS1 SL1 VDDA 0 slload_on rows=12
XLB1 SLB1 VDDA 0 slload_on rows=12
XLS2 SL2 VDDA 0 slload_on rows=12
XLB2 SLB2 VDDA 0 slload_on rows=12
XLS3 SL3 VDDA 0 slload_on rows=12
XLB3 SLB3 VDDA 0 slload_on rows=12
XLS4 SL4 VDDA 0 slload_on rows=12
XLB4 SLB4 VDDA 0 slload_on rows=12
XLS5 SL5 VDDA 0 slload_on rows=12
XLB5 SLB5 VDDA 0 slload_on rows=12
XLS6 SL6 VDDA 0 slload_on rows=12
XLB6 SLB6 VDDA 0 slload_on rows=12
XLS7 SL7 VDDA 0 slload_on rows=12
XLB7 SLB7 VDDA 0 slload_on rows=12
XLS8 SL8 VDDA 0 slload_on rows=12
XLB8 SLB8 VDDA 0 slload_on rows=12
XLS9 SL9 VDDA 0 slload_on rows=12
XLB9 SLB9 VDDA 0 slload_on rows=12
XLS10 SL10 VDDA 0 slload_on rows=12
XLB10 SLB10 VDDA 0 slload_on rows=12
XLS11 SL11 VDDA 0 slload_on rows=12
XLB11 SLB11 VDDA 0 slload_on rows=12
XLS12 SL12 VDDA 0 slload_on rows=12
XLB12 SLB12 VDDA 0 slload_on rows=12
XLS13 SL13 VDDA 0 slload_on rows=12
XLB13 SLB13 VDDA 0 slload_on rows=12
XLS14 SL14 VDDA 0 slload_on rows=12
XLB14 SLB14 VDDA 0 slload_on rows=12
XLS15 SL15 VDDA 0 slload_on rows=12
XLB15 SLB15 VDDA 0 slload_on rows=12

* rows under test, bitlines at VDDA, WL low: A and R miss in cell 15 (the slowest nominal
* single-bit miss), B and C match
XROWA 0 PREB MLE MLDB MISSA VDDP VDDA 0
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 tcam_row16
XROWR 0 PREB MLE MLDB MISSR VDDP VDDA 0
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 tcam_row16
XROWB 0 PREB MLE MLDB MISSB VDDP VDDA 0
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 tcam_row16
XROWC 0 PREB MLE MLDB MISSC VDDP VDDA 0
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 tcam_row16
* MISS pins: buffer, wire and a cell input
XOA MISSA PINA VDDP 0 missout
XOR MISSR PINR VDDP 0 missout
XOB MISSB PINB VDDP 0 missout
XOC MISSC PINC VDDP 0 missout

* stored data; A and B start at MISS = 0 from a match before, R and C at 1 from a miss before
.ic v(xrowa.ml)={vdd} v(xrowa.xr4.xsa_m)={vdd} v(MISSA)=0
+ v(xrowr.ml)={vdd} v(xrowr.xr4.xsa_m)=0 v(MISSR)={vdd}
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
+ v(xrowr.xr4.xc0_x)={vdd} v(xrowr.xr4.xc0_xb)=0 v(xrowr.xr4.xc0_y)=0 v(xrowr.xr4.xc0_yb)={vdd}
+ v(xrowr.xr4.xc1_x)=0 v(xrowr.xr4.xc1_xb)={vdd} v(xrowr.xr4.xc1_y)={vdd} v(xrowr.xr4.xc1_yb)=0
+ v(xrowr.xr4.xc2_x)=0 v(xrowr.xr4.xc2_xb)={vdd} v(xrowr.xr4.xc2_y)=0 v(xrowr.xr4.xc2_yb)={vdd}
+ v(xrowr.xr4.xc3_x)={vdd} v(xrowr.xr4.xc3_xb)=0 v(xrowr.xr4.xc3_y)=0 v(xrowr.xr4.xc3_yb)={vdd}
+ v(xrowr.xc4.x)=0 v(xrowr.xc4.xb)={vdd} v(xrowr.xc4.y)={vdd} v(xrowr.xc4.yb)=0
+ v(xrowr.xc5.x)=0 v(xrowr.xc5.xb)={vdd} v(xrowr.xc5.y)=0 v(xrowr.xc5.yb)={vdd}
+ v(xrowr.xc6.x)={vdd} v(xrowr.xc6.xb)=0 v(xrowr.xc6.y)=0 v(xrowr.xc6.yb)={vdd}
+ v(xrowr.xc7.x)=0 v(xrowr.xc7.xb)={vdd} v(xrowr.xc7.y)={vdd} v(xrowr.xc7.yb)=0
+ v(xrowr.xc8.x)=0 v(xrowr.xc8.xb)={vdd} v(xrowr.xc8.y)=0 v(xrowr.xc8.yb)={vdd}
+ v(xrowr.xc9.x)={vdd} v(xrowr.xc9.xb)=0 v(xrowr.xc9.y)=0 v(xrowr.xc9.yb)={vdd}
+ v(xrowr.xc10.x)=0 v(xrowr.xc10.xb)={vdd} v(xrowr.xc10.y)={vdd} v(xrowr.xc10.yb)=0
+ v(xrowr.xc11.x)=0 v(xrowr.xc11.xb)={vdd} v(xrowr.xc11.y)=0 v(xrowr.xc11.yb)={vdd}
+ v(xrowr.xc12.x)={vdd} v(xrowr.xc12.xb)=0 v(xrowr.xc12.y)=0 v(xrowr.xc12.yb)={vdd}
+ v(xrowr.xc13.x)=0 v(xrowr.xc13.xb)={vdd} v(xrowr.xc13.y)={vdd} v(xrowr.xc13.yb)=0
+ v(xrowr.xc14.x)=0 v(xrowr.xc14.xb)={vdd} v(xrowr.xc14.y)=0 v(xrowr.xc14.yb)={vdd}
+ v(xrowr.xc15.x)={vdd} v(xrowr.xc15.xb)=0 v(xrowr.xc15.y)=0 v(xrowr.xc15.yb)={vdd}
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

* A 100 ps ceiling reads the same levels as 20 ps within 0.02 mV at ss_cold and ff_hot, and the
* MLD-tied-to-MLE fault still dips to -47 and -61 mV; it costs 40% less.
.tran 20p 20.9n 0 100p
.save v(CLK) v(PINA) v(PINR) v(PINB) v(PINC) v(xrowa.ml)
.control
run
let nerr = 0
let tr1 = -1
let tf1 = -1
let tr2 = -1
let trec = -1
meas tran tr1 when v(CLK)=half rise=1
meas tran tf1 when v(CLK)=half fall=1
meas tran tr2 when v(CLK)=half rise=2
if tf1 > 0
  let lvl = 0.95 * vddc
  meas tran trec when v(xrowa.ml)=$&lvl rise=1 td=$&tf1
end
* A reads 1 and C 0 before CLK fall, after the ML recharge and before the next rise; a sample
* that cannot be taken counts as two errors
let ts1 = -1
let ts2 = -1
let ts3 = -1
if tf1 > 0
  let ts1 = tf1 - 0.1n
end
if trec > tf1 and tf1 > 0
  let ts2 = trec + 0.2n
end
if tr2 > tf1 and tf1 > 0
  let ts3 = tr2 - 0.1n
end
if ts2 >= ts3
  let ts2 = -1
end
let k = 1
while k le 3
  if k eq 1
    let ts = ts1
  end
  if k eq 2
    let ts = ts2
  end
  if k eq 3
    let ts = ts3
  end
  let va = -1
  let vc = -1
  if ts > 0
    meas tran va find v(PINA) at=$&ts
    meas tran vc find v(PINC) at=$&ts
  end
  if va < -0.5 or vc < -0.5
    echo "ERROR: miss_hold: sample $&k missing"
    let nerr = nerr + 2
  else
    if va < half
      echo "miss_hold: sample $&k: row A (missing) reads MISS = 0"
      let nerr = nerr + 1
    end
    if vc > half
      echo "miss_hold: sample $&k: row C (matching) reads MISS = 1"
      let nerr = nerr + 1
    end
  end
  let k = k + 1
end
* the repeated miss R above 0.9 vdd and the repeated match B below 0.1 vdd
let vlo = -1
let vhi = -1
if tr1 > 0 and tr2 > tr1
  meas tran vlo min v(PINR) from=$&tr1 to=$&tr2
  meas tran vhi max v(PINB) from=$&tr1 to=$&tr2
end
if vlo < -0.5 or vhi < -0.5
  echo "ERROR: miss_hold: MISS levels from CLK rise to the next rise not measured"
  let nerr = nerr + 2
else
  if vlo < 0.9 * vddc
    echo "miss_hold: row R (missed, misses again) dips to $&vlo V"
    let nerr = nerr + 1
  end
  if vhi > 0.1 * vddc
    echo "miss_hold: row B (matched, matches again) rises to $&vhi V"
    let nerr = nerr + 1
  end
  let lo_mv = vlo * 1e3
  let hi_mv = vhi * 1e3
  echo "miss_low_mv = $&lo_mv"
  echo "match_high_mv = $&hi_mv"
end
echo "errors = $&nerr"
.endc
.end
