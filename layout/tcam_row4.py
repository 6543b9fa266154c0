"""tcam_row4: the drawn core of a row (cells/tcam_row4.spice), IHP SG13G2, ordinary logic rules.

    python3 layout/tcam_row4.py build/layout/tcam_row4.gds

Left to right: mlsa (own N-well on VDD), 1.85 um of p-substrate, the keeper and mlpre (N-well on
VDDA), ternary cells 0..3 at one pitch on the same VDDA N-well. Every device is a vertical gate
over a horizontal diffusion strip: NMOS top-aligned at y = 0, PMOS bottom-aligned at y = 0.90,
so that all gate contacts of the cross-coupled pairs sit in the 0.90 um gap between them on two
Metal1 tracks (T_LO, T_HI). Metal1: local wiring and the VSS / VDDA / VDD rails; Metal2: bitlines
and searchlines, vertical; Metal3: WL and ML, straight along the row. No SRAM marker, no
ThickGateOx. Coordinates in um on the 5 nm grid; rule names are those of the kit's layout rules.
"""
import sys
import gdstk

# layers (the kit's layer table)
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, V1, M2, V2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2)}
TXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25)}

lib = gdstk.Library("tcam_row4", unit=1e-6, precision=1e-9)
top = lib.new_cell("tcam_row4")

# placement transform of the block being drawn: x -> OX + SX * x (SX = -1 mirrors)
OX, SX = 0.0, 1


def snap(v):
    return round(v / 0.005) * 0.005


def box(layer, x0, x1, y0, y1):
    """Rectangle in local coordinates of the block being drawn."""
    a, b = sorted((snap(OX + SX * x0), snap(OX + SX * x1)))
    top.add(gdstk.rectangle((a, snap(min(y0, y1))), (b, snap(max(y0, y1))),
                            layer=layer[0], datatype=layer[1]))


def at(ox, sx=1):
    global OX, SX
    OX, SX = ox, sx


# --- rule-driven dimensions ----------------------------------------------------------------
CW = 0.16          # Cont.a
V = 0.19           # Via1 / Via2 (V1.a, Vn.a)
# contact to gate: 0.11 (Cnt.f); 0.14 beside a device narrower than 0.30 um, whose 0.30 um
# contact landing (Cnt.c) must stay 0.07 um from the gate's end cap (Gat.d)
YN, YP = 0.0, 0.90  # NMOS diffusion tops / PMOS diffusion bottoms: 0.90 um leaves two Metal1
                    # tracks for the cross-couple contacts (Cnt.e 0.14 to diffusion, M1.b 0.18)
T_LO, T_HI = 0.28, 0.66
Y_WL = -0.62       # WL poly contacts, below the NMOS (Cnt.e to the 0.40 um pull-down diffusion)
Y_ML = 0.28        # Metal3 ML line
VSS_RAIL = (-1.26, -0.96)  # Metal1 rail over the p-substrate tie (0.18 below the WL pads)
VDDA_RAIL = (1.73, 2.03)   # Metal1 rail over the N-well tie: pSD must clear mlpre's 0.50 um
                           # gate by 0.30 (pSD.i) and the tie by 0.03 (pSD.d1)
VDD_RAIL = (2.03, 2.33)    # mlsa: its 0.80 um output PMOS reaches 1.70
NW_BOT = 0.45      # N-well edge between the bands: 0.31 from NMOS (NW.d), 0.31 to PMOS (NW.c)


def cont(x, y):
    box(CONT, x - CW / 2, x + CW / 2, y - CW / 2, y + CW / 2)


def via(layer, x, y):
    box(layer, x - V / 2, x + V / 2, y - V / 2, y + V / 2)


def diff_cont(x, y, m1_up=None, m1_down=None):
    """Contact landing on diffusion, 0.30 x 0.30 (Cnt.c), with a Metal1 strap to m1_up or
    m1_down (0.05 end cap beyond the contact on the open end, M1.c1)."""
    box(ACTIV, x - 0.15, x + 0.15, y - 0.15, y + 0.15)
    cont(x, y)
    y0 = m1_down if m1_down is not None else y - CW / 2 - 0.05
    y1 = m1_up if m1_up is not None else y + CW / 2 + 0.05
    box(M1, x - CW / 2, x + CW / 2, y0, y1)


def poly_cont(x, y, m1=True):
    """Poly landing 0.30 x 0.30 (Cnt.d 0.07) with its contact and a 0.16 x 0.26 Metal1 pad."""
    box(GATPOLY, x - 0.15, x + 0.15, y - 0.15, y + 0.15)
    cont(x, y)
    if m1:
        box(M1, x - 0.13, x + 0.13, y - CW / 2, y + CW / 2)


def via_stack(x, y, m2_y0=None, m2_y1=None, v2_y=None):
    """Via1 on a 0.29 x 0.32 Metal1 pad (M1.d area 0.09, V1.c1 end cap 0.05); Metal2 0.20 wide
    (M2.c 0.005) from m2_y0 to m2_y1; Via2 at v2_y onto Metal3."""
    box(M1, x - 0.145, x + 0.145, y - 0.16, y + 0.16)
    via(V1, x, y)
    if m2_y0 is not None:
        box(M2, x - 0.10, x + 0.10, m2_y0, m2_y1)
    if v2_y is not None:
        via(V2, x, v2_y)


def nmos(x0, x1, w):
    """NMOS diffusion from x0 to x1 (contact centres), width w, top at YN."""
    box(ACTIV, x0, x1, YN - w, YN)


def pmos(x0, x1, w):
    box(ACTIV, x0, x1, YP, YP + w)


def gate(x, l, y0, y1):
    box(GATPOLY, x - l / 2, x + l / 2, y0, y1)


def pin(pins, layer, name, x0, x1, y0, y1):
    """Port in local coordinates of the block being drawn, labelled at the end of build()."""
    a, b = sorted((OX + SX * x0, OX + SX * x1))
    pins.append((layer, name, a, b, y0, y1))


def label(layer, name, x0, x1, y0, y1):
    """Port: pin shape and text on the metal, in the top cell, in absolute coordinates."""
    top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                            layer=PIN[layer][0], datatype=PIN[layer][1]))
    top.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                        layer=TXT[layer][0], texttype=TXT[layer][1]))


# --- sram6t ------------------------------------------------------------------------------
# Local x: BL contact at 0, BLB contact at 2.41; mirror-symmetric about 1.205 in every device.
# NMOS strip: BL | WL (access 0.20) | Q | QB gate (pull-down 0.40) | VSS | Q gate | QB | WL | BLB
# PMOS strip: Q | QB gate (0.15/0.30) | VDDA | Q gate | QB.  The inverter gates sit 0.76 apart so
# that the 0.30 um long PMOS gates leave 0.14 to the shared VDDA contact.
S6_Q, S6_G1, S6_MID, S6_G2, S6_QB, S6_BLB = 0.57, 0.825, 1.205, 1.585, 1.84, 2.41
S6_WL1, S6_WL2 = 0.285, 2.125
S6_PQ, S6_PQB = 0.455, 1.955         # PMOS contacts: 0.14 from the 0.30 um gates
S6_WLC = 0.42                        # WL contact, 0.42 from BL: its Metal2 pad clears the BL line


def sram6t():
    # NMOS diffusion: access devices 0.20, pull-downs 0.40, all top-aligned at YN
    nmos(0, S6_Q, 0.20)
    nmos(S6_G1 - 0.065 - 0.23, S6_G2 + 0.065 + 0.23, 0.40)   # 0.23 past the gates (Act.c)
    nmos(S6_QB, S6_BLB, 0.20)
    diff_cont(0, -0.15)                       # BL: via to the Metal2 bitline, drawn by the cell
    diff_cont(S6_BLB, -0.15)
    diff_cont(S6_Q, -0.15, m1_up=T_LO + 0.08)                # Q strap to the lower track
    diff_cont(S6_QB, -0.15, m1_up=T_HI + 0.08)               # QB strap to the upper track
    diff_cont(S6_MID, -0.15, m1_down=VSS_RAIL[1])            # VSS strap to the rail
    # PMOS diffusion: 0.15 wide pull-ups with 0.30 contact landings
    pmos(S6_PQ, S6_PQB, 0.15)
    diff_cont(S6_PQ, YP + 0.15, m1_down=T_LO - 0.08)         # Q down to the lower track
    diff_cont(S6_PQB, YP + 0.15, m1_down=T_HI - 0.08)        # QB down to the upper track
    diff_cont(S6_MID, YP + 0.15, m1_up=VDDA_RAIL[0])         # VDDA strap to the rail
    # inverter gates: 0.13 over the NMOS, 0.30 over the PMOS, end caps 0.18 (Gat.c)
    gate(S6_G1, 0.13, -0.58, 0.51)
    gate(S6_G1, 0.30, 0.51, YP + 0.15 + 0.18)
    gate(S6_G2, 0.13, -0.58, 0.13)
    gate(S6_G2, 0.30, 0.13, YP + 0.15 + 0.18)
    # cross-couple: each gate contact shifted 0.135 toward the middle, so that the strap of the
    # other node passes 0.18 clear of its Metal1 (M1.b) and the two landings 0.19 apart (Gat.b)
    poly_cont(S6_G2 - 0.135, T_LO)                            # Q gate contact, lower track
    poly_cont(S6_G1 + 0.135, T_HI)                            # QB gate contact, upper track
    box(M1, S6_Q - 0.08, S6_G2 - 0.135 + 0.13, T_LO - 0.08, T_LO + 0.08)   # Q track
    box(M1, S6_G1 + 0.135 - 0.13, S6_PQB + 0.08, T_HI - 0.08, T_HI + 0.08)  # QB track
    box(M1, S6_QB - 0.08, S6_PQB + 0.08, T_HI - 0.08, T_HI + 0.08)
    box(M1, S6_PQ - 0.08, S6_Q + 0.08, T_LO - 0.08, T_LO + 0.08)
    # wordline gates, run down past the NMOS to a contact and a via stack onto Metal3 WL
    for xg, xc in ((S6_WL1, S6_WLC), (S6_WL2, S6_BLB - S6_WLC)):
        gate(xg, 0.13, Y_WL, 0.18)
        box(GATPOLY, min(xg, xc) - 0.065, max(xg, xc) + 0.065, Y_WL - 0.15, Y_WL + 0.15)
        poly_cont(xc, Y_WL, m1=False)
        via_stack(xc, Y_WL, Y_WL - 0.36, Y_WL + 0.36, Y_WL)


# --- compare stack ------------------------------------------------------------------------
# NMOS strip, all 0.30/0.13: ML | x | n1 | SL | VSS | SLB | n2 | y | ML.  The inner nodes take
# 0.27 um between gates so that the x (y) contact, shifted 0.10 over the ML contact, stays 0.18
# from the SL (SLB) contact landing on the other track (Gat.b).
CM_G1 = 0.255
CM_G2 = CM_G1 + 0.13 + 0.27
CM_MID = CM_G2 + 0.255
CM_G3 = CM_MID + 0.255
CM_G4 = CM_G3 + 0.13 + 0.27
CM_ML2 = CM_G4 + 0.255


def compare():
    nmos(0, CM_ML2, 0.30)
    for xc in (0, CM_ML2):
        diff_cont(xc, -0.15)
        # ML: via stack on the contact, Metal2 up to the Metal3 line (area 0.144, M2.d)
        via_stack(xc, -0.15, -0.15 - 0.145, Y_ML + 0.145, Y_ML)
    diff_cont(CM_MID, -0.15, m1_down=VSS_RAIL[1])
    for xg in (CM_G1, CM_G2, CM_G3, CM_G4):
        gate(xg, 0.13, -0.48, T_LO if xg in (CM_G1, CM_G4) else T_HI)
    poly_cont(CM_G1 - 0.10, T_LO)     # x, joined by the X cell's Q track
    poly_cont(CM_G4 + 0.10, T_LO)     # y, joined by the Y cell's Q track
    for xg in (CM_G2, CM_G3):         # SL, SLB: via onto the Metal2 searchline above the gate
        poly_cont(xg, T_HI, m1=False)
        via_stack(xg, T_HI)


# --- ternary cell ---------------------------------------------------------------------------
# X (mirrored, Q toward the compare stack) | compare | Y; 0.51 between neighbouring diffusion
# contacts (Act.b 0.21). Local x: BLBX at 0.
TC_BLX = S6_BLB
TC_ML1 = TC_BLX + 0.51
TC_ML2 = TC_ML1 + CM_ML2
TC_BLY = TC_ML2 + 0.51
TC_BLBY = TC_BLY + S6_BLB
TC_PITCH = TC_BLBY + 0.51
Y_BOT, Y_TOP = VSS_RAIL[0], 2.27     # cell extent: VSS rail to the N-well's top (NW.e)


def ternary(x0, k, pins):
    at(x0 + TC_BLX, -1)
    sram6t()
    at(x0 + TC_BLY, 1)
    sram6t()
    at(x0 + TC_ML1, 1)
    compare()
    at(0, 1)
    # Q tracks of X and Y reach the compare gates x and y over their BL contacts
    box(M1, x0 + TC_BLX - S6_Q - 0.08, x0 + TC_ML1 + CM_G1 - 0.10 + 0.13, T_LO - 0.08, T_LO + 0.08)
    box(M1, x0 + TC_ML1 + CM_G4 + 0.10 - 0.13, x0 + TC_BLY + S6_Q + 0.08, T_LO - 0.08, T_LO + 0.08)
    # Metal2 lines across the row: bitlines over their contacts, searchlines over their gates
    lines = (("BLBX", 0), ("BLX", TC_BLX), ("SL", TC_ML1 + CM_G2), ("SLB", TC_ML1 + CM_G3),
             ("BLY", TC_BLY), ("BLBY", TC_BLBY))
    for name, x in lines:
        box(M2, x0 + x - 0.10, x0 + x + 0.10, Y_BOT, Y_TOP)
        if name.startswith("BL"):
            via_stack(x0 + x, -0.15)
        pin(pins, M2, f"{name}{k}", x0 + x - 0.10, x0 + x + 0.10, Y_TOP - 0.40, Y_TOP)


# --- mlsa: sense and keeper-gate inverters, clocked latch, output inverter (own N-well on VDD)
# NMOS: MISS | ON m | VSS | FN1 MISS | n2 | FN2 MLDB | m | IN2 MLE | n1 | IN1 s | VSS | SN ML | s |
#       (no device) | VSS | KIN ML | kg
# PMOS: MISS | OP m | VDD | FP1 MISS | p2 | FP2 MLE | m | IP2 MLDB | p1 | IP1 s | VDD | SP ML | s |
#       SP ML | VDD | KIP ML | kg
# The gates m, MISS, s and ML are common to both strips, so that s reaches its two gates on one
# short Metal1 track in the gap. The clock gates beside m cross instead: a poly jog in the gap joins
# the MLE halves, and MLDB runs on Metal2 from under the NMOS to above the PMOS. SP is drawn as two
# 0.50 um fingers about the s contact, which keeps the s drain small and SP under the VDD rail.
SA_CG = 0.16                         # contact to gate, with margin for the narrow devices
SA_P = 0.13 + 2 * SA_CG + CW         # 0.61 gate pitch across a contact
SA_SER = 0.27                        # series node: Gat.b from the poly landings beside it
K0 = 0.0
G1 = K0 + SA_P / 2
K1 = G1 + SA_P / 2
G2 = K1 + SA_P / 2
G3 = G2 + 0.13 + SA_SER
K2 = G3 + SA_P / 2
G4 = K2 + SA_P / 2
G5 = G4 + 0.13 + SA_SER
K3 = G5 + SA_P / 2
G6 = K3 + SA_P / 2
K4 = G6 + SA_P / 2
G7 = K4 + SA_P / 2
K5 = G7 + SA_P / 2
G8 = K5 + SA_P / 2
K6 = G8 + SA_P / 2
Y_CKT = 1.55                         # clock contacts above the PMOS: 0.10 from IP2's diffusion
Y_JOG = (0.36, 0.54)                 # MLE jog in the gap, 0.18 from the clock gates' end caps
Y_MLB = (0.13, 0.30)                 # ML poly bar, low in the gap, away from the s track
Y_MLC = 0.33                         # ML contact: its via pad clears the VSS contact (M1.b)


def mlsa(pins):
    ncols = ((K0, G1, K1, 0.40), (K1, G2, G3, 0.15), (G2, G3, K2, 0.15), (K2, G4, G5, 0.45),
             (G4, G5, K3, 0.45), (K3, G6, K4, 0.30), (K5, G8, K6, 0.15))
    pcols = ((K0, G1, K1, 0.80), (K1, G2, G3, 0.15), (G2, G3, K2, 0.15), (K2, G4, G5, 0.40),
             (G4, G5, K3, 0.40), (K3, G6, K4, 0.50), (K4, G7, K5, 0.50), (K5, G8, K6, 0.15))
    for (a, g, b, w) in ncols:
        nmos(a, b, w)
        gate(g, 0.13, YN - w - 0.18, 0.18)
    for (a, g, b, w) in pcols:
        pmos(a, b, w)
        gate(g, 0.13, YP - 0.18, YP + w + 0.18)
    for g in (G1, G2, G5, G6, G8):
        gate(g, 0.13, 0.0, YP)
    diff_cont(K0, -0.15, m1_up=T_HI + 0.08)           # MISS strap
    diff_cont(K0, YP + 0.15, m1_down=T_HI - 0.08)
    for k in (K2, K4, K6):                             # m, s and kg straps
        diff_cont(k, -0.15, m1_up=YP)
        diff_cont(k, YP + 0.15, m1_down=0.0)
    for k in (K1, K3, K5):
        diff_cont(k, -0.15, m1_down=VSS_RAIL[1])
        diff_cont(k, YP + 0.15, m1_up=VDD_RAIL[0])
    # m: output-inverter gate contact (shifted 0.09 clear of the MISS strap) to the m strap
    poly_cont(G1 + 0.09, T_LO)
    box(M1, G1 + 0.09 - 0.13, K2 + 0.08, T_LO - 0.08, T_LO + 0.08)
    # MISS: feedback gates to the MISS strap, upper track
    poly_cont(G2, T_HI)
    box(M1, K0 - 0.08, G2, T_HI - 0.08, T_HI + 0.08)
    # s: latch input gates to the s strap, upper track
    poly_cont(G5, T_HI)
    box(M1, G5, K4 + 0.08, T_HI - 0.08, T_HI + 0.08)
    # MLE: FP2 over the PMOS, jog in the gap to IN2 under the NMOS; label above the PMOS
    gate(G3, 0.13, Y_JOG[0], YP)
    box(GATPOLY, G3 - 0.065, G4 + 0.065, *Y_JOG)
    gate(G4, 0.13, Y_JOG[0], YN)
    gate(G3, 0.13, YP + 0.15, Y_CKT)
    poly_cont(G3, Y_CKT, m1=False)
    box(M1, G3 - 0.15, G3 + 0.15, Y_CKT - 0.155, Y_CKT + 0.155)   # label pad, M1.d
    pin(pins, M1, "MLE", G3 - 0.15, G3 + 0.15, Y_CKT - 0.155, Y_CKT + 0.155)
    # MLDB: FN2 under the NMOS, Metal2 up past the m strap to IP2 over the PMOS
    gate(G3, 0.13, Y_WL, YN - 0.15)
    poly_cont(G3, Y_WL, m1=False)
    box(M1, G3 - 0.15, G3 + 0.15, Y_WL - 0.155, Y_WL + 0.155)
    via(V1, G3, Y_WL)
    gate(G4, 0.13, YP + 0.40, Y_CKT)
    poly_cont(G4, Y_CKT, m1=False)
    via_stack(G4, Y_CKT)
    box(M2, G3 - 0.145, G4 + 0.10, Y_WL - 0.10, Y_WL + 0.10)
    box(M2, G4 - 0.10, G4 + 0.10, Y_WL - 0.10, Y_CKT + 0.145)
    pin(pins, M1, "MLDB", G3 - 0.15, G3 + 0.15, Y_WL - 0.155, Y_WL + 0.155)
    # ML: the three sense gates on one bar, via stack onto the Metal3 line
    box(GATPOLY, G6 - 0.065, G7, *Y_MLB)
    box(GATPOLY, G7 - 0.065, G8 + 0.065, Y_MLB[0], Y_MLC + 0.15)   # no notch by the landing
    gate(G7, 0.13, Y_MLB[0], YP)
    poly_cont(K5, Y_MLC, m1=False)
    via_stack(K5, Y_MLC, Y_MLC - 0.36, Y_MLC + 0.36, Y_ML)
    pin(pins, M1, "MISS", K0 - 0.08, K0 + 0.08, -0.15, T_HI)


# --- keeper and mlpre (VDDA N-well, shared with the cells) ---------------------------------
# PMOS strip: VDDA | keeper 0.15/4.0 (gate kg) | ML | mlpre 0.50/0.13 (gate PREB) | VDDA
KV0 = 0.0
KG = KV0 + 0.15 + 0.09 + 2.0         # keeper gate centre: 0.09 clear of the landing (Gat.d)
KML = KG + 2.0 + 0.09 + 0.15
KPG = KML + SA_P / 2
KV1 = KPG + SA_P / 2


def keeper_pre(pins):
    pmos(KV0, KML, 0.15)
    pmos(KML, KV1, 0.50)
    diff_cont(KV0, YP + 0.15, m1_up=VDDA_RAIL[0])
    diff_cont(KV1, YP + 0.15, m1_up=VDDA_RAIL[0])
    diff_cont(KML, YP + 0.15)
    gate(KG, 4.0, T_HI, YP + 0.15 + 0.18)
    poly_cont(KG - 1.5, T_HI)
    gate(KPG, 0.13, T_LO, YP + 0.50 + 0.18)
    poly_cont(KPG, T_LO)
    box(M1, KPG - 0.15, KPG + 0.15, T_LO - 0.155, T_LO + 0.155)   # label pad, M1.d
    # ML: via on the shared drain, Metal2 down to the Metal3 line
    via_stack(KML, YP + 0.15, Y_ML - 0.145, YP + 0.15 + 0.145, Y_ML)
    pin(pins, M1, "PREB", KPG - 0.15, KPG + 0.15, T_LO - 0.155, T_LO + 0.155)


# --- the row --------------------------------------------------------------------------------
def build():
    pins = []
    x_sa = 0.0
    at(x_sa)
    mlsa(pins)
    at(0)
    nw_sa = (x_sa - 0.46, x_sa + K6 + 0.46)          # NW.c 0.31 beyond the 0.15 landings
    x_kp = nw_sa[1] + 1.85 + 0.46                     # NW.b1: 1.80 of p-substrate between wells
    at(x_kp)
    keeper_pre(pins)
    at(0)
    x_c0 = x_kp + KV1 + 0.51
    for k in range(4):
        ternary(x_c0 + k * TC_PITCH, k, pins)
    x_end = x_c0 + 4 * TC_PITCH - 0.51 + 0.46
    x_beg = nw_sa[0]
    # kg track: from its strap across the p-substrate to the keeper gate
    box(M1, x_sa + K6 - 0.08, x_kp + KG - 1.5 + 0.13, T_HI - 0.08, T_HI + 0.08)
    # Metal3: WL over the cells, ML from the sense inverter over the keeper to the last cell
    x_wl0 = x_c0 - 0.20
    box(M3, x_wl0, x_end, Y_WL - 0.10, Y_WL + 0.10)
    box(M3, x_sa + K5 - 0.145, x_end, Y_ML - 0.10, Y_ML + 0.10)
    pins.append((M3, "WL", x_end - 0.40, x_end, Y_WL - 0.10, Y_WL + 0.10))
    pins.append((M3, "ML", x_end - 0.40, x_end, Y_ML - 0.10, Y_ML + 0.10))
    # VSS rail over a p+ substrate tie along the whole row, contacts every 0.68 um
    box(M1, x_beg, x_end, *VSS_RAIL)
    box(ACTIV, x_beg, x_end, *VSS_RAIL)
    box(PSD, x_beg - 0.03, x_end + 0.03, VSS_RAIL[0] - 0.03, VSS_RAIL[1] + 0.03)
    # N-wells with their ties under the supply rails; pSD over every PMOS
    for (x0, x1, rail) in ((nw_sa[0], nw_sa[1], VDD_RAIL), (x_kp - 0.46, x_end, VDDA_RAIL)):
        box(NWELL, x0, x1, NW_BOT, rail[1] + 0.24)
        box(PSD, x0, x1, NW_BOT, rail[0] - 0.03)
        box(ACTIV, x0 + 0.24, x1 - 0.24, *rail)
        box(M1, x0, x1, *rail)
        n = int((x1 - x0 - 0.48 - 0.30) / 0.68)
        for i in range(n + 1):
            cont(x0 + 0.39 + i * 0.68, (rail[0] + rail[1]) / 2)
    n = int((x_end - x_beg - 0.46) / 0.68)
    for i in range(n + 1):
        cont(x_beg + 0.23 + i * 0.68, sum(VSS_RAIL) / 2)
    pins.append((M1, "VSS", x_beg, x_beg + 0.40, *VSS_RAIL))
    pins.append((M1, "VDD", nw_sa[0], nw_sa[0] + 0.40, *VDD_RAIL))
    pins.append((M1, "VDDA", x_end - 0.40, x_end, *VDDA_RAIL))
    for p in pins:
        label(*p)
    return lib


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/tcam_row4.gds"
    build().write_gds(out)
