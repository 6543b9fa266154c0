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
| DR1 inputs change on the edge that ends the operation | `dlat` input latches in `ctrl`, `dec4to16`, `colio`, `sldrv`, closed from CLK rise until PRE; SAE from the held RE | `pattern`: every change of operation (W-R, R-W, W-S, S-W, R-S, S-R), inputs switching 0.15 ns after CLK fall through kit buffers; rows `function_tt` and `function` | errors 0 of 640 checks at each of tt, ss_cold, ff_hot, sf_cold and fs_hot (sim pattern, each corner) | met |
| DR2 bitline precharge collapses the read split | sequencer: WL and write driver off, SAE, then BL precharge only at PRE after DONE of all 16 columns (or the long delay, case 1 below); precharge static on search and idle cycles | row `function` at sf_cold and ss_cold; `pattern` prints `bl_split_mv` (smallest bitline split at SAE rise over every read and column) and `t_sa_ps` (SAE rise to DONE of all columns, slowest read); `colio_rw` prints both for one column at every corner | smallest bitline split at SAE rise 1096 mV (ss_cold), 1098 mV (sf_cold), 1219 mV (tt); slowest SAE to DONE of all columns 919 ps (ss_cold), 696 ps (sf_cold), 561 ps (tt); errors 0 at every corner (sim pattern, each corner); one column: 1106 mV and 286 ps at ss_cold (sim colio_rw; 279 ps with the deck's former gear and 100 ps step) | met |
| DR3 MISS reset by its capture edge | clocked output latch in `mlsa`, transparent while MLE (CLK and held SE), holding MISS through the low phase | `pattern` captures MISS with `sg13g2_dfrbpq_1` on a buffered CLK fall and counts wrong flags in `errors`; `miss_hold` samples MISS after the matchline precharge and before the next CLK rise (R1 below); the logic bench's SE qualification is not built (`logic`) | errors 0 of 640 checks at each of tt, ss_cold, ff_hot, sf_cold and fs_hot (sim pattern, each corner) | met for the macro; the logic bench is not built (open, `logic`) |
| DR4 a latch clocked at CLK rise decides before ML moves | sense inverter with a long-L keeper (half latch), then the output latch; no strobed latch | row `search_delay` (ss_cold at -20 and 85 C) and `function` at every corner | 2.79 ns at -20 C and 2.73 ns at 85 C against at most 4 ns (sim search_delay, ss_cold, schematic row); 2.91 and 2.84 ns with `tcam_row4` extracted (same run, cells 4..15 schematic); `function` errors 0 at every corner (sim pattern, schematic) | search delay met on the extracted core (sim, not yet in a whole CI run); `function` on the extracted core waits for the pattern's `.ic` names (open, `extracted_ic_names`) |
| DR5 precharge overlapped searchlines; energy split missed terms | ML and BL precharge only at PRE, after a real `sldrv` replica's searchline has fallen; BL precharge static on search cycles; energy from one CLK rise to the next | row `search_energy`; the `energy` bench also prints `i_pre_peak_ua`, the peak VDDA current after CLK fall | 3.45 pJ a search (1.00 pJ of it from VDDA) against at most 4.0 pJ; peak VDDA current 1.43 mA after CLK fall (sim energy, tt) | met |
| DR6 CI time of the whole-macro pattern | pattern in 40 cycles with an explicit 0.25 ns maximum step and no print step; time points counted in each whole-macro deck (`time_points`) | measured time points and run time at tt in the README's bench table; `minutes` set from them with 2x margin; CI's total time recorded | pattern 7,899 time points and 44.5 min at tt (five corners side by side on 8 cores, 42 to 45 min each; 7,358 to 8,264 points), over the plan's 5,000 points; energy 666 points, 3.4 min; `minutes` 90 for the pattern (2x the measured time); whole CI on a fresh clone 41.4 min on 8 cores | open: the pattern's 5,000-point budget is missed (`pattern_time_points`); at reltol = 3e-3 it took 5,351 points but stopped with "timestep too small" (Design failures, Whole macro) |
| DR7 keeper in no budget; droop split | keeper 0.15/4.0 um: 1.33 uA at sf_cold against 34 uA from one stack (3.9%, at most 5%), 1.59 uA at ff_hot against 15 nA of row leakage (about 100x, at least 10x) (`row_char`, `row_cml`, sim) | rows `search_delay`, `ml_droop` and `function` at sf_cold | droop 20.2 mV at ff_hot against at most 150 mV (sim droop; 17.8 mV before the deck's step was corrected, Design failures 13), 22.8 mV worst of 30 mismatch samples (row `ml_droop_mismatch`); search delay 2.79 ns at ss_cold (sim search_delay); `function` errors 0 at sf_cold (sim pattern) | met |
| DR8 cell ratio 1.5 misses read SNM | cell ratio PD/PG = 0.40/0.20 = 2.0, chosen from the gm/ID tables and the butterfly (Storage-cell sizing) | stretch row `read_snm`, every corner, 30 samples | mean - 3 sigma 119.9 mV worst (ff_hot), 128.6 mV at fs_hot (sim, 30 samples each corner) | met |
| minor: power-up (1, 1) matches when its key bit is masked | the wrapper's valid bit per row | logic bench | the wrapper is not built | open (`logic`) |
| minor: gate tunnelling share of leakage | - | the leakage bench does not split gate current from junction and channel current yet | not run | open (`leakage_gate_share`) |
| minor: no timing view of the macro | input latches and the MISS latch make the interface hold by design | datasheet: setup, hold and output times from block runs | the datasheet is not written | open (`datasheet`) |

## Second review

| Case | Fix in the design | Test or run | Result | State |
|---|---|---|---|---|
| 1. PRE can lock up at power-up, so the first write is lost | `ctrl` sets PRE from CLK low after DSHORT and the replica searchline, and on a read after DONE of all columns or after DLONG (seven kit delay cells), so a sense amplifier that never resolves cannot hold PRE off | `pattern` starts with the held RE latch at 1, PRE off and every bitline at 0 V (`.ic`, `uic`); its first operation writes entry 0, read back in cycle 14 | errors 0 of 640 checks at each of tt, ss_cold, ff_hot, sf_cold and fs_hot (sim pattern, each corner) | met |
| 2. No bench checks writing under mismatch | - (the cell already had 291 mV nominal) | `write_margin`: one `sram6t` in its column through a two-device write-driver stack, bisection on the wordline level; project row `write_margin`, mean - 3 sigma at least 40 mV at sf_cold, 1.08 V, 30 samples (40 mV covers 512 cells at 99.9% macro yield for a sigma up to 24.7 mV) | mean 292.3 mV, sigma 22.3 mV, mean - 3 sigma 225.4 mV (sim, sf_cold) | met |
| 3. Readback reports a correct 1 when X has failed to clear | `colio` decodes RM = XNOR(X, Y), RD = Y: (1, 1) reads RD = 1, RM = 1, which no legal state gives | `pattern` reads entry 15 while it still holds its power-up contents, which include (1, 1) cells (the generator asserts one), and checks RD and RM against this decode | errors 0 of 640 checks at each of tt, ss_cold, ff_hot, sf_cold and fs_hot (sim pattern, each corner) | met |

## Review of the landed circuit

| Finding | Fix in the design | Test or run | Result | State |
|---|---|---|---|---|
| R1 the pattern cannot see whether the MISS latch holds | none needed in `mlsa`: its output latch holds MISS while MLE = 0 | `miss_hold`: two `tcam_row16` (one missing in one bit, one matching) under the real `ctrl` and 16 real `sldrv`, one search and the whole low phase; MISS of each row sampled 0.1 ns before CLK falls, 0.2 ns after the missing row's ML is back at 95% of vdd, and 0.1 ns before the next CLK rise; project row `miss_hold` (`miss_hold.errors` at most 0, every corner) | errors 0 at each of tt, ss_cold, ff_hot, sf_cold and fs_hot; the missing row's MISS stays within 3.7 mV of vdd from CLK fall to the next rise (`miss_low_mv`, ff_hot), the matching row's under 4.3 mV (`match_high_mv`) (sim miss_hold, each corner); a copy with the output latch left transparent, and one with the latch reset while closed, gave errors 2 at tt; a copy without the latch's feedback inverter passed at tt and ff_hot, holding its node on capacitance through one 10 ns low phase | met for the short bench; the pattern's capture of MISS behind a clock delay is not part of this line |
| R2 `search_delay` loads each searchline with the lightest state of the other rows | the bench, not the circuit: each searchline carries 14 more rows' compare stacks with the storage-gated device on and the inner node on a matchline held at VDDA, and the other real row; both paths (X through an SL driver, Y through an SLB driver) in one run of two rows | `search_delay` (row `search_delay`, ss_cold at -20 and 85 C; project row `search_delay_mismatch`, ss_cold -20 C, 30 samples, every sample at most 4 ns) | heaviest against lightest load: 2.792 -> 2.798 ns at -20 C, 2.731 -> 2.736 ns at 85 C (one row, gear with a 20 ps step); the bench as it stands prints 2.788 ns at -20 C and 2.727 ns at 85 C (sim search_delay, ss_cold); 30 mismatch samples at -20 C: mean 2.837 ns, sigma 0.047 ns, worst 2.943 ns (sim search_delay --corner ss_cold) | met |
| R4 the stored 1 of a missing cell dips while its stack discharges the matchline | none: a figure for the datasheet | `search_delay` prints `q_dip_mv`: vdd less the lowest level of node x (X path) or y (Y path) of the missing cell 15 from the CLK edge on, the larger of the two | 45.4 mV at ss_cold -20 C, 47.3 mV at 85 C (sim search_delay; 46.1 mV at -20 C with gear and a 5 ps step); 30 mismatch samples at -20 C: mean 44.8 mV, sigma 1.0 mV, worst 47.1 mV | met |

## Corner crossings

| Case | Fix in the design | Test or run | Result | State |
|---|---|---|---|---|
| Each block's shortest bench at the crossings that the specification's ranges allow, before the corners count as closed (Specification, The check) | - (no block failed); the decoder got its own bench, `dec_wl`, and the project row `dec_function` at every sign-off corner | `make crossings` (`signoff run crossings/crossings.toml -j 2`, outside CI): hold and read SNM, write margin (30 samples), colio_rw, search_delay, droop, dec_wl and energy at ss 1.08 V 85 C, ff 1.08 V 85 C, ff 1.32 V -20 C, ss with bcs and ff with wcs passives; read SNM and write margin at sf and fs over 1.08/1.32 V and -20/85 C; the pattern once at ff 1.32 V -20 C (`signoff sim crossings/crossings.toml pattern --corner ff_cold_highv -j 1`) | every gating row met (SIGNOFF PASS crossings, 57.6 min CPU); worst figures: read SNM 119.9 mV (ff 1.08 V 85 C), write margin 223.7 mV (ss -20 C, bcs), search delay 2.73 ns (ss 85 C), droop 11.2 mV (ff_hot, wcs); pattern errors 0 of 640 checks at ff 1.32 V -20 C (44.4 min); the energy stretch row is over 4 pJ at 1.32 V (4.26 and 4.69 pJ), a condition the specification's row does not name (Corner crossings, Misses) | met |
