# Review table

Each finding of the design review of the architecture (first round, DR1 to DR8 and its minor
items), each case of its second review and each finding of the review of the landed circuit
(R1 to R5), with the test or run that answers it and its state.
States: **met** (the run was made and the figure holds), **open** (the run was made and misses,
or is not built yet; listed in `signoff/pending`). Figures are schematic simulations in ngspice
with the kit's PSP models unless named otherwise; "CI" names the whole `signoff run` of
`signoff/tcam.toml`, "sim" one bench at one corner (`signoff sim signoff/tcam.toml BENCH --corner C`).

## First round

| Finding | Fix in the design | Test or run | Result | State |
|---|---|---|---|---|
| DR1 inputs change on the edge that ends the operation | `dlat` input latches in `ctrl`, `dec4to16`, `colio`, `sldrv`, closed from CLK rise until PRE; SAE from the held RE | `pattern`: every change of operation (W-R, R-W, W-S, S-W, R-S, S-R), inputs switching 0.15 ns after CLK fall through kit buffers; rows `function_tt` and `function` | errors 0 of 768 checks at each of tt, ss_cold, ff_hot, sf_cold and fs_hot (CI, extracted core; 640 checks before the MISS pins were sampled too) | met |
| DR2 bitline precharge collapses the read split | sequencer: WL and write driver off, SAE, then BL precharge only at PRE after DONE of all 16 columns (or the long delay, case 1 below); precharge static on search and idle cycles | row `function` at sf_cold and ss_cold; `pattern` prints `bl_split_mv` (smallest bitline split at SAE rise over every read and column) and `t_sa_ps` (SAE rise to DONE of all columns, slowest read); `colio_rw` prints both for one column at every corner | smallest bitline split at SAE rise 816 mV (ss_cold), 803 mV (sf_cold), 893 mV (tt); slowest SAE to DONE of all columns 943 ps (ss_cold), 682 ps (sf_cold), 549 ps (tt); errors 0 at every corner (CI, extracted core, wordline wire from the extraction; 1096, 1098 and 1219 mV with the former wire estimate); one column: 1106 mV and 286 ps at ss_cold (sim colio_rw; 279 ps with the deck's former gear and 100 ps step) | met |
| DR3 MISS reset by its capture edge | clocked output latch in `mlsa`, transparent while MLE (CLK and held SE), holding MISS through the low phase | `pattern` captures MISS with `sg13g2_dfrbpq_1` clocked from the CLK pin through about 0.5 ns of kit cells and also samples the MISS pins after the precharge and through the next cycle (R1); `miss_hold` and its planted fault `mle_ungated`; the logic bench's SE qualification is not built (`logic`) | errors 0 of 768 checks at each corner (CI); `miss_hold` errors 0 at each corner, and 2 at each corner with MLE made from the held SE alone (CI, faults) | met for the macro; the logic bench is not built (open, `logic`) |
| DR4 a latch clocked at CLK rise decides before ML moves | sense inverter with a long-L keeper (half latch), then the output latch; no strobed latch | row `search_delay` (ss_cold at -20 and 85 C, extracted `tcam_row4`) and `function` at every corner | 3.01 ns at -20 C and 2.94 ns at 85 C against at most 4 ns (CI, ss_cold; extracted core, cells 4..15 schematic with the wire from the extraction, the other rows' heaviest load on the searchlines); `function` errors 0 at every corner (CI) | met |
| DR5 precharge overlapped searchlines; energy split missed terms | ML and BL precharge only at PRE, after a real `sldrv` replica's searchline has fallen; BL precharge static on search cycles; energy from one CLK rise to the next; the long delay of `ctrl` runs only on read cycles (Design failures 22) | row `search_energy`, now with the key inverted every search (R3); the `energy` bench also prints `i_pre_peak_ua`, the peak VDDA current after CLK fall | 3.78 pJ a search (1.13 pJ of it from VDDA, 0.27 pJ the key toggling) against at most 4.0 pJ; peak VDDA current 1.41 mA after CLK fall (CI, energy, tt, gear, extracted core) | met |
| DR6 CI time of the whole-macro pattern | pattern in 40 cycles with an explicit maximum step and no print step; trap with xmu 0.45 and KLU, tstep 1 ns, tmax 2 ns; time points and Newton iterations counted in each whole-macro deck (`time_points`, `rusage all`) | measured time points, iterations and run time in the README's bench table; `minutes` set from them with 2x margin; CI's total time and CPU time recorded | pattern 3,568 to 3,846 time points over the five corners (the plan's 5,000 met), 25,126 Newton iterations at tt (61% of the 41,000 before), 19.7 to 22.7 min a corner, five side by side; whole CI on a fresh clone 24.2 to 29.4 min wall and 144.8 to 176.2 CPU-minutes of user time on 8 cores over three runs of the same circuits (the host's speed), with the model, the wrapper's logic and flow benches and their faults | met for the 5,000-point budget and the 180 CPU-minutes; open for half the iterations (`pattern_newton_iterations`) |
| DR7 keeper in no budget; droop split | keeper 0.15/4.0 um: 1.33 uA at sf_cold against 34 uA from one stack (3.9%, at most 5%), 1.59 uA at ff_hot against 15 nA of row leakage (about 100x, at least 10x) (`row_char`, `row_cml`, sim) | rows `search_delay`, `ml_droop` and `function` at sf_cold | droop 21.6 mV at ff_hot against at most 150 mV (CI, extracted core; 17.8 mV before the deck's step was corrected, Design failures 18), 24.4 mV worst of 30 mismatch samples (row `ml_droop_mismatch`, CI); search delay 3.01 ns at ss_cold (CI); `function` errors 0 at sf_cold (CI) | met |
| DR8 cell ratio 1.5 misses read SNM | cell ratio PD/PG = 0.40/0.20 = 2.0, chosen from the gm/ID tables and the butterfly (Storage-cell sizing) | stretch row `read_snm`, every corner, 30 samples | mean - 3 sigma 119.9 mV worst (ff_hot), 128.6 mV at fs_hot (sim, 30 samples each corner) | met |
| minor: power-up (1, 1) matches when its key bit is masked | the wrapper's valid bit per row (`rtl/tcam_wrap.sv`): set by a write, cleared by reset and by an invalidate; a row never written never matches | logic bench (`tb_wrap`): searches over never-written rows whose power-up contents (every cell don't care, the model's POWERUP = 1) match every key; planted fault `valid_no_reset` | failures 0 in 2 x 4,346 cycles (CI); the fault gives reset_unknowns 481 and failures 167 (CI) | met |
| minor: gate tunnelling share of leakage | - | the leakage bench: beside the macro, the array's devices again in their standby bias, each group's gates on a source of its own, so that the gate current is those sources' current (`i_gate_ua`, `gate_share_pct`) | 0.060 uA of 0.945 uA, 6.4% at ff_hot (CI); the compare stacks' storage-gated devices whose node is 1 are left out (gate, drain and source near vdd) | met |
| minor: no timing view of the macro | input latches and the MISS latch make the interface hold by design | the Datasheet's pin timing: setup and hold (t_input), shortest high and low times (t_search, t_read), CLK fall to RD/RM (t_read), block decks of `characterisation/timing.toml` (`make timing`, outside CI) at ss 1.08 V -20 and 85 C, tt and ff_hot | worst setup -0.03 ns, hold 0.49 ns (SE, ss -20 C), RD/RM 1.04 ns after CLK fall, high 2.62 ns, low 3.62 ns (ss -20 C); the datasheet's limits 0.5, 1.0, 2.0, 4.0, 5.0 ns; the flow's constraints take them | met |

## Second review

| Case | Fix in the design | Test or run | Result | State |
|---|---|---|---|---|
| 1. PRE can lock up at power-up, so the first write is lost | `ctrl` sets PRE from CLK low after DSHORT and the replica searchline, and on a read after DONE of all columns or after DLONG (seven kit delay cells), so a sense amplifier that never resolves cannot hold PRE off | `pattern` starts with the held RE latch at 1, PRE off and every bitline at 0 V (`.ic`, `uic`); its first operation writes entry 0, read back in cycle 14 | errors 0 of 768 checks at each of tt, ss_cold, ff_hot, sf_cold and fs_hot (CI, extracted core) | met |
| 2. No bench checks writing under mismatch | - (the cell already had 291 mV nominal) | `write_margin`: one `sram6t` in its column through a two-device write-driver stack, bisection on the wordline level; project row `write_margin`, mean - 3 sigma at least 40 mV at sf_cold, 1.08 V, 30 samples (40 mV covers 512 cells at 99.9% macro yield for a sigma up to 24.7 mV) | mean 292.3 mV, sigma 22.3 mV, mean - 3 sigma 225.4 mV (sim, sf_cold) | met |
| 3. Readback reports a correct 1 when X has failed to clear | `colio` decodes RM = XNOR(X, Y), RD = Y: (1, 1) reads RD = 1, RM = 1, which no legal state gives | `pattern` reads entry 15 while it still holds its power-up contents, which include (1, 1) cells (the generator asserts one), and checks RD and RM against this decode | errors 0 of 768 checks at each of tt, ss_cold, ff_hot, sf_cold and fs_hot (CI, extracted core) | met |

## Review of the landed circuit

| Finding | Fix in the design | Test or run | Result | State |
|---|---|---|---|---|
| R1 the pattern cannot see whether the MISS latch holds | none needed in `mlsa`: its output latch holds MISS while MLE = 0 | `miss_hold`: two `tcam_row16` (one missing in one bit, one matching) under the real `ctrl` and 16 real `sldrv`, one search and the whole low phase; MISS of each row sampled 0.1 ns before CLK falls, 0.2 ns after the missing row's ML is back at 95% of vdd, and 0.1 ns before the next CLK rise; project row `miss_hold` (`miss_hold.errors` at most 0, every corner) | errors 0 at each of tt, ss_cold, ff_hot, sf_cold and fs_hot; the missing row's MISS stays within 3.7 mV of vdd from CLK fall to the next rise (`miss_low_mv`, ff_hot), the matching row's under 4.3 mV (`match_high_mv`) (sim miss_hold, each corner); a copy with the output latch left transparent, and one with the latch reset while closed, gave errors 2 at tt; a copy without the latch's feedback inverter passed at tt and ff_hot, holding its node on capacitance through one 10 ns low phase ; on the extracted core errors 0 at each corner (CI). The pattern's capture flops are now clocked from the CLK pin through `sg13g2_buf_1`, `sg13g2_dlygate4sd3_1` and `sg13g2_inv_4` (0.42 to 0.71 ns after the CLK fall over the corners, `t_capclk_ns`), and the pattern samples the MISS pins 0.2 ns before the next CLK rise and, where no search follows, at the end of the next cycle: errors 0 of 768 at each corner (CI). Planted fault `mle_ungated` (MLE from the held SE alone) fails `miss_hold` at every corner (CI, faults) | met; a latch without its feedback inverter still passes (it holds on capacitance through a 10 ns low phase) |
| R2 `search_delay` loads each searchline with the lightest state of the other rows | the bench, not the circuit: each searchline carries 14 more rows' compare stacks with the storage-gated device on and the inner node on a matchline held at VDDA, and the other real row; both paths (X through an SL driver, Y through an SLB driver) in one run of two rows | `search_delay` (row `search_delay`, ss_cold at -20 and 85 C; project row `search_delay_mismatch`, ss_cold -20 C, 30 samples, every sample at most 4 ns) | heaviest against lightest load: 2.792 -> 2.798 ns at -20 C, 2.731 -> 2.736 ns at 85 C (one row, gear with a 20 ps step); the bench as it stands prints 2.788 ns at -20 C and 2.727 ns at 85 C (sim search_delay, ss_cold); 30 mismatch samples at -20 C: mean 2.837 ns, sigma 0.047 ns, worst 2.943 ns (sim search_delay --corner ss_cold) ; on the extracted core with the row wire from the extraction: 3.01 ns at -20 C and 2.94 ns at 85 C (CI, ss_cold) | met |
| R3 `energy` never toggled the key latches | the bench, and `ctrl`: its long delay runs only on read cycles, so that the figure with the key toggling stays under 4 pJ (Design failures 21, 22) | `energy`: four searches with keys k, not k, k, k, every row missing each; `e_search_pj` is the search whose low phase takes the inverted key, `e_key_toggle_pj` what the toggling adds over the next search, whose key stays | 3.78 pJ with the toggling, 0.27 pJ of it the toggling (CI, energy, tt); 3.45 pJ before, with one key and the former circuit | met |
| R4 the stored 1 of a missing cell dips while its stack discharges the matchline | none: a figure for the datasheet | `search_delay` prints `q_dip_mv`: vdd less the lowest level of node x (X path) or y (Y path) of the missing cell 15 from the CLK edge on, the larger of the two | 45.4 mV at ss_cold -20 C, 47.3 mV at 85 C (sim search_delay; 46.1 mV at -20 C with gear and a 5 ps step); 30 mismatch samples at -20 C: mean 44.8 mV, sigma 1.0 mV, worst 47.1 mV ; on the extracted core: 45.2 mV at -20 C, 46.9 mV at 85 C (CI, ss_cold) | met |
| R5 half of the search delay is control (CLK to PREB, then to SL) | none: the extracted row leaves more than 0.5 ns of margin, so the path stays as it is and keeps the DR5 order (ML precharge off before the searchline rises) | row `search_delay` on the extracted core, ss_cold at -20 and 85 C; `t_sl_x_ns` prints CLK pin to searchline | 3.01 ns at -20 C (0.99 ns of margin to 4 ns), 2.94 ns at 85 C; CLK to SL 1.33 ns at -20 C (CI, ss_cold, extracted core, heaviest searchline load) | met (no change needed) |

## Corner crossings

| Case | Fix in the design | Test or run | Result | State |
|---|---|---|---|---|
| Each block's shortest bench at the crossings that the specification's ranges allow, before the corners count as closed (Specification, The check) | - (no block failed); the decoder got its own bench, `dec_wl`, and the project row `dec_function` at every sign-off corner | `make crossings` (`signoff run crossings/crossings.toml -j 2`, outside CI): hold and read SNM, write margin (30 samples), colio_rw, search_delay, droop, dec_wl and energy at ss 1.08 V 85 C, ff 1.08 V 85 C, ff 1.32 V -20 C, ss with bcs and ff with wcs passives; read SNM and write margin at sf and fs over 1.08/1.32 V and -20/85 C; the pattern once at ff 1.32 V -20 C (`signoff sim crossings/crossings.toml pattern --corner ff_cold_highv -j 1`) | every gating row met (SIGNOFF PASS crossings, 57.6 min CPU); worst figures: read SNM 119.9 mV (ff 1.08 V 85 C), write margin 223.7 mV (ss -20 C, bcs), search delay 2.73 ns (ss 85 C), droop 11.2 mV (ff_hot, wcs); pattern errors 0 of 640 checks at ff 1.32 V -20 C (44.4 min); the energy stretch row is over 4 pJ at 1.32 V (4.26 and 4.69 pJ), a condition the specification's row does not name (Corner crossings, Misses) | met |

## Model, wrapper and flow

| Part | Test or run | Result | State |
|---|---|---|---|
| real-number model `model/tcam16x16.sv`, parameters from block runs at the same corner | command bench `model` (`dun_tcam.modelbench`; extraction `dun_tcam.modelfit`, with tests): row `model_delay` at tt | delay_err_pct 2.49 (model 1.699 ns, transistors 1.742 ns, tt, CI); 2.93 at ss_cold -20 C, 0.64 at ff_hot (sim model) | met |
| a circuit fault that moves a model figure | `tests/faults/slb_driver_narrow.patch` (SLB pull-up 0.16 um for 1.60 um) on row `model_delay` | delay_err_pct 22.58 at tt (CI) | met |
| wrapper `rtl/tcam_wrap.sv`: launch on CLK fall, MISS capture qualified by the held SE, valid bits, priority encoder, wake | command bench `logic`: self-checking `tb_wrap` around the model (random and directed, every pair of commands back to back, multi-match, no match, never-written rows); rows `logic_bench`, `logic_reset` | failures 0, reset_unknowns 0 (CI) | met |
| a logic fault | `tests/faults/miss_capture_ungated.patch` (MISS captured without the SE qualification) on `logic_bench`; `tests/faults/valid_no_reset.patch` on `logic_reset` | failures 968; reset_unknowns 481 (CI) | met |
| the wrapper through the stock OpenROAD flow at slow and fast corners, 5% derate | command bench `flow` (`flow/run.sh`, ORFS on ihp-sg13g2, CORNERS = slow fast, OpenSTA per corner on the final ODB) | route_violations 0; setup / hold slack 4.43 / 0.29 ns slow, 5.34 / 0.12 ns fast (CI) | met |
| datasheet | `docs/datasheet.md`: pins, pin timing from block runs, operation and encoding, every row, energy per search, read and write, leakage, area, plots, what is not done | written | met |
| march self-test | - | not built (a later part of the specification) | open (`march_selftest`) |
