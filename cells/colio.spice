* colio: periphery of one ternary column, bitline pairs X and Y
* VDDL: the input latches' supply, VDD in the macro
.subckt colio WD WM LE WEN BLPB SAE BLX BLBX BLY BLBY RD RM DONE VDD VDDL VDDA VSS

* ---- input latches, one LEB inverter for both
XPLE LEB LE VDDL VDDL sg13_lv_pmos w=0.30u l=0.13u
XNLE LEB LE VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XLD WD LE LEB wdl VDDL VSS dlat
XLM WM LE LEB wml VDDL VSS dlat

* ---- encode, minimum devices: settled long before WEN
* wdb = not WD
XPWB wdb wdl VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNWB wdb wdl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* x = NOR(wd, wm), series PMOS at twice the inverter's width
XPX1 px1 wdl VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPX2 x   wml px1 VDD sg13_lv_pmos w=0.60u l=0.13u
XNX1 x   wdl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNX2 x   wml VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* y = NOR(not wd, wm)
XPY1 py1 wdb VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPY2 y   wml py1 VDD sg13_lv_pmos w=0.60u l=0.13u
XNY1 y   wdb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNY2 y   wml VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* complements for the write stacks
XPXB xb x VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNXB xb x VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPYB yb y VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNYB yb y VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* ---- bitline precharge and equaliser
* 0.3 um: a bitline from 0 V to 95% of VDDA in 0.75 ns at ss_cold (target 2 ns); small, since
* BLPB drives 32 pairs
XPPX1 BLX  BLPB VDDA VDDA sg13_lv_pmos w=0.30u l=0.13u
XPPX2 BLBX BLPB VDDA VDDA sg13_lv_pmos w=0.30u l=0.13u
XPEX  BLX  BLPB BLBX VDDA sg13_lv_pmos w=0.20u l=0.13u
XPPY1 BLY  BLPB VDDA VDDA sg13_lv_pmos w=0.30u l=0.13u
XPPY2 BLBY BLPB VDDA VDDA sg13_lv_pmos w=0.30u l=0.13u
XPEY  BLY  BLPB BLBY VDDA sg13_lv_pmos w=0.20u l=0.13u

* ---- write drivers: two series 0.8 um NMOS a bitline, the stack of the write margin bench
* The other bitline floats and dips to 0.52 V while the cell flips (sf_cold 1.08 V).
XNWX1 BLBX WEN wbx VSS sg13_lv_nmos w=0.80u l=0.13u
XNWX2 wbx  x   VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XNWX3 BLX  WEN wtx VSS sg13_lv_nmos w=0.80u l=0.13u
XNWX4 wtx  xb  VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XNWY1 BLBY WEN wby VSS sg13_lv_nmos w=0.80u l=0.13u
XNWY2 wby  y   VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XNWY3 BLY  WEN wty VSS sg13_lv_nmos w=0.80u l=0.13u
XNWY4 wty  yb  VSS VSS sg13_lv_nmos w=0.80u l=0.13u

* ---- StrongARM sense amplifiers, 9T: the output reset PMOS also resets the inner nodes
* sxp high: stored Q = 1
* input pair 0.6/0.15 um: 3 sigma offset 55 mV (estimate) against a split of 1097 mV at ss_cold
* tail 1.0 um: SAE to DONE 567 ps at ss_cold; no wider, SAE drives 32 tails
XNTX  tx   SAE VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XNIX1 dxp  BLX  tx VSS sg13_lv_nmos w=0.60u l=0.15u
XNIX2 dxn  BLBX tx VSS sg13_lv_nmos w=0.60u l=0.15u
XNCX1 sxn  sxp dxp VSS sg13_lv_nmos w=0.40u l=0.13u
XNCX2 sxp  sxn dxn VSS sg13_lv_nmos w=0.40u l=0.13u
XPCX1 sxn  sxp VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPCX2 sxp  sxn VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPRX1 sxn  SAE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPRX2 sxp  SAE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNTY  ty   SAE VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XNIY1 dyp  BLY  ty VSS sg13_lv_nmos w=0.60u l=0.15u
XNIY2 dyn  BLBY ty VSS sg13_lv_nmos w=0.60u l=0.15u
XNCY1 syn  syp dyp VSS sg13_lv_nmos w=0.40u l=0.13u
XNCY2 syp  syn dyn VSS sg13_lv_nmos w=0.40u l=0.13u
XPCY1 syn  syp VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPCY2 syp  syn VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPRY1 syn  SAE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPRY2 syp  SAE VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* ---- SR latches, NAND pairs set and reset low by the SA outputs
* 0.3 um: the Y latch node is RD itself, into a cell input and wire
XPSX1 xr  sxn VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPSX2 xr  xrb VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNSX1 xr  sxn nsx1 VSS sg13_lv_nmos w=0.30u l=0.13u
XNSX2 nsx1 xrb VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPSX3 xrb sxp VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPSX4 xrb xr  VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNSX3 xrb sxp nsx2 VSS sg13_lv_nmos w=0.30u l=0.13u
XNSX4 nsx2 xr VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPSY1 RD  syn VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPSY2 RD  yrb VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNSY1 RD  syn nsy1 VSS sg13_lv_nmos w=0.30u l=0.13u
XNSY2 nsy1 yrb VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPSY3 yrb syp VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPSY4 yrb RD  VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNSY3 yrb syp nsy2 VSS sg13_lv_nmos w=0.30u l=0.13u
XNSY4 nsy2 RD VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* ---- RM = XNOR(x, y) as an AOI22, into a cell input and wire
XPM1 pm1 xr  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPM2 pm1 yrb VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPM3 RM  xrb pm1 VDD sg13_lv_pmos w=0.60u l=0.13u
XPM4 RM  RD  pm1 VDD sg13_lv_pmos w=0.60u l=0.13u
XNM1 RM  xr  nm1 VSS sg13_lv_nmos w=0.30u l=0.13u
XNM2 nm1 yrb VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XNM3 RM  xrb nm2 VSS sg13_lv_nmos w=0.30u l=0.13u
XNM4 nm2 RD  VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* ---- DONE: 1 once each SA has one output low
XPD1 pd1  sxp VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPD2 pd1  sxn VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPD3 DONE syp pd1 VDD sg13_lv_pmos w=0.60u l=0.13u
XPD4 DONE syn pd1 VDD sg13_lv_pmos w=0.60u l=0.13u
XND1 DONE sxp nd1 VSS sg13_lv_nmos w=0.30u l=0.13u
XND2 nd1  sxn VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XND3 DONE syp nd2 VSS sg13_lv_nmos w=0.30u l=0.13u
XND4 nd2  syn VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends colio
