Design review: cases of the second review that held for the plan
================================================================

Cases found by reading the architecture and the specification, after the first round of the
design review. Each is stated here in short, with what the design now does about it; the project's
review table names the run that answers each.

1. PRE could lock up at power-up
--------------------------------

The plan let PRE follow CLK low only after the read sense amplifiers had resolved (SA-done) on a
read. At power-up the held RE latch may hold 1 while PRE is off and every bitline sits at 0 V.
The StrongARM's NMOS inputs are then off, its outputs never part, SA-done never comes and PRE
never comes: bitlines stay discharged, the input latches stay closed, and the first write is
taken as the stale read and lost, with no reset pin to recover.

Now: ``ctrl`` also sets PRE once a longer fixed delay from CLK low has passed (seven kit delay
cells), whether or not the columns have resolved, so a missing SA-done cannot hold PRE off. The
pattern bench starts in exactly that state (held RE = 1, PRE off, every bitline at 0 V, set by
``.ic``) and its first operation is a write to entry 0, which its read-back checks.

2. No bench wrote a cell under mismatch
---------------------------------------

Only hold and read SNM ran with mismatch, and both favour a weak access device; writing was shown
only by the pattern bench on nominal devices. A cell with 40 mV of write margin at sf_cold and
1.08 V would be 2 sigma from failing, about 12 cells of 512.

Now: the ``write_margin`` bench writes one ``sram6t`` in its column (15 more cells on the
bitline, estimated wire, the column's two-device write-driver stack) and finds the lowest
wordline level that still writes within a 3 ns pulse; the project row ``write_margin`` holds the
margin, mean minus 3 sigma over 30 samples at sf_cold and 1.08 V, to at least 40 mV.

3. Read-back reported a correct 1 when X failed to clear
---------------------------------------------------------

With the plan's decode RM = NOR(X, Y), a cell left at (1, 1) by a write whose X failed to clear
reads RD = 1, RM = 0, the same as a correctly written 1, yet it discharges the matchline on a
search with key 1, so its entry never matches. Only an exact-match search of that row would show
it.

Now: ``colio`` decodes RM = XNOR(X, Y) and keeps RD = Y. The three legal states read as before;
(1, 1) reads RD = 1, RM = 1, which no legal state gives. The pattern bench reads entry 15 while it
still holds its power-up contents, which include (1, 1) cells, and checks that read against this
decode.
