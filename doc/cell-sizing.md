# Storage-cell sizing (`sram6t`)

The macro's design technique: the storage cell's pull-down, pull-up and access sizes are set from
gm/ID and delay tables of the kit's devices, then fixed on the butterfly's static noise margin
(the largest square in the smaller lobe). All figures below are schematic simulations with
ngspice and the kit's PSP models, unless named otherwise.

## Tables

`make tables` runs `design/gmid/gen_gmid.py`, which sweeps sg13_lv NMOS and PMOS (W = 1 um,
L = 0.13, 0.2, 0.3 um, |VDS| = 0.6 V, tt, 27 C) and writes gm/ID, ID/W, fT, Cgg/W and C*V/I
(`gmid_nmos.csv`, `gmid_pmos.csv`, `gmid.png`), and a summary of Ion, Ioff, Vth and Cgg*vdd/Ion
at |VGS| = |VDS| = vdd for tt, ss_cold and ff_hot (`summary.csv`). What sizes the cell:

| per um, VGS = VDS = vdd | NMOS L 0.13 / 0.2 / 0.3 | PMOS L 0.13 / 0.2 / 0.3 |
|---|---|---|
| Ion, tt 1.2 V 27 C (uA) | 401 / 374 / 320 | 211 / 128 / 89 |
| Ioff, ff_hot 1.32 V 85 C (nA) | 1.9 / 5.4 / 9.9 | 4.2 / 1.0 / 0.53 |
| Cgg*vdd/Ion, tt (ps) | 1.7 / 4.1 / 8.4 | 2.5 / 10.7 / 27.7 |

- The kit's NMOS leaks more as L grows (its threshold falls with L: 0.45 V at 0.13 um, 0.33 V at
  0.3 um, tt), so every NMOS of the cell takes L = 0.13 um.
- The PMOS is half as strong as the NMOS per um and leaks 2.3x more at L = 0.13 um; at L = 0.3 um it
  leaks 8x less and carries 42% of its L = 0.13 um current.

## Sizes and ratios

| device | W / L (um) | reason |
|---|---|---|
| pull-down MN1, MN2 | 0.40 / 0.13 | cell ratio PD/PG = 2.0 for read SNM (design review DR8 asks at least 2) |
| pull-up MP1, MP2 | 0.15 / 0.30 | Ion 13 uA against the access device's 80 uA (ratio 0.17): write wins at sf_cold; 0.08 nA leakage |
| access MA1, MA2 | 0.20 / 0.13 | read current into the bitline (80 uA alone at tt), 0.37 nA leakage at ff_hot |

Candidates run before the choice (nominal, schematic; leakage = one cell times 512, settled
transient, WL low, BL and BLB at VDDA, ff_hot 1.32 V):

| PD / PU / PG (W/L, um) | 512 cells' leakage (uA) | write_margin sf_cold 1.08 V (mV) | read_snm fs_hot 1.08 V (mV) |
|---|---|---|---|
| 0.45/0.13, 0.15/0.13, 0.20/0.13 (first cut) | 1.03 | 152 | 200 |
| 0.45/0.13, 0.15/0.20, 0.20/0.13 | 0.89 | 239 | 187 |
| 0.40/0.13, 0.15/0.20, 0.20/0.13 | 0.84 | 243 | 180 |
| 0.40/0.13, 0.15/0.30, 0.20/0.13 (chosen) | 0.74 | 291 | 168 |

The first cut missed the leakage budget of the array (512 cells within about 0.9 uA of the
1.5 uA macro limit) by its L = 0.13 um pull-ups; the long pull-up fixes leakage and write margin
together and costs 32 mV of read SNM, which still clears the stretch row by 40 mV.

## Margins of the chosen cell

Benches `hold_snm` and `read_snm`: one `sram6t`, its loop broken by forcing one storage node at a
time (two DC sweeps on the same instance, so one mismatch sample is one cell), the two VTCs
written to files, and `python3 -m dun_tcam.snm` (largest square, Seevinck's 45-degree method,
tested in `tests/test_snm.py`) prints `snm_mv`. 30 mismatch samples (kit mismatch libraries,
every device drawn apart), schematic, vdd 1.08 V:

| corner | hold mean / sigma / mean-3sigma (mV) | read mean / sigma / mean-3sigma (mV) |
|---|---|---|
| tt 27 C | 429.9 / 7.5 / 407.3 | 203.2 / 9.4 / 174.9 |
| ss_cold -20 C | 474.5 / 6.2 / 456.0 | 244.2 / 9.5 / 215.7 |
| ff_hot 85 C | 375.5 / 8.3 / 350.6 | 148.7 / 9.6 / 119.9 |
| sf_cold -20 C | 456.9 / 5.6 / 440.1 | 239.9 / 9.6 / 211.1 |
| fs_hot 85 C | 384.6 / 8.8 / 358.3 | 156.8 / 9.4 / 128.6 |

Rows: hold at least 120 mV (binding): met, worst 350.6 mV at ff_hot. Read at least 80 mV
(stretch): met, worst 119.9 mV at ff_hot.

Hold at 0.9 V (stretch row, at least 60 mV), same run type: mean-3sigma 356.6 (tt), 390.8
(ss_cold), 307.0 (ff_hot), 374.1 (sf_cold), 310.8 (fs_hot) mV.

Bench `write_margin`: the cell in its column (15 more cells holding the opposite data with WL low,
12 fF of estimated wire on each bitline), written through the column's write-driver stack (two
series 0.8/0.13 um NMOS, gates at vdd) with a 3 ns wordline pulse from a kit buffer; a bisection
finds the lowest wordline level that still writes, and `wm_mv` = vdd minus that level. sf_cold,
1.08 V, 30 samples, schematic: mean 292.3 mV, sigma 22.3 mV, mean-3sigma 225.4 mV (min 240.9).

Bound for 512 cells: a macro yield of 99.9% allows a cell failure rate of
1 - 0.999^(1/512) = 1.95e-6, which is 4.62 sigma one-sided. The write must hold at mean - 4.62
sigma, so mean - 3 sigma must exceed 1.62 sigma = 36 mV with this run's sigma; the row's bound is
40 mV (mean - 3 sigma >= 40 mV covers a sigma up to 24.7 mV).

Standby leakage of one cell (settled 20 ns transient, WL low, BL and BLB at VDDA, ff_hot 1.32 V,
30 samples, schematic): mean 1.48 nA (nominal 1.45 nA; 0.43 nA of it through the access device
into the bitline), so 512 cells draw 0.76 uA. The macro's figure is the leakage bench.
