# tcam16x16 datasheet

A 16-entry x 16-bit ternary CAM hard macro on IHP SG13G2, sg13_lv devices only, for 1.08 to
1.32 V and -20 to 85 C. A wearable health-patch controller stores radio addresses or
sensor-event codes in it, with don't-care bits, and sleeps until a search key matches an entry:
each row's MISS flag is low when its entry matches. One clock: CLK low precharges, CLK high
evaluates. One operation a cycle: write, read, search or idle.

Every figure names the run that made it and its source. **Transistors** means every block as
sg13_lv transistors and kit standard cells, with the drawn core `tcam_row4` as Magic's extraction
of its layout (capacitance only) and cells 4..15 of each row schematic, their wire estimated from
that extraction. **Schematic** means that no drawn block is in the circuit, **extracted** the drawn
core alone, and **model** the real-number model (`model/tcam16x16.sv`). The runs are:
- **CI**, the whole `signoff run signoff/tcam.toml` of `.ci/run` on a fresh clone of 2b499af,
  run on 2026-12-25.
- **sim**, one bench at one corner (`signoff sim signoff/tcam.toml BENCH --corner C`).
- **timing**, the block decks of `characterisation/timing.toml` run by `make timing` outside CI,
  one `signoff sim` for each bench and corner, with results under
  `build/signoff/timing-BENCH-CORNER`.
- **sweep**, `make model-sweep` outside CI (the Model sweep document).

## Pins

| Pin | Dir | Meaning |
|---|---|---|
| VDD, VSS | supply | periphery: decoder, drivers, sense amplifiers, control |
| VDDA | supply | storage cells, bitline and matchline precharge, matchline keepers (equal to VDD, kept apart so that array leakage is one current) |
| CLK | in | low = precharge, high = evaluate |
| WE, RE, SE | in | one-hot operation of the next evaluate (none = idle). Two at once is illegal. |
| A[3:0] | in | row of a write or read |
| WD[15:0], WM[15:0] | in | write data and mask (WM = 1: don't care) |
| K[15:0], KM[15:0] | in | search key and key mask (KM = 1: this bit matches anything) |
| RD[15:0], RM[15:0] | out | read data and mask. They change only after the CLK fall that ends a read and are held until the next read. |
| MISS[15:0] | out | per-row miss flag of the last search (1 = miss). It rises (a miss) as the matchline falls and falls (a match after a miss) only at the deadline MLD, so it changes at most once a search in every row faster than MLD. It is held through the low phase and through read, write and idle cycles. |

Each RD, RM and MISS pin is driven by a kit `sg13g2_buf_2` inside the macro (RD and RM from the
column periphery, MISS from the row's `mlsa`), with 5 fF of the macro's own wire to its edge. The
benches load each output with one standard-cell input (`sg13g2_inv_1` on RD and RM and
`sg13g2_dfrbpq_1` on MISS in the whole-macro benches, `sg13g2_buf_1` on MISS in the row benches).
The timing below holds for up to 50 fF on a pin beyond its own wire. That figure is not a run. It
comes from the kit's slow Liberty for `sg13g2_buf_2` (1.08 V, 125 C), 2.4 ps/fF rising and
2.2 ps/fF falling, so 50 fF adds at most 0.12 ns to every output time in the tables below. The
Liberty allows the cell 0.6 pF.

Every bench drives each input through a `sg13g2_buf_1` from a source with 100 ps edges. Each input
pin is a latch input (one `dlat`, with 0.30 um of PMOS and 0.20 um of NMOS gate), and WE, RE and
SE also drive one or two gates of `ctrl`. CLK enters one `sg13g2_inv_1` in `ctrl`.

## Operation

| Cycle | At CLK rise | In the evaluate | At CLK fall |
|---|---|---|---|
| write (WE) | input latches close | wordline A and the write drivers are on, and the row takes (X, Y) = (NOR(WD, WM), NOR(not WD, WM)) | wordline and drivers off |
| read (RE) | input latches close | wordline A is on and the bitline split grows | the read sense amplifiers fire, and RD = Y, RM = XNOR(X, Y) follow |
| search (SE) | input latches close, matchline precharge off, the MISS latches' miss side opens (MLE) | SL = K and not KM, SLB = not K and not KM, once PREB is high. A missing row's matchline falls and its MISS rises. At the deadline MLD (four `mldly` stages after the replica searchline rises) the match side opens, and a row whose matchline held gets MISS = 0. | searchlines off, both sides of the MISS latches close |
| idle | input latches close | nothing | nothing |

After each CLK fall the sequencer sets PRE (matchline and bitline precharge on, input latches
open) once the searchlines have fallen, a short delay has passed and, on a read, every column's
sense amplifier has resolved (or a longer delay has passed). The input latches stay closed from
CLK rise until PRE, so the inputs may change from the hold time after CLK rise on; a wrapper
changes them at CLK fall.

Each ternary cell holds the encoded pair (X, Y) in two 6T cells. X = 1 matches 0 only, Y = 1
matches 1 only, and (0, 0) is don't care. A row misses when any cared bit differs from an unmasked
key bit. A read decodes RD = Y and RM = XNOR(X, Y), so a written don't-care bit reads RD = 0,
RM = 1 whatever WD was. The state (1, 1), which no write makes, reads RD = 1, RM = 1 and matches
only where the key bit is masked. **Power-up contents are random**, so a row never written may
match. The wrapper keeps a valid bit per row (below).

## Pin timing

The figures come from runs of the macro's own blocks (**transistors**, with the extracted core
on the search path) at the slow corner, ss 1.08 V, at -20 and 85 C ("ss_cold", "ss_hot"), at the
typical corner, and at the fast corner ff 1.32 V at 85 and -20 C for the earliest output changes.
Times run from the CLK pin at vdd/2 to the signal at vdd/2, with the outputs loaded as above. The
limit column is what a user designs to, the worst run with margin. The runs named "timing" are
`make timing` at 6714541, and "sim search_delay" the same bench as CI at tt and ff 1.32 V (85 and
-20 C) at 6714541.

| Parameter | Limit | ss -20 C | ss 85 C | tt | ff 85 C | ff -20 C | Run (bench) |
|---|---|---|---|---|---|---|---|
| setup of A, WD, WM, K, KM to CLK rise | min 0.5 ns | -0.32 ns | -0.32 ns | -0.20 ns | - | - | timing (t_input, K through a real sldrv) |
| hold of A, WD, WM, K, KM after CLK rise | min 1.0 ns | 0.40 ns | 0.40 ns | 0.25 ns | - | - | timing (t_input) |
| setup of WE, RE, SE to CLK rise | min 0.5 ns | 0.01 ns | 0.01 ns | 0.00 ns | - | - | timing (t_input, SE through ctrl) |
| hold of WE, RE, SE after CLK rise | min 1.0 ns | 0.39 ns | 0.39 ns | 0.25 ns | - | - | timing (t_input) |
| CLK rise to MISS rising: a single-bit miss in the farthest cell, from a match (t_miss) | max 4.0 ns (specification) | 2.28 ns | 2.20 ns | 1.28 ns | 0.89 ns | 0.83 ns | CI (search_delay, at tt the model bench's search deck), ff from sim search_delay |
| CLK rise to MISS falling: a match after a miss (t_match, at MLD plus the latch) | max 4.0 ns (project row) | 2.60 ns | 2.67 ns | 1.60 ns | 1.16 ns | 1.06 ns | CI (search_delay), ff from sim search_delay |
| the same two, worst of 30 mismatch samples | max 4.0 ns; 2.5 and 3.0 ns (project rows, a quarter inside) | 2.43 ns (the miss), 2.68 ns (the match) | 2.32 ns (the miss), 2.74 ns (the match) | - | - | - | CI (search_delay_mismatch, search_match_mismatch, search_miss_margin, search_match_margin) |
| t_search: CLK rise to MISS valid in either direction (the later of the two) | max 4.0 ns | 2.60 ns | 2.67 ns | 1.60 ns | 1.16 ns | 1.06 ns | as above |
| a stored 1's dip while its stack conducts in a search (q_dip), nominal and worst of 30 mismatch samples | - (printed) | 44.0 mV, 45.1 mV | 45.4 mV, 48.6 mV | 51.8 mV | 58.9 mV | 59.7 mV | CI (search_delay), tt and ff from sim search_delay |
| MISS unchanged after a search's CLK rise: CLK to the searchline (no matchline can fall before it), a lower bound | min 0.15 ns | - | - | - | 0.37 ns | 0.35 ns | sim search_delay (`t_sl_x_ns`) |
| CLK fall to RD (either edge) and RM falling | max 2.0 ns | 1.16 ns | 1.14 ns | 0.70 ns | 0.49 ns | 0.46 ns | timing (t_read) |
| RD, RM unchanged after a read's CLK fall | min 0.3 ns | - | - | - | 0.43 ns | 0.40 ns | timing (t_read, `t_rd_min_ns`) |
| CLK high time | min 4.0 ns | 2.05 ns (search), 1.21 ns (read, write) | 2.13 ns, 1.21 ns | 1.07 ns (read, write) | 1.07 ns (read, write) | 1.07 ns (read, write) | timing (t_search, t_read) |
| CLK low time | min 5.0 ns | 2.50 ns (search), 4.06 ns (read, write) | 2.58 ns, 3.91 ns | 2.43 ns (read, write) | 1.76 ns (read, write) | 1.61 ns (read, write) | timing (t_search, t_read) |

How each was taken:
- **Setup and hold** (t_input). The input switches once, d after the CLK edge, in both
  directions. A run passes for the new value when the line that the new value selects (SL or SLB,
  and SLEN and MLE for SE) reaches vdd/2 within 10% of its time with the input settled early and
  stays up until 0.1 ns before CLK falls, while the other line stays below vdd/4. Setup is minus
  the latest passing d and hold the earliest d that keeps the old value, found by bisection
  between -3 and +3 ns to 12 ps. A negative setup means that the input may arrive that long after
  the rise, because the latches close on LE, which follows CLK through `ctrl`. A, WD, WM and KM
  share K's latch and clocking (a `dlat` on LE with the block's own LEB inverter), and WE and RE
  share SE's (the latches of `ctrl`). Their own lines (wordline, write drivers) are used later
  than SL and SLEN and were not run.
- **CLK rise to MISS** (search_delay). Row A misses in cell 15, the farthest from `mlsa`, on the
  X path, and row B in cell 15 on the Y path, both from a match before (MISS rising). Row C matches
  after a miss (MISS falling at the deadline). Each searchline is loaded by 16 rows in their
  heaviest state, and the matchline carries its couplings, on the extracted core. The deadline
  MLD comes 2.23 ns after CLK at ss -20 C and 2.30 ns at 85 C (sim search_delay, extracted core),
  after the slowest nominal single-bit miss has tripped its sense node.
- **A slow row may dip.** A row whose matchline is still above the sense trip when MLD opens the
  latch's match side reads as a match from then until its matchline falls, and then rises to a
  miss. At the nominal slow corner no row is that slow (`miss_hold`, CI: a repeated miss on the
  slowest stack stays above 0.9 vdd from CLK rise to the next rise at every corner). In 30
  mismatch samples at ss 1.08 V -20 C (sim miss_hold with `--samples 30`, at 6714541) the
  repeated miss stayed within 0.05 mV of vdd in every sample, so none dipped. A row slower than
  those would dip for as long as its matchline takes past MLD. A wrapper that samples MISS at CLK fall, as ours does,
  passes no dip to the host.
- **Shortest high and low times** (t_search, t_read). t_search runs two searches whose missing
  rows swap and samples MISS 0.1 ns before each next rise. t_read runs write, read, write, read on
  one column under the real `ctrl` and `dec4to16`. Both bisect in 7 steps. The limits cover the
  search's 4.0 ns and the read's bitline precharge and sense amplifiers with margin. Everywhere
  else the cycle is run at 20 ns with 50% duty.
- **CLK fall to RD and RM** (t_read). The figure is the later of RD rising, RM falling (read 1)
  and RD falling (read 2), with 10 ns phases. `t_rd_min_ns` is the earliest of them, at the pins.
  RM rising (a read of a don't-care bit after a cared one) is not in these figures.

A wrapper should launch every input on CLK fall, which gives it half a cycle of setup and of
hold, capture MISS on CLK fall qualified by the held SE, and capture RD/RM on the next CLK rise.
`rtl/tcam_wrap.sv` does this, and its flow constrains the macro's pins with the limits above
(`flow/constraint.sdc`).

## The specification's rows

From the CI run (on a fresh clone of 6714541, 2026-12-26).

| Row | Limit | Value | Corner | From | Run |
|---|---|---|---|---|---|
| function_tt: pattern errors (16 writes, 17 reads, 6 searches, every change of operation) | 0 | 0 of 768 checks | tt | transistors | CI |
| function: the same | 0 | 0 of 768 at each corner | tt, ss_cold, ff_hot, sf_cold, fs_hot | transistors | CI |
| search_delay: CLK rise to MISS, single-bit miss | max 4.0 ns | 2.28 ns (-20 C), 2.20 ns (85 C) | ss 1.08 V | transistors | CI |
| hold_snm: mean - 3 sigma, 30 samples | min 120 mV | 350.6 mV (worst, ff_hot) | every corner, 1.08 V | schematic | CI |
| ml_droop: matching row, 10 ns evaluate | max 150 mV | 41.0 mV | ff_hot | transistors | CI |
| search_energy | max 4.0 pJ | 3.39 pJ | tt | transistors | CI |
| standby_leakage: into VDDA, clock parked low | max 1.5 uA | 0.945 uA | ff_hot | transistors | CI |
| model_delay: model against transistors | max 15% | 5.75% on the miss (model 1.211 ns, transistors 1.285 ns), 0.29% on the match (`match_err_pct`) | tt | model | CI |
| hold_snm_0v9 (stretch) | min 60 mV | 307.0 mV (worst, ff_hot) | every corner, 0.9 V | schematic | CI |
| read_snm (stretch) | min 80 mV | 119.9 mV (worst, ff_hot) | every corner, 1.08 V | schematic | CI |
| logic_bench: failed checks of the wrapper around the model | 0 | 0 | - | model | CI |
| logic_reset: unknown outputs after reset | 0 | 0 | - | model | CI |
| flow_violations: routing, antenna, DRV and DRC findings | 0 | 0 | - | flow | CI |
| flow setup / hold slack, slow corner, 5% derate | min 0 ns | 3.48 / 0.24 ns | kit slow Liberty | flow | CI |
| flow setup / hold slack, fast corner, 5% derate | min 0 ns | 4.94 / 0.10 ns | kit fast Liberty | flow | CI |
| march_selftest: failures the march reports on the fault-free model | 0 | 0 | - | model | CI |
| march_coverage: injected defects that the march reports | min 95% | 100% of 1,058 | - | model | CI |

The project's own rows, from the same run:

| Row | Limit | Value | Corner | From | Run |
|---|---|---|---|---|---|
| write_margin: mean - 3 sigma, 30 samples | min 40 mV | 225.4 mV | sf_cold 1.08 V | schematic | CI |
| colio_function: read and write errors of one column under the real `ctrl` and decoder | 0 | 0 at every corner | every corner | schematic | CI |
| colio_function_mismatch: the same, 30 samples | 0 in every sample | 0 in each sample | sf_cold | schematic | CI |
| miss_hold: a repeated miss stays above 0.9 vdd and a repeated match below 0.1 vdd from CLK rise to the next rise | 0 errors | 0 at every corner | every corner | transistors | CI |
| search_delay_mismatch: t_miss, 30 samples | max 4.0 ns, every sample | 2.43 ns worst (mean 2.31, sigma 0.055) | ss 1.08 V, -20 C | transistors | CI |
| search_match_mismatch: t_match, 30 samples at each temperature | max 4.0 ns, every sample | 2.68 ns worst at -20 C (mean 2.59, sigma 0.050), 2.74 ns at 85 C (mean 2.65, sigma 0.047) | ss 1.08 V, -20 and 85 C | transistors | CI |
| search_miss_margin, search_match_margin: the same runs against the sense path's targets | max 2.5 ns and 3.0 ns, every sample | 2.43 ns (the miss, -20 C; 2.32 ns at 85 C) and 2.74 ns (the match, 85 C) | ss 1.08 V, -20 and 85 C | transistors | CI |
| precharge_before_searchline: PREB at 90% before the first searchline leaves 10% | min 0 ps | 210 ps | ff_hot | transistors | CI |
| ml_droop_mismatch: 30 samples | max 150 mV, every sample | 42.8 mV worst (39.9 to 42.8 mV) | ff_hot | transistors | CI |
| dec_function: decoder errors on WL15 | 0 | 0 at every corner | every corner | transistors | CI |
| ml_discharge (`signoff/tcam_row4.toml`): one stack takes the row's matchline to vdd/2 | max 2.0 ns | 0.77 ns (worst, ss_cold) | tt, ss_cold, ff_hot | extracted | CI |
| tcam_row4 drc and lvs (`signoff/tcam_row4.toml`) | 0 errors, match | 0 DRC errors, LVS match | - | extracted | CI |
| model_shipped, model_shipped_moves: the model with its own defaults | max 15%, 0 | 5.75%, 0 | tt | model | CI |
| latchup_tie (`signoff/tcam_row4.toml`): N+ to the nearest substrate tie, `dun_tcam.rules` | max 20 um | 0.96 um | - | drawn core | CI |
| wrap_latchup_tie, wrap_m1_wide_space, wrap_m5_wide_space: the same script on the routed wrapper | max 20 um, min 0.22 and 0.24 um | 1.63, 0.220 and 3.37 um | - | routed wrapper | CI |

## Planted faults

Each fault is a patch applied to a copy of the project by `signoff run` (CI at 6714541).

| Fault | Row | Result |
|---|---|---|
| `stack_order_swapped`: the compare stack in the other order, schematic and layout | ml_droop | not caught: 147.1 mV at ff_hot (pending list; 150.2 mV, caught by 0.2 mV, before the sense path's redesign) |
| `mld_tied_to_mle`: MLD tied to MLE (the former latch) | miss_hold | caught: 1 error at every corner |
| `slb_driver_narrow`: a narrow SLB pull-up | model_delay | caught: 30.5% |
| `miss_capture_ungated`: MISS captured without the SE qualification | logic_bench | caught: 956 failures |
| `valid_no_reset`: the valid bits without reset | logic_reset | caught: 62,161 unknown bit samples after reset |
| `march_no_descend`: the march's descending elements run ascending | march_coverage | caught: 93.19% |
| `model_tsl_doubled`: the model's default T_SL doubled | model_shipped | caught: 33.95% |
| `ml_via_dropped`: the Via2 of ML on the keeper and `mlpre` left out (`signoff/tcam_row4.toml`) | lvs | caught |
| `mle_ungated`: MLE from the held SE alone | miss_hold | not caught (pending list) |

## Energy and leakage

| Figure | Value | Corner | From | Run |
|---|---|---|---|---|
| energy per search: all 16 rows miss, every column pulses SL or SLB, the key inverted, every line with its wire | 3.39 pJ (the key's toggling 0.22 pJ of it) | tt | transistors | CI (energy) |
| energy per write: every cell of the row turns over | 2.78 pJ | tt | transistors | timing (energy_rw) |
| energy per read: a row of eight 1s and eight 0s | 3.64 pJ | tt | transistors | timing (energy_rw) |
| energy per idle cycle (clock running) | 0.26 pJ | tt | transistors | timing (energy_rw) |
| standby leakage into VDDA, clock parked low | 0.945 uA, of it 0.060 uA (6.4%) gate tunnelling of the array's devices (their standby bias, outside the macro) | ff_hot | transistors | CI (leakage) |

Where a search's energy goes (the same run; each group of the periphery has a supply of its own
in `tcam16x16_rails`, and VDDA feeds the array and the precharge):

| Part | Energy | What it holds |
|---|---|---|
| searchlines | 1.014 pJ | the 16 `sldrv` and the 32 searchlines with their wire |
| matchlines | 1.394 pJ | VDDA (matchline precharge, keepers, storage cells; the bitline precharge, idle on a search), the 16 `mlsa` and the MISS buffers with their wire |
| control and clock | 0.818 pJ | `ctrl`: the clock inverters, the PRE latch, the MLD and DSHORT chains, the control lines' drivers and wire |
| input latches | 0.166 pJ | the `dlat` of K, KM (the only latches that a search opens) and of A, WD, WM where their enables run |
| column periphery | 0.003 pJ | `colio`, the decoder and the RD/RM buffers (idle on a search) |
| the key toggling | 0.221 pJ | what inverting the key in the low phase adds to the next search (inside the total above) |

Each energy is taken from VDD and VDDA from one CLK rise to the next, so the precharge after the
evaluate is counted. The runs use gear with a 0.05 ns step ceiling, chosen against a 10 ps ceiling
(Design failures 37). At 20 ns a cycle, a search every cycle takes 169 uW at tt. Energy per search
grows with the supply squared and with the wire: the corner crossings gave 4.08 pJ at ff, 1.32 V
and -20 C, and 4.55 pJ at ff, 1.32 V and 85 C with worst-case wire, and 2.57 to 2.82 pJ at 1.08 V
(extracted core, the Corner crossings document). The specification's energy row is at typical.

## Area

The drawn core `tcam_row4` (four ternary cells, `mlpre`, `mlsa`): 45.98 x 3.86 um = 177.48 um2;
a ternary cell 8.17 x 3.53 um (`layout/tcam_row4.py`, the Drawn core document). The rest of the
macro is not drawn, so no macro area is given. The wrapper logic after the stock OpenROAD flow:
2,004 cells with the march self-test, 29,936 um2 of cells, die 279 x 279 um (CI at 6714541; the same at 3414b30).

## Plots

Each plot is generated by the script named and is no measurement of its own.

![Layout of the drawn core](../layout/tcam_row4.png)

The drawn core, `tcam_row4` (`layout/plot_tcam_row4.py` from `make layout`).

![Hold butterfly with its largest squares](plots/butterfly_hold.png)

![Read butterfly with its largest squares](plots/butterfly_read.png)

The hold and read butterflies of one `sram6t` at tt, 1.08 V, 27 C, nominal (no mismatch),
**schematic**, with the largest square of each lobe (`dun_tcam.snm`): 435.3 mV hold and
215.4 mV read SNM. The specification's rows take mean - 3 sigma over 30 samples at every corner
(table above). Generator: `tools/plots.py` (`make plots`), from the hold_snm and read_snm benches
(`signoff sim signoff/tcam.toml hold_snm --corner tt --samples 0 --at vdd=1.08`).

![One search at ss_cold](plots/search_waveforms_ss_cold.png)

One search at ss_cold, 1.08 V, -20 C, nominal, **transistors** (extracted core): CLK at the pin,
the searchline into the missing cell, the matchline, MISS at the pin; CLK to SL 0.835 ns, search
delay 2.277 ns. Generator: `tools/plots.py`, from the search_delay bench
(`signoff sim signoff/tcam.toml search_delay --corner ss_cold --samples 0`).

![Search delay against supply and temperature](plots/model_delay_vs_vt.png)

Search delay (a single-bit miss) from the model over 1.08 to 1.32 V and -20 to 85 C, its
parameters extracted at ss_cold (sweep, model bench runs at tt, ss_cold and ss_cold 85 C). At the
slow corner the model gives 2.137 ns (-20 C) and 2.173 ns (85 C) against the transistors' 2.277
and 2.198 ns (the Model sweep document).

![Wrapper logic after the stock flow](plots/flow_layout.png)

The wrapper `tcam_wrap` routed by the stock OpenROAD flow on ihp-sg13g2 (`flow/plot_layout.py`).

## The model

`model/tcam16x16.sv` models the macro's pins and behaviour, with the search delay in real
arithmetic. The delay is CLK to searchline, then the matchline's fall from VDDA to the sense trip
through the missing stacks (C_ML (VDD - V_trip) / (n I_stack)), then the sense inverter and latch,
each scaled with supply and temperature by a drive law fitted to block runs (the Model document).
Its defaults are the tt figures, and its setup, hold and T_RD are this datasheet's. It drives x
where it cannot decide, as for an input inside its setup or hold window, two operations at once,
an evaluate too short for a row, or unknown power-up contents.

## The wrapper

`rtl/tcam_wrap.sv` (with `rtl/tcam_march.sv`) is synthesisable SystemVerilog that sits beside the
macro on the same clock. The host gives one command a cycle, sampled at CLK fall. The wrapper
launches the macro's inputs from flops at that fall, captures MISS at the fall that ends a search
(qualified by its held SE) and RD/RM at the next CLK rise, and keeps a valid bit per row so that a
row is never reported before it is written. Results reach the host at CLK rise, 1.5 cycles after
the command's sampling fall, in command order.

| cmd_op | Command | Effect |
|---|---|---|
| 0 | NOP | nothing |
| 1 | WRITE | row cmd_addr := (cmd_data, cmd_mask), its valid bit set |
| 2 | READ | rd_data, rd_mask of row cmd_addr with rd_valid |
| 3 | SEARCH | srch_hit and srch_index (lowest valid matching row) with srch_valid; wake set on a hit |
| 4 | INVAL | valid bit of row cmd_addr cleared |
| 5 | INVAL_ALL | every valid bit cleared |
| 6 | WAKE_CLR | wake cleared |
| 7 | MARCH | the march self-test (below) |

| Host output | Meaning |
|---|---|
| srch_valid | 1 for one cycle with a new search result |
| srch_hit, srch_index[3:0] | the last search hit a valid row, and the lowest such row (0 without a hit); held |
| wake | set by a search with a hit, cleared by WAKE_CLR or reset |
| rd_valid, rd_data[15:0], rd_mask[15:0] | 1 for one cycle with a new read; a don't-care bit reads data 0, mask 1; held |
| march_busy, march_done, march_pass, march_row[3:0], march_bit[3:0] | the march's registers (below) |

Reset (rst_n, low active) clears the host outputs and every valid bit at once and is released
through two flops on CLK fall, so the commands sampled at the first two falls after release are
dropped. The flops that drive the macro's inputs take reset only at a CLK fall: an input changed
by an asynchronous reset just after a rise would fall inside the macro's 1.0 ns hold window and
corrupt the operation in flight. An operation already launched therefore completes, and from the
first CLK fall under reset the macro is idle. At power-up the macro's inputs are unknown until
that fall, so the clock must fall once under reset before its first rise with the macro (start it
high, or give the macro its first rise only after reset has seen a fall). The logic bench checks
both cases, a reset 0.5 ns after a write's CLK rise and a reset during a march.

The logic bench is the wrapper's self-checking Icarus bench around the model, with its reset test,
and the flow bench takes it through the stock OpenROAD flow.

## March self-test

A MARCH command hands the macro's pins to the march, which runs through the macro's own write,
read and search operations at one op a cycle and stops at the first mismatch. It clears every
valid bit when it starts, and host commands are ignored while march_busy is 1. It takes 2,982
cycles from the command to march_done (59.6 us at the 20 ns cycle) when it passes, and it leaves
every row holding data FF00 with no don't-care bit.

| Register | Meaning |
|---|---|
| march_busy | the march owns the macro's pins (changes at CLK fall) |
| march_done | the last march has ended; held until the next MARCH or reset |
| march_pass | the last march ended without a mismatch (valid with march_done) |
| march_row[3:0], march_bit[3:0] | the first failing row and bit (0 when it passed). For a search, the bit is the key bit under test |

It runs in two parts.

1. **Compare path.** Every row is filled with data 0000 (X = 1 in every cell) and then searched
   with the same key (a match in every row), and for each column a key with that bit flipped (a
   miss through the X path of that column in every row) followed by the same key with that bit
   masked (a match). Then the same with data FFFF, which exercises the Y path and SLB. So every
   compare stack, every searchline driver and every MISS is exercised in both directions, and
   all 16 MISS flags are checked at every search.
2. **Storage.** A ten-element march over the states that a write can make, with the data
   background D and the states S0 (data D, X = not D, Y = D), S1 (data not D) and SC (every bit
   don't care, X = Y = 0):

   | Element | Order | Ops |
   |---|---|---|
   | 0 | up | write S0 |
   | 1, 2 | up | read S0, write S1; read S1, write S0 |
   | 3, 4 | down | read S0, write S1; read S1, write S0 |
   | 5, 6 | up, down | read S0, write SC; read SC, write S1 |
   | 7, 8 | up, down | read S1, write SC; read SC, write S0 |
   | 9 | up | read S0 |

   Elements 1 to 4 are March C-, and 5 to 8 add the transitions in and out of the don't-care
   state. The march runs over five backgrounds, the solid one and the column stripes 5555, 3333,
   0F0F and 00FF, each in both polarities, since a row is written whole and only differing
   neighbours in one word show a coupling between them. Every read checks RD and RM.

The march bench (`benches/logic/march.sh`, command bench `march`) runs the march around the
model with defects that the bench injects into the model's storage and onto its RD, RM and MISS
pins, one defect a run, and fault-free at typical and at the model's 1.08 V, -20 C timing.
Figures from `signoff sim signoff/tcam.toml march` (the model, not transistors):

| Defect class | Where | Detected |
|---|---|---|
| stuck-at 0 and 1 on X and Y | 64 cells: both ends of every row and column, four inside | 256 of 256 |
| transition (cannot rise, cannot fall) on X and Y | the same cells | 256 of 256 |
| coupling (rising or falling aggressor forces 0 or 1) | adjacent columns of rows 0, 7, 15; adjacent rows of columns 0, 7, 15; X and Y of three cells on each other | 306 of 306, 6 left out |
| address reaches no row | every address | 16 of 16 |
| address reaches a second row | every address, with the row differing in bit 0 and in bit 3 | 32 of 32 |
| compare stack stuck open (never misses) | both stacks of the 64 cells | 128 of 128 |
| compare stack stuck conducting (always misses) | two cells a row | 32 of 32 |
| MISS stuck at 0 and at 1 | every row | 32 of 32 |

The six left out are X rising forcing Y to 0 in one cell, and Y rising forcing X to 0. A write
never makes (1, 1), so X rises only while Y is written 0 and the fault changes nothing that a
sequence on the pins can see. Neither fault-free run reported a failure (`march_selftest`), and
100% of the 1,058 observable defects were reported (`march_coverage`, at least 95%). The bench
models a row-less address as reading (0, 0) on every bitline pair and a double row as a read
where a 0 on either row wins. The planted slip `march_no_descend` (the descending elements run
ascending) gives 93.19%.

## What is not done

- The macro is drawn only in its core (four cells of a row with `mlpre` and `mlsa`), and the rest
  is schematic with wire estimated from that drawing. No wire resistance, antenna or density
  check is run on the core.
- The pattern runs on gear and takes 37,304 to 38,535 Newton iterations a corner, over the
  22,000 aimed at, because the trapezoidal rule stopped on some corner or sequence with every
  setting and circuit tried (Design failures 43, 55, 58). CI then takes 276 CPU-minutes on 8 cores
  at 6714541, over the 180 aimed at, and would take about 140 minutes on 2 cores (pending list).
- The planted fault that makes MLE from the held SE alone is not caught, because the two-step
  latch's miss side sets MISS only while a matchline is low, which happens only in the evaluate
  (pending list). The planted stack-order fault is no longer caught since the sense path's
  redesign (147.1 mV of droop against 150 mV; pending list); the design is not made weaker to
  catch it.
- At the corner crossings (the Corner crossings document) each block's shortest bench ran once,
  and the whole pattern only at ff 1.32 V -20 C. `miss_hold`, leakage and the model bench were
  not run there.
- Pin timing was run on blocks at the slow, typical and fast corners named, without mismatch. The
  setup and hold of A, WD, WM, WE and RE are taken as those of the latch that they share with K
  and SE, not run on their own lines.
- The leakage's gate-tunnelling share is taken on the array's devices in their standby bias
  outside the macro (each group's gates on a source of its own), not inside the macro. It leaves
  out the storage-gated compare devices whose node is 1 (gate, drain and source near vdd).
- The march self-test's coverage is measured on the model with the defects that its bench
  injects, not on the transistors, and its coupling defects are between adjacent cells only.
- Sense-amplifier offsets are untrimmed. The read path's margin is the bitline split (816 mV at
  ss_cold in the pattern, CI) against an offset estimated at 55 mV (3 sigma) from the kit's A_Vt.
- No noise analysis was run (ngspice's devices are silent in transient).
