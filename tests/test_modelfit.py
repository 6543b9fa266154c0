"""Tests of dun_tcam.modelfit, the measurements that give the model's parameters.

Known answers, each tight enough to catch a factor of 2, a rise taken for a fall, or a sign:
- a straight ramp crosses a level at (level - v0) / slope;
- a constant current I into a capacitance C falls by dV in C dV / I;
- a piecewise-linear inverter from vdd to 0 between a and b switches (vout = vin) at
  vdd b / (vdd + b - a);
- currents made from a drive law with known coefficients give those coefficients back.
Inputs are generated here; tests/cases/modelfit_garbled.txt is a wrdata table with a broken line.
"""
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from dun_tcam import modelfit  # noqa: E402
from dun_tcam.modelfit import ModelFitError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def write_table(path, names, rows):
    with open(path, "w") as f:
        f.write(" " + "  ".join(f"{n:<16}" for n in names) + "\n")
        for r in rows:
            f.write(" " + "  ".join(f"{v: .10e}" for v in r) + "\n")
    return str(path)


def pulse(t, t_rise, t_fall, edge=0.1, vdd=1.2):
    """A trapezoid: 0, rising over `edge` from t_rise, vdd, falling over `edge` from t_fall."""
    if t <= t_rise:
        return 0.0
    if t <= t_rise + edge:
        return vdd * (t - t_rise) / edge
    if t <= t_fall:
        return vdd
    if t <= t_fall + edge:
        return vdd * (1 - (t - t_fall) / edge)
    return 0.0


TIMES = [k * 0.01 for k in range(501)]  # 0 .. 5 (ns, as plain numbers)


# --- reading tables -------------------------------------------------------------------------

def test_table_reads_columns_by_name(tmp_path):
    p = write_table(tmp_path / "t.txt", ["time", "v(clk)", "v(sl15)"],
                    [(0.0, 0.0, 0.1), (1.0, 0.5, 0.2), (2.0, 1.0, 0.3)])
    t = modelfit.read_table(p, need=["v(CLK)", "v(sl15)"])
    assert t[""] == [0.0, 1.0, 2.0]
    assert modelfit.column(t, "V(CLK)") == [0.0, 0.5, 1.0]
    assert modelfit.column(t, "v(sl15)") == [0.1, 0.2, 0.3]


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelFitError, match="cannot read"):
        modelfit.read_table(tmp_path / "absent.txt")


def test_garbled_line_fails():
    with pytest.raises(ModelFitError, match=r"modelfit_garbled.txt:4: not numeric"):
        modelfit.read_table(os.path.join(CASES, "modelfit_garbled.txt"))


def test_short_line_fails(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text(" time v(a) v(b)\n 0 0 0\n 1 1\n 2 2 2\n")
    with pytest.raises(ModelFitError, match=":3: 2 columns, the header names 3"):
        modelfit.read_table(p)


def test_table_without_names_fails(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text(" 0 0\n 1 1\n")
    with pytest.raises(ModelFitError, match="no line of column names"):
        modelfit.read_table(p)


def test_missing_column_and_empty_table_fail(tmp_path):
    p = write_table(tmp_path / "t.txt", ["time", "v(a)"], [(0, 0), (1, 1)])
    with pytest.raises(ModelFitError, match="no column 'v\\(miss\\)'"):
        modelfit.read_table(p, need=["v(miss)"])
    q = tmp_path / "e.txt"
    q.write_text("")
    with pytest.raises(ModelFitError, match="empty"):
        modelfit.read_table(q)
    r = tmp_path / "one.txt"
    r.write_text(" time v(a)\n 0 0\n")
    with pytest.raises(ModelFitError, match="1 data lines"):
        modelfit.read_table(r)


def test_not_finite_value_fails(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text(" time v(a)\n 0 0\n 1 nan\n")
    with pytest.raises(ModelFitError, match="not finite"):
        modelfit.read_table(p)


# --- crossings and delays -------------------------------------------------------------------

def test_ramp_crossing_known_answer():
    v = [0.2 + 0.5 * t for t in TIMES]  # 0.5 per unit time from 0.2
    assert modelfit.crossing(TIMES, v, 0.6, "rise") == pytest.approx(0.8, abs=1e-9)
    fall = [2.0 - 0.5 * t for t in TIMES]
    assert modelfit.crossing(TIMES, fall, 0.6, "fall") == pytest.approx(2.8, abs=1e-9)


def test_edge_is_respected():
    # rises through 0.6 at 1.05 and falls through it at 3.05: a fall is never taken for a rise
    v = [pulse(t, 1.0, 3.0) for t in TIMES]
    assert modelfit.crossing(TIMES, v, 0.6, "rise") == pytest.approx(1.05, abs=1e-9)
    assert modelfit.crossing(TIMES, v, 0.6, "fall") == pytest.approx(3.05, abs=1e-9)
    ramp = [0.5 * t for t in TIMES]
    with pytest.raises(ModelFitError, match="never falls"):
        modelfit.crossing(TIMES, ramp, 0.6, "fall")


def test_signal_that_never_crosses_fails():
    flat = [0.3] * len(TIMES)
    with pytest.raises(ModelFitError, match="never rises through 0.6"):
        modelfit.crossing(TIMES, flat, 0.6, "rise", what="v(miss)")
    # starting above the level is no rise
    high = [1.2] * len(TIMES)
    with pytest.raises(ModelFitError):
        modelfit.crossing(TIMES, high, 0.6, "rise")


def test_first_crossing_in_either_order():
    # two rising crossings, a slow one and a fast one, in both orders: the earlier one is taken
    slow_first = [pulse(t, 1.0, 2.0, edge=0.4) if t < 2.5 else pulse(t, 3.0, 4.0, edge=0.04)
                  for t in TIMES]
    fast_first = [pulse(t, 1.0, 2.0, edge=0.04) if t < 2.5 else pulse(t, 3.0, 4.0, edge=0.4)
                  for t in TIMES]
    assert modelfit.crossing(TIMES, slow_first, 0.6, "rise") == pytest.approx(1.2, abs=1e-9)
    assert modelfit.crossing(TIMES, fast_first, 0.6, "rise") == pytest.approx(1.02, abs=1e-9)
    assert modelfit.crossing(TIMES, slow_first, 0.6, "rise", after=2.5) == \
        pytest.approx(3.02, abs=1e-9)
    assert modelfit.crossing(TIMES, fast_first, 0.6, "rise", after=2.5) == \
        pytest.approx(3.2, abs=1e-9)


def test_delay_known_answer_and_order(tmp_path):
    rows = [(t, pulse(t, 0.5, 4.0), pulse(t, 1.3, 2.0), pulse(t, 0.2, 0.3)) for t in TIMES]
    p = write_table(tmp_path / "w.txt", ["time", "v(clk)", "v(sl)", "v(early)"], rows)
    tab = modelfit.read_table(p)
    # CLK at 0.6 rises at 0.55, SL at 1.35: 0.80
    assert modelfit.delay(tab, "v(clk)", 0.6, "rise", "v(sl)", 0.6, "rise") == \
        pytest.approx(0.80, abs=1e-9)
    # SL's fall (2.05) is not its rise
    assert modelfit.delay(tab, "v(clk)", 0.6, "rise", "v(sl)", 0.6, "fall") == \
        pytest.approx(1.50, abs=1e-9)
    # an edge before the reference edge is not counted: 'early' pulses before CLK and never after
    with pytest.raises(ModelFitError, match="v\\(early\\) never rises"):
        modelfit.delay(tab, "v(clk)", 0.6, "rise", "v(early)", 0.6, "rise")


def test_value_at():
    x = [1.0, 1.1, 1.2, 1.3]
    y = [10.0, 20.0, 40.0, 80.0]
    assert modelfit.value_at(x, y, 1.15) == pytest.approx(30.0)
    assert modelfit.value_at(x, y, 1.2) == pytest.approx(40.0)
    with pytest.raises(ModelFitError, match="outside the sweep"):
        modelfit.value_at(x, y, 1.35)


# --- switching point and capacitance --------------------------------------------------------

def pwl_inverter(a, b, vdd=1.2, n=601):
    vin = [vdd * k / (n - 1) for k in range(n)]
    vout = [vdd if v <= a else 0.0 if v >= b else vdd * (b - v) / (b - a) for v in vin]
    return vin, vout


def test_switching_point_known_answer():
    for a, b in ((0.4, 0.7), (0.55, 0.65)):
        vin, vout = pwl_inverter(a, b)
        vm = 1.2 * b / (1.2 + b - a)
        assert modelfit.switching_point(vin, vout) == pytest.approx(vm, abs=1e-6)


def test_switching_point_of_a_non_inverting_stage_fails():
    vin, vout = pwl_inverter(0.4, 0.7)
    buf = [1.2 - v for v in vout]  # rises with vin
    with pytest.raises(ModelFitError):
        modelfit.switching_point(vin, buf)


def test_cap_from_ramp_known_answer():
    c, i, vdd = 40e-15, 50e-6, 1.2
    t = [k * 1e-12 for k in range(2001)]  # 2 ns
    v = [vdd if s < 0.2e-9 else max(0.0, vdd - i * (s - 0.2e-9) / c) for s in t]
    assert modelfit.cap_from_ramp(t, v, i, 1.1, 0.6) == pytest.approx(c, rel=1e-3)
    # a current given as a negative number, or a swing given upside down, is an error
    with pytest.raises(ModelFitError, match="positive"):
        modelfit.cap_from_ramp(t, v, -i, 1.1, 0.6)
    with pytest.raises(ModelFitError, match="must lie above"):
        modelfit.cap_from_ramp(t, v, i, 0.6, 1.1)


# --- drive law ------------------------------------------------------------------------------

LAW = {"VT0": 0.45, "KVT": -0.8e-3, "ALPHA": 1.4, "MU_EX": 1.2, "TREF": 27.0}


def law_points(p, k=50e-6, temps=(-20.0, 27.0, 85.0)):
    vs = [0.95 + 0.025 * j for j in range(21)]
    return [(v, t, k * modelfit.drive(v, t, p)) for t in temps for v in vs]


def test_drive_law_known_answer():
    pts = law_points(LAW)
    fit = modelfit.fit_drive_law(pts, 1.2, 27.0)
    assert fit["VT0"] == pytest.approx(0.45, abs=0.01)
    assert fit["KVT"] == pytest.approx(-0.8e-3, abs=0.05e-3)
    assert fit["ALPHA"] == pytest.approx(1.4, abs=0.03)
    assert fit["MU_EX"] == pytest.approx(1.2, abs=0.05)
    assert fit["rms_pct"] < 0.1
    assert fit["K"] == pytest.approx(50e-6 * modelfit.drive(1.2, 27.0, LAW), rel=1e-3)


def test_drive_law_signs():
    # a threshold that rises with temperature and a mobility that does too: the signs come back
    p = dict(LAW, KVT=+0.5e-3, MU_EX=-0.5)
    fit = modelfit.fit_drive_law(law_points(p), 1.2, 27.0)
    assert fit["KVT"] == pytest.approx(0.5e-3, abs=0.05e-3)
    assert fit["MU_EX"] == pytest.approx(-0.5, abs=0.05)


def test_drive_law_needs_two_temperatures_and_positive_currents():
    pts = law_points(LAW, temps=(27.0,))
    with pytest.raises(ModelFitError, match="2 or more temperatures"):
        modelfit.fit_drive_law(pts, 1.2, 27.0)
    pts = law_points(LAW)
    pts[3] = (pts[3][0], pts[3][1], -1e-6)
    with pytest.raises(ModelFitError, match="current <= 0"):
        modelfit.fit_drive_law(pts, 1.2, 27.0)


# --- the comparison -------------------------------------------------------------------------

def test_error_pct_known_answer():
    assert modelfit.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert modelfit.error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert modelfit.error_pct(2.0, 1.0) == pytest.approx(100.0)
    with pytest.raises(ModelFitError):
        modelfit.error_pct(1.0, 0.0)
    with pytest.raises(ModelFitError):
        modelfit.error_pct(math.nan, 1.0)


def test_worst_error_in_either_order():
    assert modelfit.worst_error_pct([(1.1, 1.0), (1.3, 1.0)]) == (pytest.approx(30.0), 1)
    assert modelfit.worst_error_pct([(1.3, 1.0), (1.1, 1.0)]) == (pytest.approx(30.0), 0)
    with pytest.raises(ModelFitError):
        modelfit.worst_error_pct([])
