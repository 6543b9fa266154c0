# dun_tcam_filter: tcam16x16

A 16-entry x 16-bit ternary CAM hard macro on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to
85 C). A wearable health-patch controller stores radio addresses or sensor-event codes in it, with
don't-care bits, and sleeps until a search key matches a stored entry: each row's MISS flag is low
when its entry matches. One bench clock: CLK low precharges, CLK high evaluates. Each ternary
cell is two 6T storage cells holding the encoded pair (X, Y) and a four-transistor NOR compare
stack on its row's precharged matchline, 16 transistors in all.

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

## Results

Every block is simulated as sg13_lv transistors and kit standard cells, with each line's estimated
wire as the kit's `cparasitic`. "Extracted core" means that the drawn core `tcam_row4` (cells 0..3
of a row with `mlpre` and `mlsa`) is Magic's extraction of its layout, capacitance only, and that
cells 4..15 of the row are schematic with their wire taken from that extraction. "CI" is the whole
`signoff run` of `.ci/run` on a fresh clone of main at 6714541 with an empty HOME, run on
2026-12-26.

| Row | Figure | Limit | Value | Corner | From | Run |
|---|---|---|---|---|---|---|
| function_tt | pattern.errors | 0 | 0 of 768 checks | tt | extracted core | CI |
| function | pattern.errors | 0 | 0 of 768 checks at each corner | tt, ss_cold, ff_hot, sf_cold, fs_hot | extracted core | CI |
| search_delay | search_delay.t_miss_ns | at most 4.0 ns | 2.28 ns (-20 C), 2.20 ns (85 C) | ss_cold 1.08 V | extracted core | CI |
| hold_snm | hold_snm.snm_mv | at least 120 mV, mean - 3 sigma | 350.6 mV (worst, ff_hot) | every corner, 1.08 V, 30 samples | schematic | CI |
| ml_droop | droop.droop_mv | at most 150 mV | 41.0 mV | ff_hot | extracted core | CI |
| search_energy | energy.e_search_pj | at most 4.0 pJ (3.6 pJ aimed at) | 3.39 pJ | tt | extracted core | CI |
| standby_leakage | leakage.i_leak_ua | at most 1.5 uA | 0.945 uA | ff_hot | extracted core | CI |
| model_delay | model.delay_err_pct | at most 15% | 5.75% | tt | model against extracted core | CI |
| model_shipped, model_shipped_moves (project) | model.shipped_err_pct, model.shipped_errors | at most 15%, 0 | 5.75%, 0 (the model with its own defaults) | tt | model against extracted core | CI |
| hold_snm_0v9 (stretch) | hold_snm.snm_mv | at least 60 mV | 307.0 mV (worst, ff_hot) | every corner, 0.9 V, 30 samples | schematic | CI |
| read_snm (stretch) | read_snm.snm_mv | at least 80 mV | 119.9 mV (worst, ff_hot) | every corner, 1.08 V, 30 samples | schematic | CI |
| logic_bench, logic_reset | logic.failures, logic.reset_unknowns | 0 | 0, 0 | - (no corners) | wrapper RTL around the model, Icarus | CI |
| march_selftest, march_coverage | march.false_fails, march.detected_pct | 0, at least 95% | 0, 100% of 1,058 injected defects (6 more left out as unobservable) | - (no corners) | the wrapper's march self-test around the model, Icarus | CI |
| flow_violations, flow_setup/hold_slow/fast | flow.* | 0 violations, slack at least 0 | 0 violations; setup / hold slack 3.48 / 0.24 ns slow, 4.94 / 0.10 ns fast | kit slow and fast Liberty, 5% derate | wrapper RTL with the march, stock OpenROAD flow | CI (the same at 3414b30) |
| write_margin (project) | write_margin.wm_mv | at least 40 mV, mean - 3 sigma | 225.4 mV | sf_cold 1.08 V, 30 samples | schematic | CI |
| colio_function (project) | colio_rw.errors | 0 | 0 at each corner | every corner | schematic column under the real ctrl and decoder | CI |
| colio_function_mismatch (project) | colio_rw.errors | 0, every sample | 0 in each of 30 samples | sf_cold, 30 samples | the same | CI |
| miss_hold (project) | miss_hold.errors | 0 | 0 at each corner | every corner | extracted core | CI |
| search_delay_mismatch (project) | search_delay.t_miss_ns | at most 4.0 ns, every sample | 2.43 ns worst | ss_cold 1.08 V -20 C, 30 samples | extracted core | CI |
| search_match_mismatch (project) | search_delay.t_match_ns | at most 4.0 ns, every sample | 2.68 ns worst at -20 C, 2.74 ns at 85 C | ss_cold 1.08 V, -20 and 85 C, 30 samples each | extracted core | CI |
| ml_droop_mismatch (project) | droop.droop_mv | at most 150 mV, every sample | 42.8 mV worst | ff_hot, 30 samples | extracted core | CI |
| search_miss_margin, search_match_margin (project) | search_delay.t_miss_ns, search_delay.t_match_ns | at most 2.5 ns and 3.0 ns, every sample | 2.43 ns and 2.74 ns worst | ss_cold 1.08 V, -20 and 85 C, 30 samples each | extracted core | CI |
| precharge_before_searchline (project) | search_delay.t_pre_sl_ps | at least 0 ps | 210 ps (PREB at 90% before the first SL leaves 10%) | ff_hot | extracted core | CI |
| dec_function (project) | dec_wl.errors | 0 | 0 at each corner | every corner | extracted core on WL15 | CI |
| ml_discharge (project, `signoff/tcam_row4.toml`) | ml_discharge.t_ml_ns | at most 2.0 ns | 0.77 ns (worst, ss_cold) | tt, ss_cold, ff_hot | extracted core | CI |
| tcam_row4 drc, lvs, pex (`signoff/tcam_row4.toml`) | - | 0 errors, match | 0 DRC errors, LVS match, area 177.48 um2 | - | layout | CI |
| latchup_tie (project, `signoff/tcam_row4.toml`) | rules.lub_max_um | at most 20 um (LU.b) | 0.96 um; no line is wide enough for a wide-line class | - (no corners) | drawn core, `dun_tcam/rules.py` | CI |
| wrap_latchup_tie, wrap_m1_wide_space, wrap_m5_wide_space (project) | flow.wrap_lub_max_um, flow.wrap_m1_wide_space_um, flow.wrap_m5_wide_space_um | at most 20 um; at least 0.22 um (M1.e), 0.24 um (M5.e) | 1.63 um; 0.220 um beside the 0.44 um Metal1 rails (the kit cells' own space); 3.37 um beside the Metal5 landings | - (no corners) | routed wrapper, `dun_tcam/rules.py` | CI (the same at 3414b30) |

The documents are in `doc/`. A chip designer integrating the macro reads the Datasheet first: it
gives the detail of each figure, the pin timing, the energy by part and the planted faults. The
Blocks, Storage-cell sizing, Drawn core, Model, Corner crossings, Design review and Design
failures documents hold the rest. What is not met or not built stands in `signoff/pending`, which
CI prints.

## Pins

| Pin | Dir | Meaning |
|---|---|---|
| VDD, VSS | supply | periphery: decoder, drivers, sense amplifiers, control |
| VDDA | supply | storage cells, bitline and matchline precharge (equal to VDD, kept apart so that array leakage is one current) |
| CLK | in | low = precharge, high = evaluate. Every input is set up 0.5 ns before CLK rise and held 1.0 ns after it. |
| WE, RE, SE | in | one-hot operation of the next evaluate (none = idle) |
| A[3:0] | in | row address for WE and RE |
| WD[15:0], WM[15:0] | in | write data and mask (WM = 1: don't care) |
| K[15:0], KM[15:0] | in | search key and key mask (KM = 1: this bit matches anything) |
| RD[15:0], RM[15:0] | out | read data and mask, valid after the CLK fall of a read and held until the next read |
| MISS[15:0] | out | per-row miss flag of the last search (1 = miss), valid t_search after CLK rise and held until the next search |

## Running

- `make pattern` is the main job: the whole macro writes, reads back and searches its pattern at
  typical (`signoff sim signoff/tcam.toml pattern --corner tt`).
- `make test` runs the tests as CI does: generated files current, unit tests, the pending list,
  the drawn core, then `signoff run` whole on `signoff/tcam.toml` and `signoff/tcam_row4.toml`,
  whose verdicts are the last lines. `.ci/run` installs what it uses (pytest and gdstk from PyPI)
  and runs `make test`.

The head of the Makefile lists the other targets: the corner crossings, the datasheet's runs and
plots, the wrapper's logic bench and flow, the drawn core and the generated netlists.

CI on a fresh clone with 8 cores took 40.6 min of wall time and 276 CPU-minutes (user and system)
at 6714541, over the 180 CPU-minutes aimed at; three pattern runs of other sequences ran beside it
for its last ten minutes. The longest run is the pattern at ss_cold, 37.9 min (38,535 Newton
iterations); the five pattern corners take 186 of the 276 CPU-minutes. The same work took 42.8 min
and 273 CPU-minutes at 350b4d3 (two short runs beside it), and 46.2 min and 311 CPU-minutes at
919cdc9 with nothing beside it (the pattern 41 to 43 min a corner): the documents and the model's
read delay changed between them, and every figure came out the same. On 2 cores it would take
about 140 to 160 minutes, over CI's 120: CI's cost and the pattern's iterations are the first open
items (`ci_cost`, `pattern_newton_iterations`; Design failures 43, 50, 53, 55 to 59).

## Required tool: signoff

The project's sign-off is the command `signoff`, which must be installed on the machine and is not
part of this repository. It runs the benches over the specification's corners and mismatch and
judges every row. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all
that failed is on the pending list.

## Repository

- `cells/`: one block a file (SPICE subcircuits). `dec4to16` and `tcam16x16` are generated by
  `tools/netlists.py`.
- `benches/`: plain ngspice decks, one measurement a deck. `pattern`, `energy` and `leakage` are
  generated by `tools/benches.py`. `row_char`, `row_cml` and `row_droopmiss` size the keeper and
  stack and are not sign-off benches. `loads.spice` holds the loads that the row benches put in
  place of the rest of the macro.
- `signoff/`: the configurations (`tcam.toml`, and `tcam_row4.toml` for the drawn core), the copy
  of the locked limits and the pending list. `crossings/` and `characterisation/` hold the
  configurations run outside CI.
- `layout/`: the gdstk script of the drawn core and the generator of its picture.
- `model/`: the real-number SystemVerilog model. `rtl/`: the wrapper logic and its march
  self-test, with their Icarus benches (the logic bench and the march bench with its injected
  defects) in `benches/logic/` and their OpenROAD flow in `flow/`.
- `dun_tcam/`: the SNM extraction, the model's parameter extraction and bench, the model sweep, the
  measurement of two kit rules on a GDS (`rules.py`) and the flow's figure reader, tested in
  `tests/` with the netlist checks.
- `design/gmid/`: the gm/ID and delay tables and their generator.
- `tests/faults/`: planted circuit, layout, logic and model faults, each a patch that `signoff run` applies to a
  copy. The first lines of each say that it is a deliberate test bug.
