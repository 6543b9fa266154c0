* sram6t: one 6T storage cell of the ternary cell (two per tcam_cell, 512 in the macro)
* Ports: BL BLB WL Q QB VDDA VSS.  Q is the node on the BL side; NMOS body VSS, PMOS body VDDA.
* Sizes from the gm/ID and delay tables of design/gmid (tt, 27 C unless named) and fixed on the
* butterfly benches hold_snm, read_snm and write_margin; the argument is in the Storage-cell
* sizing document. Per um at |VGS| = |VDS| = vdd, from the tables' summary:
*   NMOS L 0.13/0.2/0.3 um: Ion 401/374/320 uA (tt), Ioff 1.9/5.4/9.9 nA (ff_hot): the kit's
*     NMOS threshold falls and its leakage grows as L grows, so every NMOS takes L = 0.13 um.
*   PMOS L 0.13/0.2/0.3 um: Ion 211/128/89 uA (tt), Ioff 4.2/1.0/0.53 nA (ff_hot): a long
*     pull-up leaks 8x less and is weaker against the access device, both wanted here.
.subckt sram6t BL BLB WL Q QB VDDA VSS
* pull-downs: cell ratio PD/PG = 0.40/0.20 = 2.0 at equal L (at least 2 for read SNM at fs_hot);
* read_snm 1.08 V, schematic, 30 samples: mean - 3 sigma 119.9 mV at ff_hot, the worst corner;
* 0.45 um (with 0.15/0.20 pull-ups) gave 7 mV more read SNM at fs_hot for 0.10 nA more leakage
XMN1 Q  QB VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XMN2 QB Q  VSS VSS sg13_lv_nmos w=0.40u l=0.13u
* pull-ups: minimum W, L = 0.3 um: Ion 0.15 x 89 = 13 uA against the access device's
* 0.20 x 401 = 80 uA (ratio 0.17, 0.40 at L = 0.13), so a write wins at sf_cold with margin
* (write_margin sf_cold 1.08 V, 30 samples: mean - 3 sigma 225 mV; nominal 291 mV, against 152 mV
* with 0.15/0.13 pull-ups); its ff_hot leakage falls from 0.64 to 0.08 nA: one cell 1.48 nA mean
* at ff_hot 1.32 V (30 samples, settled transient), 512 cells 0.76 uA
XMP1 Q  QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.30u
XMP2 QB Q  VDDA VDDA sg13_lv_pmos w=0.15u l=0.30u
* access devices: W = 0.20 um for the read current into the bitline (Ion 0.20 x 401 = 80 uA
* alone, tt) at 0.37 nA of ff_hot leakage each; minimum L, the least leaky NMOS
XMA1 BL  WL Q  VSS sg13_lv_nmos w=0.20u l=0.13u
XMA2 BLB WL QB VSS sg13_lv_nmos w=0.20u l=0.13u
.ends sram6t
