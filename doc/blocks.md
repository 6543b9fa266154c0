# Blocks of tcam16x16: files, ports and control signals

One block a file under `cells/`, one subcircuit a block, plain port names (buses as A0..A3).
A long instance line keeps its supplies among its first 100 nodes: ngspice 45 takes a node named
like a parameter (VDD, for the corner's parameter vdd) for that parameter past the 100th node.
Supplies: `VDDA` feeds the storage cells, the bitline precharge, the matchline precharge and the
matchline keeper, so that standby array leakage is one current; `VDD` feeds everything else
(decoder, drivers, sense amplifiers, control). Both equal the corner's `vdd`. `VSS` is ground and
the NMOS body everywhere; each PMOS body is its source supply.

## Ports

| Block | Ports (in this order) |
|---|---|
| `sram6t` | BL BLB WL Q QB VDDA VSS |
| `tcam_cell` | BLX BLBX BLY BLBY WL SL SLB ML VDDA VSS |
| `mlpre` | ML PREB VDDA |
| `mlsa` | ML MLE MLDB MISS VDD VDDA VSS |
| `tcam_row4` | BLX0 BLBX0 BLY0 BLBY0 .. BLX3 BLBX3 BLY3 BLBY3, SL0 SLB0 .. SL3 SLB3, WL PREB MLE MLDB ML MISS VDD VDDA VSS |
| `tcam_row16` | WL PREB MLE MLDB MISS VDD VDDA VSS, BLX0 BLBX0 BLY0 BLBY0 .. BLX15 BLBX15 BLY15 BLBY15, SL0 SLB0 .. SL15 SLB15 |
| `sldrv` | K KM LE SLEN SL SLB VDD VDDL VSS |
| `colio` | WD WM LE WEN BLPB SAE BLX BLBX BLY BLBY RD RM DONE VDD VDDL VDDA VSS |
| `dec4to16` | A0 A1 A2 A3 LE WLEN WL0 .. WL15 VDD VDDL VSS |
| `ctrl` | CLK WE RE SE DONE0 .. DONE15 LEA LEW LEK WLEN WEN SAE SLEN BLPB PREB MLE MLDB VDD VDDL VSS |
| `tcam16x16_rails` | VDDSL VDDML VDDCK VDDL VDDCOL VSS VDDA, then the pins of `tcam16x16` from CLK on |
| `tcam16x16` | VDD VSS VDDA CLK WE RE SE A0..A3 WD0..WD15 WM0..WM15 K0..K15 KM0..KM15 RD0..RD15 RM0..RM15 MISS0..MISS15 |

## Storage encoding

The ternary cell holds (X, Y) in two `sram6t` (Q of each is the stored bit). X = 1 stores "matches
0 only", Y = 1 "matches 1 only", (0, 0) "don't care". Compare paths: ML - N(gate X) - N(gate SL) -
VSS and ML - N(gate Y) - N(gate SLB) - VSS, storage-gated device on the ML side.

- Write: X = NOR(WD, WM), Y = NOR(not WD, WM).
- Read: RD = Y, RM = XNOR(X, Y). The three legal states read as written (a written don't care
  reads RD = 0, RM = 1 whatever WD was); the illegal (1, 1) reads RD = 1, RM = 1, which no legal
  state gives, so a failed clear of X shows on readback.
- Search: SL = K and not KM, SLB = not K and not KM, both low outside evaluate.

## Control signals from `ctrl` (all full swing on VDD)

| Signal | Meaning |
|---|---|
| `LEA`, `LEW`, `LEK` | input latches transparent while LE = 1, from PRE to CLK rise, each only where the next operation needs it: LEA (decoder's address latches) while the WE or RE pin is 1, LEW (write data and mask in `colio`) while WE is 1, LEK (key and key mask in `sldrv`) while SE is 1. The latches close at CLK rise and reopen only when the evaluate actions have ended |
| `WLEN` | wordline enable: CLK and (WE or RE) held; falls at CLK fall |
| `WEN` | write driver enable: CLK and WE held |
| `SAE` | read sense amplifier enable: RE held, CLK low and PRE not yet on (fires at CLK fall, resets at PRE) |
| `SLEN` | searchline enable: CLK and SE held, and PREB itself high, so that no searchline rises while a matchline precharge gate is on |
| `BLPB` | bitline precharge and equaliser gate, low = on: high from CLK rise to PRE on read and write cycles, low on search and idle cycles |
| `PREB` | matchline precharge gate, low = on: high from CLK rise (two gates from the pin: the clock inverter and a NAND2 with PRE) to PRE |
| `MLE` | the MISS latch's miss side (MISS 0 to 1) open while MLE = 1: CLK and SE held; closed at CLK fall |
| `MLDB` | the MISS latch's match side (MISS 1 to 0) open while MLDB = 0: MLE and the deadline MLD, a chain of four delay stages from the replica searchline's rise; closed at CLK fall |

PRE (precharge on) is an SR latch in `ctrl`: set once CLK is low, a replica of the searchline
driver's fall is low, a short delay after CLK fall has passed (DSHORT, four delay stages:
wordline and write drivers off), and, on a read, every column's sense amplifiers have resolved (DONE0..DONE15) or a longer fixed
delay from CLK fall has passed (so that a sense amplifier that never resolves, as at power-up with
the bitlines at 0 V, cannot lock PRE out); reset by CLK rise.
