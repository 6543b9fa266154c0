"""Tests of dun_tcam.modelbench that need no simulator of the transistors: the search pattern, the
netlist assembly of its decks, the measurements on the decks' tables (known answers on generated
tables, each edge told from the other), the comparison, and the real-number model's timing in
Icarus against its own equations (a known answer at the reference point, the drive laws away
from it, a miss and a match on their own terms, MISS still on a repeated result, the model as
shipped on its written defaults).

The Icarus tests run iverilog and vvp; without them they fail (a check that can't run fails).
"""
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from dun_tcam import modelbench  # noqa: E402
from dun_tcam.modelfit import ModelFitError, drive, read_table  # noqa: E402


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


def test_row_c_matches_from_a_miss_and_rows_a_b_miss_from_a_match():
    assert modelbench.misses(modelbench.ROW_C) == []
    assert modelbench.misses(modelbench.ROW_C, modelbench.KEY_BEFORE) == [15]
    assert modelbench.misses(modelbench.ROW_A, modelbench.KEY_BEFORE) == []
    assert modelbench.misses(modelbench.ROW_B, modelbench.KEY_BEFORE) == []
    # row C is row A but for cell 15, as in the search_delay bench
    assert modelbench.ROW_C[:15] == modelbench.ROW_A[:15]
    assert modelbench.ROW_C[15] == (0, 1, 15)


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


def test_ctrl_instance_matches_its_ports():
    ports = re.search(r"^\.subckt ctrl (.*?)\n(?!\+)", open(os.path.join(
        ROOT, "cells", "ctrl.spice")).read().replace("\n+", " "), re.M | re.S).group(1).split()
    line = [ln for ln in modelbench._ctrl_search_cycle().splitlines() if ln.startswith("XCTRL")][0]
    nodes = line.split()[1:-1]
    assert len(nodes) == len(ports)
    assert dict(zip(ports, nodes))["MLDB"] == "MLDB"
    assert dict(zip(ports, nodes))["MLE"] == "MLE"


def test_decks_carry_the_deadline_and_the_pins():
    assert "v(MLDB)" in modelbench.deck_sl().split("wrdata sl.txt")[1]
    search = modelbench.deck_search()
    for row in ("ROWA", "ROWB", "ROWC"):
        assert f"X{row} 0 PREB MLE MLDB MISS{row[-1]} " in search
    for pin in ("PINA", "PINB", "PINC"):
        assert f"MISS{pin[-1]} {pin} VDDP 0 missout" in search
    # row C holds 1 from the search before, rows A and B 0
    assert "v(xrowc.xr4.xsa_m)=0 v(MISSC)={vdd}" in search
    assert "v(xrowa.xr4.xsa_m)={vdd} v(MISSA)=0" in search
    match = modelbench.deck_match()
    assert "v(xrowc.xr4.xsa_m)=0 v(MISS)={vdd}" in match
    assert "XMDB MLDB mldb_i VDDP 0 sg13g2_buf_4" in match
    assert "VMLDB" not in match and "VMLE MLE 0 {vdd}" in match
    # a miss in time: the deadline not yet reached
    body, _ = modelbench.deck_mlsa()
    assert "VMLDB MLDB 0 {vdd}" in body and "missout" in body


def test_deck_with_unknown_block_fails(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(".subckt mlsa ML\n.ends mlsa\n")
    with pytest.raises(modelbench.BenchError, match="no subcircuit for nosuch"):
        modelbench.run_ngspice(tmp_path, "d", "X1 a b nosuch\n", "h.spice", net, "")


# --- measurements on the decks' tables ------------------------------------------------------

NS = 1e-9
TIMES = [k * 0.01 * NS for k in range(601)]   # 0 .. 6 ns


def ramp(t, t0, v0, v1, edge=0.1 * NS):
    """v0 until t0, then a linear edge of `edge` to v1."""
    if t <= t0:
        return v0
    if t >= t0 + edge:
        return v1
    return v0 + (v1 - v0) * (t - t0) / edge


def pulse(t, t_rise, t_fall, vdd=1.2):
    """0, rising at t_rise, vdd, falling at t_fall (100 ps edges)."""
    return ramp(t, t_rise, 0.0, vdd) if t < t_fall else ramp(t, t_fall, vdd, 0.0)


def low_pulse(t, t_fall, t_rise, vdd=1.2):
    return vdd - pulse(t, t_fall, t_rise, vdd)


def table(tmp_path, name, cols):
    """A wrdata table (time first) of the given columns {name: f(t)}, read back."""
    path = tmp_path / name
    names = ["time"] + list(cols)
    with open(path, "w") as f:
        f.write(" " + "  ".join(names) + "\n")
        for t in TIMES:
            f.write(" " + "  ".join(f"{v: .10e}" for v in [t] + [g(t) for g in cols.values()])
                    + "\n")
    return read_table(path)


def sl_table(tmp_path, mldb):
    # CLK rises through 0.6 at 0.55 ns and falls at 5.05; SL15 rises at 1.35, MLE at 0.85
    return table(tmp_path, "sl.txt", {
        "v(clk)": lambda t: pulse(t, 0.5 * NS, 5.0 * NS),
        "v(sl15)": lambda t: pulse(t, 1.3 * NS, 5.2 * NS),
        "v(mle)": lambda t: pulse(t, 0.8 * NS, 5.1 * NS),
        "v(mldb)": mldb})


def test_sl_delays_known_answer(tmp_path):
    # MLDB falls through 0.6 at 2.45 ns and rises again at CLK fall (5.25): T_MLD is the fall
    d = modelbench.sl_delays(sl_table(tmp_path, lambda t: low_pulse(t, 2.4 * NS, 5.2 * NS)), 1.2)
    assert d["T_SL"] == pytest.approx(0.80, abs=1e-6)
    assert d["T_MLE"] == pytest.approx(0.30, abs=1e-6)
    assert d["T_MLD"] == pytest.approx(1.90, abs=1e-6)


def test_sl_delays_take_mld_on_its_falling_edge(tmp_path):
    # an active-high MLD saved in MLDB's place rises at 2.45 and never falls: no deadline
    tab = sl_table(tmp_path, lambda t: pulse(t, 2.4 * NS, 6.5 * NS))
    with pytest.raises(ModelFitError, match="v\\(mldb\\) never falls"):
        modelbench.sl_delays(tab, 1.2)


def test_sl_delays_without_mldb_fail(tmp_path):
    tab = table(tmp_path, "sl.txt", {"v(clk)": lambda t: pulse(t, 0.5 * NS, 5.0 * NS),
                                     "v(sl15)": lambda t: pulse(t, 1.3 * NS, 5.2 * NS),
                                     "v(mle)": lambda t: pulse(t, 0.8 * NS, 5.1 * NS)})
    with pytest.raises(ModelFitError, match="no column 'v\\(mldb\\)'"):
        modelbench.sl_delays(tab, 1.2)


def test_match_delay_known_answer(tmp_path):
    # MLDB through 0.6 at 2.05 ns, the pin from 1 through 0.6 at 2.35 ns
    tab = table(tmp_path, "match.txt", {"v(mldb)": lambda t: ramp(t, 2.0 * NS, 1.2, 0.0),
                                        "v(pin)": lambda t: ramp(t, 2.3 * NS, 1.2, 0.0)})
    assert modelbench.match_delay(tab, 1.2) == pytest.approx(0.30, abs=1e-6)
    # the same at 1.08 V, where the levels are 0.54 V
    tab = table(tmp_path, "match.txt", {"v(mldb)": lambda t: ramp(t, 2.0 * NS, 1.08, 0.0),
                                        "v(pin)": lambda t: ramp(t, 2.6 * NS, 1.08, 0.0)})
    assert modelbench.match_delay(tab, 1.08) == pytest.approx(0.60, abs=1e-6)


def test_match_before_the_deadline_fails(tmp_path):
    # a latch that lets MISS fall at 1.05 ns, before MLDB (2.05 ns), has no match delay
    tab = table(tmp_path, "match.txt", {"v(mldb)": lambda t: ramp(t, 2.0 * NS, 1.2, 0.0),
                                        "v(pin)": lambda t: ramp(t, 1.0 * NS, 1.2, 0.0)})
    with pytest.raises(ModelFitError, match="before the deadline"):
        modelbench.match_delay(tab, 1.2)


def test_match_that_never_falls_fails(tmp_path):
    # MISS starting low (the .ic lost) never falls through the level
    tab = table(tmp_path, "match.txt", {"v(mldb)": lambda t: ramp(t, 2.0 * NS, 1.2, 0.0),
                                        "v(pin)": lambda t: 0.0})
    with pytest.raises(ModelFitError, match="v\\(pin\\) never falls"):
        modelbench.match_delay(tab, 1.2)


def search_table(tmp_path, pinc):
    return table(tmp_path, "search.txt", {
        "v(clk)": lambda t: pulse(t, 0.5 * NS, 5.5 * NS),
        "v(mldb)": lambda t: low_pulse(t, 2.0 * NS, 5.6 * NS),
        "v(pina)": lambda t: pulse(t, 1.8 * NS, 6.5 * NS),
        "v(pinb)": lambda t: pulse(t, 1.9 * NS, 6.5 * NS),
        "v(pinc)": pinc})


def test_search_delays_known_answer(tmp_path):
    d = modelbench.search_delays(search_table(tmp_path, lambda t: ramp(t, 2.4 * NS, 1.2, 0.0)),
                                 1.2)
    assert d["t_spice_x_ns"] == pytest.approx(1.30, abs=1e-6)
    assert d["t_spice_y_ns"] == pytest.approx(1.40, abs=1e-6)
    assert d["t_spice_match_ns"] == pytest.approx(1.90, abs=1e-6)
    assert d["t_spice_mld_ns"] == pytest.approx(1.50, abs=1e-6)


def test_search_with_an_early_match_fails(tmp_path):
    # row C's MISS falls at 1.45 ns, before the deadline at 2.05
    with pytest.raises(ModelFitError, match="before the deadline"):
        modelbench.search_delays(search_table(tmp_path, lambda t: ramp(t, 1.4 * NS, 1.2, 0.0)),
                                 1.2)


def test_search_with_a_garbled_table_fails(tmp_path):
    p = tmp_path / "search.txt"
    p.write_text(" time v(clk) v(pinc)\n 0 0 1.2\n 1e-9 0.6 1.2\n 2e-9 1.2 x\n")
    with pytest.raises(ModelFitError, match="search.txt:4: not numeric"):
        read_table(p, need=["v(clk)", "v(pinc)"])


# --- the comparison -------------------------------------------------------------------------

SPICE = {"t_spice_x_ns": 1.0, "t_spice_y_ns": 1.0, "t_spice_match_ns": 2.0}


def test_compare_miss_worse_than_match():
    c = dict(modelbench.compare((1.1, 1.0, 2.04), SPICE))
    assert c["miss_err_pct"] == pytest.approx(10.0)
    assert c["match_err_pct"] == pytest.approx(2.0)
    assert c["delay_err_pct"] == pytest.approx(10.0)
    assert (c["t_model_ns"], c["t_spice_ns"]) == (1.1, 1.0)


def test_compare_match_worse_than_miss():
    c = dict(modelbench.compare((1.02, 1.0, 2.6), SPICE))
    assert c["miss_err_pct"] == pytest.approx(2.0)
    assert c["match_err_pct"] == pytest.approx(30.0)
    assert c["delay_err_pct"] == pytest.approx(30.0)
    assert (c["t_model_ns"], c["t_spice_ns"]) == (2.6, 2.0)


def test_compare_takes_the_worse_miss_path_in_either_order():
    cy = dict(modelbench.compare((1.0, 1.2, 2.0), SPICE))
    cx = dict(modelbench.compare((1.2, 1.0, 2.0), SPICE))
    for c in (cx, cy):
        assert c["miss_err_pct"] == pytest.approx(20.0)
        assert c["delay_err_pct"] == pytest.approx(20.0)
        assert c["t_model_ns"] == 1.2
    assert cx["err_x_pct"] == pytest.approx(20.0) and cx["err_y_pct"] == pytest.approx(0.0)
    assert cy["err_y_pct"] == pytest.approx(20.0) and cy["err_x_pct"] == pytest.approx(0.0)
    # delay_err_pct is printed last, as the row's figure
    assert modelbench.compare((1.0, 1.2, 2.0), SPICE)[-1][0] == "delay_err_pct"


def test_compare_needs_every_delay():
    with pytest.raises(KeyError):
        modelbench.compare((1.0, 1.0, 2.0), {"t_spice_x_ns": 1.0, "t_spice_y_ns": 1.0})
    with pytest.raises(ModelFitError):
        modelbench.compare((1.0, 1.0, 2.0), dict(SPICE, t_spice_match_ns=0.0))


def test_shipped_known_answer():
    c = dict(modelbench.compare_shipped((1.1, 1.0, 2.04), SPICE))
    assert c["shipped_err_pct"] == pytest.approx(10.0)
    assert (c["t_shipped_x_ns"], c["t_shipped_y_ns"], c["t_shipped_match_ns"]) == (1.1, 1.0, 2.04)
    # a model that is fast by as much reads the same
    assert dict(modelbench.compare_shipped((0.9, 1.0, 2.0), SPICE))["shipped_err_pct"] == \
        pytest.approx(10.0)


def test_shipped_takes_the_worse_of_miss_and_match_in_either_order():
    miss = dict(modelbench.compare_shipped((1.3, 1.0, 2.1), SPICE))
    match = dict(modelbench.compare_shipped((1.05, 1.0, 2.6), SPICE))
    assert miss["shipped_err_pct"] == pytest.approx(30.0)
    assert match["shipped_err_pct"] == pytest.approx(30.0)
    for order in ((1.0, 1.25, 2.0), (1.25, 1.0, 2.0)):
        assert dict(modelbench.compare_shipped(order, SPICE))["shipped_err_pct"] == \
            pytest.approx(25.0)
    assert modelbench.compare_shipped((1.0, 1.0, 2.0), SPICE)[-1][0] == "shipped_err_pct"


def test_shipped_needs_every_delay():
    with pytest.raises(KeyError):
        modelbench.compare_shipped((1.0, 1.0, 2.0), {"t_spice_x_ns": 1.0, "t_spice_match_ns": 2.0})
    with pytest.raises(ValueError):
        modelbench.compare_shipped((1.0, 2.0), SPICE)
    with pytest.raises(ModelFitError):
        modelbench.compare_shipped((1.0, float("nan"), 2.0), SPICE)
    with pytest.raises(ModelFitError):
        modelbench.compare_shipped((1.0, 1.0, 0.0), SPICE)


# --- the model in Icarus --------------------------------------------------------------------

P = {"VREF": 1.2, "TREF": 27.0, "T_SL": 1.0, "T_MLE": 0.3, "T_MLD": 1.8, "T_LATCH_MATCH": 0.4,
     "I_STK": 40e-6, "C_ML": 40e-15,
     "V_TRP": 0.6, "K_TRP": 0.5, "T_SA": 0.5,
     "VT0": 0.6, "KVT": -0.6e-3, "ALPHA": 1.5, "MU_EX": 0.7,
     "VT0_G": 0.55, "KVT_G": -0.5e-3, "ALPHA_G": 1.6, "MU_EX_G": 0.55}


def gate(p, v, t):
    law_g = {"VT0": p["VT0_G"], "KVT": p["KVT_G"], "ALPHA": p["ALPHA_G"], "MU_EX": p["MU_EX_G"],
             "TREF": p["TREF"]}
    return (v / p["VREF"]) * drive(p["VREF"], p["TREF"], law_g) / drive(v, t, law_g)


def expected_match(p, v, t):
    """t_match from the model's equations, in Python."""
    return (p["T_MLD"] + p["T_LATCH_MATCH"]) * gate(p, v, t)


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


def written_defaults():
    """The real parameters' defaults as model/tcam16x16.sv writes them."""
    text = modelbench.MODEL.read_text()
    return {k: float(v) for k, v in
            re.findall(r"parameter real (\w+)\s*=\s*([-+0-9.eE]+)", text)}


def test_shipped_bench_sets_only_the_operating_point():
    shipped = modelbench.testbench(None, [(1.08, -20.0)])
    assert "tcam16x16 #(.VDD(1.08), .TEMP(-20.0), .POWERUP(1)) dut0 " in shipped
    fitted = modelbench.testbench(P, [(1.08, -20.0)])
    assert "tcam16x16 #(.VDD(1.08), .TEMP(-20.0), .POWERUP(1), .VREF(1.2), " in fitted
    assert ".T_SL(1.0), " in fitted and ".T_SL(" not in shipped


def test_shipped_model_runs_on_its_written_defaults(tmp_path):
    d = written_defaults()
    assert set(modelbench.MODEL_PARAMS) <= set(d)
    pts = [(1.2, 27.0), (1.08, -20.0)]
    res = modelbench.run_model(tmp_path, None, pts, name="tb_shipped")
    for (v, t), (tx, ty, tc) in zip(pts, res):
        assert tx == pytest.approx(expected(d, v, t), abs=0.002)
        assert ty == tx
        assert tc == pytest.approx(expected_match(d, v, t), abs=0.002)
    assert (tmp_path / "tb_shipped.vvp.log").exists()


def test_model_known_answer_at_reference(tmp_path):
    # miss: T_SL 1.0 + C_ML (1.2 - 0.6) / I_STK = 0.6 + T_SA 0.5 = 2.1 ns, on both paths;
    # match: T_MLD 1.8 + T_LATCH_MATCH 0.4 = 2.2 ns
    (tx, ty, tc), = modelbench.run_model(tmp_path, P, [(1.2, 27.0)])
    assert tx == pytest.approx(2.1, abs=0.002)
    assert ty == pytest.approx(2.1, abs=0.002)
    assert tc == pytest.approx(2.2, abs=0.002)


def test_model_follows_its_laws_off_reference(tmp_path):
    pts = [(1.08, -20.0), (1.32, 85.0)]
    res = modelbench.run_model(tmp_path, P, pts)
    for (v, t), (tx, ty, tc) in zip(pts, res):
        assert tx == pytest.approx(expected(P, v, t), abs=0.002)
        assert ty == tx
        assert tc == pytest.approx(expected_match(P, v, t), abs=0.002)
    # slower at low supply than at high
    assert res[0][0] > res[1][0]
    assert res[0][2] > res[1][2]


def test_miss_waits_for_the_latch(tmp_path):
    # a MISS latch whose miss side opens late sets the miss delay (its deadline later still)
    p = dict(P, T_MLE=3.0, T_MLD=3.5)
    (tx, _, tc), = modelbench.run_model(tmp_path, p, [(1.2, 27.0)])
    assert tx == pytest.approx(3.0, abs=0.002)
    assert tc == pytest.approx(3.9, abs=0.002)


def test_deadline_moves_the_match_alone(tmp_path):
    # a later deadline and a slower match side: the match moves by both, the miss not at all
    p = dict(P, T_MLD=3.0, T_LATCH_MATCH=0.8)
    (tx, ty, tc), = modelbench.run_model(tmp_path, p, [(1.2, 27.0)])
    assert (tx, ty) == (pytest.approx(2.1, abs=0.002), pytest.approx(2.1, abs=0.002))
    assert tc == pytest.approx(3.8, abs=0.002)


def test_deadline_before_the_miss_fails_the_bench(tmp_path):
    # the match side opens at 1.4 ns, before the miss at 2.1: rows A and B pass through x
    with pytest.raises(modelbench.BenchError, match="row 0's MISS moved 2 times"):
        modelbench.run_model(tmp_path, dict(P, T_MLD=1.0), [(1.2, 27.0)])


# one row's MISS through five searches: match, miss, miss, match, match; each change printed as
# "search time value" (time from that search's CLK rise)
EVENTS_TB = """`timescale 1ns / 1ps
module tb_events;
  reg CLK = 0, WE = 0, RE = 0, SE = 0;
  reg [3:0] A = 0;
  reg [15:0] WD = 0, WM = 0, K = 0, KM = 0;
  wire [15:0] RD, RM, MISS;
  integer s = 0;
  realtime tr = 0;
  tcam16x16 #(.POWERUP(1), %s) dut (.CLK(CLK), .WE(WE), .RE(RE), .SE(SE), .A(A), .WD(WD),
    .WM(WM), .K(K), .KM(KM), .RD(RD), .RM(RM), .MISS(MISS));
  always @(MISS[0]) if (s > 0) $display("%%0d %%0.3f %%b", s, $realtime - tr, MISS[0]);
  task search(input [15:0] key);
    begin K = key; #15 CLK = 1; s = s + 1; tr = $realtime; #10 CLK = 0; end
  endtask
  initial begin
    #5 WE = 1; A = 0; WD = 16'h00ff; WM = 16'h0000; #15 CLK = 1; #10 CLK = 0;
    WE = 0; SE = 1;
    search(16'h00ff); search(16'h00fe); search(16'h00fe); search(16'h00ff); search(16'h00ff);
    $finish;
  end
endmodule
"""


def miss_events(tmp_path, p):
    ov = ", ".join(f".{k}({p[k]!r})" for k in modelbench.MODEL_PARAMS)
    (tmp_path / "tb_events.sv").write_text(EVENTS_TB % ov)
    exe = tmp_path / "tb_events.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(modelbench.MODEL),
                    str(tmp_path / "tb_events.sv")], check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(exe)], check=True, capture_output=True,
                         text=True).stdout
    return [(int(a), float(b), c) for a, b, c in re.findall(r"^(\d+) (\S+) ([01xz])$", out, re.M)]


def test_shipped_run_reports_a_race_and_keeps_the_final_times(tmp_path):
    # the match side opens at 1.4 ns, before the miss at 2.1: rows A and B go x, then 1; the
    # times are the final values', and every wrong move is reported, not raised
    res, wrong = modelbench.model_times(tmp_path, dict(P, T_MLD=1.0), [(1.2, 27.0)], "tb_race")
    (tx, ty, tc), = res
    assert (tx, ty) == (pytest.approx(2.1, abs=0.002), pytest.approx(2.1, abs=0.002))
    assert tc == pytest.approx(1.4, abs=0.002)
    assert "point 0: row 0's MISS moved 2 times in the search" in wrong
    assert "point 0: row 1's MISS moved 2 times in the search" in wrong
    assert "point 0: MISS moved in the repeated search" in wrong
    assert len(wrong) == 3


def test_miss_is_still_on_a_repeated_result(tmp_path):
    # searches 1..5: match (from x), miss, the same miss, match, the same match. Only the
    # changes move MISS: 0 at t_match, 1 at t_search(1), 0 at t_match; never a dip between
    assert miss_events(tmp_path, P) == [(1, 2.2, "0"), (2, 2.1, "1"), (4, 2.2, "0")]


def test_miss_after_the_deadline_is_unknown_until_it_resolves(tmp_path):
    # the match side opens at 1.4 ns, before a single-bit miss resolves at 2.1 ns: each miss
    # search shows x from 1.4 ns, then 1 (a repeated miss included); the matches are as before
    p = dict(P, T_MLD=1.0)
    assert miss_events(tmp_path, p) == [(1, 1.4, "0"), (2, 1.4, "x"), (2, 2.1, "1"),
                                        (3, 1.4, "x"), (3, 2.1, "1"), (4, 1.4, "0")]
