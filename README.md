# dun_tcam_filter: tcam16x16

A 16-entry x 16-bit ternary CAM hard macro on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to
85 C). A wearable health-patch controller stores radio addresses or sensor-event codes in it, with
don't-care bits, and sleeps until a search key matches a stored entry: each row's MISS flag is low
when its entry matches. One bench clock: CLK low precharges, CLK high evaluates.

```
            A[3:0] WE RE          WD[15:0] WM[15:0]            K[15:0] KM[15:0]  SE
              |                          |                              |
   CLK --> ctrl: latches, sequencer ---- | ---------------------------- | ---------+
              |                          v                              v          |
        dec4to16 + WL drivers   colio x16: encode, 2 x (BL precharge,   sldrv x16  |
              |  WL[15:0]            write driver, read SA + latch),    SL/SLB     |
              v                      decode -> RD[15:0] RM[15:0]           |       |
   +-------------------------------------------------------------------+  |       |
   | row r (x16): tcam_cell x16 on ML[r]  -->  mlpre (PMOS) + mlsa ---- | --+--> MISS[15:0]
   +-------------------------------------------------------------------+
```

Each ternary cell is two 6T storage cells holding the encoded pair (X, Y) and a four-transistor
NOR compare stack on its row's precharged matchline: 16 transistors. The storage cell is sized
from gm/ID and delay tables of the kit's devices and fixed on its butterfly margin, measured as the
largest square (`dun_tcam.snm`, with tests); see `docs/cell-sizing.md`. Blocks, ports and control
signals: `docs/blocks.md`.

## Results

Figures of the transistor circuit (schematic: every block as sg13_lv transistors and kit
standard cells, estimated wire loads as the kit's `cparasitic`). The drawn core `tcam_row4`
(cells 0..3 of a row with `mlpre` and `mlsa`, `layout/tcam_row4.py`) is extracted: the rows
marked "extracted" simulate Magic's extraction of it, with the rest of the row schematic; its
drawing, checks and figures are in `docs/layout.md`. "sim" is one bench at the named corners with
`signoff sim signoff/tcam.toml BENCH` (the row's own corners unless `--corner` is named); CI runs
every row at every corner of its row with `signoff run`.

| Row | Figure | Limit | Value | Corner | From | Run |
|---|---|---|---|---|---|---|
| function_tt | pattern.errors | 0 | 0 of 640 checks | tt | schematic | sim pattern --corner tt |
| function | pattern.errors | 0 | 0 of 640 checks at each corner | tt, ss_cold, ff_hot, sf_cold, fs_hot | schematic | sim pattern --corner C, each corner |
| search_delay | search_delay.t_miss_ns | at most 4.0 ns | 2.91 ns (-20 C), 2.84 ns (85 C); 2.79 and 2.73 ns on the schematic row | ss_cold 1.08 V | extracted tcam_row4, cells 4..15 schematic | sim search_delay |
| hold_snm | hold_snm.snm_mv | at least 120 mV, mean - 3 sigma | 350.6 mV (worst, ff_hot) | every corner, 1.08 V, 30 samples | schematic | sim hold_snm |
| ml_droop | droop.droop_mv | at most 150 mV | 20.2 mV | ff_hot | schematic | sim droop |
| search_energy | energy.e_search_pj | at most 4.0 pJ | 3.45 pJ (1.00 pJ of it from VDDA) | tt | schematic | sim energy |
| standby_leakage | leakage.i_leak_ua | at most 1.5 uA | 0.94 uA | ff_hot | schematic | sim leakage |
| model_delay | model.delay_err_pct | at most 15% | not built | tt | model | pending |
| hold_snm_0v9 (stretch) | hold_snm.snm_mv | at least 60 mV | 307.0 mV (worst, ff_hot) | every corner, 0.9 V, 30 samples | schematic | sim hold_snm |
| read_snm (stretch) | read_snm.snm_mv | at least 80 mV | 119.9 mV (worst, ff_hot) | every corner, 1.08 V, 30 samples | schematic | sim read_snm |
| logic_bench, logic_reset | logic.* | 0 | not built | - | logic | pending |
| flow_* | flow.* | 0 violations, slack at least 0 | not built | - | flow | pending |
| write_margin (project) | write_margin.wm_mv | at least 40 mV, mean - 3 sigma | 225.4 mV | sf_cold 1.08 V, 30 samples | schematic | sim write_margin |
| colio_function (project) | colio_rw.errors | 0 | 0 | every corner | schematic | sim colio_rw |
| ml_discharge (project, `signoff/tcam_row4.toml`) | ml_discharge.t_ml_ns | at most 2.0 ns | 0.69 ns (worst, ss_cold) | tt, ss_cold, ff_hot | extracted tcam_row4, cells 4..15 schematic | signoff run signoff/tcam_row4.toml |
| miss_hold (project) | miss_hold.errors | 0 | 0 at each corner; the missing row's MISS stays within 3.7 mV of vdd from CLK fall to the next CLK rise (`miss_low_mv`, ff_hot) | every corner | schematic | sim miss_hold |
| search_delay_mismatch (project) | search_delay.t_miss_ns | at most 4.0 ns, every sample | 2.94 ns worst (mean 2.84, sigma 0.047) | ss_cold 1.08 V -20 C, 30 samples | schematic | sim search_delay --corner ss_cold |
| ml_droop_mismatch (project) | droop.droop_mv | at most 150 mV, every sample | 22.8 mV worst (mean 20.5, sigma 1.3) | ff_hot, 30 samples | schematic | sim droop --corner ff_hot |
| colio_function_mismatch (project) | colio_rw.errors | 0, every sample | 0 in each of 30 samples | sf_cold, 30 samples | schematic | sim colio_rw --corner sf_cold |
| dec_function (project) | dec_wl.errors | 0 | 0 | every corner | schematic | sim dec_wl |

Other figures the benches print (schematic, sim): CLK pin to searchline 1.33 ns at ss_cold
-20 C (`t_sl_x_ns`, the plan's slice was 0.8 ns; the whole path still meets 4 ns); peak VDDA
current after CLK fall 1.43 mA at tt (`i_pre_peak_ua`); smallest bitline split at SAE rise
1219 mV and slowest sense-amplifier resolve (SAE to DONE of all 16 columns) 561 ps in the pattern
at tt, 1096 mV and 919 ps at ss_cold (`bl_split_mv`, `t_sa_ps`); one column's sense amplifier resolves in 286 ps at ss_cold
(`colio_rw`, trap with a 500 ps step; 279 ps with gear and 100 ps). The missing cell's stored 1 dips 45.4 mV below vdd while its stack discharges the
matchline at ss_cold -20 C, 47.3 mV at 85 C (`q_dip_mv`, `search_delay`; over 30 mismatch
samples at -20 C mean 44.8 mV, sigma 1.0 mV, worst 47.1 mV).
(`colio_rw`); CLK pin to the addressed wordline at vdd/2 0.87 ns at tt and 1.38 ns at ss_cold, the
wordline below 10% of vdd 0.65 ns (ff_hot) to 1.03 ns (ss_cold) before the bitline precharge
returns (`dec_wl`: `t_wl_ns`, `t_wl_pre_ns`).

Corner crossings (`make crossings`, schematic, outside CI; the Corner crossings document): each
block's shortest bench at slow and hot, fast and hot at 1.08 V, fast and cold at 1.32 V, the skews
over both supplies and temperatures, and the passives against the transistors met every row, and
the pattern met (0 errors) at ff 1.32 V -20 C. Energy per search is over 4 pJ at 1.32 V (4.26 pJ
at ff -20 C, 4.69 pJ at ff 85 C with worst-case wire capacitance), where no row of the
specification applies (its energy row is at typical).

Cost of the benches (DR6 of the design review), measured at tt unless named, one ngspice thread:

| Bench | Circuit | Time points | Run time | minutes |
|---|---|---|---|---|
| pattern | whole macro, 40 cycles (800 ns) | 7,899 (7,358 to 8,264 over the five corners; the plan's budget was 5,000) | 44.5 min (five corners side by side on 8 cores, 42 to 45 min each) | 90 |
| energy | whole macro, 3 cycles | 666 | 3.4 min | 30 (default) |
| leakage | whole macro, 100 ns after a DC start | 60 | 11.7 min at ff_hot (mostly the DC operating point) | 30 (default) |
| search_delay | two rows, 16 searchline drivers, ctrl | 264 (5 ns, both paths in one run) | 18 s a run at ss_cold | 10 |
| droop | one row, 16 searchline drivers, ctrl | 292 to 299 at ff_hot | 15.5 s a run | 30 (default) |
| colio_rw | one column and its periphery | 1,432 to 1,463 at sf_cold | 19.5 s a run | 10 |
| miss_hold | two rows, 16 searchline drivers, ctrl | 447 to 461 (21 ns) over the five corners | 20 s a run | 10 |

The four short benches above are CPU seconds a run, averaged over the runs of one `signoff sim`
with `-j 2` (30 mismatch samples for the first three) on this 8-core machine while it was shared
and loaded (load average 8 to 9). The three mismatch rows take 30 runs each: search_delay 8.9,
droop 7.8 and colio_rw 9.8 CPU-minutes, 26.4 in all.
| dec_wl | ctrl, dec4to16, one real row on WL15, one row's access gates on each other wordline, 40 ns | one run | 36 s (3.5 min CPU for the five corners) | 10 |

The whole of CI (`.ci/run` on a fresh clone with an empty HOME, 8 cores) took 41.4 min (2,486 s):
signoff's rows 2,467 s, nearly all of it the five pattern corners side by side, and the planted
fault 16 s.

Every figure names the bench and corner of the run that made it and whether it comes from the
schematic, an extracted layout or the model. What is not met or not built stands in
`signoff/pending`, which CI prints.

## Pins

| Pin | Dir | Meaning |
|---|---|---|
| VDD, VSS | supply | periphery: decoder, drivers, sense amplifiers, control |
| VDDA | supply | storage cells, bitline and matchline precharge (equal to VDD; apart so that array leakage is one current) |
| CLK | in | low = precharge, high = evaluate (20 ns cycle, 50% duty, as run) |
| WE, RE, SE | in | one-hot operation of the next evaluate (none = idle), held from CLK rise until the evaluate has ended |
| A[3:0] | in | row address for WE and RE |
| WD[15:0], WM[15:0] | in | write data and mask (WM = 1: don't care) |
| K[15:0], KM[15:0] | in | search key and key mask (KM = 1: this bit matches anything) |
| RD[15:0], RM[15:0] | out | read data and mask, valid after the CLK fall of a read, held until the next read. A don't-care bit reads RD = 0, RM = 1; a cell left at power-up (1, 1) reads RD = 1, RM = 1 |
| MISS[15:0] | out | per-row miss flag of the last search, valid t_miss after CLK rise, held through the low phase and through non-search cycles |

Inputs may change right after CLK falls (the pattern bench changes them 0.15 ns after it).
Power-up contents are random; a row that was never written matches only by chance, so the
wrapper keeps a valid bit per row.

## Commands

- The main job, the whole macro writing, reading back and searching its pattern at typical:
  `make pattern` (that is `signoff sim signoff/tcam.toml pattern --corner tt`).
- The tests, as CI runs them: `make test` (generated files current, unit tests, the pending
  list, then `signoff run signoff/tcam.toml` whole, whose verdict is the last line). `.ci/run` installs what it uses
  and runs `make test`.
- The corner crossings, once, outside CI: `make crossings` (that is `signoff run
  crossings/crossings.toml -j 2`; results under `build/signoff/crossings`, written up in
  the Corner crossings document).
- `make netlists` rewrites the generated netlists and benches (`tools/`); `make tables` simulates
  the gm/ID and delay tables (`design/gmid`, needs matplotlib).
- `make layout` draws the core into `build/layout/tcam_row4.gds` (gdstk, a second); `make test`
  runs it before `signoff`. `signoff run signoff/tcam_row4.toml` checks it (DRC, LVS,
  extraction, its row, its planted fault; 12 s). `make layout-png` redraws `layout/tcam_row4.png`.

## Required tool: signoff

The project's sign-off is the command `signoff` (installed on the machine, not part of this
repository). It runs the benches over the specification's corners and mismatch and judges every
row. Its last line decides: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that
failed is on the pending list.

## Layout of the repository

- `cells/`: one block a file (SPICE subcircuits); `dec4to16` and `tcam16x16` are generated by
  `tools/netlists.py`.
- `benches/`: plain ngspice decks, one measurement a deck; `pattern`, `energy` and `leakage` are
  generated by `tools/benches.py`. `row_char`, `row_cml` and `row_droopmiss` are characterisation
  decks of one row (node voltages forced by sources, or the droop measure's known answer); they
  size the keeper and stack and are not sign-off benches.
- `signoff/`: the configurations (`tcam.toml`; `tcam_row4.toml`, kind analog, for the drawn core),
  the copy of the locked limits, the pending list.
- `layout/`: the gdstk script of the drawn core, and the generator of its PNG (generated, committed).
- `crossings/`: the configuration of the corner crossings (`crossings.toml`), outside `signoff/` so
  that CI does not run it.
- `dun_tcam/`: the largest-square SNM extraction. `tests/`: its tests and the netlist checks.
- `design/gmid/`: gm/ID and delay tables and their generator.
- `docs/`: block list, cell sizing, design failures, review table; `doc/design_review.rst`: the
  cases of the plan's second review that held, and what the design does about each.
- `tests/faults/`: planted circuit and layout faults, each a patch that `signoff run` applies to a
  copy (`[[fault]]` in `signoff/tcam.toml` and `signoff/tcam_row4.toml`); the first lines of each say that it is a deliberate test bug.
