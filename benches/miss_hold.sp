miss_hold: MISS held by the output latch of mlsa through the low phase, until the next CLK rise
* Two real tcam_row16 and 16 sldrv under the macro's ctrl, one search cycle and the whole low
* phase after it. Row A misses in one bit (cell 15, X = 1, key 1), row B matches (cell 15 holds
* Y = 1); columns 0..14 match in both rows. MISS of each row is sampled three times:
*   1. late in the evaluate, 0.1 ns before CLK falls at the pin;
*   2. 0.2 ns after the PRE recharge has brought row A's matchline back to 95% of vdd;
*   3. 0.1 ns before the next CLK rise at the pin.
* Row A must read 1 and row B 0 at each. An output latch left transparent follows the recharged
* matchline, and one reset while closed clears MISS at CLK fall: both read 0 at samples 2 and 3
* (errors 2 on broken copies at tt, schematic). A latch without its feedback inverter holds its
* node on capacitance through one 10 ns low phase and passes (tt and ff_hot); holding MISS longer
* than one low phase is not tested here.
* Prints errors (wrong samples; a sample that cannot be taken counts as an error), miss_low_mv
* (the lowest MISS of row A from CLK fall to the next CLK rise) and match_high_mv (the highest
* MISS of row B over the same time).
* Run settings as search_delay: trap with KLU, the settled precharge state from the operating
* point, CLK rising 0.5 ns in. A 50 ps step: at tt it gives miss_low_mv 1196.6 and match_high_mv
* 2.4, against 1196.4 and 3.2 with gear and a 5 ps step (schematic); the samples are levels.
.param tr=0.5n tf=10.5n
.option klu method=trap noopiter
* ctrl.spice includes sldrv.spice (its searchline replica is an sldrv)
.include ../cells/ctrl.spice
.include ../cells/tcam_row16.spice
.include loads.spice
.csparam half = {vdd/2}
.csparam vddc = {vdd}

* supplies: VDDA (array, precharge, keeper) apart from VDDP (periphery, the macro's VDD), both at
* the corner's vdd. The periphery node is not named VDD: ngspice 45 takes a node named like a
* parameter (vdd) for that parameter when it stands past the 100th node of an instance line (the
* 104-node tcam_row16 line had its supplies last until they were moved first), and that VDD floats
VDDP  VDDP  0 {vdd}
VDDA VDDA 0 {vdd}

* bench clock: PWL with 100 ps edges into kit cells; CLK is the macro pin. One 20 ns cycle, 50%
* duty: rise at tr, fall at tf = tr + 10 ns, and the next rise at tr + 20 ns
VCK  ck0 0 PWL(0 0 {tr} 0 {tr+0.1n} {vdd} {tf} {vdd} {tf+0.1n} 0 {tr+20n} 0 {tr+20.1n} {vdd})
XCK1 ck1 ck0 VDDP 0 sg13g2_buf_1
XCK2 CLK ck1 VDDP 0 sg13g2_buf_4

* the macro's sequencer on a search cycle: SE = 1, WE = RE = 0, DONE tied high (no read)
XCTRL CLK 0 0 VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP LE WLEN WEN SAE SLEN BLPB PREB MLE MLEB VDDP 0 ctrl
* loads of the control lines beyond this bench's circuit: 14 more rows and the wire
* (ctlload, benches/loads.spice)
XLCT PREB MLE MLEB SLEN LE VDDP VDDA 0 ctlload rows=14

* key: static during the run (inputs of the input latches), tied to the rails
* column 0: stored (X, Y) = (1, 0) in both rows, key 0
XSD0 0 0 LE SLEN SL0 SLB0 VDDP 0 sldrv
* column 1: stored (X, Y) = (0, 1) in both rows, key 1
XSD1 VDDP 0 LE SLEN SL1 SLB1 VDDP 0 sldrv
* column 2: stored (X, Y) = (0, 0) in both rows, key 0
XSD2 0 0 LE SLEN SL2 SLB2 VDDP 0 sldrv
* column 3: stored (X, Y) = (1, 0) in both rows, key 0
XSD3 0 0 LE SLEN SL3 SLB3 VDDP 0 sldrv
* column 4: stored (X, Y) = (0, 1) in both rows, key 1
XSD4 VDDP 0 LE SLEN SL4 SLB4 VDDP 0 sldrv
* column 5: stored (X, Y) = (0, 0) in both rows, key 1
XSD5 VDDP 0 LE SLEN SL5 SLB5 VDDP 0 sldrv
* column 6: stored (X, Y) = (1, 0) in both rows, key 0
XSD6 0 0 LE SLEN SL6 SLB6 VDDP 0 sldrv
* column 7: stored (X, Y) = (0, 1) in both rows, key 1
XSD7 VDDP 0 LE SLEN SL7 SLB7 VDDP 0 sldrv
* column 8: stored (X, Y) = (0, 0) in both rows, key 0
XSD8 0 0 LE SLEN SL8 SLB8 VDDP 0 sldrv
* column 9: stored (X, Y) = (1, 0) in both rows, key 0
XSD9 0 0 LE SLEN SL9 SLB9 VDDP 0 sldrv
* column 10: stored (X, Y) = (0, 1) in both rows, key 1
XSD10 VDDP 0 LE SLEN SL10 SLB10 VDDP 0 sldrv
* column 11: stored (X, Y) = (0, 0) in both rows, key 1
XSD11 VDDP 0 LE SLEN SL11 SLB11 VDDP 0 sldrv
* column 12: stored (X, Y) = (1, 0) in both rows, key 0
XSD12 0 0 LE SLEN SL12 SLB12 VDDP 0 sldrv
* column 13: stored (X, Y) = (0, 1) in both rows, key 1
XSD13 VDDP 0 LE SLEN SL13 SLB13 VDDP 0 sldrv
* column 14: stored (X, Y) = (0, 0) in both rows, key 0
XSD14 0 0 LE SLEN SL14 SLB14 VDDP 0 sldrv
* column 15: key 1; row A holds (X, Y) = (1, 0) and misses, row B holds (0, 1) and matches
XSD15 VDDP 0 LE SLEN SL15 SLB15 VDDP 0 sldrv

* searchline load beyond the two rows: the column wire (16 rows, about 80 um, 16 fF) and the
* compare stacks of 14 more matching rows, whose storage-gated device is off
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

* rows under test: bitlines held at VDDA by the column precharge (static on search cycles), WL low
XROWA 0 PREB MLE MLEB MISSA VDDP VDDA 0
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 tcam_row16
XROWB 0 PREB MLE MLEB MISSB VDDP VDDA 0
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 tcam_row16
* each MISS drives a standard-cell input and about 5 fF of wire
XLDA  missab MISSA VDDP 0 sg13g2_buf_1
XWSA  MISSA 0 cparasitic c=5f
XLDB  missbb MISSB VDDP 0 sg13g2_buf_1
XWSB  MISSB 0 cparasitic c=5f

* stored data (power-up state set by .ic; the storage cells are bistable); both output latches
* start holding MISS = 0, so that row A's 1 must be captured in this evaluate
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

.tran 50p 20.9n 0 50p
.save v(CLK) v(MISSA) v(MISSB) v(xrowa.ml) v(xrowb.ml) v(PREB) v(MLE)
.control
run
let nerr = 0
let tf1 = -1
let tr2 = -1
let trec = -1
meas tran tf1 when v(CLK)=half fall=1
meas tran tr2 when v(CLK)=half rise=2
if tf1 > 0
  let lvl = 0.95 * vddc
  meas tran trec when v(xrowa.ml)=$&lvl rise=1 td=$&tf1
end
* the three sample times; one that cannot be taken is -1 and counts as two errors (both rows)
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
  let vb = -1
  if ts > 0
    meas tran va find v(MISSA) at=$&ts
    meas tran vb find v(MISSB) at=$&ts
  end
  if va < -0.5 or vb < -0.5
    echo "ERROR: miss_hold: sample $&k missing"
    let nerr = nerr + 2
  else
    if va < half
      echo "miss_hold: sample $&k: row A (missing) reads MISS = 0"
      let nerr = nerr + 1
    end
    if vb > half
      echo "miss_hold: sample $&k: row B (matching) reads MISS = 1"
      let nerr = nerr + 1
    end
  end
  let k = k + 1
end
echo "errors = $&nerr"
let vlo = -1
let vhi = -1
if ts3 > tf1 and tf1 > 0
  meas tran vlo min v(MISSA) from=$&tf1 to=$&ts3
  meas tran vhi max v(MISSB) from=$&tf1 to=$&ts3
end
if vlo < -0.5 or vhi < -0.5
  echo "ERROR: miss_hold: MISS levels through the low phase not measured"
else
  let lo_mv = vlo * 1e3
  let hi_mv = vhi * 1e3
  echo "miss_low_mv = $&lo_mv"
  echo "match_high_mv = $&hi_mv"
end
.endc
.end
