# Corner crossings

The five sign-off corners (tt, ss_cold, ff_hot, sf_cold, fs_hot) pair process, supply, temperature
and passives one way each. Before the corners count as closed, each block's shortest bench runs
once, outside CI, at the crossings that the specification's ranges allow (Specification, The
check): the pairings that the sign-off corners leave out. No block stopped working at any
crossing and every gating row was met, so no cell was changed.

The run simulates the finished circuit. The drawn core `tcam_row4` is its layout extraction
(capacitance only), and cells 4..15 of each row are schematic with their wire estimated from that
extraction. Every other block is schematic (sg13_lv transistors and kit standard cells) with each
line's estimated wire as the kit's `cparasitic`. Below, a bench that holds a row (search_delay,
droop, dec_wl, energy, pattern) is marked "extracted core" and the others "schematic". Note that
signoff's own table prints every row as "met on the schematic", because the rest of the macro is
schematic.

## The run

- Configuration: `crossings/crossings.toml`, kind models, kit ihp-sg13g2, with the same `[models]`,
  `[spice]`, `[library]` and `[[cell]]` settings as the sign-off configuration. It sits outside
  `signoff/`, so CI does not run it. It includes no locked limits: its rows carry the
  specification's limits at the crossings.
- Circuit: main at 0924f95, the redesigned sense path (a lighter sense node in `mlsa`, PREB
  straight from the clock, MLD earlier). The run at 5eefc61, on the circuit before it, gave the
  figures in brackets below where they differ.
- Command: `make layout`, then `signoff run crossings/crossings.toml -j 7`, on 2026-12-26.
  `make crossings` does the same with `-j 2`. Results are in `build/signoff/crossings/`
  (`report.json`, `spec/table.md`, `spec/values.csv` and a folder for each run under `spec/`).
- Verdict: `SIGNOFF PASS crossings`, 10 of 10 gating rows met. The stretch row `x_energy` missed
  at two crossings (Misses, below).
- Cost: 45.7 min of wall time on an 8-core machine that nothing else used, 116.6 CPU-minutes of
  user time and 1.3 of system time (at 5eefc61: 67.2 min on a shared machine, 127.4 and 0.8).
  There were 956 ngspice runs, one thread each: hold_snm 150, read_snm 390, write_margin 390,
  five each of colio_rw, search_delay, droop, dec_wl and energy, and one pattern. Energy took 7.1
  to 7.7 min a run and the pattern 39.4 min. The other benches print no run time.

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

The kit's `cap` corner scales every `cparasitic`, and so every estimated wire, by 0.9 (bcs) or 1.1
(wcs). The extracted core's capacitances are plain capacitors and do not move with the corner.
The hold and read SNM benches hold no passive, so at ss_cold_bcs and ff_hot_wcs they measure the
transistors alone at that process, supply and temperature.

## Blocks and benches

| Block | Shortest bench | Figure | Row and limit |
|---|---|---|---|
| sram6t | hold_snm, read_snm, write_margin (30 mismatch samples each) | snm_mv, snm_mv, wm_mv, mean - 3 sigma | at least 120, 80, 40 mV |
| colio | colio_rw | errors | 0 |
| ctrl, sldrv, tcam_row16, mlpre, mlsa | search_delay (delay), droop (matching row) | t_miss_ns, droop_mv | at most 4 ns, at most 150 mV |
| ctrl, dec4to16 | dec_wl (one idle and one write cycle, a real row on the addressed wordline) | errors | 0 |
| tcam16x16 | energy (all 16 rows missing, the key toggling) | e_search_pj | at most 4 pJ, stretch: the specification sets it at typical only |
| tcam16x16 | pattern, one crossing | errors | 0 |

Not run at the crossings: the whole macro's `leakage` bench (its row stands at ff_hot, 1.32 V and
85 C, the leakiest of all these conditions), the `miss_hold` bench of the MISS latch, the model
bench, the pattern at every crossing but one, and hold SNM over the sf and fs grid (read SNM and
write margin were run there, as the skews bear on them).

## Results

The worst figure of each row and where it fell (mean - 3 sigma of 30 samples for the storage-cell
rows, whose circuits the redesign did not touch: their worst figures match those of 5eefc61 to
the 0.1 mV, and their ranges are that run's):

| Row | Figure | Limit | Worst | Where | Range over its crossings | From |
|---|---|---|---|---|---|---|
| x_hold_snm | hold_snm.snm_mv | at least 120 mV | 350.6 mV | ff_hot_lowv | 350.6 to 456.0 mV | schematic |
| x_read_snm | read_snm.snm_mv | at least 80 mV | 119.9 mV | ff_hot_lowv | 119.9 to 215.7 mV | schematic |
| x_read_snm_skew | read_snm.snm_mv | at least 80 mV | 128.6 mV | fs, 1.08 V, 85 C | 128.6 to 237.2 mV | schematic |
| x_write_margin | write_margin.wm_mv | at least 40 mV | 223.7 mV | ss_cold_bcs | 223.7 to 529.4 mV | schematic |
| x_write_margin_skew | write_margin.wm_mv | at least 40 mV | 225.4 mV | sf, 1.08 V, -20 C | 225.4 to 527.9 mV | schematic |
| x_colio | colio_rw.errors | 0 | 0 | every crossing | 0 | schematic |
| x_search_delay | search_delay.t_miss_ns | at most 4 ns | 2.20 ns | ss_hot | 0.83 to 2.20 ns | extracted core |
| x_droop | droop.droop_mv | at most 150 mV | 40.0 mV | ff_cold_highv | 20.7 to 40.0 mV | extracted core |
| x_dec | dec_wl.errors | 0 | 0 | every crossing | 0 | extracted core |
| x_energy (stretch) | energy.e_search_pj | at most 4 pJ | 4.55 pJ, **missed** | ff_hot_wcs | 2.57 to 4.55 pJ | extracted core |
| x_function | pattern.errors | 0 | 0 of 768 checks | ff_cold_highv | one run | extracted core |

Search delay, droop and energy at each crossing (extracted core). `t_match_ns` is the CLK rise to
MISS falling on a row that matches after a miss. The search_delay runs print it, and no row of the
crossings judges it.

| Crossing | t_miss_ns | t_match_ns | droop_mv | e_search_pj |
|---|---|---|---|---|
| ss_hot | 2.20 (2.98) | 2.67 (3.39) | 20.7 (21.5) | 2.77 (2.77) |
| ff_hot_lowv | 1.27 (1.74) | 1.60 (2.03) | 31.2 (31.7) | 2.82 (2.79) |
| ff_cold_highv | 0.83 (1.14) | 1.06 (1.35) | 40.0 (42.1) | 4.08 (4.11) |
| ss_cold_bcs | 2.15 (2.93) | 2.54 (3.26) | 25.8 (27.5) | 2.57 (2.57) |
| ff_hot_wcs | 0.94 (1.26) | 1.18 (1.49) | 39.6 (41.0) | 4.55 (4.53) |

The colio_rw runs at ff_cold_highv and ff_hot_wcs warned of a singular matrix at a transistor's
noise node on the way to the operating point, which ngspice then found by gmin stepping. Both
runs read back without an error.

## The pattern at one crossing

The pattern writes the 16 entries, reads each back and searches with exact, single-bit-miss and
don't-care keys, one operation a cycle over 39 cycles. It ran once, at ff_cold_highv (fast
devices, the high supply, the cold end), where the self-timed margin is smallest. After CLK falls,
`ctrl` turns the wordline off and, a short delay later, sets PRE, which turns the bitline
precharge back on. The dec_wl runs bear the choice out: at ff_cold_highv the wordline falls below
10% of vdd 0.43 ns before the bitline precharge returns, the least of the five crossings (0.46 to
1.08 ns at the others).

| Figure | Value |
|---|---|
| errors | 0 of 768 checks |
| smallest bitline split at SAE rise (bl_split_mv) | 965.8 mV (966.0 at 5eefc61) |
| slowest SAE to DONE of the 16 columns (t_sa_ps) | 510.1 ps (510.8) |
| time points | 6,213 (6,398) |
| Newton iterations | 38,105 |
| run time, one ngspice thread | 2,366 s (2,860) |

## Misses

Energy per search was over 4 pJ at both 1.32 V crossings (stretch row `x_energy`, extracted
core): 4.08 pJ at ff_cold_highv and 4.55 pJ at ff_hot_wcs. The specification sets the 4 pJ limit
at typical, 1.2 V and 27 C, so it does not apply at these corners, and the row only prints the
figure beside that limit for comparison. Nothing here is a failing row.

The figures show energy growing with the supply squared and with the worst-case wire. From
ff_hot_lowv to ff_cold_highv (both ff with best-case passives, at opposite temperatures) it rises
from 2.82 to 4.08 pJ, a factor of 1.45, against (1.32 / 1.08)^2 = 1.49. From ff_hot_lowv to
ff_hot_wcs (both ff and hot) it rises to 4.55 pJ, a factor of 1.61: 1.49 for the supply and a
further 8.3% for the wire. At 1.08 V, ss_hot with worst-case wire takes 2.77 pJ against 2.57 pJ
at ss_cold_bcs, though that pair also differs in temperature. Every 1.08 V crossing stays between
2.57 and 2.82 pJ.

No mend is proposed and no row is proposed for `signoff/tcam.toml`. Less energy at 1.32 V would
need less capacitance switched a search, such as shorter searchlines or fewer precharged
matchlines, which is an architecture change.
