# Design failures

Each failure met while designing tcam16x16, with its cause and its fix. Figures are schematic
simulations unless named otherwise.

## Storage cell

1. **The first-cut cell leaked 1.03 uA for 512 cells at ff_hot**, over the array's 0.9 uA share of
   the 1.5 uA limit. Cause: the L = 0.13 um pull-up PMOS leaks 4.2 nA/um at ff_hot. Fix: pull-up
   L = 0.3 um and pull-down 0.40 um: 0.74 uA nominal; write margin rose from 152 to 291 mV at
   sf_cold, read SNM at fs_hot fell from 200 to 168 mV (`docs/cell-sizing.md`).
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
