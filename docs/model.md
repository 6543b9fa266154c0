# The real-number model and its bench

`model/tcam16x16.sv` is a real-number SystemVerilog model of the macro: the pins of the
transistor top, the storage encoding (Architecture, Storage encoding), write, read, search with
key mask and stored don't cares, MISS held through the low phase, unknown power-up contents, and
the search delay from equations in `real` arithmetic. Icarus runs it (`iverilog -g2012`). A bench
of the wrapper sets only VDD, TEMP, POWERUP and SEED; every other parameter defaults to the
figures that the model bench measured at tt, so such a bench gets typical timing.

## Equations

From the CLK rise at the pin, for a row that misses in n bits, at supply VDD and temperature TEMP:

    t_search(n) = max(T_SL g + C_ML (VDD - v_trip) / (n i_stack) + T_SA g,  T_MLE g)
    g           = (VDD / VREF) law_G(VREF, TREF) / law_G(VDD, TEMP)     a gate's delay, C V / I
    i_stack     = I_STK law_S(VDD, TEMP) / law_S(VREF, TREF)            one stack, ML at vdd/2
    v_trip      = V_TRP + K_TRP (VDD - VREF)
    law(V, T)   = (T / TREF)^-MU_EX (V - VT0 - KVT (T - TREF))^ALPHA    T in kelvin

The searchline (T_SL), the matchline falling from the precharge level to the sense trip through
n compare stacks (charge over current), then the sense inverter and the output latch (T_SA); MISS
cannot rise before its latch opens (T_MLE). law_S is one compare stack's current with ML at half
the supply; law_G a gate's effective switching current, the mean of I(Vgs = V, Vds = V/2) and
I(Vgs = V/2, Vds = V) of a kit NMOS and PMOS, 1.0/0.13 um (Na et al., "The effective drive
current in CMOS inverters", IEDM 2002). Both laws are fitted over 0.95..1.45 V and -20..85 C at
the corner of the block runs.

What the model leaves out, by construction: SL and SLB have one delay, T_SL, measured on SL
(`sldrv` draws both line drivers alike); the keeper's fight is inside C_ML (measured under one
stack's current, so a miss in several bits slightly overstates it); the sense trip's temperature
dependence and C_ML's dependence on the supply are not modelled. The read path and the input
latches (T_RD, T_SU, T_HD) are not measured by the model bench: T_RD is the t_read block run at
tt (0.63 ns), T_SU and T_HD are the Datasheet's limits (0.5 and 1.0 ns; Datasheet, Pin timing).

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
| sl | `ctrl` and 16 `sldrv` on a search cycle, each line loaded by 16 rows' stacks and the column wire | T_SL (CLK pin to SL15 at vdd/2), T_MLE |
| mlcap | one `tcam_row16` (extracted core, cells 4..15 schematic) with the search's row A, lines at their evaluate levels, the missing column's held low; ML pulled down by a current equal to I_STK | C_ML = I dt / dV from vdd - 0.1 V to the trip |
| mlsa | the same row, its missing stack switched on by SL15 through a kit buffer | T_SA (ML at the trip to MISS at vdd/2); t_ml_row_ns for the record |
| search | the search_delay bench's circuit: `ctrl`, 16 `sldrv`, two `tcam_row16` with a single-bit miss each (row A on the X path through SL15, row B on the Y path through SLB14) | t_spice_x_ns, t_spice_y_ns |

Then the model runs in Icarus at the corner's vdd and temperature with those parameters: rows A
and B are written, the key searched, and each row's MISS timed from the CLK rise (the other rows
match, and are checked to). It prints every parameter, both paths' delays, and
`delay_err_pct`, the larger of the two paths' |model - transistors| / transistors x 100. Any
ngspice error, missing table, signal that never crosses or wrong MISS word exits non-zero.

The bench runs at the corners of its rows only: CI runs it at tt (as it runs energy at tt alone
and leakage at ff_hot alone). One run took 25 s of CPU at tt and 30 s at ss_cold (this machine,
one thread).

## Figures (model against transistors; extracted tcam_row4, cells 4..15 schematic)

| Corner | t_sl_ns | i_stack_ua | c_ml_ff | v_trip_v | t_sa_ns | t_model_ns | t_spice_ns | delay_err_pct |
|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.820 | 54.51 | 39.92 | 0.619 | 0.453 | 1.699 | 1.742 | 2.49 |
| ss_cold, 1.08 V, -20 C | 1.325 | 29.96 | 40.89 | 0.552 | 0.877 | 2.923 | 3.011 | 2.93 |
| ss_cold, 1.08 V, 85 C | 1.305 | 29.34 | 41.12 | 0.558 | 0.822 | 2.859 | 2.940 | 2.77 |

Runs: `signoff sim signoff/tcam.toml model --corner tt -j 1`, and the same with `--corner
ss_cold` and `--corner ss_cold --at temp=85` (the three runs of `make model-sweep`). The
transistor delays equal the search_delay bench's (3.011 and 2.940 ns at ss_cold in CI). The model
is fast by 2.5 to 2.9%, mostly in the matchline term: at tt the model's C_ML (VDD - V_TRP) /
I_STK is 0.426 ns, the row's own SL-to-trip time 0.438 ns (mlsa deck) and the search's 0.470 ns
(a searchline that rises through the stack's threshold, and the stored 1 that sags while its
stack conducts).

## Sweep (`make model-sweep`, outside CI)

The model bench at ss_cold, at ss_cold 85 C and at tt (about 1.5 CPU-minutes), then the model
alone over 1.08..1.32 V and -20..85 C from the ss_cold (-20 C) parameters, and from the tt ones:
the Model sweep document (generated) and its plot.

![Search delay against supply and temperature, from the model](plots/model_delay_vs_vt.png)

At the slow corner the model from the -20 C parameters gives 2.923 ns at -20 C and 2.969 ns at
85 C (1.08 V), against the transistors' 3.011 and 2.940 ns: -2.9% and +1.0%. Its drive laws put
the slowest point at 1.08 V and 55..85 C, within 0.05 ns; the transistors are 0.07 ns faster hot
than cold at 1.08 V, which the laws do not reproduce (the sense inverter's delay on a slow
matchline falls with temperature at ss 1.08 V: 0.877 ns at -20 C, 0.822 ns at 85 C).

## Planted fault `slb_driver_narrow`

`tests/faults/slb_driver_narrow.patch`: the PMOS that pulls SLB up in `sldrv` drawn 0.16 um wide
in place of 1.60 um. The model bench's block run times SL only, so the model keeps the SL timing
on both paths, while its transistor search's Y path (through SLB14) slows: at tt SLB rises in
0.72 ns (10-90%) against 0.14 ns, CLK to SLB at vdd/2 1.09 ns against 0.82 ns, and the Y-path
miss takes 2.196 ns against the model's 1.700 ns: delay_err_pct = 22.58, over the 15 of
model_delay (run on a scratch copy with the patch applied: `signoff sim signoff/tcam.toml model
--corner tt -j 1`; err_x_pct 2.47 on the untouched X path).
