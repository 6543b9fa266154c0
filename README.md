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
wire loads as the kit's `cparasitic`. The drawn core `tcam_row4` (cells 0..3 of a row with
`mlpre` and `mlsa`, `layout/tcam_row4.py`) is simulated as Magic's extraction of it (capacitance
only) in every bench that holds a row: "extracted core" below means that core extracted and
cells 4..15 of the row schematic, with their wire estimated from that extraction; its drawing,
checks and figures are in `docs/layout.md`. signoff's own table prints every row of
`signoff/tcam.toml` as "met on the schematic", since the rest of the macro is schematic; the run
folders' `cells.spice` hold the extracted `tcam_row4`. "CI" is the whole `signoff run` of
`.ci/run` on a fresh clone of main at e8489ac with an empty HOME, run on 2026-12-25 (the
commits after it change documents only); "sim" is one bench with `signoff sim signoff/tcam.toml BENCH`.

| Row | Figure | Limit | Value | Corner | From | Run |
|---|---|---|---|---|---|---|
| function_tt | pattern.errors | 0 | 0 of 768 checks | tt | extracted core | CI |
| function | pattern.errors | 0 | 0 of 768 checks at each corner | tt, ss_cold, ff_hot, sf_cold, fs_hot | extracted core | CI |
| search_delay | search_delay.t_miss_ns | at most 4.0 ns | 3.01 ns (-20 C), 2.94 ns (85 C) | ss_cold 1.08 V | extracted core | CI |
| hold_snm | hold_snm.snm_mv | at least 120 mV, mean - 3 sigma | 350.6 mV (worst, ff_hot) | every corner, 1.08 V, 30 samples | schematic | CI |
| ml_droop | droop.droop_mv | at most 150 mV | 21.6 mV | ff_hot | extracted core | CI |
| search_energy | energy.e_search_pj | at most 4.0 pJ | 3.78 pJ, the key inverted every search (1.13 pJ of it from VDDA, 0.27 pJ the key toggling) | tt | extracted core | CI |
| standby_leakage | leakage.i_leak_ua | at most 1.5 uA | 0.945 uA, of it 0.060 uA (6.4%) gate tunnelling of the array's devices (`i_gate_ua`, `gate_share_pct`) | ff_hot | extracted core | CI |
| model_delay | model.delay_err_pct | at most 15% | 2.49% (model 1.699 ns, transistors 1.742 ns) | tt | model against extracted core | CI |
| hold_snm_0v9 (stretch) | hold_snm.snm_mv | at least 60 mV | 307.0 mV (worst, ff_hot) | every corner, 0.9 V, 30 samples | schematic | CI |
| read_snm (stretch) | read_snm.snm_mv | at least 80 mV | 119.9 mV (worst, ff_hot) | every corner, 1.08 V, 30 samples | schematic | CI |
| logic_bench, logic_reset | logic.failures, logic.reset_unknowns | 0 | 0, 0 | - (no corners) | wrapper RTL around the model, Icarus | CI |
| flow_violations, flow_setup/hold_slow/fast | flow.* | 0 violations, slack at least 0 | 0 violations; setup / hold slack 4.43 / 0.29 ns slow, 5.34 / 0.12 ns fast | kit slow and fast Liberty, 5% derate | wrapper RTL, stock OpenROAD flow | CI |
| write_margin (project) | write_margin.wm_mv | at least 40 mV, mean - 3 sigma | 225.4 mV | sf_cold 1.08 V, 30 samples | schematic | CI |
| colio_function (project) | colio_rw.errors | 0 | 0 | every corner | schematic | CI |
| miss_hold (project) | miss_hold.errors | 0 | 0 at each corner; the missing row's MISS stays within 3.8 mV of vdd from CLK fall to the next CLK rise (`miss_low_mv`, ff_hot) | every corner | extracted core | CI |
| search_delay_mismatch (project) | search_delay.t_miss_ns | at most 4.0 ns, every sample | 3.25 ns worst (mean 3.07, sigma 0.073) | ss_cold 1.08 V -20 C, 30 samples | extracted core | CI |
| ml_droop_mismatch (project) | droop.droop_mv | at most 150 mV, every sample | 24.4 mV worst (mean 22.0, sigma 1.1) | ff_hot, 30 samples | extracted core | CI |
| colio_function_mismatch (project) | colio_rw.errors | 0, every sample | 0 in each of 30 samples | sf_cold, 30 samples | schematic | CI |
| dec_function (project) | dec_wl.errors | 0 | 0 | every corner | extracted core on WL15 | CI |
| ml_discharge (project, `signoff/tcam_row4.toml`) | ml_discharge.t_ml_ns | at most 2.0 ns | 0.76 ns (worst, ss_cold) | tt, ss_cold, ff_hot | extracted core | CI |
| tcam_row4 drc, lvs, pex (`signoff/tcam_row4.toml`) | - | 0 errors, match | 0 DRC errors, LVS match, area 174.55 um2 | - | layout | CI |

Other figures the benches print (CI unless named): CLK pin to searchline 1.33 ns at ss_cold
-20 C (`t_sl_x_ns`; the plan's slice was 0.8 ns, and the whole path meets 4 ns with 0.99 ns to
spare, so the control path is left as it is: Design review, R5); peak VDDA current after CLK
fall 1.41 mA at tt (`i_pre_peak_ua`); smallest bitline split at SAE rise and slowest
sense-amplifier resolve (SAE to DONE of all 16 columns) in the pattern 893 mV and 549 ps at tt,
816 mV and 943 ps at ss_cold (`bl_split_mv`, `t_sa_ps`); one column's sense amplifier resolves in
286 ps at ss_cold (`colio_rw`). The missing cell's stored 1 dips 45.2 mV below vdd while its stack
discharges the matchline at ss_cold -20 C, 46.9 mV at 85 C (`q_dip_mv`, `search_delay`; 30
mismatch samples at -20 C: mean 45.4 mV, worst 47.4 mV). CLK pin to the addressed wordline at
vdd/2 0.90 ns at tt and 1.44 ns at ss_cold (`dec_wl`, `t_wl_ns`). The pattern's capture flops
are clocked 0.42 ns (ff_hot) to 0.71 ns (ss_cold) after the CLK pin falls (`t_capclk_ns`).

The drawn core: 45.22 x 3.86 um (174.55 um2), a ternary cell 8.17 x 3.53 um; its matchline
(core alone) extracts at 16.24 fF at tt against the schematic estimate of 15.55 fF (`ml_cap`,
sim on `signoff/tcam_row4.toml`; the Drawn core document).

Corner crossings (`make crossings`, schematic, outside CI; the Corner crossings document): each
block's shortest bench at slow and hot, fast and hot at 1.08 V, fast and cold at 1.32 V, the skews
over both supplies and temperatures, and the passives against the transistors met every row, and
the pattern met (0 errors) at ff 1.32 V -20 C. That run was made on the circuit before the core
was drawn and before the row wire and the long delay of `ctrl` changed; it was not repeated.
Energy per search was over 4 pJ at 1.32 V there (4.26 pJ at ff -20 C, 4.69 pJ at ff 85 C with
worst-case wire capacitance), where no row of the specification applies (its energy row is at
typical).

Cost of the benches (DR6 of the design review), from the CI run above (8 cores, one ngspice
thread a run, every run of the configuration side by side):

| Bench | Circuit | Time points | Newton iterations | Run time | minutes |
|---|---|---|---|---|---|
| pattern | whole macro, 40 cycles (792 ns); trap with xmu 0.45, KLU, tstep 1 ns, tmax 2 ns | 3,708 at tt (3,568 to 3,846 over the five corners; the plan's budget is 5,000) | 25,126 at tt (24,315 to 28,375); 41,000 with gear before | 20.3 min at tt, 19.7 to 22.7 min over the corners | 60 |
| energy | whole macro, 4 cycles, gear with KLU, tmax 0.25 ns | 772 | 4,018 | 3.6 min | 30 (default) |
| leakage | whole macro, 300 ns from the standby state (`.ic`, `uic`), trap with KLU | 186 | 647 | 0.7 min at ff_hot (11.7 min before, mostly the DC operating point) | 30 (default) |
| search_delay | two rows, 16 searchline drivers, ctrl | 264 (5 ns, both paths in one run) | - | about 18 s a run | 10 |
| droop | one row, 16 searchline drivers, ctrl | about 300 | - | about 16 s a run | 30 (default) |
| colio_rw | one column and its periphery | about 1,450 | - | about 20 s a run | 10 |
| miss_hold | two rows, 16 searchline drivers, ctrl | 447 to 461 (21 ns) | - | about 20 s a run | 10 |
| dec_wl | ctrl, dec4to16, one real row on WL15, one row's access gates on each other wordline, 40 ns | - | - | about 40 s a run | 10 |
| model | seven block decks (mlsa, one stack, a kit NMOS and PMOS, ctrl with 16 sldrv, one row twice, the search_delay circuit), then the model in Icarus | - | - | about 30 CPU-s a run (tt only) | 30 (default) |
| logic | the wrapper RTL and the model in Icarus: tb_wrap twice (2 x 4,346 cycles), tb_reset | - | - | about 4 s | 30 (default) |
| flow | the wrapper through the stock OpenROAD flow (863 cells), then OpenSTA at each corner | - | - | about 2 CPU-minutes (1.8 min wall on 2 threads) | 30 (default) |

The short benches' run times are CPU seconds a run from `signoff sim` with `-j 2` on this machine
while it was shared (load average 8 to 9); the three mismatch rows take 30 runs each, about
26 CPU-minutes together.

Method and tolerances of the whole-macro decks (the pattern's cost, Design failures 23): the
pattern's iterations went from about 41,000 (gear, tmax 0.25 ns) to 25,126 at tt, 61%, not the
half that was aimed at (`pattern_newton_iterations` in the pending list); errors stay 0 of 768
checks at all five corners. The energy figure under the trapezoidal rule moved +1.0% (xmu 0.5)
and +1.3% (xmu 0.45) against gear on the former deck (3.446 pJ; sim energy, tt), but the rule
misread the energy by 20% once the core was extracted, so the energy bench stays on gear. The
leakage bench from `.ic` and `uic` gives 0.9453 uA against 0.9417 uA from its former DC start
(+0.4%, sim leakage, ff_hot, before the core was extracted), flat to 0.26% between its last two
50 ns windows. Search delay moved by under 0.5% when its deck went to trap (the search-path
benches' own runs, Review table, R2).

The whole of CI (`.ci/run` on a fresh clone of e8489ac with an empty HOME, 8 cores, nothing else
running) took 29.4 min wall and 176.2 CPU-minutes of user time (plus 1.4 of system time): the five
pattern corners 122 CPU-minutes (22.9 to 26.7 min of analysis a corner, with the same 25,126
Newton iterations at tt as before). Two earlier runs of the same circuits and benches took 25.4
min and 144.8 CPU-minutes (40e5756) and 24.2 min and 146.8 CPU-minutes (7f5e493), with the same
figures: the host's speed moves the CPU time by a fifth, and the slowest run leaves under 4
CPU-minutes of the 180 budget. On a 2-core machine that is about 75 to 90 minutes of wall time, by
the CPU time; it was not run on one.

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
- `layout/`: the gdstk script of the drawn core, and the generator of its PNG (generated, committed).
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
  table; `doc/design_review.rst`: the
  cases of the plan's second review that held, and what the design does about each.
- `tests/faults/`: planted circuit and layout faults, each a patch that `signoff run` applies to a
  copy (`[[fault]]` in `signoff/tcam.toml` and `signoff/tcam_row4.toml`); the first lines of each say that it is a deliberate test bug.
