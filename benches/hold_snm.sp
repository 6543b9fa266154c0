* hold_snm: hold static noise margin of one sram6t, the largest square of its butterfly
* Both sweeps run on the same instance, so that one mismatch sample is one cell.

XDUT BL BLB WL Q QB VDDA 0 sram6t

VDDA VDDA 0 {vdd}
VDD  VDD  0 {vdd}
VBL  BL   0 {vdd}
VBLB BLB  0 {vdd}
* wordline low from a kit buffer
VWLIN wlin 0 0
XWL WL wlin VDD 0 sg13g2_buf_1

* loop breaking: 1 ohm while forcing, 1 Tohm (1 pA) while open
VFQ  fq  0 0
VFQB fqb 0 0
RFQ  fq  Q  1e12
RFQB fqb QB 1
.csparam vsup = {vdd}

.control
set wr_singlescale
set wr_vecnames
shell rm -f vtc_inv1.txt vtc_inv2.txt
let step = vsup / 200
* sweep 1: QB forced, Q read (inverter 1: input QB, output Q)
dc VFQB 0 $&vsup $&step
if length(v(q)) < 200
  echo "error: hold_snm sweep 1 did not complete"
  quit 1
end
wrdata vtc_inv1.txt v(q)
destroy all
* sweep 2: Q forced, QB read (inverter 2: input Q, output QB)
alter RFQB 1e12
alter RFQ 1
dc VFQ 0 $&vsup $&step
if length(v(qb)) < 200
  echo "error: hold_snm sweep 2 did not complete"
  quit 1
end
wrdata vtc_inv2.txt v(qb)
.endc
.end
