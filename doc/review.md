# Review table

Each finding of the design review of the architecture (first round, DR1 to DR8 and its minor
items), each case of its second review, each finding of the reviews of the landed circuit (R1 to
R5, R6 to R11) and of the plan change that followed (R14 to R16, R19 to R23), with the test or run
that answers it and its state. R12 and R13 (the model as shipped, the wrapper's reset) and R17
(the march's data backgrounds) go with the march self-test, which is not built yet.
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
| DR6 CI time of the whole-macro pattern | pattern in 40 cycles with an explicit maximum step and no print step; gear with KLU, tstep 1 ns, tmax 2 ns (trap with xmu 0.45 before, Design failures 43); time points and Newton iterations counted in each whole-macro deck (`time_points`, `rusage all`) | time points, iterations and run time of the CI run; `minutes` set from them with about 2x margin | pattern 6,080 to 6,406 time points over the five corners, 38,062 to 39,571 Newton iterations, 31 to 32 min a corner, five side by side; whole CI on a fresh clone of 2b499af 36.8 min wall and 236 CPU-minutes of user time on 8 cores (CI). Before, on trap: 3,568 to 3,846 points, 25,126 iterations at tt, 144.8 to 176.2 CPU-minutes | unmet: the 5,000-point budget, half the iterations and the 180 CPU-minutes (`pattern_newton_iterations`) |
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

## Review of the landed circuit, model and wrapper (third round)

| Finding | Fix in the design | Test or run | Result | State |
|---|---|---|---|---|
| R6 search energy holds only without the macro's control and output wire | every line's wire in `tcam16x16` from one table in `tools/netlists.py` (control lines along the rows 16 fF, across the columns 26 fF, DONE 13 fF, outputs 5 fF), the row and column benches' loads from the same numbers; the periphery supply in five groups (`tcam16x16_rails`); four cuts by design (Design failures 36) | row `search_energy` (`energy`, tt, gear, tmax 0.05 ns chosen from a convergence run against 10 ps, Design failures 37); the bench prints `e_searchline_pj`, `e_matchline_pj`, `e_control_pj`, `e_latch_pj`, `e_column_pj` from the same run | 3.387 pJ with every wire (limit 4.0, aimed at 3.6): searchlines 1.006, matchlines 1.376, control 0.836, input latches 0.166, column 0.003 pJ; the key toggling 0.231 pJ of the total (CI, energy, tt) | met |
| R7 MISS reads as a match at the start of every repeated miss | two-step MISS latch in `mlsa`: its miss side opens at MLE, its match side only at the deadline MLD (MLDB in place of MLEB); MLD = CLK and the held SE and a chain of five `mldly` stages from the replica searchline's rise, closed at CLK fall | `miss_hold` from CLK rise to the next rise on four rows (a miss from a match, a repeated miss with the slowest nominal stack, a repeated match, a match from a miss); planted `mld_tied_to_mle.patch` (the former latch) | miss_hold errors 0 at each of the five corners: a repeated miss within 0.1 mV of vdd (`miss_low_mv` 1079.98 mV at ss_cold), a repeated match under 0.06 mV (`match_high_mv`); the patch tying MLD to MLE gives errors 1 at each corner (CI) | met |
| R8 the estimated cells' matchline wire goes all to ground | `tcam_row16`: each cell's ML couples 0.093 fF to its SL and SLB, 0.49 fF to WL and 0.2 fF to each of its four bitlines (from the core's extraction); the rest to ground | `droop`, `search_delay`, `miss_hold`, `energy` again; the stack-order fault judged again | droop at ff_hot 42.4 mV (21.6 mV before); search delay at ss_cold 3.054 ns at -20 C and 2.981 ns at 85 C (3.011 and 2.94 before); miss_hold errors 0 at every corner; energy 3.387 pJ (CI) | met; the stack-order fault is caught again, at 150.2 mV against 150 mV (CI, faults), by a margin of 0.2 mV |
| R9 the column bench runs a lighter column than the macro | the bench: `colio_rw` runs one column under the real `ctrl` and `dec4to16`, 16 fF of bitline wire, WL0 with all 64 access gates and 42.6 fF of wire, the control lines' loads of 15 more columns and 16 rows (`colload`, `ctlload`), the outputs through the macro's buffers; reltol 3e-4 (figures within 0.3% of 1e-4 in 63% of the points) | rows `colio_function` (every corner) and `colio_function_mismatch` (sf_cold, 30 samples) | errors 0 at each corner and in each of 30 samples at sf_cold; at ss_cold the bitline precharge 746 ps, SAE to DONE 567 ps, the bitline split at SAE 1,097 mV (CI, colio_rw) | met |
| R10 the outputs are the internal nodes' own drivers | every MISS, RD and RM pin behind a `sg13g2_buf_2` (the driver that `flow/constraint.sdc` names), with 5 fF of wire in the macro | the energy bench counts the buffers and their wire (`e_matchline_pj` holds the MISS buffers, `e_column_pj` the RD/RM buffers); `t_read` times the RD/RM pins at ff 1.32 V 85 C and -20 C (`t_rd_min_ns`); `search_delay` at ff both temperatures gives CLK to SL, before which no MISS can change | earliest RD/RM change 0.430 ns at ff 85 C, 0.405 ns at ff -20 C (timing t_read, limit 0.3 ns); CLK to SL 0.541 ns at ff 85 C, 0.514 ns at ff -20 C (sim search_delay, limit of the earliest MISS change 0.15 ns) | met |
| R11 the pattern's integration is fitted to one sequence | the pattern on gear with KLU: on the present circuit the trapezoidal rule stopped at ss_cold on every sequence as PRE sets, and no tolerance, damping, solver or bench change held it (Design failures 43) | the deck writer's other sequences (`tools/benches.py --pattern-seed 7`, 11, 42) at ss_cold and ff_hot, once, outside CI; the committed sequence at the five corners (CI) | gear: errors 0 of 768 on seeds 7, 11, 42 and the committed at ss_cold, whole runs of 6,209 to 6,242 points (sim), and at ff_hot errors 0 of 768 on each (6,271 to 6,292 points, sim); the committed at every corner (errors 0 of 768 at tt, ss_cold, ff_hot, sf_cold and fs_hot; 6,080 to 6,406 points and 38,062 to 39,571 iterations a corner) (CI); 39,196 Newton iterations at tt, 1.56 times the trapezoidal rule's | met; the cost is over the plan's (pending `pattern_newton_iterations`, R15) |

## Review of the plan change: MISS once a search, energy with every wire

| Finding | Fix in the design | Test or run | Result | State |
|---|---|---|---|---|
| R14 a replica-matchline strobe leaves too little delay margin | none built: no strobe opens the latch both ways; the miss side stays open from MLE, so a miss is taken as soon as the row's matchline falls | `search_delay` and its mismatch rows time both directions | a miss from a match 3.054 ns at -20 C and 2.981 ns at 85 C, a match from a miss 3.309 and 3.387 ns (ss 1.08 V, CI); 30 samples: the miss 3.198 ns worst, the match 3.396 ns (-20 C) and 3.474 ns (85 C) worst, 0.53 ns inside 4.0 ns (CI) | met |
| R15 the repairs would push CI past 180 CPU-minutes | colio_rw at reltol 3e-4 (37% fewer points); energy at tmax 0.05 ns (6.1 CPU-minutes, not 10 ps); the pattern's method (R11) | CPU time of the whole CI on a fresh clone | 36.8 min wall and 236 CPU-minutes of user time on 8 cores (CI on a fresh clone of 2b499af; 38.4 min and 227 at 886018f); the five pattern corners 159 of them (31 to 32 min a corner on gear), the rest 77; gear with reltol 2e-3 stopped at ss_cold (Design failures 43) | unmet: 56 CPU-minutes over, from the pattern's gear (R11, Design failures 43) |
| R16 the energy target of 3.4 pJ is out of reach of the listed measures | target 3.6 pJ at tt with every wire, reached by measured cuts (Design failures 36) | row `search_energy` and its breakdown | 3.387 pJ at tt (CI, energy) | met |
| R19 sampling MISS at CLK fall costs the 4 ns row and the model's comparison | two-step latch (R7); the miss keeps its own delay, so `search_delay` and `model_delay` still measure the row | `model_delay` compares the miss and the match direction (`miss_err_pct`, `match_err_pct`); planted `slb_driver_narrow` | delay_err_pct 4.08 (model 1.690 ns, transistors 1.762 ns, the miss); match_err_pct 0.07 (model 2.032 ns, transistors 2.033 ns) (CI, tt) | met |
| R20 the match direction is the slowest output and nothing times it | MLD placed after the slowest nominal single-bit miss's sense trip at ss 1.08 V -20 C | `search_delay` prints `t_match_ns` (row C, a match from a miss); project row `search_match_mismatch` (at most 4.0 ns, ss_cold at -20 and 85 C, 30 samples) | 3.396 ns worst at -20 C (mean 3.315, sigma 0.039) and 3.474 ns at 85 C (mean 3.392, sigma 0.038), 30 samples each (CI) | met |
| R21 `miss_hold` cannot see a dip inside the evaluate | the bench (R7): four rows, both start states, from CLK rise to the next rise, the slowest nominal miss with the heaviest searchline load | project row `miss_hold` at every corner; planted `mld_tied_to_mle.patch` | errors 0 at each corner; the patch tying MLD to MLE fails it at each corner with errors 1 (CI) | met |
| R22 an MLD that is ungated or closes late clears every MISS | MLD = NAND(MLE's own AND of CLK and the held SE, the chain's end): it closes with CLK, and its chain moves only on searches (it starts from the replica searchline) | `miss_hold` (a repeated miss held through the low phase and the next cycle); planted `mle_ungated.patch` | miss_hold errors 0 at every corner (CI); `mle_ungated` not caught (errors 0 at each of the five corners, CI faults): the latch's miss side sets MISS only while a matchline is low, and MLD still closes on its chain (Design failures 40) | met; the fault is a listed miss (`mle_ungated`) |
| R23 the new line costs energy | two lines to the rows, MLE and MLDB (MLEB retired); the MLD chain of `mldly` stages (about a fifth of a kit delay cell's energy) | row `search_energy`; a run with a zero-volt source on each group of `ctrl` | MLD chain of kit delay cells 0.299 pJ a search, of `mldly` stages control fell by 0.19 pJ (3.915 to 3.716 pJ, sim energy, tt, 0.25 ns step, Design failures 36) | met |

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
| datasheet | `doc/datasheet.md`: pins, pin timing from block runs, operation and encoding, every row, energy per search, read and write, leakage, area, plots, what is not done | written | met |
| march self-test | - | not built (a later part of the specification) | open (`march_selftest`) |
