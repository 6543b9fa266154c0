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

## Drawn core (tcam_row4)

13. **The pull-down diffusion stopped 0.19 um past its gate** (16 Act.c errors of the kit's DRC
   deck, two in each storage cell, first run of `signoff run signoff/tcam_row4.toml --only drc`).
   Cause: the 0.40 um pull-down strip began at the centre of the contact it shares with the
   0.20 um access device, so its lower 0.10 um reached only 0.19 um beyond the gate, under the
   0.23 um of Act.c. Fix: the 0.40 um strip runs 0.23 um past each pull-down gate; the step to the
   access device's width stays 0.18 um from the wordline gate (Gat.d asks 0.07).
14. **Contact landings that carry only a port label were under the Metal1 area rule** (M1.d, three
   errors: MLE, MLEB, PREB, 0.16 x 0.26 um = 0.042 um2 against 0.09). Fix: 0.30 x 0.31 um pads.
15. **The substrate tie's pSD ended flush with its diffusion at both ends of the row** (pSD.c1, 0.03
   um). Fix: the implant reaches 0.03 um beyond the tie's ends as it does along it.
16. **The PREB port was labelled in the keeper block's own coordinates**, 6.47 um left of its pad:
   LVS found PREB without its gate and an unnamed net on the gate, DRC a pin off metal (Pin.e).
   Cause: shapes went through the block's placement, the list of ports did not. Fix: ports are
   recorded through the same placement as shapes (`pin()` in the script); LVS then matched.
17. **Decks that set storage nodes of cells 0..3 by schematic names stop once the core is
   extracted**: with the layout key of `tcam_row4` in `signoff/tcam.toml`, `search_delay` and
   `droop` ended at their `.ic` line ("syntax error", `signoff sim signoff/tcam.toml search_delay
   --corner ss_cold`, and `droop --corner ff_hot`). Cause: the extraction is flat and names an
   inner net after its schematic path with underscores (`xc0/x` becomes `xc0_x`), so the node is
   `xrow.xr4.xc0_x`, not `xrow.xr4.xc0.x`. Fix: `search_delay` names cells 0..3 and the latch node
   that way (`xrow.xr4.xsa_m`); the same change in `droop` and in the generator of `pattern`,
   `energy` and `leakage` (`xdut.xrowR.xr4.xcC_x`, checked by a 2 ps run of the 16 rows' `.ic`
   names on the extracted cores) followed; `miss_hold` names its two rows' cells 0..3 the same way.
52. **The matchline contact of the redrawn `mlsa` left two poly notches** (Gat.b, two errors in
   the first DRC run, `signoff run signoff/tcam_row4.toml --only drc,lvs`). Cause: the 0.30 um
   landing of the ML contact sat on the poly bar that joins the three sense gates, 0.09 um from
   the gates on either side of it (the second sense-PMOS finger and the keeper-gate inverter), a
   notch of one net under the 0.18 um of Gat.b. Fix: poly fills the space between those two
   gates up to the top of the landing.

## Match path benches

18. **The droop bench read the droop 16% low**: `droop` (gear, 50 ps step) printed 17.8 mV at
   ff_hot, where gear with a 2 ps or 1 ps step gives 21.3 mV (ngspice on the ff_hot deck that
   signoff writes, schematic). Cause: the lowest ML of the window falls at its very end, as
   PREB's own falling edge couples ML down through the precharge device's gate (about 8 mV of
   the 21 mV; the searchline fall after CLK fall gives about 7 mV, and the rest is ML settling
   from the kick of PREB's rise, where the window starts); with 50 ps steps that edge is
   integrated late and shallow. Fix: trap with trtol = 1 (truncation error held 7x tighter)
   gives 20.2 mV at about the run time of the old settings (sim droop, ff_hot); trap with 10 ps
   gives 20.9 mV at about twice the run time.

## Decoder

19. **The first decoder bench printed a point of the wordline's rising edge as its high level**: its
   `wl_high_mv` was the lowest WL15 level from its first reaching 90% of vdd to CLK fall, which is
   the level at the start of that window, 1116 mV at tt, while the wordline went on to 1.2 V
   (`dec_wl`, sim, tt). Cause: a minimum over a window that opens on a rising edge measures the
   edge. Fix: `wl_high_mv` is the wordline's level at CLK fall (1200 mV at tt); the minimum over
   the window stays as a check (at least 90% of vdd) and counts in `errors`.

## The whole macro on the extracted core

20. **The pattern's capture flops sampled MISS before the output latch had closed** (Design
   review, R1): they were clocked from the ideal clock source through one inverter, about 0.2 ns
   before MLE closes the `mlsa` latch and before PRE recharges the matchlines, so the pattern
   would have printed errors 0 with no latch at all. Fix: the flops are clocked from the CLK pin
   through `sg13g2_buf_1`, `sg13g2_dlygate4sd3_1` and `sg13g2_inv_4`, 0.50 ns at tt (chosen from
   a one-deck comparison of three chains, 0.26, 0.32 and 0.50 ns at tt), and the pattern also
   samples the MISS pins 0.2 ns before the next CLK rise and, where no search follows, at the end
   of the next cycle; `miss_hold` shows the hold in a short bench.
21. **The energy bench never toggled the key latches** (Design review, R3): three searches with
   one key. Fix: four searches with keys k, not k, k, k, every row missing each; the figure is the
   second search, whose low phase takes the inverted key. The toggling adds 0.27 to 0.28 pJ a
   search (`e_key_toggle_pj`, sim energy, tt): 3.45 pJ became 3.77 pJ on the schematic core.
22. **The search energy passed 4 pJ once the core was extracted and the row wire re-estimated**:
   4.07 pJ at tt (sim energy, trapezoidal rule), 1.15 pJ of it from VDDA. Causes: the drawn
   core's matchline and the corrected wire of cells 4..15 (1.5 fF of ML and 2.66 fF of WL a cell
   from the extraction, against 1.2 fF each estimated for a 6 um cell where the drawn cell is
   8.17 um wide), and the long delay of `ctrl` (seven kit delay cells), which toggled on every
   cycle though only a read uses it. Fix: the five cells of the long delay past DSHORT run only
   while the held RE is 1 (an `sg13g2_and2_1` at their input); the energy is then 3.78 pJ at tt
   (sim energy, gear), 0.27 pJ of it the key toggling. The 4.07 pJ came from the trapezoidal
   rule, which misreads this integral (entry 23); a gear run of the circuit before the fix was
   stopped before its end, so how much of the 0.29 pJ each cause and the fix account for is not
   measured.
23. **The trapezoidal rule misread the energy and stopped two pattern corners**: with trap at
   2 ns steps the energy bench gave 4.55 pJ where gear gives 3.78 pJ for the same circuit (the
   rule rings on the supply currents of a stiff circuit, and the integral of the current takes
   the ringing), and the pattern stopped with "timestep too small" at tt (70 ns, node
   `xbwe.net1`) and ff_hot (230 ns, node `a2`), both at a CLK rise, once the core was extracted;
   the three other corners ran through with errors 0. Fix: the energy bench runs on gear (with
   KLU, which only changes the solver); the pattern runs trap with xmu = 0.45, which damps the
   rule's undamped mode, and then ran through at tt and ff_hot with errors 0 (27,961 and 27,212
   Newton iterations); with the original tolerances and tmax 1 ns it also ran through. The
   looser settings that would have halved the iterations (trtol 15, reltol 2e-3) moved the
   search energy by 2.8% and 2.6% against gear, past the 2% allowed, and were not taken.
24. **The planted stack-order fault stopped being caught once the core was drawn**: the patch
   changed only the schematic cell; the drawn core then no longer matched it, its extraction kept
   Magic's raw net names, and the droop deck stopped at its `.ic` line (a crash, no catch). With
   the layout script patched alike (the compare gates in the other order, LVS-clean), the swapped
   stack droops 140.4 mV at ff_hot on the extracted core (176.6 mV with every cell schematic),
   and 126.5 mV once the wire of cells 4..15 follows the extraction (CI), under the 150 mV of
   `ml_droop`: the drawn inner node is smaller than the schematic's default
   junction and shares less charge. The fault stays in, listed in the pending list as not caught.

## Every wire in the macro, MISS once a search

36. **The search energy held only without the macro's own wire**: `tcam16x16` carried wire on
   bitlines and searchlines only; with the control and MISS wire of the row benches added, the
   energy bench printed 4.08 pJ at tt (limit 4.0), and its 0.25 ns step ceiling read low. Fix:
   every line's wire is set in `tools/netlists.py` (control lines 16 fF along the rows, 26 fF
   across the columns, DONE 13 fF, each output 5 fF behind a `sg13g2_buf_2`), the row and column
   benches take their loads from the same numbers (`benches/loads.spice`), the macro's periphery
   supplies are split in groups so that the bench prints where the energy goes, and the step
   ceiling was set from a convergence run (entry 37). Four attempts to cut the energy followed,
   each on the macro with every wire (sim energy, tt):
   - latch enables gated by the next operation (LEA, LEW, LEK), the two-step MISS latch with its
     deadline made of kit delay cells (entry 38), the output buffers and the ML couplings
     (entry 42): 3.915 pJ at a 0.25 ns step (searchlines 1.090, matchlines 1.363, control 1.243,
     input latches 0.216, column 0.003). A run with a zero-volt source on each group of `ctrl`
     gave SLEN 0.236, the latch enables 0.213, the PRE latch 0.175 and the MLD chain of five kit
     delay cells 0.299 pJ;
   - the MLD chain of five `mldly` stages (two minimum devices in series each side and a 0.5/0.5 um
     gate capacitor, about a fifth of a kit delay cell's energy): 3.716 pJ (control 1.054);
   - DSHORT of four `mldly` stages, and `sldrv`'s LEB from one minimum inverter: 3.549 pJ at a
     0.25 ns step, 3.572 pJ at the 0.05 ns step that CI now runs, 3.575 pJ at 10 ps, just under
     the 3.6 pJ aimed at;
   - `sldrv`'s two select gates drawn by hand (minimum PMOS and a 0.50 um NMOS stack, SLEN's load
     1.2 fF a gate against 2.9 fF of a kit `nand3_1`): 3.387 pJ at 0.05 ns (searchlines 1.006,
     matchlines 1.376, control 0.836, input latches 0.166, column 0.003, the key toggling 0.231).
     SLEN's lighter line also made CLK to SL 0.09 ns faster (1.243 against 1.33 ns, sim
     search_delay, ss_cold -20 C).
   Weighed and left: moving the keeper's gate from the sense node to MISS, which toggles only
   when the result changes (about 0.15 pJ). Driven by MISS the keeper's gate sits at 0 V while a
   matching row's ML falls through vdd/2, where the sense node puts it near 0.5 V; by the square
   law its current would rise about 14 times, and the keeper's share of one stack's current (3.9%
   at sf_cold, at most 5%) would not hold.
37. **The energy bench's step ceiling read 0.7% low**: against a 10 ps ceiling (3.5752 pJ, 9,129
   points, 20 CPU-minutes) gear read -0.72% at 0.25 ns, -0.52% at 0.1 ns and -0.08% at 0.05 ns
   (2,051 points, 6.1 CPU-minutes; sim energy, tt, the third attempt's circuit, decks run outside
   CI). Fix: tmax 0.05 ns.
38. **A kit delay cell is slower hot, so the deadline moved the wrong way**: the first MLD chain
   of `sg13g2_dlygate4sd3_1` cells took 14% longer at 85 C than at -20 C (ss), while the rows
   get faster hot: MLD came at 2.74 ns at -20 C and 3.11 ns at 85 C. A chain of `mldly` stages
   rises 6 to 12% over the range; with five of them from the replica searchline's rise, MLD
   comes at 2.941 ns at -20 C, after the slowest nominal miss's sense node has tripped (its MISS
   reaches the pin at 3.055 ns, and `miss_hold` sees no dip), and the match at 3.309 ns at -20 C
   and 3.387 ns at 85 C (sim search_delay, ss_cold, the fourth attempt's circuit).
39. **`miss_hold` passed the dip of a repeated miss** (Design review, R21): it sampled MISS from
   CLK fall on, so a row that missed, fell to 0 V inside the evaluate and rose again passed. Fix:
   the bench watches four rows from CLK rise to the next rise (a miss from a match, a repeated
   miss with the slowest nominal stack, a repeated match, a match from a miss), with the
   heaviest searchline load; a repeated miss must stay above 0.9 vdd and a repeated match below
   0.1 vdd. The planted patch that ties MLD to MLE (the former latch) gives errors 1 at each of the
   five corners.
40. **The planted `mle_ungated` fault is no longer caught**: with MLE made from the held SE
   alone, `miss_hold` prints errors 0 at tt, ss_cold, ff_hot and sf_cold. The two-step latch's
   miss side sets MISS only while a matchline is low, which happens only in the evaluate, and MLD
   still closes on its chain before the precharge. The fault stays in, listed in the pending
   list as not caught.
41. **The column bench ran a lighter column than the macro** (Design review, R9): 10 fF of
   bitline wire, a `sg13g2_buf_1` into two cells for the wordline and PRE one delay cell after
   CLK fall. On the macro's column (16 fF, the decoder's driver into all 64 access gates and
   42.6 fF of wordline wire, the real `ctrl`, the control lines' loads from `colload`) the
   bitline precharge takes 745 ps at ss_cold and SAE to DONE 567 ps with DONE's 13 fF of wire
   (errors 0 at each corner and in 30 mismatch samples; sim colio_rw). The deck then took 2,000
   points a run; reltol 3e-4 gives 1,254 with every figure within 0.3%.
42. **The matchline wire of cells 4..15 went all to ground** (Design review, R8): the extraction
   couples each cell's ML to its SL and SLB (0.093 fF each), WL (0.49 fF) and its four bitlines
   (0.2 fF each). With those couplings in `tcam_row16`, droop at ff_hot rose from 21.6 to 42.8 mV
   and the planted stack-order fault from 126.5 to 150.3 mV, over the 150 mV of `ml_droop` by a
   hair (sim droop, ff_hot).
43. **The pattern stopped at ss_cold on every sequence** (Design review, R11): on the circuit of
   entries 36 to 42 the pattern's trapezoidal rule (xmu 0.45, KLU) stopped with "timestep too
   small" at 21.53 ns at ss_cold on the committed sequence and on three others from the deck
   writer (`tools/benches.py --pattern-seed 7`, 11 and 42); at ff_hot the three ran through with
   errors 0 (sim pattern, outside CI). Every stop came 1.3 to 1.8 ns after a CLK fall, as `ctrl`'s
   SET gate takes the end of DSHORT and the PRE latch sets; Newton then failed at every step down
   to 2.5e-21 s (1,313 iterations at the last point), and the nodes named were the bench's input
   pins or buffers. Tried on the failing decks (runs to 24 or 130 ns, some whole): abstol 0.1 nA,
   vntol 10 and 100 uV, chgtol 0.1 fC, itl4 100, rshunt 1e12, xmu 0.4, 0.3 and 0.2, pivrel 0.1,
   Sparse in place of KLU, gear with trtol 15; in a copy of the circuit, a kit buffer squaring
   DSHORT's end, a linear load in place of `mldly`'s gate capacitor, `mldly` without series
   devices (their inner nodes swing 0.3 V past the rails), 8 fF of wire on every input pin, the
   inputs driven straight from their sources, no capture flip-flops. Each moved the stop to
   another PRE (21.4 to 321.7 ns) or to another sequence. A dump of every node at a stop showed
   the trapezoidal rule's ringing (DSHORT's third stage swinging about 0 V by 20 mV a step) and no
   node out of its range beyond those inner nodes. Gear with its default trtol ran the four
   sequences whole at ss_cold and the committed one at tt with errors 0 of 768 (39,196 Newton
   iterations at tt, 1.56 times the trapezoidal rule's 25,126), the three others at ff_hot with
   errors 0 (sim), and the committed one at the five corners in CI (errors 0, 31 to 32 min a
   corner). Gear with reltol 2e-3, tried to bring the cost down, stopped at ss_cold on the
   committed sequence (81.5 ns) and on seed 7 (161.5 ns). Fix: the pattern runs on gear with
   KLU. Its cost is listed as unmet (`pattern_newton_iterations`), and CI's CPU time is given in
   entry 47.

## Model, wrapper, flow and datasheet runs

25. **The model lost a hold violation**: an input that changed inside the hold window during a
   search set MISS to x, but the MISS updates already scheduled for that search then wrote the
   result from before the violation over it; on a read, RD returned the latched row's data.
   Cause: the violation marked outputs, not the latched inputs. Fix: each input that changed
   inside the window is held as x in the latched values, a search's scheduled updates are
   dropped (a new tag) and a read returns x at CLK fall (a short Icarus run: MISS x, RD x, then a
   clean search right).
26. **Icarus shared a task's variables between forked threads**: the model's first MISS
   scheduling forked a thread per row from an automatic task, and every thread saw the last
   row's arguments (all 16 resolved as row 15). Fix: delayed non-blocking updates of a tag
   {cycle, value} per row, read by one always block a row.
27. **The model bench's first fit was not physical**: one supply sweep and one temperature sweep
   of the stack current gave a negative mobility exponent (-0.44) and a positive threshold
   coefficient (+0.84 mV/K), because those two sweeps cannot separate mobility from threshold.
   Fix: a joint fit over 0.95..1.45 V at four temperatures and the corner's. A gate law fitted on
   saturation currents put the model 2.4% off at ss 85 C; the effective switching current
   (the mean of two bias points) brought it to +1.0%.
28. **A node of the model bench's deck was the searchline**: a PWL node named `sl0` is the same
   net as `SL0` (SPICE names ignore case), which made the matrix singular. Renamed. The same
   bench's first error scan missed ngspice's capitalised "Error:" lines; the scan is now
   case-insensitive (the missing tables had stopped the run anyway).
29. **The wrapper bench wrote x into every row at power-up**: the clock rose before reset, the
   launch flops held x, and the model wrote x on an unknown WE. Fix in the wrapper, not the
   bench: reset asserts asynchronously so that the macro idles without a clock; the reason is
   beside the reset in the RTL.
30. **The reset test missed a register without reset**: Icarus takes an unknown `if` condition as
   false, so flags for search done, read done and wake clear left without reset never showed
   as x. Fix: one encoded `done` register, whose x reaches `srch_valid`; each of the 23 reset
   assignments removed in turn was then caught.
31. **The wrapper's clock tree root drove 16 buffers** (the kit's Liberty allows 8) with the
   tree's buffer distance at 100 um: the sinks span about 120 um, so buffers went only at the
   root and the leaves. Fix: CTS_BUF_DISTANCE = 50 (root fanout 4, at most 8 anywhere).
32. **The platform's minimal KLayout deck gave 15 findings on the routed wrapper**, all global
   density and 800 um coverage rules that apply to a whole chip; metal fill cut them only to 11.
   They are printed apart (`density_findings`) and not counted in `route_violations`; the kit's
   full deck (`run_drc.py`, density off) found 0 errors once, outside the bench.
33. **The flow's SDC stopped with STA-2204**: `get_full_name` on a list of ports. Fix: ports
   sorted by base name in a loop.
34. **The plotted butterflies came out at 1.2 V**: `signoff sim --samples 0` drops the rows that
   carry `at = {vdd = 1.08}`, so the supply fell back to the corner's (hold SNM 466.7 mV). Fix:
   `--at vdd=1.08`, and the generator checks the deck's vdd.
35. **The timing decks' bisections lost their variables**: a `let` made after a transient lives in
   that transient's plot, so the limits computed from the first runs were gone by the next
   ("vector t_sl is not available"). Fix: every vector that outlives a transient is made before
   the first one, in the const plot, and each transient's plot is destroyed once read (as in
   write_margin). A run length that ended at the last CLK edge also lost that edge's
   measurement; the runs now end 0.8 ns past it.

## Figures of the design review

44. **The first review's fixes were first judged on a row lighter than the drawn one.** Cause:
   cells 4..15 carried 1.2 fF of wire a cell, estimated for a 6 um cell where the drawn one is
   8.17 um wide, their matchline wire went all to ground, and the wordline wire was estimated.
   Fix: the wire of cells 4..15 and of the wordline follows the core's extraction (entries 22 and
   42). The figures moved as follows (CI unless named):
   - The smallest bitline split at SAE rise was 1,096, 1,098 and 1,219 mV at ss_cold, sf_cold and
     tt with the former wordline estimate, then 816, 803 and 893 mV, with the slowest SAE to DONE
     of all columns at 943, 682 and 549 ps. One column alone gave 1,106 mV and 286 ps at ss_cold
     (sim colio_rw, 279 ps with the deck's former gear and 100 ps step).
   - Search delay at ss_cold was 3.01 ns (-20 C) and 2.94 ns (85 C) on the extracted core with the
     matchline wire to ground, then 3.05 and 2.98 ns.
   - Droop at ff_hot was 17.8 mV before the deck's step was corrected (entry 18), 21.6 mV on the
     extracted core, then 42.4 mV. The worst of 30 mismatch samples went from 24.4 to 44.2 mV.
   - The dip of a missing cell's stored 1 (`q_dip_mv`) was 45.4 mV at -20 C and 47.3 mV at 85 C on
     the schematic core (sim search_delay, ss_cold; 46.1 mV at -20 C with gear and a 5 ps step),
     mean 44.8 mV, sigma 1.0 mV and worst 47.1 mV over 30 samples at -20 C (sim), then 45.2 and
     46.9 mV on the extracted core (CI). No figure after the couplings of entry 42 is recorded.
   - Search energy was 3.78 pJ at tt (1.13 pJ of it from VDDA, 0.27 pJ the key toggling) with a
     peak VDDA current of 1.41 mA after CLK fall, before every line had its wire (entry 36).
45. **`search_delay` loaded each searchline with the lightest state of the other rows** (Design
   review, R2): their storage-gated devices were off. Fix: each searchline carries 14 more rows'
   compare stacks with the storage-gated device on and the inner node on a matchline held at
   VDDA, and the other real row, with both paths (X through an SL driver, Y through an SLB driver)
   in one run of two rows. The heaviest load against the lightest moved the delay only from
   2.792 to 2.798 ns at -20 C and from 2.731 to 2.736 ns at 85 C (one row, gear with a 20 ps step,
   schematic). The bench then printed 2.788 and 2.727 ns (sim search_delay, ss_cold), and 30
   mismatch samples at -20 C gave a mean of 2.837 ns, sigma 0.047 ns and worst 2.943 ns (sim).
46. **`miss_hold` passes a MISS latch without its feedback inverter** (Design review, R1). Copies
   of `mlsa` were run through the first `miss_hold` (two rows, one search and the low phase): a
   latch left transparent and a latch reset while closed each gave errors 2 at tt, while a latch
   without its feedback inverter passed at tt and ff_hot. Cause: the latch node holds on its
   capacitance through one 10 ns low phase. The latch as built then kept the missing row's MISS
   within 3.7 mV of vdd from CLK fall to the next rise and the matching row's under 4.3 mV (sim
   miss_hold, ff_hot). No fix: the latch as built has its feedback inverter, and no bench holds
   MISS longer than one low phase.
47. **CI takes more CPU time than the 180 CPU-minutes aimed at** (Design review, DR6, R15, R24).
   Cause: the pattern on gear (entry 43). On the trapezoidal rule it took 3,568 to 3,846 time
   points a corner and 25,126 Newton iterations at tt, and the whole CI 144.8 to 176.2 CPU-minutes
   over three runs of the same circuit. On gear the committed sequence takes 6,080 to 6,406 points
   and 38,062 to 39,571 iterations a corner (31 to 34 min, five side by side), and the held-out
   sequences (seeds 7, 11 and 42) took 6,209 to 6,242 points at ss_cold and 6,271 to 6,292 at
   ff_hot (sim). The whole of CI on a fresh clone with an empty HOME and 8 cores took 36.8 min of
   wall time and 236 CPU-minutes of user time at 2b499af, and 38.4 min and 227 CPU-minutes at
   886018f (documents only between them, other ngspice runs sharing the machine during part of
   each), and 34.9 min and 225 CPU-minutes at 5eefc61 (Design review, R24). The five pattern
   corners take 159 to 168 CPU-minutes of it. On a 2-core machine that is about 115 to 120 minutes
   of wall time, by the CPU time; it was not run on one. Cuts taken so far: `colio_rw` at reltol
   3e-4 (37% fewer points, entry 41) and `energy` at tmax 0.05 ns (6.1 CPU-minutes where 10 ps
   takes 20, entry 37). Not fixed yet: the cost stands in the pending list
   (`pattern_newton_iterations`).
   The same CI at cd222af, with the march self-test, the rule measurement and the model as
   shipped added, took 53.7 min of wall time and 371.4 CPU-minutes of user time on a fresh clone
   with nothing else running. The five pattern corners took 230.5 of them (45 to 47 min a corner)
   for the same 38,062 to 39,571 Newton iterations, about 70 ms an iteration against 42 ms at
   5eefc61, so the host ran about 1.6 times slower. The iterations are the figure to compare.
48. **The wrapper's reset moved the macro's inputs inside their hold window** (Design review,
   R13). The launch flops reset asynchronously, so a reset 0.5 ns after a write's CLK rise changed
   WE, A and WD inside the macro's 1.0 ns hold window. The model then reported a hold violation and
   made every row unknown. Both logic benches had asserted reset exactly 1.0 ns after a rise,
   and they excused any input change under reset. Fix: the launch flops take reset at CLK fall
   only, and the host outputs and valid bits still reset at once. The logic bench now resets
   0.5 ns into a write and reads the row back, and it checks that every input change falls while
   CLK is low, reset included. With the former reset on a scratch copy the bench gave 17,938
   failures (sim logic). Since the macro's inputs are then unknown from power-up until the first
   CLK fall under reset, `tb_wrap` starts its clock high, and `tb_reset` counts the macro side
   from that fall.
49. **A planted slip in the march's element table went unseen.** Three slips were tried on copies
   of `tcam_march` against the march bench (sim march): element 1 without its read, the march
   one background short, and every element ascending. Only the last moved the coverage (93.19%,
   with 234 of 306 coupling defects detected). The first two left 100%, since the other elements'
   reads and the 5555 background already see every injected defect, whose couplings are all
   between adjacent columns or rows. A fourth slip, a row counter one row short, made the
   fault-free march fail (false fails 3). The descending-order slip is the planted fault
   (`march_no_descend`, row `march_coverage`).
50. **Looser tolerances do not cut the pattern's cost: each stops at ss_cold** (Design review,
   R24, R29). The pattern's first 130 ns (six cycles) were run as copies of the CI deck at
   51c20e9, one option changed at a time (ngspice alone, one thread each, outside CI). Gear with
   its defaults took 5,161 Newton iterations and 1,133 time points at tt and 5,399 and 1,123 at
   ss_cold. At tt, itl4 20, vntol 1e-5 and abstol 1e-10 changed the iterations by 1% or less,
   trtol 10 cut them to 4,526 (12% fewer), chgtol 1e-13 to 4,186 (19% fewer, 504 points), the
   two together to 4,039, and the trapezoidal rule (xmu 0.45) took 3,600. But chgtol 1e-12
   stopped at tt with "timestep too small" at 40.4 ns, and at ss_cold chgtol 1e-13 stopped at
   61.6 ns, with trtol 10 as well at 0.66 ns, trtol 10 alone at 41.5 ns, and the trapezoidal
   rule with chgtol 1e-13 at 31.4 ns. The node named was the CLK pin or its bench buffer, or SE.
   Cause: gear's default step control is what keeps the integration away from the states from
   which Newton cannot step on, so no tolerance is a lever, as entry 43 found for the
   trapezoidal rule. Not fixed: the cost needs fewer serial events a cycle in the circuit
   (`pattern_newton_iterations` stays in the pending list).
   Where the points go, from the same six cycles with gear's defaults (`wrdata` of the accepted
   time points): each write cycle takes 130 to 135 accepted points at tt and at ss_cold. At tt
   36% of them fall within 1.5 ns after CLK rise, 53% within 2.5 ns after CLK fall and 11% in the
   rest of the cycle; at ss_cold 31%, 46% and 23%, with a second cluster 2.0 to 2.5 ns after the
   fall, where PRE sets. The first 10 ns, the settling from the `.ic` state before the first CLK
   rise, took 341 of the 1,133 points of the run at tt.
51. **The trapezoidal rule runs four corners once the bench clock's edges are 0.3 ns, but stops
   at tt** (Design review, R24, R29). On six-cycle copies at ss_cold the trapezoidal rule (xmu
   0.45) stopped at 21.53 ns as before, also with gmin 1e-10, but ran through with the bench
   clock source's edges at 0.3 ns in place of 0.1 ns (3,869 Newton iterations against gear's
   5,399). Gear with chgtol 1e-13 and the same clock stopped at 121.6 ns. The whole pattern on
   the trapezoidal rule with 0.3 ns clock edges (copies of the CI decks at cd222af, outside CI)
   then ran with errors 0 at ss_cold (28,852 iterations against gear's 39,571), ff_hot (27,188),
   sf_cold (26,356) and fs_hot (27,427), but stopped at tt at 661.5 ns ("timestep too small",
   node clk). Beside gear, the slowest SAE to DONE moved by 35 ps at ss_cold (1,381.5 against
   1,416.6 ps) and the capture clock by up to 5.4 ps (ff_hot), against the 5 ps that a method
   change may move a delay. The other sequences of the deck writer were not run. Not fixed: the
   pattern stays on gear with the 0.1 ns clock, and the stop at tt says that the clock edge only
   moves the hazard, as entry 43 found for every other change.
## The sense path and CI's cost

53. **The column bench's cost does not fall with its step or tolerances** (Design review, R24,
   R29). `colio_rw` takes about 65 s a run on one thread, 39 CPU-minutes over its 35 runs in CI.
   At tt it took 1,301 accepted and 427 rejected time points and 7,461 Newton iterations: 54 s of
   device evaluation (7.2 ms an iteration for 910 transistors, 575 of them in `ctrl` and
   `dec4to16`), 4 s for the operating point (gmin stepping) and 2.5 s of setup. 22% of the points
   fall within 1 ns after CLK rise and 52% within 4 ns after CLK fall, where `ctrl`'s delay chains
   run, and the quiet phases at the 500 ps step take 11%. The last checks are taken at 121.9 ns,
   0.1 ns before the run ends, and every cycle carries checks, so a mismatch sample cannot end
   earlier. Copies of the CI deck at 0968d77 were run with one change at a time (ngspice alone,
   one thread each, outside CI) and compared with a 50 ps step. That step gave t_sa_ps,
   bl_split_mv and t_pre_ps of 566.1, 1,097.5 and 744.6 at ss_cold, 398.0, 1,100.1 and 479.1 at
   sf_cold, and 219.5, 1,341.1 and 306.5 at ff_hot; the deck as committed is within 1.8 ps and
   0.1 mV of them.
   - trtol 14 took 18 to 23% fewer iterations, but the split at ff_hot read 3.0 mV low and t_sa
     3.7 ps short at ss_cold. With trtol 10 and a 1 ns step, 9 to 12% fewer, the split was 2.4 mV
     low at ff_hot.
   - chgtol 1e-13 took 36% fewer at tt, with the split 15 mV low at ff_hot and t_pre 23.5 ps
     longer than the deck's at tt. reltol 1e-3 took 37% fewer at tt, with t_pre 18.8 ps longer.
   - A 1 ns maximum step alone saved 2.4% of the iterations and gear cost 37% more. xmu 0.3 or
     0.45, itl4 30, abstol 1e-10 with vntol 1e-5 and newtrunc each moved them by 3% or less.
   Cause: the points follow real events, mostly `ctrl`'s serial chain, and the split at SAE rise
   at ff_hot moves with a few picoseconds of SAE timing. Not fixed: the deck keeps its settings,
   and its cost falls only with fewer serial events a cycle.
   The write-margin deck (30 samples at sf_cold, ten 4.6 ns transients a sample at a 20 ps step,
   4.6 s) was tried the same way against a 5 ps step. A 40 ps step gave 5 of the 30 samples one
   bisection step (2.1 mV) more margin and 100 ps gave 26, where 20 ps agrees in 29 (mean minus
   3 sigma 225.4 against 225.3 mV). It keeps 20 ps. Note that its check that a transient completed
   counts 100 points, so that check fails by itself above a step of about 50 ps.
54. **The stack-order fault is no longer caught after the sense path's redesign** (Design review,
   R25, R26). With the larger sense inverter (1.00 um PMOS) and the keeper's own inverter on ML,
   the planted stack-order fault droops 147.1 mV at ff_hot against ml_droop's 150 mV (extracted
   core, nominal, `signoff sim signoff/tcam.toml droop --corner ff_hot` on a patched copy); it was
   150.2 mV before, and 150.5 mV with the new `ctrl` and the old `mlsa`. Cause: the added gate
   load on ML spreads the same shared charge over more capacitance. Not fixed: the design is not
   made weaker to catch it; on the redesign the fault stood in the pending list, its header saying
   so. The product drooped 41.4 mV. With the redesign taken back (entry 57) the fault droops
   150.2 mV again, caught as before.
55. **The trapezoidal rule still stops on the pattern after the sequencer's redesign** (Design
   review, R24, R29, R30). Copies of the pattern's decks on the redesigned `ctrl` and `mlsa`
   (ngspice alone, one thread each, outside CI), the trapezoidal rule with KLU:
   - with PREB from the clock's first inverter and DSHORT still four `mldly`, the committed
     sequence ran whole at ss_cold (29,357 Newton iterations, errors 0) but stopped at tt at
     381.2 ns, 1.2 ns after a CLK fall, as PRE sets ("timestep too small", node clk);
   - with DSHORT on its own stage (one slow ramp and an inverter, no stacked node), it ran whole at
     tt (26,891 iterations) and ss_cold (27,507), errors 0, but stopped at ff_hot at 80.9 ns,
     sf_cold at 342.2 ns and fs_hot at 321.1 ns, and on the deck writer's seed 7 at ss_cold at
     261.7 ns, each 0.9 to 2.2 ns after a CLK fall and each naming node clk;
   - DLONG on a ramp stage as well stopped at ss_cold at 482.3 ns (node of the bench's clock
     buffer) and took as many iterations a cycle (16,804 to that point);
   - on 130 ns copies at tt: a sine bench clock into kit buffers stopped at 29.9 ns; the inputs
     switching on the clock source's own breakpoints took 3,669 iterations against 3,651; trtol 10
     took 8% fewer but moved the capture clock by 8.6 ps, over the 5 ps a setting may move a delay.
   Where the points go on the new circuit (the whole committed sequence at tt): 91 accepted points
   a write cycle, 113 a read and 95 a search; 60% of them within 1 ns after CLK fall and 1.5 ns
   after CLK rise, where the pins and the clock switch. Cause, as far as these runs show: the CLK
   pin, a few femtofarads driven by the bench's buffer, is a stiff node that the trapezoidal rule
   does not damp, and the stops fall in the window where PRE sets; DSHORT's ramp moved the stop
   but did not remove it. Not fixed: the pattern stays on gear (`pattern_newton_iterations` in the
   pending list).
56. **`search_delay` reads 18 ps late at a 40 ps step** (Design review, R24, R28). Against a
   5 ps step at ss_cold (-20 C), the deck's 20 ps step reads t_miss 2.7 ps and t_match 3.2 ps
   later and the stored 1's dip 0.7 mV shallower; a 40 ps step reads them 18 and 24 ps later and
   the dip 3.7 mV shallower (copies of the run folders, outside CI). The deck keeps 20 ps.
   `miss_hold` at a 100 ps step reads its levels within 0.02 mV of 20 ps at ss_cold and ff_hot,
   and the MLD-tied-to-MLE fault still dips to -47 and -61 mV there, 40% less time a run; this
   was measured on the redesign only and went back to 20 ps with it (entry 57). It came back at
   100 ps with the redesign of entry 58, measured again there: the levels within 0.02 mV of a
   20 ps run at ss_cold and ff_hot (CI at 6714541 against copies at 20 ps, outside CI), and the
   fault caught at every corner in that CI run (dips of -44 to -71 mV).
57. **Gear stopped at the fast corners on the redesigned sequencer** (Design review,
   R24, R25). The CI run at 83fcc7f stopped the pattern at ff_hot at 140.9 ns, 0.9 ns after a CLK
   fall as PRE sets ("timestep too small" in the bench's clock buffer, node xckb.net1); gear had
   run tt and ss_cold whole on four sequences on the same circuit. On copies of that deck run to
   150 ns, each of three changes ran the window through: the CLK pin's inverter back to inv_1,
   PREB back to a buf_4 from the latch, and 200 ohm of clock route between the bench's buffer and
   the CLK pin. The CI run at 1ac49cd, with the 200 ohm behind the buffer, then stopped at fs_hot
   at 201.0 ns, again inside the buffer, and the source driving the pin through the 200 ohm with no
   buffer stopped at tt at 41.0 ns (node clk), so a bench change only moves the stop. The first
   reading was that PREB's NAND2, whose other input is ckb one gate from the pin, lets PRE's set
   kick the CLK pin. With PREB from the PRE latch through a buf_4 again, inv_1 on the pin and the
   kit buffer as bench clock, as in every CI run before, gear still stopped the whole pattern at
   fs_hot at 321.0 ns, 1.0 ns after a CLK fall (node clk), so the NAND is not the whole cause;
   DSHORT's ramp stage, whose restoring inverter switches sharply at PRE's set, is the other change
   in that window. Tried apart afterwards, on copies of the same decks with DSHORT's four `mldly`
   put back: the ff_hot deck with PREB from the clock ran through its stop to 150 ns, and the
   fs_hot deck with PREB from the latch through its stop to 330 ns, so the ramp stage is the likely
   cause; no whole pattern was run that way. The whole redesign
   (`mlsa`, `ctrl`, the drawn core, the
   model defaults and the benches that followed it) was taken back to the circuit of 0968d77,
   which ran the pattern whole at every corner in CI; the figures of entries 54 to 56 belong to
   the redesign. R25 stayed open until entry 58.
58. **The redesign runs whole on gear with DSHORT's four `mldly`** (Design review, R24, R25, R29,
   R30). The redesign of entries 54 to 57 was put back with one change: DSHORT is four `mldly`
   from ckbb again, as at 0968d77, in place of the ramp stage; PREB from the clock through the
   NAND2 with PRE, SLEN gated by PREB, MLD four `mldly` from the replica searchline, and `mlsa`
   with the keeper's own inverter stay. The whole pattern on gear (`signoff sim signoff/tcam.toml
   pattern --corner C -j 1`, eight runs at once on this host, one thread each) ran through at all
   five corners on the committed sequence and at ss_cold on the deck writer's seeds 7, 11 and 42:
   errors 0 in all eight, 37,304 (ff_hot) to 38,535 (ss_cold) Newton iterations, 7,639 to 8,121
   time points of which 1,900 rejected at tt, 2,176 to 2,249 s a run. That is about 1,750 more
   iterations at ss_cold than with the ramp stage (36,782), and 1,300 fewer at tt than the circuit
   of 0968d77 (39,196). The three seeds at tt then ran through as well (37,797 to 38,007
   iterations, errors 0). CI at 6714541 ran the same five corners in 37 to 38 min each, with the
   same iterations. Cause of the earlier stops, as far as these runs
   show: they came with the ramp stage, whose restoring inverter switches sharply as PRE sets
   after CLK fall; why that stops gear in the bench's clock buffer was not found. Fix: DSHORT
   stays four `mldly`; the ramp stage is not used. The pattern's iterations and CI's cost stay in
   the pending list.
59. **Gear's order and step ceiling are no lever for the pattern either** (Design review, R24,
   R29). Copies of the CI deck at tt (6714541's circuit), cut to the first 130 ns (six cycles),
   ngspice alone, one thread each, outside CI: with the deck's settings 5,107 Newton iterations,
   860 accepted and 254 rejected time points; with `maxord=3` the same 5,107, 860 and 254; with
   the step ceiling at 1 ns 5,186 (900 and 244) and at 0.5 ns 5,418 (994 and 253). The
   rejections do not fall with a smaller ceiling, so they come at the switching events and not
   from the quiet phases. Not fixed: the deck keeps gear, order 2 and a 2 ns ceiling.
