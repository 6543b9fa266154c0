# The drawn core: tcam_row4

What the specification's layout covers: cells 0..3 of one row with the row's matchline precharge
and sense amplifier (`cells/tcam_row4.spice`), drawn by one gdstk script, `layout/tcam_row4.py`
(`make layout` writes `build/layout/tcam_row4.gds`, about a second), under the kit's ordinary
logic rules: no SRAM marker (25/0), no ThickGateOx (44/0). Every device has the schematic's W and
L. Cells 4..15 of each row stay schematic with estimated wire (`cells/tcam_row16.spice`).

![tcam_row4: the whole row, and below it mlsa, keeper with mlpre, and cell 0 at 2.2 times the scale](../layout/tcam_row4.png)

The picture is generated (`make layout-png`, `layout/plot_tcam_row4.py`, the klayout module and
the kit's layer colours) from the GDS above; it is not drawn by hand.

## What is drawn

Left to right along the row (x), one band of devices (y):

| Block | x (um) | What |
|---|---|---|
| `mlsa` | -0.49 to 4.92 | sense inverter, keeper-gate inverter, clocked latch, output inverter: 16 devices in one NMOS and one PMOS strip, the sense PMOS in two fingers; its own N-well on VDD |
| p-substrate | 4.92 to 6.77 | 1.85 um between the two N-wells (NW.b1 asks 1.80 between wells of different nets); the kg wire crosses it |
| keeper, `mlpre` | 6.77 to 12.47 | one PMOS strip on the VDDA N-well: VDDA, keeper 0.15/4.0 (gate kg), the shared ML drain, `mlpre` 0.50/0.13 (gate PREB), VDDA |
| cells 0..3 | 12.68 to 45.49 | four ternary cells at a pitch of 8.17 um, cell 0 beside `mlpre` |

The bounding box is 45.98 x 3.86 um = 177.48 um2 (`tcam_row4.area_um2`, signoff). A ternary cell
is 8.17 x 3.53 um (28.8 um2), from the VSS rail to the top of the VDDA N-well.

Every device is a vertical gate over a horizontal diffusion strip. The NMOS strips are
top-aligned at y = 0 and the PMOS strips bottom-aligned at y = 0.90; the 0.90 um between them
holds the N-well's edge (0.31 from each side, NW.c, NW.d) and two Metal1 tracks for the gate
contacts of the cross-coupled pairs (y = 0.28 and 0.66: Cnt.e 0.14 to diffusion, M1.b 0.18 to the
diffusion contacts' straps).

- **Storage cell (`sram6t`)**, 2.41 um between its BL and BLB contacts: NMOS strip BL, access
  (0.20/0.13), Q, pull-down (0.40/0.13), VSS, pull-down, QB, access, BLB; PMOS strip Q, pull-up
  (0.15/0.30), VDDA, pull-up, QB. The two inverter gates are 0.76 um apart so that the 0.30 um
  long pull-up gates keep 0.14 um to the shared VDDA contact; narrow devices take 0.30 um contact
  landings (Cnt.c) with their step 0.07 um from the gate's end cap (Gat.d), so contact to gate is
  0.14 um beside them and 0.11 um (Cnt.f) elsewhere. The wordline gates run under the NMOS to a
  contact 0.42 um inside the cell, where the Via1/Via2 stack onto Metal3 WL clears the Metal2
  bitline by 0.22 um.
- **Compare stack**, 1.82 um between its two ML contacts: ML, x, n1, SL, VSS, SLB, n2, y, ML, all
  0.30/0.13; n1 and n2 take 0.27 um between gates so that the x (y) contact, shifted 0.10 um over
  the ML contact, stays 0.18 um from the SL (SLB) landing on the other track (Gat.b).
- **Ternary cell**: X (mirrored, so its Q faces the stack) | compare | Y, with 0.51 um between
  neighbouring diffusion contacts (Act.b 0.21). Q of X and Y reaches the gates x and y on the lower
  track, over the BL contacts.
- **`mlsa`**: NMOS MISS | m | VSS | MISS | n2 | MLDB | m | MLE | n1 | s | VSS | ML | s, then
  past a break VSS | ML | kg; PMOS MISS | m | VDD | MISS | p2 | MLE | m | MLDB | p1 | s | VDD |
  ML | s | ML | VDD | ML | kg (see the script's header of the block). The gates m, MISS, s and ML
  are common to both strips, so the sense node s reaches its only loads, the latch inputs XIP1 and
  XIN1, on a 1.1 um Metal1 track in the gap beside its own strap. The two clock gates beside m
  are split instead. A poly jog in the gap joins the MLE halves (FP2 above, IN2 below), and MLDB
  runs on Metal2 from FN2's contact under the NMOS to IP2's contact above the PMOS. MLE is
  labelled above the PMOS and MLDB under the NMOS. The 1.00 um sense PMOS is drawn as two
  0.50 um fingers on either side of the s contact, which keeps the s drain small and lets the
  PMOS strip stay under the VDD rail (pSD.i); LVS merges the fingers into the schematic's device.
  The keeper-gate inverter (0.15/0.13 each) shares the second finger's VDD contact at the right
  end of the block, and kg leaves its strap there on the upper Metal1 track, across the
  p-substrate to the keeper's gate; the kg strap stands 1.22 um from the s strap. A poly bar low
  in the gap joins the three ML gates, and a via stack between the two inverters takes ML up to
  the Metal3 line.

## Matching

- The two storage cells of a ternary cell are the same drawing, X mirrored about its own axis;
  each is mirror-symmetric in every device about its VSS/VDDA contacts (pull-downs, pull-ups,
  access devices, contact landings, wordline contacts).
- The cross-coupled pairs are mirrored devices; only their gate wiring differs: Q closes on the
  lower track and QB on the upper one, and the poly that widens to the 0.30 um pull-up gate starts
  at each node's own contact. The extraction gives Q 1.12 fF and QB 0.77 fF of wire in cell 0 X
  (Q also runs to the compare gate x).
- The four compare stacks and the four ternary cells are one drawing placed at one pitch, 8.17 um.
- ML and WL are straight Metal3 lines along the row (0.20 um wide, y = 0.28 and -0.62); the
  bitlines BLX, BLBX, BLY, BLBY and the searchlines SL, SLB of each column are straight Metal2
  lines across it (0.20 um wide, at least 0.31 um apart), over their contacts or gates.

## Layers

Activ 1/0, GatPoly 5/0, Cont 6/0, pSD 14/0 (every PMOS and the substrate tie), NWell 31/0,
Metal1 8/0 (local wiring; VSS rail on a p+ substrate tie along the whole row, VDDA and VDD rails
on N+ well ties), Via1 19/0, Metal2 10/0, Via2 29/0, Metal3 30/0; ports as pin (8/2, 10/2, 30/2)
and text (8/25, 10/25, 30/25) in the top cell with the schematic's port names: bitlines and
searchlines on their Metal2 lines at the top edge, WL and ML on Metal3 at the right end, VSS,
VDD, VDDA on their rails, PREB, MLE, MLDB on Metal1 landings, MISS on its Metal1 strap. nSD
(7/0) is not drawn: the N+ regions are diffusion without pSD, as in the kit's standard cells, and
Magic extracts them as sg13_lv_nmos and ntap. Two N-wells: VDD under the `mlsa` PMOS and VDDA
under the keeper, `mlpre` and the storage cells, as the schematic's bodies are.

## Checks (`signoff run signoff/tcam_row4.toml -j 2`)

| Check | Tool | Result |
|---|---|---|
| drc | the kit's KLayout deck | 0 errors (density not run: the cell is no finished tile; antenna rules not run) |
| lvs | Magic extraction of the flattened GDS, netgen against `cells/tcam_row4.spice` | circuits match uniquely: 80 devices (the two sense-PMOS fingers merged), 64 nets, 33 ports; W and L as the schematic's |
| pex | Magic, capacitance only (`parasitics = "c"`) | `build/signoff/tcam_row4/netlists/tcam_row4.spice`, 343 capacitors, 43.0 fF of wiring in all (`tcam_row4.wiring_fF`) |
| spec | row `ml_discharge` on the extracted core | met at tt, ss_cold, ff_hot (below) |
| spec | row `latchup_tie`, LU.b measured on the GDS by the project's own `dun_tcam/rules.py` (bench `rules`) | met: every point of N+Activ lies within 0.96 um of a substrate tie; the rails are 0.30 um, so no line is wide enough for a wide-line space rule |
| faults | `tests/faults/ml_via_dropped.patch` (the Via2 of ML on the keeper and `mlpre` drain left out), `make layout` in the copy | caught by LVS: port ML lacks the two PMOS drains |

The whole run took 31 s (49 s of user and 3.2 s of system CPU time, -j 2, on this 8-core
machine shared with other work). The first DRC and LVS runs and their fixes are failures 13 to 16
of the design failures, and the first DRC run of the present `mlsa` is failure 52.

## Extraction

Magic names inner nets after their schematic path with underscores: the storage node x of cell 0
is `xc0_x` in the extracted `tcam_row4` (`xrow.xr4.xc0_x` in the row benches, `xdut.xrowR.xr4.xcC_x`
in the whole macro), the output latch node of `mlsa` is `xsa_m`.

In `mlsa` the extraction gives the sense node `xsa_s` 0.59 fF of wire capacitance, most of it to
VDD and VSS, and the keeper's gate `xsa_kg` 1.29 fF; the two couple by 0.02 fF.

Matchline capacitance of the core alone, measured by `benches/ml_cap.sp` (the charge that VDDA
gives to recharge ML after one stack has discharged it, over ML's swing; `signoff sim
signoff/tcam_row4.toml ml_cap --corner C`, and with `--schematic` for the schematic, which has no
wire since the layout exists):

| Corner | Extracted core | Schematic, devices | Schematic estimate (devices + 5.2 fF wire) | Extracted less devices |
|---|---|---|---|---|
| tt | 17.16 fF | 11.72 fF | 16.92 fF | 5.43 fF |
| ss_cold | 16.31 fF | 10.75 fF | 15.95 fF | 5.55 fF |
| ff_hot | 17.77 fF | 12.50 fF | 17.70 fF | 5.28 fF |

The extracted matchline is 0.1 to 0.4 fF (0.5 to 2%) above the estimate: the wire is about 5.3 to
5.6 fF where 5.2 fF was estimated. Magic's coupling capacitors on ML add up to 8.2 fF (to WL,
bitlines, rails and inner nodes); the transient counts less, as part of that charge is shared with
nets that move with ML. WL carries 10.6 fF of extracted coupling against the 4.8 fF estimate, as the
row is 46 um long where the estimate took 26 um. The drawn ternary cell is 8.17 um wide against the
6 um of the estimate, so the 1.2 fF a cell that was estimated for cells 4..15 was low; their wire in
`tcam_row16` now follows this extraction: 1.5 fF of ML and 2.66 fF of WL a cell (6.1 and 10.6 fF a
lump of four cells).

## Figures on the extracted core

- Row `ml_discharge` (project, `signoff/tcam_row4.toml`): one compare stack (cell 3, the farthest
  from `mlsa`) takes a whole row's ML (the core extracted, cells 4..15 schematic with their
  estimated wire) from vdd to vdd/2 after its searchline rises, at most 2.0 ns (the search-delay
  budget's slice for the single-stack discharge to the trip, Architecture, Budgets): 0.45 ns at
  tt, 0.77 ns at ss_cold, 0.32 ns at ff_hot (`signoff run signoff/tcam_row4.toml`, with the ML
  wire of cells 4..15 as `tcam_row16` estimates it from this extraction), and on the schematic
  core 0.38, 0.65 and 0.27 ns (`signoff sim signoff/tcam_row4.toml ml_discharge --schematic`).
- Search delay (row `search_delay`, ss_cold at -20 and 85 C, with `tcam_row4` extracted through
  its `[[cell]]` entry in `signoff/tcam.toml` and cells 4..15 schematic): 2.91 ns at -20 C and
  2.84 ns at 85 C at first (sim, former row wire, lightest searchline load), against 2.79 and
  2.73 ns on the schematic row; with the row wire of cells 4..15 from this extraction and the
  other rows' heaviest load on the searchlines, 3.01 ns at -20 C and 2.94 ns at 85 C (CI),
  against the 4.0 ns limit: 0.99 ns of margin, over the 0.5 ns below which the review asked to
  shorten the control path. The run's deck takes the extracted `tcam_row4` (its `cells.spice`
  holds Magic's subcircuit, and the deck has no schematic one).
- Matchline droop (`droop` at ff_hot, 10 ns evaluate): 21.6 mV with the core extracted (CI);
  24.4 mV the worst of 30 mismatch samples (row `ml_droop_mismatch`, CI).
- Every deck that holds a row (`pattern`, `energy`, `leakage`, `search_delay`, `droop`,
  `miss_hold`, `dec_wl`) names cells 0..3 as the extraction does and simulates the extracted
  core in CI. signoff's own table still prints each of their rows as "met on the
  schematic", since the rest of the macro is schematic.

## Not done

- No wire resistance is extracted (capacitance only, as the tool notes ask); no antenna or density
  check is run on the core.
- Cells 4..15 of each row stay schematic, their compare stacks with the model's default junctions
  (no as/ad taken from the drawing), which give the inner nodes more capacitance than the drawn
  cell has.
