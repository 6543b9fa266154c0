row_cml: matchline capacitance and leakage of a matching row, ML forced (characterisation)
.include ../cells/tcam_row4.spice
VDDP VDDP 0 {vdd}
VDDA VDDA 0 {vdd}
* ML held at vdd for the leakage, then ramped to 0 and back for the charge
VML ML 0 PWL(0 {vdd} 3n {vdd} 4n 0 5n 0 6n {vdd} 8n {vdd})
VMLE MLE 0 0
VMLDB MLDB 0 {vdd}
XR4 VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA 0 VDDP VDDP 0 0 VDDP 0 VDDP 0 VDDP MLE MLDB ML MISS VDDP VDDA 0 tcam_row4
XC4 VDDA VDDA VDDA VDDA 0 VDDP 0 ML VDDA 0 tcam_cell
XC5 VDDA VDDA VDDA VDDA 0 VDDP 0 ML VDDA 0 tcam_cell
XC6 VDDA VDDA VDDA VDDA 0 0 VDDP ML VDDA 0 tcam_cell
XC7 VDDA VDDA VDDA VDDA 0 VDDP 0 ML VDDA 0 tcam_cell
XC8 VDDA VDDA VDDA VDDA 0 0 VDDP ML VDDA 0 tcam_cell
XC9 VDDA VDDA VDDA VDDA 0 0 VDDP ML VDDA 0 tcam_cell
XC10 VDDA VDDA VDDA VDDA 0 VDDP 0 ML VDDA 0 tcam_cell
XC11 VDDA VDDA VDDA VDDA 0 VDDP 0 ML VDDA 0 tcam_cell
XC12 VDDA VDDA VDDA VDDA 0 0 VDDP ML VDDA 0 tcam_cell
XC13 VDDA VDDA VDDA VDDA 0 VDDP 0 ML VDDA 0 tcam_cell
XC14 VDDA VDDA VDDA VDDA 0 0 VDDP ML VDDA 0 tcam_cell
XC15 VDDA VDDA VDDA VDDA 0 0 VDDP ML VDDA 0 tcam_cell
XWML0 ML 0 cparasitic c=6.1f
XWML1 ML 0 cparasitic c=6.1f
XWML2 ML 0 cparasitic c=6.1f
.csparam vsup = {vdd}
.ic v(xr4.xsa_m)={vdd}
+ v(xr4.xc0_x)={vdd} v(xr4.xc0_xb)=0 v(xr4.xc0_y)=0 v(xr4.xc0_yb)={vdd}
+ v(xr4.xc1_x)=0 v(xr4.xc1_xb)={vdd} v(xr4.xc1_y)={vdd} v(xr4.xc1_yb)=0
+ v(xr4.xc2_x)=0 v(xr4.xc2_xb)={vdd} v(xr4.xc2_y)=0 v(xr4.xc2_yb)={vdd}
+ v(xr4.xc3_x)={vdd} v(xr4.xc3_xb)=0 v(xr4.xc3_y)=0 v(xr4.xc3_yb)={vdd}
+ v(xc4.x)=0 v(xc4.xb)={vdd} v(xc4.y)={vdd} v(xc4.yb)=0
+ v(xc5.x)=0 v(xc5.xb)={vdd} v(xc5.y)=0 v(xc5.yb)={vdd}
+ v(xc6.x)={vdd} v(xc6.xb)=0 v(xc6.y)=0 v(xc6.yb)={vdd}
+ v(xc7.x)=0 v(xc7.xb)={vdd} v(xc7.y)={vdd} v(xc7.yb)=0
+ v(xc8.x)=0 v(xc8.xb)={vdd} v(xc8.y)=0 v(xc8.yb)={vdd}
+ v(xc9.x)={vdd} v(xc9.xb)=0 v(xc9.y)=0 v(xc9.yb)={vdd}
+ v(xc10.x)=0 v(xc10.xb)={vdd} v(xc10.y)={vdd} v(xc10.yb)=0
+ v(xc11.x)=0 v(xc11.xb)={vdd} v(xc11.y)=0 v(xc11.yb)={vdd}
+ v(xc12.x)={vdd} v(xc12.xb)=0 v(xc12.y)=0 v(xc12.yb)={vdd}
+ v(xc13.x)=0 v(xc13.xb)={vdd} v(xc13.y)={vdd} v(xc13.yb)=0
+ v(xc14.x)=0 v(xc14.xb)={vdd} v(xc14.y)=0 v(xc14.yb)={vdd}
+ v(xc15.x)={vdd} v(xc15.xb)=0 v(xc15.y)=0 v(xc15.yb)={vdd}
.tran 10p 8n 0 10p
.control
run
let iml = -i(VML)
meas tran ileak find iml at=2.9n
meas tran q integ i(VML) from=3n to=4.5n
let cml = abs(q)/vsup*1e15
let il = ileak*1e9
echo "c_ml_ff = $&cml"
echo "i_leak_row_na = $&il"
.endc
.end
