"""Tests of dun_tcam.modelbench that need no simulator of the transistors: the search pattern, the
netlist assembly of its decks, and the real-number model's timing in Icarus against its own
equations (a known answer at the reference point, and the drive laws away from it).

The Icarus tests run iverilog and vvp; without them they fail (a check that can't run fails).
"""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from dun_tcam import modelbench  # noqa: E402
from dun_tcam.modelfit import drive  # noqa: E402


# --- the search pattern ---------------------------------------------------------------------

def test_each_row_misses_in_one_bit_on_its_own_path():
    assert modelbench.misses(modelbench.ROW_A) == [15]
    assert modelbench.misses(modelbench.ROW_B) == [14]
    a = modelbench.entry_of(modelbench.ROW_A)
    b = modelbench.entry_of(modelbench.ROW_B)
    assert a[15] == (1, 0) and modelbench.KEY[15] == 1      # X path: SL15
    assert b[14] == (0, 1) and modelbench.KEY[14] == 0      # Y path: SLB14
    # row B's cells 14 and 15 sit on each other's columns
    assert modelbench.ROW_B[14][2] == 15 and modelbench.ROW_B[15][2] == 14


def test_write_data_encodes_each_entry():
    for row in (modelbench.ROW_A, modelbench.ROW_B):
        wd, wm = modelbench._bits(row)
        for c, (x, y) in enumerate(modelbench.entry_of(row)):
            d, m = (wd >> c) & 1, (wm >> c) & 1
            assert (x, y) == (int(not (d or m)), int(not ((not d) or m)))


def test_row_ic_names_core_and_schematic_cells():
    ic = modelbench._row_ic("xrowa", modelbench.ROW_A)
    assert "v(xrowa.xr4.xc0_x)={vdd}" in ic and "v(xrowa.xr4.xc0_y)=0" in ic
    assert "v(xrowa.xc15.x)={vdd}" in ic and "v(xrowa.xc15.xb)=0" in ic
    assert "xr4.xc4_" not in ic


# --- netlist assembly -----------------------------------------------------------------------

def test_blocks_leave_out_what_signoff_provides():
    provided = {"sram6t", "dlat", "mlpre", "mlsa", "tcam_row4"}
    text = modelbench.inline_blocks(modelbench.BLOCK_FILES, provided)
    names = modelbench.subckts_of(text)
    assert {"ctrl", "sldrv", "tcam_cell", "tcam_row16", "ctlload", "slload_on"} <= names
    assert not names & provided
    assert ".include" not in text.lower()
    # each subcircuit once, though ctrl and sldrv both include dlat
    assert text.lower().count(".subckt sldrv ") == 1


def test_missing_include_fails(tmp_path):
    (tmp_path / "a.spice").write_text(".include gone.spice\n.subckt a X\n.ends a\n")
    with pytest.raises(modelbench.BenchError, match="gone.spice: cannot read"):
        modelbench.inline_blocks(["a.spice"], set(), root=tmp_path)


def test_instances_follow_continuation_lines():
    text = "XA n1 n2\n+ n3 sldrv\nXB a b cparasitic c=5f\n* XC comment\nR1 a b 1k\n"
    assert modelbench.instances_of(text) == {"sldrv", "cparasitic"}


def test_deck_with_unknown_block_fails(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(".subckt mlsa ML\n.ends mlsa\n")
    with pytest.raises(modelbench.BenchError, match="no subcircuit for nosuch"):
        modelbench.run_ngspice(tmp_path, "d", "X1 a b nosuch\n", "h.spice", net, "")


# --- the model in Icarus --------------------------------------------------------------------

P = {"VREF": 1.2, "TREF": 27.0, "T_SL": 1.0, "T_MLE": 0.3, "I_STK": 40e-6, "C_ML": 40e-15,
     "V_TRP": 0.6, "K_TRP": 0.5, "T_SA": 0.5,
     "VT0": 0.6, "KVT": -0.6e-3, "ALPHA": 1.5, "MU_EX": 0.7,
     "VT0_G": 0.55, "KVT_G": -0.5e-3, "ALPHA_G": 1.6, "MU_EX_G": 0.55}


def expected(p, v, t):
    """t_search(1) from the model's equations, in Python."""
    law_s = {"VT0": p["VT0"], "KVT": p["KVT"], "ALPHA": p["ALPHA"], "MU_EX": p["MU_EX"],
             "TREF": p["TREF"]}
    law_g = {"VT0": p["VT0_G"], "KVT": p["KVT_G"], "ALPHA": p["ALPHA_G"], "MU_EX": p["MU_EX_G"],
             "TREF": p["TREF"]}
    g = (v / p["VREF"]) * drive(p["VREF"], p["TREF"], law_g) / drive(v, t, law_g)
    i = p["I_STK"] * drive(v, t, law_s) / drive(p["VREF"], p["TREF"], law_s)
    trip = p["V_TRP"] + p["K_TRP"] * (v - p["VREF"])
    return max((p["T_SL"] + p["T_SA"]) * g + p["C_ML"] * (v - trip) / i * 1e9, p["T_MLE"] * g)


def test_model_known_answer_at_reference(tmp_path):
    # T_SL 1.0 + C_ML (1.2 - 0.6) / I_STK = 0.6 + T_SA 0.5 = 2.1 ns, on both paths
    (tx, ty), = modelbench.run_model(tmp_path, P, [(1.2, 27.0)])
    assert tx == pytest.approx(2.1, abs=0.002)
    assert ty == pytest.approx(2.1, abs=0.002)


def test_model_follows_its_laws_off_reference(tmp_path):
    pts = [(1.08, -20.0), (1.32, 85.0)]
    res = modelbench.run_model(tmp_path, P, pts)
    for (v, t), (tx, ty) in zip(pts, res):
        assert tx == pytest.approx(expected(P, v, t), abs=0.002)
        assert ty == tx
    # slower at low supply than at high
    assert res[0][0] > res[1][0]


def test_miss_waits_for_the_latch(tmp_path):
    # a MISS latch that opens late sets the delay
    p = dict(P, T_MLE=3.0)
    (tx, _), = modelbench.run_model(tmp_path, p, [(1.2, 27.0)])
    assert tx == pytest.approx(3.0, abs=0.002)
