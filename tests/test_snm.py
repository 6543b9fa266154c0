"""Tests of dun_tcam.snm, the largest-square SNM of a butterfly.

Known answers:
- ideal inverters (steps) switching at a and b, supply V: the upper-left lobe holds a square of
  min(a, V - b), the lower-right one of min(V - a, b);
- identical symmetric piecewise-linear inverters with a transition of width w: (V - w) / 2;
- the place of each square: ideal inverters switching at a and b = V - a (supply V) make each lobe
  itself a square, the upper-left one [0, a] x [b, V] (corners (a, V) on curve 1 and (0, b) on
  curve 2) and the lower-right one [a, V] x [0, b] (corners (a, 0) and (V, b)).
"""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from dun_tcam import snm  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
STEP = 1e-6  # width of an ideal step's edge, V


def step_vtc(vth, vdd=1.0, n=101):
    """An ideal inverter switching at vth, sampled with an edge of STEP volts."""
    xs = sorted({round(vdd * i / (n - 1), 9) for i in range(n)} | {vth - STEP / 2, vth + STEP / 2})
    return xs, [vdd if x < vth else 0.0 for x in xs]


def pwl_vtc(lo, hi, vdd=1.2, rail=1e-3, n=61):
    """Falling piecewise-linear inverter, transition lo..hi, rails with a small slope."""
    def f(x):
        if x < lo:
            return vdd - rail * x
        if x > hi:
            return rail * (vdd - x)
        y0, y1 = vdd - rail * lo, rail * (vdd - hi)
        return y0 + (y1 - y0) * (x - lo) / (hi - lo)
    xs = sorted({round(vdd * i / (n - 1), 9) for i in range(n)} | {lo, hi})
    return xs, [f(x) for x in xs]


def write(path, vtc, header=True):
    with open(path, "w") as f:
        if header:
            f.write(" v-sweep         v(out)\n")
        for x, y in zip(*vtc):
            f.write(f" {x:.9e}  {y:.9e}\n")
    return str(path)


def cli(*args):
    return subprocess.run([sys.executable, "-m", "dun_tcam.snm", *args], cwd=ROOT,
                          capture_output=True, text=True)


# --- known answers ------------------------------------------------------------------------

def test_ideal_symmetric_butterfly_is_half_supply():
    v = step_vtc(0.6, vdd=1.2)
    assert snm.snm(v, v) == pytest.approx(0.6, abs=1e-4)


def test_pwl_symmetric_known_answer_catches_factor_2_and_diagonal():
    # (1.2 - 0.24) / 2 = 0.48 V; a diagonal would read 0.68, a half 0.24
    v = pwl_vtc(0.48, 0.72)
    assert snm.snm(v, v) == pytest.approx(0.48, abs=2e-3)


def test_unmirrored_curve_gives_no_butterfly():
    # the second file already mirrored (axes swapped): the code mirrors it again, the two
    # curves coincide and no lobe is left; a code that forgot to mirror would read 0.48 here
    v = pwl_vtc(0.48, 0.72)
    swapped = (v[1][::-1], v[0][::-1])
    assert snm.snm(v, swapped) == pytest.approx(0.0, abs=2e-3)


def test_unequal_lobes_smaller_is_the_margin_upper_left_larger():
    a, b = step_vtc(0.4), step_vtc(0.3)
    ul, lr = snm.lobes(a, b)
    assert ul == pytest.approx(0.4, abs=1e-4)
    assert lr == pytest.approx(0.3, abs=1e-4)
    assert snm.snm(a, b) == pytest.approx(0.3, abs=1e-4)


def test_unequal_lobes_smaller_is_the_margin_lower_right_larger():
    a, b = step_vtc(0.6), step_vtc(0.7)
    ul, lr = snm.lobes(a, b)
    assert ul == pytest.approx(0.3, abs=1e-4)
    assert lr == pytest.approx(0.4, abs=1e-4)
    assert snm.snm(a, b) == pytest.approx(0.3, abs=1e-4)


def test_file_order_swapped_gives_the_same_margin_and_swaps_the_lobes():
    a, b = step_vtc(0.4), step_vtc(0.3)
    assert snm.lobes(b, a) == pytest.approx(tuple(reversed(snm.lobes(a, b))), abs=1e-4)
    assert snm.snm(b, a) == pytest.approx(0.3, abs=1e-4)


def test_skewed_and_monostable_cells():
    # thresholds 0.1 and 0.9: lower-right lobe min(0.9, 0.9), upper-left min(0.1, 0.1)
    assert snm.lobes(step_vtc(0.1), step_vtc(0.9)) == pytest.approx((0.1, 0.9), abs=1e-4)
    assert snm.snm(step_vtc(0.1), step_vtc(0.9)) == pytest.approx(0.1, abs=1e-4)
    a = pwl_vtc(0.0, 1.2)  # gain 1 everywhere: the curves coincide, no lobe
    assert snm.snm(a, a) == pytest.approx(0.0, abs=2e-3)


# --- the place of each square (squares(), for drawing) ---------------------------------------

def on_curve1(vtc, point, tol=1e-9):
    """The point (x, y) lies on curve 1 drawn as y = f1(x)."""
    x, y = point
    return abs(snm._interp(vtc[0], vtc[1], x) - y) <= tol


def on_curve2(vtc, point, tol=1e-9):
    """The point (x, y) lies on curve 2 drawn mirrored, x = f2(y)."""
    x, y = point
    return abs(snm._interp(vtc[0], vtc[1], y) - x) <= tol


def check_square(sq, v1, v2):
    """Corners on the curves, on one 45-degree line x - y = c, a side apart in x and in y."""
    (xa, ya), (xb, yb) = sq.on_vtc1, sq.on_vtc2
    assert xa - ya == pytest.approx(sq.c, abs=1e-9)
    assert xb - yb == pytest.approx(sq.c, abs=1e-9)
    sign = 1.0 if sq.lobe == "upper-left" else -1.0
    assert sign * (xa - xb) == pytest.approx(sq.side, abs=1e-12)
    assert sign * (ya - yb) == pytest.approx(sq.side, abs=1e-12)
    assert on_curve1(v1, sq.on_vtc1) and on_curve2(v2, sq.on_vtc2)


@pytest.mark.parametrize("a, small, big", [(0.4, "upper-left", "lower-right"),
                                           (0.6, "lower-right", "upper-left")])
def test_squares_known_corners_unequal_lobes(a, small, big):
    # ideal inverters at a and 1 - a: each lobe is itself a square, so its corners are known;
    # a = 0.4 makes the upper-left lobe the smaller (0.4 against 0.6), a = 0.6 the lower-right
    v1, v2 = step_vtc(a), step_vtc(1.0 - a)
    ul, lr = snm.squares(v1, v2)
    assert (ul.lobe, lr.lobe) == ("upper-left", "lower-right")
    assert ul.side == pytest.approx(a, abs=1e-4)
    assert lr.side == pytest.approx(1.0 - a, abs=1e-4)
    assert ul.on_vtc1 == pytest.approx((a, 1.0), abs=1e-4)
    assert ul.on_vtc2 == pytest.approx((0.0, 1.0 - a), abs=1e-4)
    assert lr.on_vtc1 == pytest.approx((a, 0.0), abs=1e-4)
    assert lr.on_vtc2 == pytest.approx((1.0, 1.0 - a), abs=1e-4)
    assert min((ul, lr), key=lambda q: q.side).lobe == small
    assert max((ul, lr), key=lambda q: q.side).lobe == big
    for sq in (ul, lr):
        check_square(sq, v1, v2)


@pytest.mark.parametrize("v1, v2", [
    (step_vtc(0.4), step_vtc(0.3)),            # upper-left the larger
    (step_vtc(0.6), step_vtc(0.7)),            # lower-right the larger
    (pwl_vtc(0.48, 0.72), pwl_vtc(0.48, 0.72)),
    (pwl_vtc(0.40, 0.70), pwl_vtc(0.55, 0.75)),
])
def test_squares_agree_with_lobes_and_lie_on_the_curves(v1, v2):
    ul, lr = snm.squares(v1, v2)
    assert (ul.side, lr.side) == snm.lobes(v1, v2)  # the same figures, not near ones
    assert min(ul.side, lr.side) == snm.snm(v1, v2)
    for sq in (ul, lr):
        check_square(sq, v1, v2)


def test_squares_pwl_symmetric_sits_on_the_diagonal_mirror():
    # identical symmetric curves: the two squares are mirror images about y = x
    v = pwl_vtc(0.48, 0.72)
    ul, lr = snm.squares(v, v)
    assert ul.side == pytest.approx(lr.side, abs=1e-12)
    assert ul.c == pytest.approx(-lr.c, abs=1e-9)
    assert ul.on_vtc1 == pytest.approx(lr.on_vtc2[::-1], abs=1e-9)


def test_squares_vanished_lobe_has_no_corners():
    # curve 1 the straight line y = 1 - x, curve 2 bent below it (x = 0.3 at y = 0.5): the
    # mirrored curve 2 lies left of curve 1 everywhere, so only the upper-left lobe is there
    line, bent = ([0.0, 0.5, 1.0], [1.0, 0.5, 0.0]), ([0.0, 0.5, 1.0], [1.0, 0.3, 0.0])
    ul, lr = snm.squares(line, bent)
    assert ul.side > 0.05 and ul.on_vtc1 is not None
    check_square(ul, line, bent)
    assert lr == ("lower-right", 0.0, None, None, None)
    assert snm.snm(line, bent) == 0.0


def test_squares_garbled_input_fails():
    good = snm.read_vtc(os.path.join(CASES, "snm_pwl_vtc.txt"))
    with pytest.raises(snm.SnmError):  # a garbled file is refused before any square
        snm.squares(good, snm.read_vtc(os.path.join(CASES, "snm_garbled.txt")))
    short = ([0.4, 0.5, 0.6], [1.0, 0.5, 0.0])  # sweep short of the other curve's swing
    with pytest.raises(snm.SnmError):
        snm.squares(good, short)
    with pytest.raises(snm.SnmError):
        snm.squares(short, good)


# --- the command line -----------------------------------------------------------------------

def test_cli_prints_millivolts(tmp_path):
    a = write(tmp_path / "a.txt", step_vtc(0.4))
    b = write(tmp_path / "b.txt", step_vtc(0.3), header=False)
    r = cli(a, b)
    assert r.returncode == 0, r.stderr
    name, value = r.stdout.strip().split(" = ")
    assert name == "snm_mv"
    assert float(value) == pytest.approx(300.0, abs=0.2)


def test_cli_reads_wrdata_case():
    case = os.path.join(CASES, "snm_pwl_vtc.txt")
    r = cli(case, case)
    assert r.returncode == 0, r.stderr
    assert float(r.stdout.split("=")[1]) == pytest.approx(480.0, abs=2.0)


def bad(r):
    assert r.returncode != 0
    assert "snm_mv" not in r.stdout
    assert r.stderr.strip()


def test_missing_file_fails(tmp_path):
    good = write(tmp_path / "a.txt", step_vtc(0.5))
    bad(cli(good, str(tmp_path / "nope.txt")))
    bad(cli(good))


def test_empty_file_fails(tmp_path):
    good = write(tmp_path / "a.txt", step_vtc(0.5))
    empty = tmp_path / "e.txt"
    empty.write_text("")
    bad(cli(good, str(empty)))
    header_only = tmp_path / "h.txt"
    header_only.write_text(" v-sweep v(qb)\n")
    bad(cli(str(header_only), good))


def test_garbled_case_fails():
    good = os.path.join(CASES, "snm_pwl_vtc.txt")
    bad(cli(good, os.path.join(CASES, "snm_garbled.txt")))


@pytest.mark.parametrize("text, why", [
    ("0 1\n0.5 0.5 0.2\n1 0\n", "three columns"),
    ("0 1\n0.5 nan\n1 0\n", "not finite"),
    ("0 0\n0.5 0.5\n1 1\n", "rising: not an inverter"),
    ("0 1\n0.5 0\n0.7 0.9\n1 0\n", "not monotone"),
    ("0 1\n0.5 0.5\n0.5 0.4\n1 0\n", "vin repeats"),
    ("0.4 1\n0.5 0.5\n0.6 0\n", "sweep too short"),
])
def test_garbled_inputs_fail(tmp_path, text, why):
    good = write(tmp_path / "a.txt", step_vtc(0.5))
    g = tmp_path / "g.txt"
    g.write_text(text)
    bad(cli(good, str(g)))
    with pytest.raises(snm.SnmError):
        snm.snm(snm.read_vtc(good), snm.read_vtc(str(g)))
