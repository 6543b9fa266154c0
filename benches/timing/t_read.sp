t_read: CLK fall to RD and RM, and the shortest CLK high and low times for writes and reads
* Row 0 starts at (1, 0), so the first write flips both cells, and the read latch starts at RD = 0,
* RM = 1, so the first read moves both outputs.
.param t0=1n th=10n tl=10n
* run settings as colio_rw, the step 200 ps: the shortest phases are about 1 ns
.option klu method=trap
.include ../../cells/ctrl.spice
.include ../../cells/dec4to16.spice
.include ../../cells/colio.spice
.include ../loads.spice
.csparam half = {vdd/2}

VDD  VDD  0 {vdd}
VDDA VDDA 0 {vdd}
VSS  VSS  0 0

* ---- bench clock and inputs through kit buffers; inputs launched 0.2 ns after CLK fall
.param p={th+tl}
VCK ck0 0 PWL(0 0 {t0} 0 {t0+0.1n} {vdd} {t0+th} {vdd} {t0+th+0.1n} 0
+ {t0+p} 0 {t0+p+0.1n} {vdd} {t0+p+th} {vdd} {t0+p+th+0.1n} 0
+ {t0+2*p} 0 {t0+2*p+0.1n} {vdd} {t0+2*p+th} {vdd} {t0+2*p+th+0.1n} 0
+ {t0+3*p} 0 {t0+3*p+0.1n} {vdd} {t0+3*p+th} {vdd} {t0+3*p+th+0.1n} 0
+ {t0+4*p} 0 {t0+4*p+0.1n} {vdd})
XCK1 ck1 ck0 VDD VSS sg13g2_buf_1
XCK2 CLK ck1 VDD VSS sg13g2_buf_4
* write (WD, WM) = (1, 0), read, write (0, 0), read; WD is 1 on reads and must not reach the cells
.param l1={t0+th+0.2n} l2={t0+p+th+0.2n} l3={t0+2*p+th+0.2n}
VWE we0 0 PWL(0 {vdd} {l1} {vdd} {l1+0.1n} 0 {l2} 0 {l2+0.1n} {vdd} {l3} {vdd} {l3+0.1n} 0)
VRE re0 0 PWL(0 0 {l1} 0 {l1+0.1n} {vdd} {l2} {vdd} {l2+0.1n} 0 {l3} 0 {l3+0.1n} {vdd})
VWD wd0 0 PWL(0 {vdd} {l2} {vdd} {l2+0.1n} 0 {l3} 0 {l3+0.1n} {vdd})
VWM wm0 0 PWL(0 0 {l1} 0 {l1+0.1n} {vdd} {l2} {vdd} {l2+0.1n} 0 {l3} 0 {l3+0.1n} {vdd})
XBWE WE we0 VDD VSS sg13g2_buf_1
XBRE RE re0 VDD VSS sg13g2_buf_1
XBWD WD wd0 VDD VSS sg13g2_buf_1
XBWM WM wm0 VDD VSS sg13g2_buf_1

* ---- sequencer and decoder, address 0; this column's DONE on every DONE input
XCTRL CLK WE RE 0 DONE DONE DONE DONE DONE DONE DONE DONE DONE DONE DONE DONE DONE DONE DONE DONE
+ LEA LEW LEK WLEN WEN SAE SLEN BLPB PREB MLE MLDB VDD VDD VSS ctrl
XDEC 0 0 0 0 LEA WLEN wl0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VDD VSS dec4to16
XWLA LEA VSS cparasitic c=4f
XLCT PREB MLE MLDB SLEN LEK VDD VDDA VSS ctlload rows=16
XLCL LEW LEK WEN SAE BLPB VDD VDDA VSS colload cols=15
XWWE WLEN VSS cparasitic c=16f
XWDN DONE VSS cparasitic c=13f
* WL0: the other 15 columns' access gates and the row's wire
.subckt wlrow WL VDDA VSS
XA0 VDDA WL VSS  VSS sg13_lv_nmos w=6.0u l=0.13u ng=30
XA1 VDDA WL VDDA VSS sg13_lv_nmos w=6.0u l=0.13u ng=30
XW  WL VSS cparasitic c=42.6f
.ends wlrow
XLW0 wl0 VDDA VSS wlrow

* ---- column under test
Xcol WD WM LEW WEN BLPB SAE BLX BLBX BLY BLBY RD RM DONE VDD VDD VDDA VSS colio
* output buffers, wire and a cell input on each pin
XOrd RDP RD VDD VSS sg13g2_buf_2
XOrm RMP RM VDD VSS sg13g2_buf_2
XWrd RDP VSS cparasitic c=5f
XWrm RMP VSS cparasitic c=5f
XLrd rdo RDP VDD VSS sg13g2_inv_1
XLrm rmo RMP VDD VSS sg13g2_inv_1

* ---- bitline wire
XCbx  BLX  VSS cparasitic c=16f
XCbbx BLBX VSS cparasitic c=16f
XCby  BLY  VSS cparasitic c=16f
XCbby BLBY VSS cparasitic c=16f

* ---- 16 storage cells on each pair (only row 0's wordline is driven)
Xcx0  BLX BLBX wl0  qx0 qbx0 VDDA VSS sram6t
Xcx1  BLX BLBX VSS  qx1 qbx1 VDDA VSS sram6t
Xcx2  BLX BLBX VSS  qx2 qbx2 VDDA VSS sram6t
Xcx3  BLX BLBX VSS  qx3 qbx3 VDDA VSS sram6t
Xcx4  BLX BLBX VSS  qx4 qbx4 VDDA VSS sram6t
Xcx5  BLX BLBX VSS  qx5 qbx5 VDDA VSS sram6t
Xcx6  BLX BLBX VSS  qx6 qbx6 VDDA VSS sram6t
Xcx7  BLX BLBX VSS  qx7 qbx7 VDDA VSS sram6t
Xcx8  BLX BLBX VSS  qx8 qbx8 VDDA VSS sram6t
Xcx9  BLX BLBX VSS  qx9 qbx9 VDDA VSS sram6t
Xcx10 BLX BLBX VSS  qx10 qbx10 VDDA VSS sram6t
Xcx11 BLX BLBX VSS  qx11 qbx11 VDDA VSS sram6t
Xcx12 BLX BLBX VSS  qx12 qbx12 VDDA VSS sram6t
Xcx13 BLX BLBX VSS  qx13 qbx13 VDDA VSS sram6t
Xcx14 BLX BLBX VSS  qx14 qbx14 VDDA VSS sram6t
Xcx15 BLX BLBX VSS  qx15 qbx15 VDDA VSS sram6t
Xcy0  BLY BLBY wl0  qy0 qby0 VDDA VSS sram6t
Xcy1  BLY BLBY VSS  qy1 qby1 VDDA VSS sram6t
Xcy2  BLY BLBY VSS  qy2 qby2 VDDA VSS sram6t
Xcy3  BLY BLBY VSS  qy3 qby3 VDDA VSS sram6t
Xcy4  BLY BLBY VSS  qy4 qby4 VDDA VSS sram6t
Xcy5  BLY BLBY VSS  qy5 qby5 VDDA VSS sram6t
Xcy6  BLY BLBY VSS  qy6 qby6 VDDA VSS sram6t
Xcy7  BLY BLBY VSS  qy7 qby7 VDDA VSS sram6t
Xcy8  BLY BLBY VSS  qy8 qby8 VDDA VSS sram6t
Xcy9  BLY BLBY VSS  qy9 qby9 VDDA VSS sram6t
Xcy10 BLY BLBY VSS  qy10 qby10 VDDA VSS sram6t
Xcy11 BLY BLBY VSS  qy11 qby11 VDDA VSS sram6t
Xcy12 BLY BLBY VSS  qy12 qby12 VDDA VSS sram6t
Xcy13 BLY BLBY VSS  qy13 qby13 VDDA VSS sram6t
Xcy14 BLY BLBY VSS  qy14 qby14 VDDA VSS sram6t
Xcy15 BLY BLBY VSS  qy15 qby15 VDDA VSS sram6t
.ic v(qx1)={vdd} v(qbx1)=0 v(qy1)={vdd} v(qby1)=0
.ic v(qx2)={vdd} v(qbx2)=0 v(qy2)={vdd} v(qby2)=0
.ic v(qx3)={vdd} v(qbx3)=0 v(qy3)={vdd} v(qby3)=0
.ic v(qx4)={vdd} v(qbx4)=0 v(qy4)={vdd} v(qby4)=0
.ic v(qx5)={vdd} v(qbx5)=0 v(qy5)={vdd} v(qby5)=0
.ic v(qx6)={vdd} v(qbx6)=0 v(qy6)={vdd} v(qby6)=0
.ic v(qx7)={vdd} v(qbx7)=0 v(qy7)={vdd} v(qby7)=0
.ic v(qx8)={vdd} v(qbx8)=0 v(qy8)={vdd} v(qby8)=0
.ic v(qx9)={vdd} v(qbx9)=0 v(qy9)={vdd} v(qby9)=0
.ic v(qx10)={vdd} v(qbx10)=0 v(qy10)={vdd} v(qby10)=0
.ic v(qx11)={vdd} v(qbx11)=0 v(qy11)={vdd} v(qby11)=0
.ic v(qx12)={vdd} v(qbx12)=0 v(qy12)={vdd} v(qby12)=0
.ic v(qx13)={vdd} v(qbx13)=0 v(qy13)={vdd} v(qby13)=0
.ic v(qx14)={vdd} v(qbx14)=0 v(qy14)={vdd} v(qby14)=0
.ic v(qx15)={vdd} v(qbx15)=0 v(qy15)={vdd} v(qby15)=0
.ic v(qx0)={vdd} v(qbx0)=0 v(qy0)=0 v(qby0)={vdd}
* read latches start at RD = 0, RM = 1
.ic v(xcol.xr)=0 v(xcol.xrb)={vdd} v(RD)=0 v(xcol.yrb)={vdd}

.options reltol=1e-4
.save v(CLK) v(RDP) v(RMP) v(qx0) v(qy0)

.control
* Every vector that outlives one transient is made here, in the const plot, and each transient's
* plot is destroyed once read: a let on an existing const vector updates it in place.
let errors = 0
let nbad = 0
let lo = 0
let hi = 0
let mid = 0
let it = 0
let tstop = 0
let t_rd = 0
let t_rd_min = 0
let phase = 0
* bisection of the high time (phase 0), then of the low time (phase 1), the other at 10 ns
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
      let tstop = 1e-9 + 4 * (mid + 10e-9) + 0.8e-9
    else
      alterparam tl = $&mid
      let tstop = 1e-9 + 4 * (mid + 10e-9) + 0.8e-9
    end
    reset
    tran 50p $&tstop 0 200p
    let xq = -1
    let yq = -1
    let rd1 = -1
    let rm1 = -1
    let xq2 = -1
    let yq2 = -1
    let rd2 = -1
    let rm2 = -1
    meas tran tr1 when v(CLK)=half rise=2
    meas tran tr2 when v(CLK)=half rise=3
    meas tran tr3 when v(CLK)=half rise=4
    meas tran tr4 when v(CLK)=half rise=5
    let s1 = tr1 - 0.1n
    let s2 = tr2 - 0.1n
    let s3 = tr3 - 0.1n
    let s4 = tr4 - 0.1n
    meas tran xq find v(qx0) at=$&s1
    meas tran yq find v(qy0) at=$&s1
    meas tran rd1 find v(RDP) at=$&s2
    meas tran rm1 find v(RMP) at=$&s2
    meas tran xq2 find v(qx0) at=$&s3
    meas tran yq2 find v(qy0) at=$&s3
    meas tran rd2 find v(RDP) at=$&s4
    meas tran rm2 find v(RMP) at=$&s4
    let nbad = (xq gt half) + (xq lt -0.5) + (yq lt half) + (rd1 lt half) + (rm1 gt half) + (rm1 lt -0.5)
    let nbad = nbad + (xq2 lt half) + (yq2 gt half) + (yq2 lt -0.5) + (rd2 gt half) + (rd2 lt -0.5) + (rm2 gt half) + (rm2 lt -0.5)
    if it = 0
      if nbad > 0
        echo "ERROR: t_read: the four operations fail with 10 ns phases (phase $&phase)"
        let errors = errors + 1
      else
        if phase = 0
          * 10 ns high and low: CLK fall to RD and RM
          meas tran tf2 when v(CLK)=half fall=2
          meas tran tf4 when v(CLK)=half fall=4
          meas tran trd1 when v(RDP)=half rise=1
          meas tran trm1 when v(RMP)=half fall=1
          meas tran trd2 when v(RDP)=half fall=1
          let t_rd = trd1 - tf2
          let t_rd_min = t_rd
          if (trm1 - tf2) > t_rd
            let t_rd = trm1 - tf2
          end
          if (trd2 - tf4) > t_rd
            let t_rd = trd2 - tf4
          end
          if (trm1 - tf2) < t_rd_min
            let t_rd_min = trm1 - tf2
          end
          if (trd2 - tf4) < t_rd_min
            let t_rd_min = trd2 - tf4
          end
        end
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
let t_rd_ns = t_rd * 1e9
let t_rd_min_ns = t_rd_min * 1e9
print t_rd_ns t_rd_min_ns t_high_min_ns t_low_min_ns errors
.endc
.end
