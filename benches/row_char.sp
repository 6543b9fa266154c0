row_char: one compare stack, the keeper and the sense inverter's trip (characterisation)
.include ../cells/tcam_cell.spice
VDD vdd 0 {vdd}
* stack, X = 1 and SL high, ML at vdd/2
VML ml 0 {vdd/2}
VSL sl 0 {vdd}
XC 0 0 0 0 0 sl 0 ml vdd 0 tcam_cell
.ic v(xc.x)={vdd} v(xc.xb)=0 v(xc.y)=0 v(xc.yb)={vdd}
* keeper of mlsa alone, ML at vdd/2, gate low
VMK mk 0 {vdd/2}
XKP mk 0 vdd vdd sg13_lv_pmos w=0.15u l=4.0u
* sense inverter of mlsa, input tied to output
XSP so so vdd vdd sg13_lv_pmos w=1.00u l=0.13u
XSN so so 0 0 sg13_lv_nmos w=0.30u l=0.13u
.tran 10p 1n 0 10p
.control
run
let istack = -1
let ikeep = -1
let vtrip = -1
let ist = -i(VML)
let ik = i(VMK)
meas tran istack find ist at=0.9n
meas tran ikeep find ik at=0.9n
meas tran vtrip find v(so) at=0.9n
if istack <= 0 or ikeep <= 0 or vtrip <= 0
  echo "ERROR: row_char: a current or the trip was not measured"
else
  let a = istack*1e6
  let b = ikeep*1e6
  let r = ikeep/istack*100
  echo "istack_ua = $&a"
  echo "ikeep_ua = $&b"
  echo "keep_pct = $&r"
  echo "vtrip_v = $&vtrip"
end
.endc
.end
