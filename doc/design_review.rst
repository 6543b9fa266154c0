Design review
=============

The plan was reviewed before design work began. The reviewers had no part in it and were given
only the requirements and the plan. They worked concrete cases through it step by step (headroom,
range and start-up at the worst corner with real loads, the logic's sequences, the CPU time of the
longest run), recomputed its budgets and reported only faults that they could show, each with its
failing case. The plan was then fixed. The landed circuit and every later change of the
architecture were reviewed the same way (R1 to R30). R31 is a later finding on the datasheet.

A finding is serious when its case gives a wrong output, a missed limit or a lockup, or would stop
CI from landing, and minor otherwise. A row is met when its run was made and the figure holds, open
when it misses or is not built yet, and a listed miss when a planted fault is not caught and stands
in the pending list. Figures are from CI (the whole ``signoff run`` of ``.ci/run`` on a fresh clone)
unless the run is named: for R1 to R23 at 51c20e9, whose circuit gave the same figures at 2b499af,
before the sense path's redesign; for R24 to R30 at the commit that each names. "sim" is one bench
at one corner and "timing" the datasheet's block runs. The run histories behind these figures are in the Design failures.

.. list-table::
   :header-rows: 1
   :widths: 32 7 27 28 6

   * - Finding and failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - State
   * - DR1. Inputs change on the edge that ends the operation: a write to row 3 followed by any
       operation on row 9 writes both rows.
     - serious
     - Input latches (``dlat``) closed from CLK rise until PRE. SAE is taken from the held RE.
     - ``pattern`` with every change of operation, inputs moving 0.15 ns after CLK fall (rows
       ``function_tt``, ``function``): 0 errors of 768 at every corner.
     - met
   * - DR2. Bitline precharge on the raw clock shorts the read split while the sense amplifier
       resolves (any read at sf_cold).
     - serious
     - BL precharge only at PRE, after DONE of all 16 columns or DLONG. It stays on through
       search and idle cycles.
     - ``function`` at sf_cold and ss_cold: 0 errors. Smallest split at SAE 816 mV, slowest SAE to
       DONE 943 ps (ss_cold).
     - met
   * - DR3. MISS is reset by the only edge that can capture it, and its reset value means match,
       so every row hits.
     - serious
     - Clocked output latch in ``mlsa`` holds MISS through the low phase. The wrapper captures only
       after a search.
     - ``pattern`` (capture 0.42 to 0.71 ns after CLK fall) and ``miss_hold``: 0 errors.
       ``logic_bench``: 0, and 956 failures with ``miss_capture_ungated``.
     - met
   * - DR4. A latch clocked at CLK rise decides before the matchline moves, so every row latches
       a match.
     - serious
     - Sense inverter with a long-L keeper (half latch), then the output latch. No strobed latch.
     - ``search_delay`` at ss_cold: 3.05 ns (-20 C) and 2.98 ns (85 C) against 4.0 ns.
       ``function``: 0 errors at every corner.
     - met
   * - DR5. ML precharge overlaps searchlines still high, so every missing row crowbars VDDA
       (0.6 to 1.7 pJ). The energy split missed terms.
     - serious
     - ML and BL precharge only at PRE, after a replica ``sldrv``'s searchline has fallen. Energy
       is counted from one CLK rise to the next.
     - ``search_energy``: 3.39 pJ against 4.0 pJ (tt). The bench also prints the peak VDDA current
       after CLK fall.
     - met
   * - DR6. The whole-macro pattern would pass signoff's 30-minute run limit (about 46 min a
       corner at 300 points a cycle).
     - serious
     - 40 cycles, an explicit maximum step and no print step. Gear with KLU (Design failures 43).
       ``minutes`` set from the measured cost.
     - ``pattern``: 6,080 to 6,406 points, 31 to 32 min a corner. Over the 5,000-point budget
       (pending ``pattern_newton_iterations``).
     - open
   * - DR7. The keeper was in no budget: a minimum keeper slows a single-bit miss and may stall it
       at sf_cold. The droop split had the wrong mechanisms.
     - serious
     - Keeper 0.15/4.0 um, 3.9% of one stack at sf_cold (at most 5%) and about 100 times the row
       leakage at ff_hot (sim ``row_char``, ``row_cml``).
     - ``ml_droop`` 42.4 mV, worst of 30 samples 44.2 mV (ff_hot). ``search_delay`` 3.05 ns.
       ``function`` at sf_cold: 0 errors.
     - met
   * - DR8. A cell ratio of 1.5 misses read SNM at fs_hot (sigma about 20 mV).
     - serious
     - Cell ratio 2.0 (pull-down 0.40, access 0.20 um), set from the gm/ID tables and the
       butterfly.
     - ``read_snm`` (stretch), 30 samples at every corner: 119.9 mV worst (ff_hot) against 80 mV.
     - met
   * - First round, minor. The power-up state (1, 1) matches wherever its key bit is masked.
     - minor
     - A valid bit per row in the wrapper, set by a write and cleared by reset or invalidate.
     - ``logic_bench`` searches never-written rows: 0 failures. ``valid_no_reset`` gives 62,161
       unknown bit samples after reset (``logic_reset``).
     - met
   * - First round, minor. The share of gate tunnelling in leakage is not known (2.24 nm oxide).
     - minor
     - None in the circuit. The leakage bench prints the share (``i_gate_ua``, ``gate_share_pct``).
     - ``standby_leakage``: 0.060 of 0.945 uA, 6.4% (ff_hot). Storage-gated compare devices at 1
       are left out.
     - met
   * - First round, minor. The macro has no timing view, so the wrapper's flow cannot see its
       interface.
     - minor
     - The input latches and the MISS latch hold the interface by design. The datasheet gives its
       pin timing, and the flow's constraints take it.
     - timing: worst setup -0.01 ns, hold 0.48 ns, CLK fall to RD/RM 1.17 ns (limits 0.5, 1.0 and
       2.0 ns).
     - met
   * - Second review, 1. PRE can lock up at power-up: with the held RE at 1, PRE off and the
       bitlines at 0 V, SA-done never comes and the first write is lost.
     - serious
     - ``ctrl`` also sets PRE after DLONG (seven kit delay cells) from CLK low, whether or not the
       columns have resolved.
     - ``pattern`` starts in that state, writes entry 0 first and reads it back: 0 errors at every
       corner.
     - met
   * - Second review, 2. No bench writes a cell under mismatch. A margin of 40 mV at sf_cold
       would fail about 12 cells of 512.
     - serious
     - None in the circuit (291 mV nominal). New bench and project row ``write_margin``, at least
       40 mV as mean - 3 sigma.
     - ``write_margin``: 225.4 mV (sf_cold, 1.08 V, 30 samples, schematic).
     - met
   * - Second review, 3. Read-back reports a correct 1 when X failed to clear, yet the entry never
       matches a key of 1.
     - serious
     - ``colio`` decodes RM = XNOR(X, Y) and RD = Y, so (1, 1) reads RD = 1, RM = 1.
     - ``pattern`` reads entry 15 at its power-up contents, which include (1, 1): 0 errors.
     - met
   * - R1. The pattern cannot see whether the MISS latch holds: its flops sample before MLE
       closes the latch.
     - serious
     - Capture flops clocked from the CLK pin through kit cells. MISS pins sampled before the next
       rise and in the next cycle. New bench ``miss_hold``.
     - ``function`` and ``miss_hold``: 0 errors at every corner. A latch without its feedback
       inverter still passes (Design failures 46).
     - met
   * - R2. ``search_delay`` loads each searchline with the lightest state of the other rows.
     - serious
     - The bench loads each searchline with 14 more rows in their heaviest state, on both paths.
     - ``search_delay`` 3.05 ns (-20 C), 2.98 ns (85 C). ``search_delay_mismatch``: 3.20 ns
       worst of 30.
     - met
   * - R3. ``energy`` never toggles the key latches (one key for three searches).
     - serious
     - A new key every search. The long delay of ``ctrl`` runs only on reads (Design failures
       21, 22).
     - ``search_energy``: 3.39 pJ, of it 0.23 pJ the key toggling (tt).
     - met
   * - R4. The stored 1 of a missing cell dips while its stack discharges the matchline (about
       50 mV at ss_cold).
     - minor
     - None in the circuit. ``search_delay`` prints the dip (``q_dip_mv``) for the datasheet.
     - ``search_delay``: 45.2 mV (-20 C) and 46.9 mV (85 C), before the R8 couplings. Not yet in
       the datasheet.
     - open
   * - R5. Half of the search delay is control (CLK to SL 1.3 ns of 2.75 ns at ss_cold).
     - minor
     - None: the extracted row leaves more than 0.5 ns of margin, so the DR5 order stays.
     - ``search_delay``: 3.05 ns against 4.0 ns at ss_cold, CLK to SL 1.24 ns (sim).
     - met
   * - R6. Search energy holds only without the macro's own control and output wire (4.08 pJ at
       tt with it).
     - serious
     - Every line's wire from one table in ``tools/netlists.py``, supplies in groups, four energy
       cuts (Design failures 36, 37).
     - ``search_energy``: 3.39 pJ with every wire (tt), and its breakdown by part.
     - met
   * - R7. MISS reads as a match at the start of every repeated miss (falls to 0 V for about
       2 ns at ss_cold).
     - serious
     - Two-step MISS latch: the miss side opens at MLE, the match side only at the deadline MLD.
     - ``miss_hold`` on four rows: 0 errors at every corner. ``mld_tied_to_mle`` gives 1 error at
       every corner.
     - met
   * - R8. The estimated cells' matchline wire goes all to ground, so droop reads half its value.
     - serious
     - ``tcam_row16`` couples each cell's ML to SL, SLB, WL and the bitlines as extracted (Design
       failures 42).
     - ``ml_droop`` 42.4 mV, ``search_delay`` 3.05 ns, ``miss_hold`` 0 errors, ``search_energy``
       3.39 pJ.
     - met
   * - R9. The column bench runs a lighter column than the macro (bitline wire, wordline load,
       PRE timing).
     - serious
     - ``colio_rw`` runs the macro's column under the real ``ctrl`` and ``dec4to16`` (Design
       failures 41).
     - ``colio_function`` and ``colio_function_mismatch``: 0 errors at every corner and in 30
       samples at sf_cold.
     - met
   * - R10. The outputs are internal nodes' own drivers, while the flow assumes a ``buf_2`` and
       the datasheet gives no load.
     - serious
     - Every MISS, RD and RM pin behind a ``sg13g2_buf_2`` with 5 fF of wire. The datasheet
       states a 50 fF load.
     - timing: RD/RM unchanged for 0.40 ns after CLK fall (limit 0.3). sim ``search_delay``: CLK
       to SL 0.51 ns at ff (limit 0.15).
     - met
   * - R11. The pattern's integration is fitted to one sequence: another stopped at ss_cold
       under trap.
     - serious
     - The pattern runs on gear with KLU (Design failures 43).
     - Seeds 7, 11 and 42 at ss_cold and ff_hot (sim): 0 errors. The committed sequence: 0 errors
       at every corner.
     - met
   * - R12. The model's comparison never sees the model as shipped, so stale defaults pass.
     - serious
     - The model bench also runs the model as shipped, with only VDD and TEMP set
       (``shipped_err_pct``, rows ``model_shipped`` and ``model_shipped_moves``). Two stale
       defaults were brought to the tt figures (T_SL 0.8214 to 0.7641 ns, T_MLD 1.868 to
       1.811 ns).
     - ``model``: 4.08% as shipped, 0 wrong MISS words. Planted ``model_tsl_doubled``: 39.34%.
     - met
   * - R13. An asynchronous reset 0.5 ns into a write moves A and WD inside their hold window.
     - serious
     - The launch flops of the macro's inputs take reset at CLK fall only. The host side and the
       valid bits still reset at once. At power-up the clock must fall once under reset before
       the macro's inputs are known.
     - ``logic``: a reset 0.5 ns after a write's CLK rise, then a read of that row; every macro
       input change checked to fall while CLK is low, reset included; ``tb_reset`` counts the
       macro side from the first CLK fall under reset. 0 failures, 0 unknowns. The former
       asynchronous reset gives 17,938 failures and a hold violation on that case (sim, scratch
       copy).
     - met
   * - R14. A replica-matchline strobe leaves too little delay margin: a quarter to a half of dies
       would strobe a false match.
     - serious
     - None built: no strobe opens the latch both ways, and the miss side stays open from MLE.
     - ``search_delay_mismatch`` 3.20 ns, ``search_match_mismatch`` 3.40 ns (-20 C) and 3.47 ns
       (85 C), worst of 30.
     - met
   * - R15. The repairs would push CI past 180 CPU-minutes (210 to 260 estimated).
     - serious
     - ``colio_rw`` at reltol 3e-4 and ``energy`` at tmax 0.05 ns. The pattern's method (R11)
       costs more.
     - CI on a fresh clone: 236 CPU-minutes (Design failures 47). Pending
       ``pattern_newton_iterations``.
     - open
   * - R16. The energy target of 3.4 pJ is out of reach of the listed measures (about 3.8 pJ).
     - minor
     - Target 3.6 pJ at tt with every wire, reached by measured cuts (Design failures 36). The
       4.0 pJ row is unchanged.
     - ``search_energy``: 3.39 pJ (tt).
     - met
   * - R17. A march with solid data cannot see couplings inside a row, since a row is written
       whole.
     - serious
     - The march runs the solid and four column-stripe backgrounds in both polarities. X = 1
       forcing Y = 0 is left out of the count with its reason.
     - ``march`` (rows ``march_selftest``, ``march_coverage``): 306 of 306 coupling defects
       between neighbouring columns, neighbouring rows and X and Y of one cell detected, 6 left
       out; 0 false fails. Planted ``march_no_descend``: 93.19%.
     - met
   * - R18. The model follows each row's own matchline.
     - \-
     - Withdrawn: it held only for a strobe that opens the latch both ways, which R14 rejects.
     - \-
     - withdrawn
   * - R19. Sampling MISS at CLK fall costs the 4 ns row (4.10 ns with margin) and the model's
       comparison.
     - serious
     - Two-step latch (R7). A miss keeps its own delay, so ``search_delay`` and ``model_delay``
       still measure the row.
     - ``model_delay``: 4.08% on the miss, 0.07% on the match (tt). ``slb_driver_narrow`` moves it
       to 24.0%.
     - met
   * - R20. The match direction is the slowest output and nothing times it (a late MLD gives
       4.15 ns with CI green).
     - serious
     - MLD placed after the slowest nominal single-bit miss's sense trip at ss 1.08 V -20 C.
     - ``search_match_mismatch``: 3.40 ns (-20 C) and 3.47 ns (85 C), worst of 30 against 4.0 ns.
     - met
   * - R21. ``miss_hold`` cannot see a dip inside the evaluate (a repeated miss fell to -17 mV
       with 0 errors).
     - serious
     - The bench watches four rows from CLK rise to the next rise, both start states (Design
       failures 39).
     - ``miss_hold``: 0 errors at every corner. ``mld_tied_to_mle`` gives 1 error at every
       corner.
     - met
   * - R22. An MLD that is ungated or closes late clears every MISS during the precharge or on
       other cycles.
     - serious
     - MLD = NAND of MLE's AND of CLK and the held SE with the chain's end. The chain starts from
       the replica searchline.
     - ``miss_hold``: 0 errors. ``mle_ungated`` is not caught (Design failures 40).
     - met, with a listed miss
   * - R23. The new line MLD costs energy (about 0.1 pJ a search).
     - minor
     - Two lines to the rows (MLE, MLDB), MLEB retired. MLD chain of ``mldly`` stages.
     - ``search_energy``: 3.39 pJ. The ``mldly`` chain saved 0.19 pJ (sim, Design failures 36).
     - met
   * - R24. CI would not land on a 2-core machine (about 115 to 120 min against 120).
     - serious
     - Cost as a design figure: at most 180 CPU-minutes and no run past 20 minutes, every check
       kept.
     - CI on a fresh clone: 225 CPU-minutes at 5eefc61, 236 at 2b499af, and 371 at cd222af on a
       slower host (the same iterations). Tolerances are no lever for the pattern or the column
       bench (Design failures 50, 53). ``dec_wl`` at a 500 ps step: 2.7 CPU-minutes over its five
       corners against 5.5, within 3.0 ps of 20 ps (sim). 273 to 311 CPU-minutes and 40.6 to
       46.2 min at 6714541, 350b4d3 and 919cdc9, the pattern 37 to 43 min a corner (Design
       failures 58). Pending (``ci_cost``).
     - open
   * - R25. The MISS pin follows the trip late and control takes 40% of the delay (13% margin on
       t_match).
     - minor
     - A lightly loaded sense node and fewer stages to SL. t_miss at most 2.5 ns and t_match at
       most 3.0 ns over 30 samples.
     - ``mlsa``: the keeper's gate on its own minimum inverter, so that the sense node drives the
       latch alone (0.59 fF extracted against 2.59); sense PMOS 1.00 um. ``ctrl``: PREB from the
       clock's first inverter through a NAND2 with PRE, SLEN gated by PREB itself; CLK to SL
       through six stages (from ten). Rows ``search_miss_margin`` (at most 2.5 ns) and
       ``search_match_margin`` (at most 3.0 ns) over the 30 samples at -20 and 85 C: 2.43 ns (the miss, -20 C) and 2.74 ns (the match, 85 C) worst (CI at 6714541). Energy 3.39 pJ at tt, droop 41.0 mV at ff_hot, ``miss_hold`` errors 0 at every corner, PREB off 210 ps before the first SL at ff_hot (CI).
       DSHORT on a ramp stage made gear stop the pattern and was taken back (Design failures 54
       to 58).
     - met
   * - R26. A planted patch's header is false and its fault is caught by a hair.
     - minor
     - A true header, and the margin kept in this table. If the margin is lost, the fault goes
       back on the pending list.
     - ``stack_order_swapped`` on ``ml_droop``: 150.2 mV against 150 mV (CI at 2b499af, 5eefc61
       and 51c20e9), a fault caught by a hair. After the sense path's redesign (R25) it droops
       147.1 mV (CI at 6714541, extracted core), so it is not caught: back in the pending list, its header says so (Design
       failures 54).
     - met, with a listed miss
   * - R27. Moving SL earlier leaves MLD where t_match cannot meet 3.0 ns.
     - serious
     - MLD by about 2.55 ns at 85 C, still after the slowest nominal miss's trip.
     - ``search_delay``: MLD four ``mldly`` from the replica searchline itself, at 2.23 ns (-20 C) and 2.30 ns (85 C) nominal, from 2.94 and 3.03, and 2.37 ns at the latest of 30 samples at 85 C (CI at 6714541); the
       slowest nominal miss trips first at every corner (``miss_hold`` errors 0 at all five, and
       the deadline fault still caught, CI).
     - met
   * - R28. A cheaper deck could pass a failing droop (16% low at a 50 ps step).
     - serious
     - Every cost change keeps its figure within the convergence study (droop 1 mV, energy 0.5%,
       delays 5 ps). The droop deck is no cost lever.
     - ``miss_hold`` at 100 ps: levels within 0.02 mV of 20 ps at ss_cold and ff_hot, the
       deadline fault still caught at every corner (CI at 6714541). ``dec_wl`` at 500 ps: within
       3.0 ps of 20 ps at every corner. ``search_delay`` at 40 ps read 18 ps late and stays at
       20 ps; trtol 10 on the pattern moved the capture clock 8.6 ps and was not taken (Design
       failures 53, 55, 56). The droop deck is unchanged.
     - met
   * - R29. An iteration budget at tt alone does not bound the slowest corner.
     - serious
     - At most 22,000 iterations at the slowest corner, measured at tt and ss_cold on four
       sequences.
     - ``pattern`` on gear, the redesigned sense path: 37,883 iterations at tt and 38,535 at
       ss_cold on the committed sequence; 37,797 to 38,007 at tt and 38,384 to 38,500 at ss_cold on
       seeds 7, 11 and 42; errors 0 in all eleven runs, each a whole pattern at one corner (sim,
       Design failures 58). The trapezoidal rule took 26,891 and 27,507 with DSHORT on a ramp
       stage but stopped at three corners and on seed 7 (Design failures 55). Gear's order 3 and
       a 1 or 0.5 ns step ceiling cut nothing (Design failures 59). Pending.
     - open
   * - R30. The delay stage that rings under the trapezoidal rule also sets the deadline MLD.
     - serious
     - A change for the integration method goes into DSHORT's own stage. If ``mldly`` changes, MLD
       is placed again at 85 C.
     - DSHORT on its own ramp stage was tried and taken back: gear stopped the pattern with it,
       and the trapezoidal rule stopped as well (Design failures 55, 57). DSHORT stays four
       ``mldly``, and ``mldly`` is unchanged. MLD was placed again at 85 C for R27 and energy run
       again (MLD 2.30 ns at 85 C, energy 3.39 pJ at tt, CI).
     - met
   * - R31. The datasheet's "CLK fall to RD, RM valid" took in RM rising (a don't-care read
       after a cared one), which t_read never makes.
     - minor
     - The Pin timing row, T_RD and the Model document name the edges that were run.
     - none needed
     - met
   * - Plan change, lesser notes. The plan read RM = NOR(X, Y), priced a pattern point at 0.23 s
       (0.33 s measured), and made the 0.5 ns delay margin a row.
     - minor
     - Taken into the plan. The margin is a printed figure, not a row.
     - none needed
     - met
