* colio: periphery of one ternary column (two bitline pairs X and Y).
* Ports: WD WM LE WEN BLPB SAE BLX BLBX BLY BLBY RD RM DONE VDD VDDL VDDA VSS (VDDL: the input
* latches' supply, VDD in the macro).
* Input latches (dlat) for WD and WM; encode X = NOR(WD, WM), Y = NOR(not WD, WM);
* per pair a PMOS precharge and equaliser from VDDA (BLPB low = on), a two-NMOS write
* stack per bitline (WEN on the bitline side, data below), a StrongARM latch with its
* inputs on BL and BLB, and a NAND SR latch that holds the result while SAE is low.
* Decode: RD = Y, RM = XNOR(X, Y); DONE = NOR(AND(sa outputs X), AND(sa outputs Y)).
* 100 devices: 2 x 10 latch, 2 LEB, 14 encode, 8 write, 6 precharge, 2 x 9 SA,
* 2 x 8 SR latch, 8 XNOR, 8 DONE.
.subckt colio WD WM LE WEN BLPB SAE BLX BLBX BLY BLBY RD RM DONE VDD VDDL VDDA VSS

* ---- input latches: LEB from one inverter; it drives the two latches' clocked gates only
XPLE LEB LE VDDL VDDL sg13_lv_pmos w=0.30u l=0.13u
XNLE LEB LE VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XLD WD LE LEB wdl VDDL VSS dlat
XLM WM LE LEB wml VDDL VSS dlat

* ---- encode (static, settles in the low phase long before WEN: minimum devices)
* wdb = not WD
XPWB wdb wdl VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNWB wdb wdl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* x = NOR(wd, wm): series PMOS twice the inverter's width, drives one write gate + one inverter
XPX1 px1 wdl VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPX2 x   wml px1 VDD sg13_lv_pmos w=0.60u l=0.13u
XNX1 x   wdl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNX2 x   wml VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* y = NOR(not wd, wm)
XPY1 py1 wdb VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPY2 y   wml py1 VDD sg13_lv_pmos w=0.60u l=0.13u
XNY1 y   wdb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNY2 y   wml VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* complements for the bitline-side write stacks
XPXB xb x VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNXB xb x VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPYB yb y VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNYB yb y VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* ---- bitline precharge and equaliser (VDDA, BLPB low = on)
* 0.3 um restores a bitline from 0 V (16 access drains + 16 fF wire) to 95% of VDDA in
* 0.75 ns at ss_cold (colio_rw, schematic: t_pre_ps), against a 2 ns target, so that a wire
* twice the estimate still fits; the 0.2 um equaliser evens out the last mV. Small devices
* keep the load on BLPB (32 pairs in the macro) and its switching energy low.
XPPX1 BLX  BLPB VDDA VDDA sg13_lv_pmos w=0.30u l=0.13u
XPPX2 BLBX BLPB VDDA VDDA sg13_lv_pmos w=0.30u l=0.13u
XPEX  BLX  BLPB BLBX VDDA sg13_lv_pmos w=0.20u l=0.13u
XPPY1 BLY  BLPB VDDA VDDA sg13_lv_pmos w=0.30u l=0.13u
XPPY2 BLBY BLPB VDDA VDDA sg13_lv_pmos w=0.30u l=0.13u
XPEY  BLY  BLPB BLBY VDDA sg13_lv_pmos w=0.20u l=0.13u

* ---- write drivers: two series NMOS w=0.8u l=0.13u per bitline (the stack that the storage
* cell's write margin assumes). BLB low writes Q = 1, BL low writes Q = 0. The other bitline
* floats (precharge off): at sf_cold 1.08 V it dips to 0.52 V while the cell flips, 0.24 to
* 0.32 ns after WEN (colio_rw with 10 fF of bitline wire, schematic); the writes pass at all
* five corners.
XNWX1 BLBX WEN wbx VSS sg13_lv_nmos w=0.80u l=0.13u
XNWX2 wbx  x   VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XNWX3 BLX  WEN wtx VSS sg13_lv_nmos w=0.80u l=0.13u
XNWX4 wtx  xb  VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XNWY1 BLBY WEN wby VSS sg13_lv_nmos w=0.80u l=0.13u
XNWY2 wby  y   VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XNWY3 BLY  WEN wty VSS sg13_lv_nmos w=0.80u l=0.13u
XNWY4 wty  yb  VSS VSS sg13_lv_nmos w=0.80u l=0.13u

* ---- StrongARM sense amplifiers (9T: the output reset PMOS also reset the inner nodes to
* VDD - Vtn through the cross-coupled NMOS). sxp high = BL above BLB = stored Q = 1.
* Input pair 0.6/0.15 um: sigma(dVt) = 3.9 mV um / sqrt(0.09 um2) * sqrt(2) = 18 mV from the
* kit's A_Vt (estimate), 3 sigma 55 mV, far below half of the split at SAE rise: the 10 ns
* wordline pulse leaves 1097 mV at ss_cold (colio_rw, schematic, bl_split_mv).
* Tail 1.0 um: SAE rise to DONE 567 ps at ss_cold, DONE driving 13 fF of wire to ctrl (colio_rw,
* schematic, t_sa_ps);
* SAE drives 32 tails in the macro, so the tail is not made wider.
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

* ---- SR latches (NAND pair, active-low set/reset from the SA outputs, hold while both high)
* xr = NAND(sxn, xrb), xrb = NAND(sxp, xr). NMOS 0.3 um in series, PMOS 0.3 um: yr also
* drives RD (one standard-cell input plus wire), the others two gates each.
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

* ---- decode: RD = y read (the latch node itself), RM = XNOR(x, y) = AOI22(xr.yrb + xrb.RD)
* drives one standard-cell input plus wire: series NMOS 0.3 um, series PMOS 0.6 um
XPM1 pm1 xr  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPM2 pm1 yrb VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPM3 RM  xrb pm1 VDD sg13_lv_pmos w=0.60u l=0.13u
XPM4 RM  RD  pm1 VDD sg13_lv_pmos w=0.60u l=0.13u
XNM1 RM  xr  nm1 VSS sg13_lv_nmos w=0.30u l=0.13u
XNM2 nm1 yrb VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XNM3 RM  xrb nm2 VSS sg13_lv_nmos w=0.30u l=0.13u
XNM4 nm2 RD  VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* ---- DONE = NOR(sxp.sxn, syp.syn): 0 while both SAs are reset (all outputs high), 1 once
* each SA has one output low. Drives one gate input of ctrl plus the DONE wire.
XPD1 pd1  sxp VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPD2 pd1  sxn VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPD3 DONE syp pd1 VDD sg13_lv_pmos w=0.60u l=0.13u
XPD4 DONE syn pd1 VDD sg13_lv_pmos w=0.60u l=0.13u
XND1 DONE sxp nd1 VSS sg13_lv_nmos w=0.30u l=0.13u
XND2 nd1  sxn VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XND3 DONE syp nd2 VSS sg13_lv_nmos w=0.30u l=0.13u
XND4 nd2  syn VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends colio
