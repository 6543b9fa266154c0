t_input: setup and hold of the macro's inputs to the CLK rise, at their input latches
* K and SE stand for every input: the others share their latches and are used later. SE also
* opens the key latches, so its setup covers theirs.
.param tr=4n tf=14n dk=-3n kup=1 ds=-3n sup=1
.option klu method=trap noopiter
.include ../../cells/ctrl.spice
.include ../loads.spice
.csparam half = {vdd/2}
.csparam quart = {vdd/4}
.csparam tckf = {tf}

VDDP VDDP 0 {vdd}
VDDA VDDA 0 {vdd}

* bench clock and inputs through kit buffers to the pins
VCK  ck0 0 PWL(0 0 {tr} 0 {tr+0.1n} {vdd} {tf} {vdd} {tf+0.1n} 0)
XCK1 ck1 ck0 VDDP 0 sg13g2_buf_1
XCK2 CLK ck1 VDDP 0 sg13g2_buf_4
VK  k0 0 PWL(0 {vdd*(1-kup)} {tr+dk} {vdd*(1-kup)} {tr+dk+0.1n} {vdd*kup})
XBK K k0 VDDP 0 sg13g2_buf_1
VSE s0 0 PWL(0 {vdd*(1-sup)} {tr+ds} {vdd*(1-sup)} {tr+ds+0.1n} {vdd*sup})
XBS SE s0 VDDP 0 sg13g2_buf_1

* sequencer, WE = RE = 0
XCTRL CLK 0 0 SE VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP LEA LEW LEK WLEN WEN SAE SLEN BLPB PREB MLE MLDB VDDP VDDP 0 ctrl
* control line loads: 16 rows, and the latch gates of 15 more sldrv on LEK and 16 colio on LEW
XLCT PREB MLE MLDB SLEN LEK VDDP VDDA 0 ctlload rows=16
XLKP VDDP LEK VDDP VDDP sg13_lv_pmos w=9.0u l=0.13u ng=15
XLKN 0 LEK 0 0 sg13_lv_nmos w=9.0u l=0.13u ng=15
XLWP VDDP LEW VDDP VDDP sg13_lv_pmos w=9.6u l=0.13u ng=16
XLWN 0 LEW 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=16
XWLW LEW 0 cparasitic c=26f
* SLEN's other 15 searchline drivers
XLSP VDDP SLEN VDDP VDDP sg13_lv_pmos w=15u l=0.13u ng=30
XLSN 0 SLEN 0 0 sg13_lv_nmos w=15u l=0.13u ng=30

* searchline driver under test, KM = 0, lines in their heaviest state
XSD K 0 LEK SLEN SL SLB VDDP VDDP 0 sldrv
XLS SL VDDA 0 slload_on rows=16
XLB SLB VDDA 0 slload_on rows=16

.options reltol=1e-4
.save v(CLK) v(K) v(SE) v(LEK) v(SLEN) v(MLE) v(SL) v(SLB)

.control
* Every vector that outlives one transient is made here, in the const plot, and each transient's
* plot is destroyed once read: a let on an existing const vector updates it in place.
let nbad = 0
let t_sl = 0
let t_slb = 0
let t_slen = 0
let lim_sl = 0
let lim_slb = 0
let lim_slen = 0
let setup_k = -1
let hold_k = -1
let setup_se = -1
let hold_se = -1
let lo = 0
let hi = 0
let it = 0
let mid = 0
let ok = 0
let d = 0
let su = 0
let found = 0
let dnew = 0
let dold = 0
* ---- nominal times, inputs settled 3 ns early (K = 1: SL rises; K = 0: SLB rises)
alterparam dk = -3n
alterparam kup = 1
reset
tran 10p 14.5n 0 20p
meas tran tck when v(CLK)=half rise=1
meas tran tsl when v(SL)=half rise=1
meas tran tslen when v(SLEN)=half rise=1
let t_sl = tsl - tck
let t_slen = tslen - tck
destroy all
alterparam kup = 0
reset
tran 10p 14.5n 0 20p
meas tran tck when v(CLK)=half rise=1
meas tran tslb when v(SLB)=half rise=1
let t_slb = tslb - tck
destroy all
let lim_sl = 1.1 * t_sl
let lim_slb = 1.1 * t_slb
let lim_slen = 1.1 * t_slen

* ---- K: four bisections (kup = 1, 0; setup, hold), between -3 and +3 ns
* A run passes when the new value's line reaches vdd/2 within 10% of its settled time and the old
* value's stays below vdd/4: a searchline above that starts discharging matchlines, and MLE above
* it opens the MISS latches on a cycle that is not a search.
foreach up 1 0
  alterparam kup = $up
  * setup: the new value passes at lo, fails at hi
  let found = 0
  let dnew = -3e-9
  let lo = -3e-9
  let hi = 3e-9
  let it = 0
  while it < 9
    let mid = (lo + hi) / 2
    alterparam dk = $&mid
    reset
    tran 10p 14.5n 0 20p
    meas tran tck when v(CLK)=half rise=1
    meas tran tin when v(K)=half cross=1
    let tnew = 1
    let vnew = 0
    let pold = 1
    if $up = 1
      meas tran tnew when v(SL)=half rise=1
      meas tran vnew find v(SL) at=13.9n
      meas tran pold max v(SLB) from=0 to=13.9n
      let ok = ((tnew - tck) le lim_sl) & (vnew gt half) & (pold lt quart)
    else
      meas tran tnew when v(SLB)=half rise=1
      meas tran vnew find v(SLB) at=13.9n
      meas tran pold max v(SL) from=0 to=13.9n
      let ok = ((tnew - tck) le lim_slb) & (vnew gt half) & (pold lt quart)
    end
    let d = tin - tck
    if ok
      let lo = mid
      let dnew = d
      let found = 1
    else
      let hi = mid
    end
    destroy all
    let it = it + 1
  end
  if found = 0
    echo t_input: K never passes with the new value captured
    let nbad = nbad + 1
  end
  let su = -dnew
  if su > setup_k
    let setup_k = su
  end
  * hold: the old value fails at lo, passes at hi
  let lo = -3e-9
  let hi = 3e-9
  let it = 0
  let dold = 3e-9
  let found = 0
  while it < 9
    let mid = (lo + hi) / 2
    alterparam dk = $&mid
    reset
    tran 10p 14.5n 0 20p
    meas tran tck when v(CLK)=half rise=1
    meas tran tin when v(K)=half cross=1
    let told = 1
    let vold = 0
    let pnew = 1
    if $up = 1
      meas tran told when v(SLB)=half rise=1
      meas tran vold find v(SLB) at=13.9n
      meas tran pnew max v(SL) from=0 to=13.9n
      let ok = ((told - tck) le lim_slb) & (vold gt half) & (pnew lt quart)
    else
      meas tran told when v(SL)=half rise=1
      meas tran vold find v(SL) at=13.9n
      meas tran pnew max v(SLB) from=0 to=13.9n
      let ok = ((told - tck) le lim_sl) & (vold gt half) & (pnew lt quart)
    end
    let d = tin - tck
    if ok
      let hi = mid
      let dold = d
      let found = 1
    else
      let lo = mid
    end
    destroy all
    let it = it + 1
  end
  if found = 0
    echo t_input: K never passes with the old value kept
    let nbad = nbad + 1
  end
  if dold > hold_k
    let hold_k = dold
  end
end

* ---- SE: the same, on SLEN and MLE (K settled at 1)
alterparam dk = -3n
alterparam kup = 1
foreach up 1 0
  alterparam sup = $up
  let found = 0
  let dnew = -3e-9
  let lo = -3e-9
  let hi = 3e-9
  let it = 0
  while it < 9
    let mid = (lo + hi) / 2
    alterparam ds = $&mid
    reset
    tran 10p 14.5n 0 20p
    meas tran tck when v(CLK)=half rise=1
    meas tran tin when v(SE)=half cross=1
    let ton = 1
    let von = 0
    let mon = 0
    let pslen = 1
    let pmle = 1
    if $up = 1
      meas tran ton when v(SLEN)=half rise=1
      meas tran von find v(SLEN) at=13.9n
      meas tran mon find v(MLE) at=13.9n
      let ok = ((ton - tck) le lim_slen) & (von gt half) & (mon gt half)
    else
      meas tran pslen max v(SLEN) from=0 to=13.9n
      meas tran pmle max v(MLE) from=0 to=13.9n
      let ok = (pslen lt quart) & (pmle lt quart)
    end
    let d = tin - tck
    if ok
      let lo = mid
      let dnew = d
      let found = 1
    else
      let hi = mid
    end
    destroy all
    let it = it + 1
  end
  if found = 0
    echo t_input: SE never passes with the new value captured
    let nbad = nbad + 1
  end
  let su = -dnew
  if su > setup_se
    let setup_se = su
  end
  let lo = -3e-9
  let hi = 3e-9
  let it = 0
  let dold = 3e-9
  let found = 0
  while it < 9
    let mid = (lo + hi) / 2
    alterparam ds = $&mid
    reset
    tran 10p 14.5n 0 20p
    meas tran tck when v(CLK)=half rise=1
    meas tran tin when v(SE)=half cross=1
    let ton = 1
    let von = 0
    let mon = 0
    let pslen = 1
    let pmle = 1
    if $up = 0
      meas tran ton when v(SLEN)=half rise=1
      meas tran von find v(SLEN) at=13.9n
      meas tran mon find v(MLE) at=13.9n
      let ok = ((ton - tck) le lim_slen) & (von gt half) & (mon gt half)
    else
      meas tran pslen max v(SLEN) from=0 to=13.9n
      meas tran pmle max v(MLE) from=0 to=13.9n
      let ok = (pslen lt quart) & (pmle lt quart)
    end
    let d = tin - tck
    if ok
      let hi = mid
      let dold = d
      let found = 1
    else
      let lo = mid
    end
    destroy all
    let it = it + 1
  end
  if found = 0
    echo t_input: SE never passes with the old value kept
    let nbad = nbad + 1
  end
  if dold > hold_se
    let hold_se = dold
  end
end

let setup_k_ps = setup_k * 1e12
let hold_k_ps = hold_k * 1e12
let setup_se_ps = setup_se * 1e12
let hold_se_ps = hold_se * 1e12
let t_sl_ns = t_sl * 1e9
let t_slen_ns = t_slen * 1e9
print setup_k_ps hold_k_ps setup_se_ps hold_se_ps t_sl_ns t_slen_ns nbad
.endc
.end
