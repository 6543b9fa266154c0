# Design failures

Each failure met while designing tcam16x16, with its cause and its fix. Figures are schematic
simulations unless named otherwise.

## Storage cell

1. **The first-cut cell leaked 1.03 uA for 512 cells at ff_hot**, over the array's 0.9 uA share of
   the 1.5 uA limit. Cause: the L = 0.13 um pull-up PMOS leaks 4.2 nA/um at ff_hot. Fix: pull-up
   L = 0.3 um and pull-down 0.40 um: 0.74 uA nominal; write margin rose from 152 to 291 mV at
   sf_cold, read SNM at fs_hot fell from 200 to 168 mV (Storage-cell sizing, Sizes and ratios).
2. **The first write-margin deck had its write-driver stack miswired** (gate and source swapped),
   so the bitline never fell. The deck's own check printed an error, not a figure. Fix: bitline,
   then the device gated by the enable, then the device gated by the data, to VSS.
3. **`meas` inside `.control` prints "name = value" lines that signoff reads as figures.** Fix: the
   SNM decks take the last point of a vector with `let`.

## Column periphery

4. **The column bench's operating point failed on 2 of 10 mismatch samples at ss_cold** (gmin and
   source stepping both failed). Cause: the bench's stand-in control latches are bistable and had
   no start state. Fix: `.ic` on the stand-in's latches, setting the precharge state before the
   first write.
5. **The column bench's start states did not test what it claimed**: row 0 started equal to the
   first write, and the read latch equal to the first read's answer. Fix: both start opposite.

## Whole macro

6. **Nets named like ports in lower case were the ports** (ctrl: `slen`, `wlen`, `wen`, `sae`,
   `mle`, `mleb`; dec4to16: `a0`..`a3`; sldrv: `k`, `km`). SPICE names ignore case, so a latch's
   input was shorted to its output and buffers to their own outputs; the first whole-macro energy
   run gave 63 pJ a search with SLEN and WLEN stuck high and every wordline on. Fix: inner nets
   renamed apart from the ports; `tests/test_netlists.py` now fails on any net that equals a port
   of its subcircuit but for case.
7. **The whole macro's DC operating point with 512 storage nodes set by `.ic` stalled in gmin
   stepping** (over 5 minutes at tt, no result). Fix: the whole-macro benches start from `uic`:
   storage nodes from `.ic`, every other node at 0 V, supplies on at t = 0, so the first 10 ns
   of precharge are a real power-up.
8. **A failed `meas` named `e` read as Euler's number** (2.71828, printed as 2.7e12 pJ) in the
   energy deck. Fix: measures are named so that no constant shares the name (`esrch`); signoff
   voids a run whose measure failed.
9. **A 104-node instance line lost its supply**: with the supplies last on the `tcam_row16` line,
   ngspice 45 took the node `VDD`, standing past the 100th node, for the parameter `vdd`, so the
   row's `mlsa` had no supply and the first whole-macro energy figure (3.89 pJ at tt) came from a
   macro whose sense amplifiers floated. Fix: every long instance line takes its supplies among
   its first nodes (`tcam_row16` ports now start `WL PREB MLE MLEB MISS VDD VDDA VSS`), and the
   row benches name their periphery supply `VDDP`.
10. **The energy bench counted the bench's own cells**: the clock buffer, the 52 input buffers,
   the output-load inverters and the 16 capture flip-flops sat on the macro's VDD, and gave
   4.19 pJ a search at tt (`energy`, sim), over the 4 pJ row. Cause: one supply for macro and
   bench. Fix: the bench's cells run from their own supply `VTB`; the macro's VDD and VDDA alone
   give 3.45 pJ (0.75 pJ of the first figure was the bench).
11. **The pattern deck printed `errors = 0` when its samples were missing**: a run that stopped at
   281 ns still ended with "errors = 0", since a failed `meas` leaves its vector undefined and the
   level test then does nothing. signoff voided that run for its ngspice error, but the deck
   itself claimed no error. Fix: each sample is set to -1 before its `meas` and counted as an
   error (with a "missing" line) while it is still -1; the DR2 figures do the same.
12. **The whole macro stopped with "timestep too small" at reltol = 3e-3**: the pattern deck ran
   with `.option reltol=3e-3` (a third less run time on the energy bench) and stopped at tt at
   281.09 ns on node `clk`, at the PRE edge after the CLK fall that ends a write followed by a
   read, and at ff_hot at 120.79 ns on a node of the CLK buffer (`xckb.net1`). Cause: traced no
   further than the tolerance; the same deck at the default reltol did not stop. Fix: the pattern
   deck runs at ngspice's default tolerances; it then ran through at all five corners with
   errors 0 (7,358 to 8,264 time points, 42 to 45 min each, five side by side; `pattern`, sim),
   and its bench time (`minutes`) went from 60 to 90. The cost is the DR6 budget of 5,000 points,
   now missed (`pattern_time_points` in the pending list).

## Decoder

13. **The first decoder bench printed a point of the wordline's rising edge as its high level**: its
   `wl_high_mv` was the lowest WL15 level from its first reaching 90% of vdd to CLK fall, which is
   the level at the start of that window, 1116 mV at tt, while the wordline went on to 1.2 V
   (`dec_wl`, sim, tt). Cause: a minimum over a window that opens on a rising edge measures the
   edge. Fix: `wl_high_mv` is the wordline's level at CLK fall (1200 mV at tt); the minimum over
   the window stays as a check (at least 90% of vdd) and counts in `errors`.
