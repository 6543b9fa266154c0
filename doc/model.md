# The real-number model and its bench

`model/tcam16x16.sv` is a real-number SystemVerilog model of the macro: the pins of the
transistor top, the storage encoding (Architecture, Storage encoding), write, read, search with
key mask and stored don't cares, MISS held through the low phase, unknown power-up contents, and
the search delay in both directions of MISS from equations in `real` arithmetic. Icarus runs it
(`iverilog -g2012`). A bench of the wrapper sets only VDD, TEMP, POWERUP and SEED; every other
parameter defaults to the figures that the model bench measured at tt, so such a bench gets
typical timing.

## Equations

From the CLK rise at the pin, for a row that misses in n bits (MISS 0 to 1) and for a row that
matches (MISS 1 to 0), at supply VDD and temperature TEMP:

    t_search(n) = max(T_SL g + C_ML (VDD - v_trip) / (n i_stack) + T_SA g,  T_MLE g)
    t_match     = (T_MLD + T_LATCH_MATCH) g
    g           = (VDD / VREF) law_G(VREF, TREF) / law_G(VDD, TEMP)     a gate's delay, C V / I
    i_stack     = I_STK law_S(VDD, TEMP) / law_S(VREF, TREF)            one stack, ML at vdd/2
    v_trip      = V_TRP + K_TRP (VDD - VREF)
    law(V, T)   = (T / TREF)^-MU_EX (V - VT0 - KVT (T - TREF))^ALPHA    T in kelvin

The searchline (T_SL), the matchline falling from the precharge level to the sense trip through
n compare stacks (charge over current), then the sense inverter, the output latch and the pin's
buffer (T_SA); MISS cannot rise before the latch's miss side opens (T_MLE). A match is the
absence of a miss by the deadline: the latch's match side opens only at MLD (T_MLD, CLK to MLDB
falling), and MISS falls T_LATCH_MATCH later. Until its own time MISS keeps its last value, so a
repeated miss or match leaves it still. A miss that would come after t_match races the open
match side, so the model drives MISS as x from t_match until t_search(n). The deadline is placed
after the slowest nominal single-bit miss has passed the sense trip, and the model bench fails if
the model's own search shows such a race. law_S is one compare stack's current with ML at half
the supply; law_G a gate's effective switching current, the mean of I(Vgs = V, Vds = V/2) and
I(Vgs = V/2, Vds = V) of a kit NMOS and PMOS, 1.0/0.13 um (Na et al., "The effective drive
current in CMOS inverters", IEDM 2002). Both laws are fitted over 0.95..1.45 V and -20..85 C at
the corner of the block runs. The deadline's chain (`mldly` stages, NAND2 and buf_4 in `ctrl`)
is scaled by the same gate law; its stages of stacked minimum devices slow a little more with
temperature than the law says (see Sweep).

What the model leaves out, by construction: SL and SLB have one delay, T_SL, measured on SL
(`sldrv` draws both line drivers alike); the keeper's fight is inside C_ML (measured under one
stack's current, so a miss in several bits slightly overstates it); the sense trip's temperature
dependence and C_ML's dependence on the supply are not modelled. The read path and the input
latches (T_RD, T_SU, T_HD) are not measured by the model bench: T_RD is the t_read block run at
tt (0.70 ns at 6714541), T_SU and T_HD are the Datasheet's limits (0.5 and 1.0 ns; Datasheet, Pin timing).
The t_read run times RD's two edges and RM falling. RM rising, a read of a don't-care bit after a
cared one, was not run, so T_RD does not cover it.

## The model bench (`dun_tcam.modelbench`, row model_delay)

A command bench in `signoff/tcam.toml`: `python3 -m dun_tcam.modelbench`, with the leaf cells,
the drawn core (extracted) and the kit's standard cells in its `cell` list. In its run folder it
writes small ngspice decks that include signoff's header and netlist, runs each on one thread,
and measures on their `wrdata` tables with `dun_tcam.modelfit` (tests in `tests/test_modelfit.py`):

| Deck | Circuit | Parameters |
|---|---|---|
| trip | `mlsa` alone, DC transfer of ML at vdd and vdd +- 0.12 V | V_TRP (switching point, s = ML), K_TRP |
| stack | one `tcam_cell`, X = 1, SL at the supply, ML at half of it; DC over 0.95..1.45 V at -20, 10, 40, 85 C and the corner's | I_STK, VT0, KVT, ALPHA, MU_EX |
| gate | a kit NMOS and PMOS, the same sweeps | VT0_G, KVT_G, ALPHA_G, MU_EX_G |
| sl | `ctrl` and 16 `sldrv` on a search cycle, each line loaded by 16 rows' stacks and the column wire | T_SL (CLK pin to SL15 at vdd/2), T_MLE, T_MLD (CLK pin to MLDB falling through vdd/2) |
| mlcap | one `tcam_row16` (extracted core, cells 4..15 schematic) with the search's row A, lines at their evaluate levels, the missing column's held low; ML pulled down by a current equal to I_STK | C_ML = I dt / dV from vdd - 0.1 V to the trip |
| mlsa | the same row, its missing stack switched on by SL15 through a kit buffer, MLDB high (a miss before the deadline), MISS through its pin buffer and wire (`missout`) | T_SA (ML at the trip to the MISS pin at vdd/2); t_ml_row_ns for the record |
| match | row C of the search, which matches, its latch holding MISS = 1; MLDB falls through a kit inverter and buf_4 under 15 more rows' latch gates and the line's wire | T_LATCH_MATCH (MLDB at vdd/2 to the MISS pin falling through vdd/2; a pin that falls before MLDB is an error) |
| search | the search_delay bench's circuit: `ctrl`, 16 `sldrv`, three `tcam_row16`: row A (X path through SL15) and row B (Y path through SLB14) miss in one bit from a match, row C matches from a miss; each MISS pin with its buffer | t_spice_x_ns, t_spice_y_ns, t_spice_match_ns, t_spice_mld_ns |

Then the model runs in Icarus at the corner's vdd and temperature with those parameters: rows A,
B and C are written and searched three times. The first key misses in row C alone, the second is
the search's key, under which rows A and B miss and row C matches, and the third repeats it. Each
row's MISS is timed from the second CLK rise. Rows A, B and C must move exactly once in the second
search and every other row never, and no MISS may move in the third. The bench prints every
parameter and every delay, `miss_err_pct` (the worse of the two miss paths' |model - transistors|
/ transistors x 100), `match_err_pct` (the same for row C) and `delay_err_pct`, the worse of the
two. Any ngspice error, missing table, signal that never crosses, early match, wrong MISS word or
extra move exits non-zero.

The same run then runs the model as shipped, with only VDD and TEMP set, as the logic and march
benches and an integrator run it, and prints `shipped_err_pct` (built as `delay_err_pct`) and
`shipped_errors` (wrong MISS words or moves, such as a miss that comes after the model's own
deadline). The rows `model_shipped` (at most 15%) and `model_shipped_moves` (0) hold them at tt,
so a stale default in `model/tcam16x16.sv` fails CI: with the defaults refitted to the
redesigned sense path both read 5.75% and 0 (model bench at tt, sim and CI at 6714541), and the
planted `model_tsl_doubled` (T_SL doubled) gives 33.95% and 3 moves (sim; CI at 6714541 reads
33.95%). Off tt the shipped model
knows only the supply and temperature, not the process: at ss_cold it reads 33.7% (-20 C) and
30.3% (85 C), which is why the rows hold tt alone.

The bench runs at the corners of its rows only: CI runs it at tt (as it runs energy at tt alone
and leakage at ff_hot alone). It takes under a CPU-minute a corner.

## Figures (model against transistors; extracted tcam_row4, cells 4..15 schematic)

Miss (row A, X path; the Y path is within 0.01%):

| Corner | t_sl_ns | i_stack_ua | c_ml_ff | v_trip_v | t_sa_ns | t_model_x_ns | t_spice_x_ns | miss_err_pct |
|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.510 | 54.51 | 39.94 | 0.645 | 0.294 | 1.211 | 1.285 | 5.75 |
| ss_cold, 1.08 V, -20 C | 0.830 | 29.96 | 41.27 | 0.565 | 0.598 | 2.137 | 2.277 | 6.14 |
| ss_cold, 1.08 V, 85 C | 0.825 | 29.34 | 41.38 | 0.578 | 0.532 | 2.065 | 2.198 | 6.07 |

Match (row C) and the row's figure:

| Corner | t_mld_ns | t_latch_match_ns | t_spice_mld_ns | t_model_match_ns | t_spice_match_ns | match_err_pct | delay_err_pct |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 1.369 | 0.222 | 1.372 | 1.591 | 1.596 | 0.29 | 5.75 |
| ss_cold, 1.08 V, -20 C | 2.228 | 0.369 | 2.232 | 2.596 | 2.602 | 0.25 | 6.14 |
| ss_cold, 1.08 V, 85 C | 2.298 | 0.363 | 2.303 | 2.661 | 2.668 | 0.25 | 6.07 |

Runs (model bench, the model against the schematic with the extracted core): `signoff sim
signoff/tcam.toml model --corner tt -j 1`, and the same with `--corner ss_cold` and `--corner
ss_cold --at temp=85` (the three runs of `make model-sweep`, at 0924f95). The transistor delays equal the search_delay bench's at ss_cold (t_miss 2.277 and
2.198 ns, MLD 2.232 and 2.303 ns, t_match 2.602 and 2.668 ns at -20 and 85 C). The match is the
slower direction at all three points, and the model gets it within 0.3%, since T_MLD and
T_LATCH_MATCH are measured on the same circuit that sets it. The miss is fast by 5.7 to 6.1%,
more than the 4.1 to 4.6% of the former sense path, all of it in the matchline term:
the search's searchline rises slowly through the stack's threshold, and the stored 1 sags while
its stack conducts, which C_ML (VDD - V_TRP) / I_STK leaves out.

## Sweep (`make model-sweep`, outside CI)

The model bench at ss_cold, at ss_cold 85 C and at tt (about 1.5 CPU-minutes), then the model
alone over 1.08..1.32 V and -20..85 C from the ss_cold (-20 C) parameters, and from the tt ones:
the Model sweep document (generated) and its plot. The sweep times the miss.

![Search delay against supply and temperature, from the model](plots/model_delay_vs_vt.png)

At the slow corner the model from the -20 C parameters gives a miss in 2.137 ns at -20 C and
2.173 ns at 85 C (1.08 V), against the transistors' 2.277 and 2.198 ns (-6.1% and -1.1%; the Model
sweep document). The laws put the slowest miss at 1.08 V and 55 C, level with 85 C, while the
transistors' miss is 0.08 ns faster hot than cold at 1.08 V (the sense inverter and latch on a
slow matchline: T_SA 0.598 ns at -20 C, 0.532 ns at 85 C).

## Planted fault `slb_driver_narrow`

`tests/faults/slb_driver_narrow.patch`: the PMOS that pulls SLB up in `sldrv` drawn 0.16 um wide
in place of 1.60 um. The model bench's block run times SL only, so the model keeps the SL timing
on both paths, while its transistor search's Y path (through SLB14) slows. At tt the Y-path miss
takes 1.744 ns against the model's 1.212 ns: delay_err_pct = 30.52, over the 15 of model_delay
(CI at 6714541, its fault runs); the untouched X path reads 1.283 ns against 1.212 ns (5.5%), and
match_err_pct 0.31, since the deadline's chain starts from the replica's SL.
