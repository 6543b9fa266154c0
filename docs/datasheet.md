# tcam16x16 datasheet

A 16-entry x 16-bit ternary CAM hard macro on IHP SG13G2, sg13_lv devices only, for 1.08 to
1.32 V and -20 to 85 C. A wearable health-patch controller stores radio addresses or
sensor-event codes in it, with don't-care bits, and sleeps until a search key matches an entry:
each row's MISS flag is low when its entry matches. One clock: CLK low precharges, CLK high
evaluates. One operation a cycle: write, read, search or idle.

Sources of the figures. Every figure names the run that made it and what it comes from:
**transistors** (every block as sg13_lv transistors and kit standard cells, the drawn core
`tcam_row4` as Magic's extraction of its layout, capacitance only, cells 4..15 of each row
schematic with wire estimated from that extraction), **schematic** (no drawn block in the
circuit), **extracted** (the drawn core alone), or **model** (the real-number model,
`model/tcam16x16.sv`). Runs:
- **CI**: the whole `signoff run signoff/tcam.toml` of `.ci/run` on a fresh clone (README,
  Results, names the commit and date).
- **sim**: one bench at one corner, `signoff sim signoff/tcam.toml BENCH --corner C`.
- **timing**: `make timing`, block decks of `characterisation/timing.toml` (outside CI), one
  `signoff sim` a bench and corner; results under `build/signoff/timing-BENCH-CORNER`.
- **sweep**: `make model-sweep` (outside CI), the Model sweep document.

## Pins

| Pin | Dir | Meaning |
|---|---|---|
| VDD, VSS | supply | periphery: decoder, drivers, sense amplifiers, control |
| VDDA | supply | storage cells, bitline and matchline precharge, matchline keepers; equal to VDD, apart so that array leakage is one current |
| CLK | in | low = precharge, high = evaluate |
| WE, RE, SE | in | one-hot operation of the next evaluate (none = idle); two at once is illegal |
| A[3:0] | in | row of a write or read |
| WD[15:0], WM[15:0] | in | write data and mask (WM = 1: don't care) |
| K[15:0], KM[15:0] | in | search key and key mask (KM = 1: this bit matches anything) |
| RD[15:0], RM[15:0] | out | read data and mask; change only after the CLK fall that ends a read, held until the next read |
| MISS[15:0] | out | per-row miss flag of the last search (1 = miss); changes only during a search's evaluate, held through the low phase and through read, write and idle cycles |

Loads as simulated: each output drives one standard-cell input (sg13g2_inv_1 on RD and RM,
sg13g2_dfrbpq_1 on MISS in the whole-macro benches; sg13g2_buf_1 and about 5 fF of wire on MISS
in the row benches); each input is driven by a sg13g2_buf_1 from a source with 100 ps edges.
Each input pin is a latch input (one `dlat`: 0.30 um P and 0.20 um N of gate); CLK enters one
sg13g2_inv_1 in `ctrl`.

## Operation

| Cycle | At CLK rise | In the evaluate | At CLK fall |
|---|---|---|---|
| write (WE) | input latches close | wordline A and the write drivers on; the row takes (X, Y) = (NOR(WD, WM), NOR(not WD, WM)) | wordline and drivers off |
| read (RE) | input latches close | wordline A on; the bitline split grows | the read sense amplifiers fire; RD = Y, RM = XNOR(X, Y) follow |
| search (SE) | input latches close, matchline precharge off, MISS latches open | SL = K and not KM, SLB = not K and not KM; a missing row's matchline falls and its MISS rises | searchlines off, MISS latches close |
| idle | input latches close | nothing | nothing |

After each CLK fall the sequencer sets PRE (matchline and bitline precharge on, input latches
open) once the searchlines have fallen, a short delay has passed and, on a read, every column's
sense amplifier has resolved (or a longer delay has passed). The input latches stay closed from
CLK rise until PRE, so the inputs may change from the hold time after CLK rise on; a wrapper
changes them at CLK fall.

Storage encoding: each ternary cell holds (X, Y) in two 6T cells. X = 1: matches 0 only;
Y = 1: matches 1 only; (0, 0): don't care. A row misses when any cared bit differs from an
unmasked key bit. Read decodes RD = Y, RM = XNOR(X, Y): a written don't-care bit reads RD = 0,
RM = 1 whatever WD was; (1, 1), which no write makes, reads RD = 1, RM = 1 and matches only where
the key bit is masked. **Power-up contents are random**: a row never written may match; the
wrapper keeps a valid bit per row (below).

## Pin timing

Block runs of the macro's own blocks (**transistors**; the search path with the extracted core)
at the slow corner, ss 1.08 V, at -20 and 85 C ("ss_cold", "ss_hot"), the typical corner, and
the fast corner ff 1.32 V 85 C for the earliest output change. Times from the CLK pin at vdd/2 to
the signal at vdd/2. The limit column is what a user designs to: the worst run with margin.

| Parameter | Limit | ss -20 C | ss 85 C | tt | ff 85 C | Run (bench) |
|---|---|---|---|---|---|---|
| setup of A, WD, WM, K, KM to CLK rise | min 0.5 ns | -0.24 ns | -0.23 ns | -0.15 ns | - | timing (t_input, K through a real sldrv) |
| hold of A, WD, WM, K, KM after CLK rise | min 1.0 ns | 0.25 ns | 0.25 ns | 0.17 ns | - | timing (t_input) |
| setup of WE, RE, SE to CLK rise | min 0.5 ns | -0.03 ns | -0.02 ns | -0.02 ns | - | timing (t_input, SE through ctrl) |
| hold of WE, RE, SE after CLK rise | min 1.0 ns | 0.49 ns | 0.48 ns | 0.31 ns | - | timing (t_input) |
| CLK rise to MISS valid (single-bit miss, the farthest cell) | max 4.0 ns (specification) | 3.01 ns | 2.94 ns | 1.74 ns | - | CI (search_delay; at tt the model bench's own search deck, the same circuit) |
| the same, worst of 30 mismatch samples | max 4.0 ns | 3.25 ns | - | - | - | CI (search_delay_mismatch) |
| MISS unchanged after a search's CLK rise: CLK to MLE at vdd/2 (the MISS latch opens), a lower bound | min 0.15 ns | 0.44 ns | 0.44 ns | 0.28 ns | 0.20 ns | model bench's block run, T_MLE (tt: CI; ss: sweep; ff: sim) |
| CLK fall to RD, RM valid | max 2.0 ns | 1.04 ns | 1.02 ns | 0.63 ns | 0.44 ns | timing (t_read) |
| RD, RM unchanged after a read's CLK fall | min 0.3 ns | - | - | - | 0.44 ns (at vdd/2) | timing (t_read) |
| CLK high time | min 4.0 ns | 2.62 ns (search), 1.21 ns (read, write) | 2.55 ns, 1.21 ns | 1.07 ns (read, write) | 1.07 ns (read, write) | timing (t_search, t_read) |
| CLK low time | min 5.0 ns | 1.76 ns (search), 3.62 ns (read, write) | 1.91 ns, 3.54 ns | 2.21 ns (read, write) | 1.61 ns (read, write) | timing (t_read, t_search) |

How each was taken:
- **Setup and hold** (t_input): the input switches once, d after the CLK edge, in both
  directions; a run passes for the new value when the line that the new value selects (SL or SLB;
  SLEN and MLE for SE) reaches vdd/2 within 10% of its time with the input settled early and stays
  up to 0.1 ns before CLK falls, while the other line stays below vdd/4. Setup is minus the latest
  passing d, hold the earliest d that keeps the old value; bisection between -3 and +3 ns to 12 ps.
  A negative setup means that the input may arrive that long after the rise: the latches close on
  LE, which follows CLK through ctrl. A, WD, WM and KM share K's latch and clocking (a `dlat` on
  LE with the block's own LEB inverter); WE and RE share SE's (ctrl's latches). Their own lines
  (wordline, write drivers) are used later than SL and SLEN and were not run.
- **CLK rise to MISS**: the search_delay bench (the row's single-bit miss in cell 15, the farthest
  from mlsa, on both the X and the Y path, each searchline loaded by 16 rows in their heaviest
  state; extracted core).
- **Shortest high and low times** (t_search: two searches whose missing rows swap, MISS sampled
  0.1 ns before each next rise; t_read: write, read, write, read on one column under the real ctrl
  and dec4to16; bisection, 7 steps). The limits cover the search delay's 4.0 ns and the read's
  bitline precharge and sense amplifiers with margin; the cycle as run everywhere else is 20 ns
  at 50% duty.
- **CLK fall to RD and RM** (t_read): the later of RD rising, RM falling (read 1) and RD falling
  (read 2), with 10 ns phases.

For a wrapper: launch every input on CLK fall (it then has half a cycle of setup and of hold),
capture MISS on CLK fall, qualified by the held SE, and RD/RM on the next CLK rise. That is what
`rtl/tcam_wrap.sv` does, and its flow constrains the macro's pins with the limits above
(`flow/constraint.sdc`).

## The specification's rows

From the CI run named in the README's Results (on a fresh clone of e8489ac, 2026-12-25); "sim"
where named.

| Row | Limit | Value | Corner | From | Run |
|---|---|---|---|---|---|
| function_tt: pattern errors (16 writes, 17 reads, 6 searches, every change of operation) | 0 | 0 of 768 checks | tt | transistors | CI |
| function: the same | 0 | 0 of 768 at each corner | tt, ss_cold, ff_hot, sf_cold, fs_hot | transistors | CI |
| search_delay: CLK rise to MISS, single-bit miss | max 4.0 ns | 3.01 ns (-20 C), 2.94 ns (85 C) | ss 1.08 V | transistors | CI |
| hold_snm: mean - 3 sigma, 30 samples | min 120 mV | 350.6 mV (worst, ff_hot) | every corner, 1.08 V | schematic | CI |
| ml_droop: matching row, 10 ns evaluate | max 150 mV | 21.6 mV | ff_hot | transistors | CI |
| search_energy | max 4.0 pJ | 3.78 pJ | tt | transistors | CI |
| standby_leakage: into VDDA, clock parked low | max 1.5 uA | 0.945 uA | ff_hot | transistors | CI |
| model_delay: model against transistors | max 15% | 2.49% (model 1.699 ns, transistors 1.742 ns) | tt | model | CI |
| hold_snm_0v9 (stretch) | min 60 mV | 307.0 mV (worst, ff_hot) | every corner, 0.9 V | schematic | CI |
| read_snm (stretch) | min 80 mV | 119.9 mV (worst, ff_hot) | every corner, 1.08 V | schematic | CI |
| logic_bench: failed checks of the wrapper around the model | 0 | 0 | - | model | CI |
| logic_reset: unknown outputs after reset | 0 | 0 | - | model | CI |
| flow_violations: routing, antenna, DRV and DRC findings | 0 | 0 | - | flow | CI |
| flow setup / hold slack, slow corner, 5% derate | min 0 ns | 4.43 / 0.29 ns | kit slow Liberty | flow | CI |
| flow setup / hold slack, fast corner, 5% derate | min 0 ns | 5.34 / 0.12 ns | kit fast Liberty | flow | CI |

The project's own rows (same run): write_margin 225.4 mV (mean - 3 sigma, sf_cold, schematic);
colio_function 0 errors at every corner and in 30 mismatch samples at sf_cold (schematic);
miss_hold 0 errors at every corner; search_delay_mismatch 3.25 ns worst of 30 samples;
ml_droop_mismatch 24.4 mV worst of 30 samples; dec_function 0 errors at every corner; and, on the
drawn core alone (`signoff/tcam_row4.toml`), ml_discharge 0.76 ns worst (ss_cold), 0 DRC errors,
LVS match (extracted).

## Energy and leakage

| Figure | Value | Corner | From | Run |
|---|---|---|---|---|
| energy per search: all 16 rows miss, every column pulses SL or SLB, the key inverted | 3.78 pJ (1.13 pJ of it from VDDA; the key's toggling 0.27 pJ) | tt | transistors | CI (energy) |
| energy per write: every cell of the row turns over | 2.83 pJ | tt | transistors | timing (energy_rw) |
| energy per read: a row of eight 1s and eight 0s | 3.42 pJ | tt | transistors | timing (energy_rw) |
| energy per idle cycle (clock running) | 0.64 pJ | tt | transistors | timing (energy_rw) |
| standby leakage into VDDA, clock parked low | 0.945 uA, of it 0.060 uA (6.4%) gate tunnelling of the array's devices (their standby bias, outside the macro) | ff_hot | transistors | CI (leakage) |

Each energy is from VDD and VDDA, from one CLK rise to the next, so the precharge after the
evaluate is counted. At 20 ns a cycle, a search every cycle is 189 uW at tt. Energy per search
was over 4 pJ at 1.32 V in the corner crossings run (4.26 and 4.69 pJ at ff, on the circuit
before the core was drawn); the specification's energy row is at typical.

## Area

The drawn core `tcam_row4` (four ternary cells, `mlpre`, `mlsa`): 45.22 x 3.86 um = 174.55 um2;
a ternary cell 8.17 x 3.53 um (`layout/tcam_row4.py`, the Drawn core document). The rest of the
macro is not drawn, so no macro area is given. The wrapper logic after the stock OpenROAD flow:
863 cells, 15,128 um2 of cells, die 202 x 202 um (flow bench).

## Plots

Generated, each by the script named; none is a measurement of its own.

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
the searchline into the missing cell, the matchline, MISS; CLK to SL 1.325 ns, search delay
3.011 ns. Generator: `tools/plots.py`, from the search_delay bench
(`signoff sim signoff/tcam.toml search_delay --corner ss_cold --samples 0`).

![Search delay against supply and temperature](plots/model_delay_vs_vt.png)

Search delay (a single-bit miss) from the model over 1.08 to 1.32 V and -20 to 85 C, its
parameters extracted at ss_cold (sweep, model bench runs at tt, ss_cold and ss_cold 85 C with the
two-step MISS latch). At the slow corner the model gives 3.005 ns (-20 C) and 3.052 ns (85 C)
against the transistors' 3.141 and 3.067 ns.

![Wrapper logic after the stock flow](plots/flow_layout.png)

The wrapper `tcam_wrap` routed by the stock OpenROAD flow on ihp-sg13g2 (`flow/plot_layout.py`).

## The model

`model/tcam16x16.sv`: the macro's pins and behaviour, with the search delay in real arithmetic:
CLK to searchline, the matchline's fall from VDDA to the sense trip through the missing stacks
(C_ML (VDD - V_trip) / (n I_stack)), the sense inverter and latch, each scaled with supply and
temperature by a drive law fitted to block runs (the Model document). Its defaults are the tt
figures; setup, hold and T_RD are this datasheet's. It drives x where it can't decide: an input
inside its setup or hold window, two operations at once, an evaluate too short for a row,
unknown power-up contents.

## The wrapper

`rtl/tcam_wrap.sv` (synthesisable SystemVerilog): launch flops on CLK fall for every macro input,
MISS captured on CLK fall only at the end of a search cycle, RD/RM on the next CLK rise, a valid
bit per row (set by a write, cleared by reset and by an invalidate), the lowest matching valid row
and a hit flag, and a registered wake output. Reset asserts asynchronously (it must idle the macro
without a clock) and is released through two flops on CLK fall. Its self-checking Icarus bench
around the model and its reset test are the logic bench; the flow bench runs it through the stock
OpenROAD flow.

## What is not done

- The march self-test (a later part of the specification) is not built.
- The macro is drawn only in its core (four cells of a row with `mlpre` and `mlsa`); the rest is
  schematic with wire estimated from that drawing. No wire resistance, antenna or density check
  on the core.
- The pattern takes 61% of its former Newton iterations, not the half that was aimed at (pending
  list).
- The planted stack-order fault is not caught on the drawn core (126.5 mV of droop under the
  150 mV limit; pending list).
- Pin timing was run on blocks at the slow, typical and fast corners named, without mismatch;
  the setup and hold of A, WD, WM, WE and RE are taken as those of the latch that they share with
  K and SE, not run on their own lines.
- The leakage's gate-tunnelling share is taken on the array's devices in their standby bias
  outside the macro (each group's gates on a source of its own), not inside the macro, and leaves
  out the storage-gated compare devices whose node is 1 (gate, drain and source near vdd).
- Sense-amplifier offsets are untrimmed; the read path's margin is the bitline split (816 mV at
  ss_cold in the pattern) against an offset estimated at 55 mV (3 sigma) from the kit's A_Vt.
- Noise: no noise analysis was run (ngspice's devices are silent in transient).
