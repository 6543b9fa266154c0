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

A chip designer integrating the macro reads the Datasheet first (in `docs/`): pins and their
timing, operation, every row with its value and source, energy, leakage, area, plots, and what is
not done.

## Results

Figures of the transistor circuit: every block as sg13_lv transistors and kit standard cells,
every line with its estimated wire as the kit's `cparasitic`. The drawn core `tcam_row4` (cells
0..3 of a row with `mlpre` and `mlsa`) is simulated as Magic's extraction of it (capacitance only)
in every bench that holds a row: "extracted core" means that core extracted and cells 4..15 of the
row schematic, with their wire and matchline couplings estimated from that extraction (the Drawn
core document). signoff's own table prints every row as "met on the schematic", since the rest of
the macro is schematic. "CI" is the whole `signoff run` of `.ci/run` on a fresh clone of main at
2b499af with an empty HOME, run on 2026-12-25 (a second run at 886018f gave the same figures);
"sim" is one bench with `signoff sim signoff/tcam.toml BENCH`.

| Row | Figure | Limit | Value | Corner | From | Run |
|---|---|---|---|---|---|---|
| function_tt | pattern.errors | 0 | 0 of 768 checks | tt | extracted core | CI |
| function | pattern.errors | 0 | 0 of 768 checks at each corner | tt, ss_cold, ff_hot, sf_cold, fs_hot | extracted core | CI |
| search_delay | search_delay.t_miss_ns | at most 4.0 ns | 3.05 ns (-20 C), 2.98 ns (85 C) | ss_cold 1.08 V | extracted core | CI |
| hold_snm | hold_snm.snm_mv | at least 120 mV, mean - 3 sigma | 350.6 mV (worst, ff_hot) | every corner, 1.08 V, 30 samples | schematic | CI |
| ml_droop | droop.droop_mv | at most 150 mV | 42.4 mV | ff_hot | extracted core | CI |
| search_energy | energy.e_search_pj | at most 4.0 pJ (3.6 pJ aimed at) | 3.39 pJ with every line's wire, the key inverted every search (0.23 pJ of it the key toggling) | tt | extracted core | CI |
| standby_leakage | leakage.i_leak_ua | at most 1.5 uA | 0.945 uA, of it 0.060 uA (6.4%) gate tunnelling of the array's devices (`i_gate_ua`, `gate_share_pct`) | ff_hot | extracted core | CI |
| model_delay | model.delay_err_pct | at most 15% | 4.08% (model 1.690 ns, transistors 1.762 ns, the miss); 0.07% on the match (`match_err_pct`) | tt | model against extracted core | CI |
| hold_snm_0v9 (stretch) | hold_snm.snm_mv | at least 60 mV | 307.0 mV (worst, ff_hot) | every corner, 0.9 V, 30 samples | schematic | CI |
| read_snm (stretch) | read_snm.snm_mv | at least 80 mV | 119.9 mV (worst, ff_hot) | every corner, 1.08 V, 30 samples | schematic | CI |
| logic_bench, logic_reset | logic.failures, logic.reset_unknowns | 0 | 0, 0 | - (no corners) | wrapper RTL around the model, Icarus | CI |
| flow_violations, flow_setup/hold_slow/fast | flow.* | 0 violations, slack at least 0 | 0 violations; setup / hold slack 4.43 / 0.29 ns slow, 5.34 / 0.12 ns fast | kit slow and fast Liberty, 5% derate | wrapper RTL, stock OpenROAD flow | CI |
| write_margin (project) | write_margin.wm_mv | at least 40 mV, mean - 3 sigma | 225.4 mV | sf_cold 1.08 V, 30 samples | schematic | CI |
| colio_function (project) | colio_rw.errors | 0 | 0 at each corner | every corner | schematic column under the real ctrl and decoder | CI |
| colio_function_mismatch (project) | colio_rw.errors | 0, every sample | 0 in each of 30 samples | sf_cold, 30 samples | the same | CI |
| miss_hold (project) | miss_hold.errors | 0 | 0 at each corner: a repeated miss stays above 0.9 vdd and a repeated match below 0.1 vdd from CLK rise to the next rise | every corner | extracted core | CI |
| search_delay_mismatch (project) | search_delay.t_miss_ns | at most 4.0 ns, every sample | 3.20 ns worst (mean 3.10, sigma 0.056) | ss_cold 1.08 V -20 C, 30 samples | extracted core | CI |
| search_match_mismatch (project) | search_delay.t_match_ns | at most 4.0 ns, every sample | 3.40 ns worst at -20 C (mean 3.32, sigma 0.039), 3.47 ns at 85 C (mean 3.39, sigma 0.038) | ss_cold 1.08 V, -20 and 85 C, 30 samples each | extracted core | CI |
| ml_droop_mismatch (project) | droop.droop_mv | at most 150 mV, every sample | 44.2 mV worst (40.3 to 44.2 mV) | ff_hot, 30 samples | extracted core | CI |
| dec_function (project) | dec_wl.errors | 0 | 0 at each corner | every corner | extracted core on WL15 | CI |
| ml_discharge (project, `signoff/tcam_row4.toml`) | ml_discharge.t_ml_ns | at most 2.0 ns | 0.76 ns (worst, ss_cold) | tt, ss_cold, ff_hot | extracted core | CI |
| tcam_row4 drc, lvs, pex (`signoff/tcam_row4.toml`) | - | 0 errors, match | 0 DRC errors, LVS match, area 174.55 um2 | - | layout | CI |
| latchup_tie (project, `signoff/tcam_row4.toml`) | rules.lub_max_um | at most 20 um (LU.b) | 0.96 um; no line is wide enough for a wide-line class | - (no corners) | drawn core, `dun_tcam/rules.py` | sim |
| wrap_latchup_tie, wrap_m1_wide_space, wrap_m5_wide_space (project) | flow.wrap_lub_max_um, flow.wrap_m1_wide_space_um, flow.wrap_m5_wide_space_um | at most 20 um; at least 0.22 um (M1.e), 0.24 um (M5.e) | 1.63 um; 0.220 um beside the 0.44 um Metal1 rails (the kit cells' own space); 1.69 um beside the 0.62 um Metal5 landings | - (no corners) | routed wrapper, `dun_tcam/rules.py` | sim |

Planted faults (CI): the swapped compare stack (layout and schematic) droops 150.2 mV at ff_hot,
over `ml_droop` by 0.2 mV; MLD tied to MLE gives `miss_hold` errors 1 at every corner; the narrow
SLB driver moves `model_delay` to 24.0%; the ungated MISS capture and the valid bit without reset
fail the logic bench (968 failures, 481 unknowns); MLE from the held SE alone is not caught
(listed).

Search energy by part (the same CI run, tt): searchlines 1.006 pJ, matchlines with VDDA, `mlsa` and
the MISS buffers 1.376, control and clock 0.836, input latches 0.166, column periphery 0.003. A
match after a miss comes at the deadline MLD plus the latch: 3.31 ns (-20 C) and 3.39 ns (85 C) at
ss 1.08 V (`t_match_ns`); a miss from a match 3.05 and 2.98 ns. The datasheet gives every pin time,
the write, read and idle energy and how long a slow row may dip.

Cost: the whole of CI (`.ci/run` on a fresh clone, empty HOME, 8 cores) took 36.8 min of wall time
and 236 CPU-minutes of user time at 2b499af, and 38.4 min and 227 CPU-minutes at 886018f (documents
only between them; other ngspice runs shared the machine during part of each), over the 180 aimed
at; the five pattern corners take 159 to 168 CPU-minutes (31 to 34 min a corner) of it. The pattern
runs on gear, since the trapezoidal rule stopped at ss_cold on every sequence tried and gear with a
looser reltol stopped too (Design failures 43); it takes 1.56 times the trapezoidal rule's Newton
iterations (`pattern_newton_iterations` in the pending list). On a 2-core machine that is about 115
to 120 minutes of wall time, by the CPU time; it was not run on one.

The corner crossings (`make crossings`, outside CI) were last run on the circuit before this
one's wire, MISS latch and outputs (the Corner crossings document); they were not repeated here.
What is not met or not built stands in `signoff/pending`, which CI prints.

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
| RD[15:0], RM[15:0] | out | read data and mask, valid after the CLK fall of a read, held until the next read; each pin behind a `sg13g2_buf_2`. A don't-care bit reads RD = 0, RM = 1; a cell left at power-up (1, 1) reads RD = 1, RM = 1 |
| MISS[15:0] | out | per-row miss flag of the last search, behind a `sg13g2_buf_2`: rises at a miss, falls (a match after a miss) only at the deadline MLD, valid t_search after CLK rise; held through the low phase and through non-search cycles |

Inputs may change right after CLK falls (the pattern bench changes them 0.15 ns after it).
Power-up contents are random; a row that was never written matches only by chance, so the
wrapper keeps a valid bit per row.

## Commands

- The main job, the whole macro writing, reading back and searching its pattern at typical:
  `make pattern` (that is `signoff sim signoff/tcam.toml pattern --corner tt`).
- The tests, as CI runs them: `make test` (generated files current, unit tests, the pending
  list, the drawn core, then `signoff run` whole on `signoff/tcam.toml` and
  `signoff/tcam_row4.toml`, whose verdicts are the last lines). `.ci/run` installs what it uses
  (pytest and gdstk from PyPI) and runs `make test`.
- The corner crossings, once, outside CI: `make crossings` (that is `signoff run
  crossings/crossings.toml -j 2`; results under `build/signoff/crossings`, written up in
  the Corner crossings document).
- The wrapper logic: `make logic` (its Icarus bench around the model and its reset test, a few
  seconds), `make lint` (Verilator), `make flow` (the stock OpenROAD flow on ihp-sg13g2 with its
  sign-off timing at the slow and fast corners; about 2 minutes; FLOW_HOME set).
- The datasheet's runs, outside CI: `make timing` (pin timing and read, write and idle energy,
  block decks of `characterisation/timing.toml`), `make model-sweep` (the model over supply and
  temperature) and `make plots` (butterflies, one search's waveforms; matplotlib).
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
  size the keeper and stack and are not sign-off benches. `loads.spice` holds the loads that the row
  benches put in place of the rest of the macro (control lines, searchlines).
- `signoff/`: the configurations (`tcam.toml`; `tcam_row4.toml`, kind analog, for the drawn core),
  the copy of the locked limits, the pending list.
- `layout/`: the gdstk script of the drawn core, and the generator of its PNG (generated,
  committed).
- `crossings/`: the configuration of the corner crossings (`crossings.toml`), outside `signoff/` so
  that CI does not run it.
- `model/`: the real-number SystemVerilog model of the macro (the Model document).
- `rtl/`: the wrapper logic (SystemVerilog); `benches/logic/`: its Icarus bench and reset test;
  `flow/`: its stock OpenROAD flow script, constraints and sign-off timing.
- `characterisation/`: the configuration of the datasheet's block runs (`timing.toml`), outside
  `signoff/` so that CI does not run it; its decks are in `benches/timing/`.
- `dun_tcam/`: the largest-square SNM extraction, the model's parameter extraction and bench, the
  model sweep, the flow's figure reader. `tests/`: their tests and the netlist checks.
- `docs/datasheet.md`: the datasheet; `docs/plots/`: its plots (generated by `tools/plots.py`,
  `dun_tcam.modelsweep` and `flow/plot_layout.py`).
- `design/gmid/`: gm/ID and delay tables and their generator.
- `docs/`: block list, cell sizing, the drawn core, the corner crossings, design failures, review
  table; `doc/design_review.rst`: the cases of the plan's second review that held, and what the
  design does about each.
- `tests/faults/`: planted circuit and layout faults, each a patch that `signoff run` applies to a
  copy (`[[fault]]` in `signoff/tcam.toml` and `signoff/tcam_row4.toml`); the first lines of each
  say that it is a deliberate test bug.
