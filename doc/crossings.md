# Corner crossings

Before the corners count as closed, each block's shortest bench runs once, outside CI, at the
crossings that the specification's ranges allow (Specification, The check, last paragraph): slow
and hot; fast and hot at the low supply; fast and cold at the high supply; the skews at both
temperatures and both supplies; and the passives against the transistors. The five sign-off
corners (tt, ss_cold, ff_hot, sf_cold, fs_hot) pair process, supply, temperature and passives one
way each; this run takes the pairings that they leave out.

Every figure here is from the schematic: every block as sg13_lv transistors and kit standard cells,
wire loads as the kit's `cparasitic`, simulated in ngspice with the kit's PSP models. The run was
made on the circuit as it stood before the core `tcam_row4` was drawn (row wire estimated at
1.2 fF a cell, gear at the benches' former steps, the long delay of `ctrl` on every cycle, the
pattern's capture flops behind one inverter). The crossings were not run again on the extracted
core with the corrected row wire; the sign-off corners were (README, Results). No figure in the
tables below is extracted. The configuration now simulates the extracted core as
`signoff/tcam.toml` does (its `[[cell]]` entry; `make crossings` draws the core first); on it,
one spot check at ss_hot gave search delay 2.94 ns and droop 6.9 mV (`signoff sim
crossings/crossings.toml search_delay droop --corner ss_hot --samples 0`); the rest was not rerun.

## The run

- Configuration: `crossings/crossings.toml`, kind models, kit ihp-sg13g2, the same `[models]`,
  `[spice]` and `[library]` settings as the sign-off configuration. It sits outside `signoff/`,
  so CI (which runs every `signoff/*.toml`) does not run it. It does not include the locked
  limits, whose rows would run at their own corners: its rows carry the specification's limits
  at the crossings.
- Command: `make crossings`, that is `signoff run crossings/crossings.toml -j 2`. Results:
  `build/signoff/crossings/report.json` and `spec/table.md`, `spec/values.csv` there.
- Verdict: `SIGNOFF PASS crossings` (9 of 9 gating rows met; the stretch row `x_energy` missed,
  below).
- Cost: 31.4 min on two cores, 57.6 min of CPU (56.7 min user, 0.9 min system). By bench (one
  ngspice thread a run): write_margin 390 runs, 23.8 min; energy 5 runs, 19.3 min (3.9 min each);
  dec_wl 5 runs, 3.6 min; read_snm 390 runs, 3.1 min; search_delay 5 runs, 2.9 min; colio_rw 5
  runs, 2.6 min; droop 5 runs, 1.8 min; hold_snm 150 runs, 1.4 min.
- The whole macro's pattern, once, at the one crossing with the least self-timed margin (below):
  `signoff sim crossings/crossings.toml pattern --corner ff_cold_highv -j 1`, row `x_function`.
  `make crossings` now runs it too (the row was added after the run above).

## Crossings

| Corner | Process | Supply | Temperature | res, cap, hbt | Crossing |
|---|---|---|---|---|---|
| ss_hot | ss | 1.08 V | 85 C | wcs | slow and hot (sign-off: slow and cold) |
| ff_hot_lowv | ff | 1.08 V | 85 C | bcs | fast and hot at the low supply (sign-off: 1.32 V) |
| ff_cold_highv | ff | 1.32 V | -20 C | bcs | fast and cold at the high supply (sign-off: hot) |
| sf | sf | 1.08, 1.32 V | -20, 85 C | typical | the skew at both supplies and temperatures (sign-off: 1.08 V, -20 C) |
| fs | fs | 1.08, 1.32 V | -20, 85 C | typical | the skew at both supplies and temperatures (sign-off: 1.32 V, 85 C) |
| ss_cold_bcs | ss | 1.08 V | -20 C | bcs | slow transistors, best-case passives (sign-off: wcs) |
| ff_hot_wcs | ff | 1.32 V | 85 C | wcs | fast transistors, worst-case passives (sign-off: bcs) |

The kit's `cap` corner scales every `cparasitic` by 0.9 (bcs) or 1.1 (wcs). The storage-cell
benches (hold_snm, read_snm) hold no passive, so at ss_cold_bcs and ff_hot_wcs they measure the
transistors alone at that process, supply and temperature.

## Blocks and benches

| Block | Shortest bench | Figure | Row and limit |
|---|---|---|---|
| sram6t | hold_snm, read_snm, write_margin (30 mismatch samples each) | snm_mv, snm_mv, wm_mv, mean - 3 sigma | at least 120, 80, 40 mV |
| colio | colio_rw | errors | 0 |
| ctrl, sldrv, tcam_row16, mlpre, mlsa | search_delay (delay), droop (matching row) | t_miss_ns, droop_mv | at most 4 ns, at most 150 mV |
| ctrl, dec4to16 | dec_wl (new: one idle and one write cycle, real row on the addressed wordline) | errors | 0 |
| tcam16x16 | energy (3 cycles) | e_search_pj | at most 4 pJ, stretch: the specification sets it at typical only |
| tcam16x16 | pattern (40 cycles), one crossing | errors | 0 |

Not run at the crossings: the whole macro's `leakage` bench (11.7 min a run, mostly its DC
operating point; its row stands at ff_hot, 1.32 V and 85 C, the leakiest of all these conditions),
and the pattern at every crossing but one (about 45 min each). Hold SNM was not run over the sf
and fs grid (read SNM and write margin were, as the skews bear on them).

## Results

All from `make crossings` (`signoff run crossings/crossings.toml -j 2`) unless named; schematic.
For the storage-cell rows the figure is mean - 3 sigma of 30 samples; mean and sigma follow.

| Crossing | Bench | Figure | Value | Limit | State |
|---|---|---|---|---|---|
| ss_hot | hold_snm | snm_mv | 413.0 mV (mean 435.3, sigma 7.4) | at least 120 mV | met |
| ff_hot_lowv | hold_snm | snm_mv | 350.6 mV (mean 375.5, sigma 8.3) | at least 120 mV | met |
| ff_cold_highv | hold_snm | snm_mv | 453.6 mV (mean 479.2, sigma 8.5) | at least 120 mV | met |
| ss_cold_bcs | hold_snm | snm_mv | 456.0 mV (mean 474.5, sigma 6.2) | at least 120 mV | met |
| ff_hot_wcs | hold_snm | snm_mv | 401.2 mV (mean 428.4, sigma 9.1) | at least 120 mV | met |
| ss_hot | read_snm | snm_mv | 184.9 mV (mean 213.1, sigma 9.4) | at least 80 mV | met |
| ff_hot_lowv | read_snm | snm_mv | 119.9 mV (mean 148.7, sigma 9.6) | at least 80 mV | met |
| ff_cold_highv | read_snm | snm_mv | 177.1 mV (mean 207.0, sigma 10.0) | at least 80 mV | met |
| ss_cold_bcs | read_snm | snm_mv | 215.7 mV (mean 244.2, sigma 9.5) | at least 80 mV | met |
| ff_hot_wcs | read_snm | snm_mv | 124.2 mV (mean 155.5, sigma 10.4) | at least 80 mV | met |
| sf, 1.08 V, -20 C | read_snm | snm_mv | 211.1 mV (mean 239.9, sigma 9.6) | at least 80 mV | met |
| sf, 1.32 V, -20 C | read_snm | snm_mv | 237.2 mV (mean 266.4, sigma 9.7) | at least 80 mV | met |
| sf, 1.08 V, 85 C | read_snm | snm_mv | 177.2 mV (mean 205.6, sigma 9.5) | at least 80 mV | met |
| sf, 1.32 V, 85 C | read_snm | snm_mv | 194.9 mV (mean 224.7, sigma 10.0) | at least 80 mV | met |
| fs, 1.08 V, -20 C | read_snm | snm_mv | 169.7 mV (mean 197.9, sigma 9.4) | at least 80 mV | met |
| fs, 1.32 V, -20 C | read_snm | snm_mv | 190.1 mV (mean 219.3, sigma 9.7) | at least 80 mV | met |
| fs, 1.08 V, 85 C | read_snm | snm_mv | 128.6 mV (mean 156.8, sigma 9.4) | at least 80 mV | met |
| fs, 1.32 V, 85 C | read_snm | snm_mv | 138.9 mV (mean 169.5, sigma 10.2) | at least 80 mV | met |
| ss_hot | write_margin | wm_mv | 283.8 mV (mean 353.0, sigma 23.1) | at least 40 mV | met |
| ff_hot_lowv | write_margin | wm_mv | 373.0 mV (mean 444.1, sigma 23.7) | at least 40 mV | met |
| ff_cold_highv | write_margin | wm_mv | 467.4 mV (mean 539.9, sigma 24.2) | at least 40 mV | met |
| ss_cold_bcs | write_margin | wm_mv | 223.7 mV (mean 294.2, sigma 23.5) | at least 40 mV | met |
| ff_hot_wcs | write_margin | wm_mv | 529.4 mV (mean 602.7, sigma 24.4) | at least 40 mV | met |
| sf, 1.08 V, -20 C | write_margin | wm_mv | 225.4 mV (mean 292.3, sigma 22.3) | at least 40 mV | met |
| sf, 1.32 V, -20 C | write_margin | wm_mv | 371.7 mV (mean 442.0, sigma 23.5) | at least 40 mV | met |
| sf, 1.08 V, 85 C | write_margin | wm_mv | 281.8 mV (mean 351.0, sigma 23.1) | at least 40 mV | met |
| sf, 1.32 V, 85 C | write_margin | wm_mv | 433.3 mV (mean 504.7, sigma 23.8) | at least 40 mV | met |
| fs, 1.08 V, -20 C | write_margin | wm_mv | 303.8 mV (mean 385.6, sigma 27.3) | at least 40 mV | met |
| fs, 1.32 V, -20 C | write_margin | wm_mv | 461.1 mV (mean 531.7, sigma 23.5) | at least 40 mV | met |
| fs, 1.08 V, 85 C | write_margin | wm_mv | 376.1 mV (mean 447.8, sigma 23.9) | at least 40 mV | met |
| fs, 1.32 V, 85 C | write_margin | wm_mv | 527.9 mV (mean 600.9, sigma 24.3) | at least 40 mV | met |
| ss_hot | colio_rw | errors | 0 | 0 | met |
| ff_hot_lowv | colio_rw | errors | 0 | 0 | met |
| ff_cold_highv | colio_rw | errors | 0 | 0 | met |
| ss_cold_bcs | colio_rw | errors | 0 | 0 | met |
| ff_hot_wcs | colio_rw | errors | 0 | 0 | met |
| ss_hot | search_delay | t_miss_ns | 2.73 ns | at most 4 ns | met |
| ff_hot_lowv | search_delay | t_miss_ns | 1.61 ns | at most 4 ns | met |
| ff_cold_highv | search_delay | t_miss_ns | 1.06 ns | at most 4 ns | met |
| ss_cold_bcs | search_delay | t_miss_ns | 2.67 ns | at most 4 ns | met |
| ff_hot_wcs | search_delay | t_miss_ns | 1.18 ns | at most 4 ns | met |
| ss_hot | droop | droop_mv | 2.5 mV | at most 150 mV | met |
| ff_hot_lowv | droop | droop_mv | 10.6 mV | at most 150 mV | met |
| ff_cold_highv | droop | droop_mv | 8.4 mV | at most 150 mV | met |
| ss_cold_bcs | droop | droop_mv | 4.8 mV | at most 150 mV | met |
| ff_hot_wcs | droop | droop_mv | 11.2 mV | at most 150 mV | met |
| ss_hot | dec_wl | errors | 0 | 0 | met |
| ff_hot_lowv | dec_wl | errors | 0 | 0 | met |
| ff_cold_highv | dec_wl | errors | 0 | 0 | met |
| ss_cold_bcs | dec_wl | errors | 0 | 0 | met |
| ff_hot_wcs | dec_wl | errors | 0 | 0 | met |
| ss_hot | energy | e_search_pj | 2.76 pJ | at most 4 pJ (stretch) | met |
| ff_hot_lowv | energy | e_search_pj | 2.90 pJ | at most 4 pJ (stretch) | met |
| ff_cold_highv | energy | e_search_pj | 4.26 pJ | at most 4 pJ (stretch) | **missed** |
| ss_cold_bcs | energy | e_search_pj | 2.60 pJ | at most 4 pJ (stretch) | met |
| ff_hot_wcs | energy | e_search_pj | 4.69 pJ | at most 4 pJ (stretch) | **missed** |
| ff_cold_highv | pattern | errors | 0 of 640 checks (`signoff sim crossings/crossings.toml pattern --corner ff_cold_highv -j 1`) | 0 | met |

Other figures of the same runs (schematic):

| Crossing | colio_rw: t_sa_ps, bl_split_mv, t_pre_ps | search_delay: t_sl_x_ns | dec_wl: t_wl_ns, t_wl_off_ns, t_wl_pre_ns, wl_other_mv | energy: e_vdda_pj, i_pre_peak_ua, time_points |
|---|---|---|---|---|
| ss_hot | 273, 1106, 621 | 1.31 | 1.37, 0.60, 1.17, 0.6 | 0.83, 813, 588 |
| ff_hot_lowv | 175, 1108, 315 | 0.82 | 0.87, 0.38, 0.87, 0.6 | 0.81, 1311, 624 |
| ff_cold_highv | 110, 1363, 213 | 0.55 | 0.58, 0.25, 0.55, 0.9 | 1.17, 2469, 708 |
| ss_cold_bcs | 279, 1110, 535 | 1.32 | 1.37, 0.59, 1.05, 0.7 | 0.74, 821, 611 |
| ff_hot_wcs | 119, 1352, 264 | 0.59 | 0.62, 0.27, 0.65, 0.7 | 1.34, 2360, 695 |

Where a crossing repeats a condition that sign-off already runs, the figures agree to the digit:
read and hold SNM at ff_hot_lowv are the sign-off rows at ff_hot with `vdd = 1.08` (119.9 and
350.6 mV); search_delay at ss_hot is the sign-off row at ss_cold with `temp = 85` (2.73 ns); write
margin at sf 1.08 V -20 C is the `write_margin` row (225.4 mV); read SNM at fs 1.08 V 85 C is the
`read_snm` row at fs_hot (128.6 mV).

## Misses

- **Energy per search over 4 pJ at 1.32 V** (stretch row `x_energy`, gates nothing): 4.26 pJ at
  ff_cold_highv and 4.69 pJ at ff_hot_wcs (`energy`, schematic, `make crossings`). The
  specification sets the 4 pJ limit at typical, 1.2 V and 27 C, where the macro takes 3.45 pJ
  (`energy`, sim, tt); the row is not missed. Cause: switching energy goes as the supply squared,
  (1.32 / 1.2)^2 = 1.21, so 3.45 pJ becomes about 4.2 pJ at 1.32 V before the corner's
  capacitance; ff_hot_wcs adds 10% on every wire load. At 1.08 V the macro takes 2.6 to 2.9 pJ.
  No mend is proposed: the row's condition is met, and a lower energy at 1.32 V would mean less
  capacitance switched a search (shorter searchlines or fewer precharged matchlines), an
  architecture change. Listed here; no row is proposed for `signoff/tcam.toml`.

No block stopped working at any crossing, and no gating row was missed: no cell was changed, and
no project row is proposed for a failing case.

## The pattern at one crossing

The pattern (the whole macro writing 16 entries, reading each back and searching with exact,
single-bit-miss and don't-care keys, 40 cycles) ran once, at ff_cold_highv: fast devices, the high
supply and the cold end. The crossing was chosen on the short benches' figures: the macro's
timing is self-timed (wordline and write drivers off, then the bitline precharge at PRE after a
chain of kit delay cells), and the margin of that race is smallest where the devices are fastest.
`dec_wl` puts the wordline below 10% of vdd 0.55 ns before the bitline precharge returns at
ff_cold_highv, the least of every run (0.65 to 1.17 ns at the other crossings, 0.66 to 1.03 ns at
the sign-off corners). At ss_hot the short benches' times are within a few percent of those at
ss_cold, whose pattern sign-off runs (search delay 2.73 against 2.79 ns, one column's sense time
273 against 279 ps); the one slower figure there is the bitline restore, 621 ps against about
0.6 ns at ss_cold, inside a 10 ns precharge phase.

Result (`signoff sim crossings/crossings.toml pattern --corner ff_cold_highv -j 1`, schematic):
errors 0 of 640 checks; smallest bitline split at SAE rise 1342 mV; slowest SAE to DONE of all 16
columns 369 ps; 8,412 time points; 44.4 min of CPU on one core.
