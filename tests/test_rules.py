"""Tests of dun_tcam.rules on small layouts written here."""
import os
import subprocess
import sys

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from dun_tcam import rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
M1, M2, TM2 = (8, 0), (10, 0), (134, 0)


def box(key, x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=key[0], datatype=key[1])


def tie(x0, y0, x1, y1):
    return [box(ACTIV, x0, y0, x1, y1), box(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)]


def write(tmp_path, shapes, name="t.gds"):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.new_cell("top").add(*shapes)
    path = str(tmp_path / name)
    lib.write_gds(path)
    return path


def figures(tmp_path, shapes):
    return dict(rules.measure(rules.load(write(tmp_path, shapes))))


def both_orders(tmp_path, shapes):
    ahead = figures(tmp_path, shapes)
    assert figures(tmp_path, shapes[::-1]) == ahead
    return ahead


def run(*args):
    return subprocess.run([sys.executable, "-m", "dun_tcam.rules", *args], cwd=ROOT,
                          capture_output=True, text=True)


# LU.b

def test_lub_euclidean_known_answer(tmp_path):
    # farthest N+ corner (16, 21) from the tie corner (1, 1): 15 and 20, so 25 (not 35 or 20)
    out = both_orders(tmp_path, tie(0, 0, 1, 1) + [box(ACTIV, 15, 20, 16, 21)])
    assert out["lub_nplus_areas"] == 1
    assert out["lub_max_um"] == pytest.approx(25.0, abs=0.01)


def test_lub_every_point_counts(tmp_path):
    # a long N+ strip starting beside the tie: its far end is 24 um away
    out = figures(tmp_path, tie(0, 0, 1, 1) + [box(ACTIV, 1.5, 0, 25, 1)])
    assert out["lub_max_um"] == pytest.approx(24.0, abs=0.01)


def test_lub_nearest_tie_and_worst_area(tmp_path):
    # one N+ box reaches 25 um from the first tie, the other 12 um from the second
    shapes = (tie(0, 0, 1, 1) + [box(ACTIV, 25, 0, 26, 1)]
              + tie(100, 0, 101, 1) + [box(ACTIV, 88, 0, 89, 1)])
    out = both_orders(tmp_path, shapes)
    assert out["lub_nplus_areas"] == 2
    assert out["lub_max_um"] == pytest.approx(25.0, abs=0.01)


def test_lub_ignores_nwell(tmp_path):
    shapes = tie(0, 0, 1, 1) + [box(ACTIV, 5, 0, 6, 1), box(ACTIV, 60, 0, 61, 1),
                                box(NWELL, 59, -1, 62, 2)]
    out = figures(tmp_path, shapes)
    assert out["lub_nplus_areas"] == 1
    assert out["lub_max_um"] == pytest.approx(5.0, abs=0.01)


def test_lub_without_tie_fails(tmp_path):
    path = write(tmp_path, [box(ACTIV, 0, 0, 1, 1)])
    result = run(path)
    assert result.returncode != 0
    assert "no substrate tie" in result.stderr
    assert "lub_max_um" not in result.stdout


# Wide-line space

def test_wide_line_neighbour_known_answer(tmp_path):
    shapes = [box(M1, 0, 0, 0.5, 5), box(M1, 0.7, 0, 0.86, 5)]
    out = both_orders(tmp_path, shapes)
    assert out["m1_wide_lines"] == 1
    assert out["m1_wide_space_um"] == pytest.approx(0.20, abs=1e-6)
    assert out["m1_wide10_lines"] == 0
    assert "m1_wide10_space_um" not in out


@pytest.mark.parametrize("side", ["left", "right", "below", "above"])
def test_wide_line_either_side(tmp_path, side):
    wide = {"left": (0, 0, 0.5, 5), "right": (0, 0, 0.5, 5),
            "below": (0, 0, 5, 0.5), "above": (0, 0, 5, 0.5)}[side]
    other = {"left": (-0.36, 0, -0.2, 5), "right": (0.7, 0, 0.86, 5),
             "below": (0, -0.36, 5, -0.2), "above": (0, 0.7, 5, 0.86)}[side]
    out = figures(tmp_path, [box(M1, *wide), box(M1, *other)])
    assert out["m1_wide_space_um"] == pytest.approx(0.20, abs=1e-6)


def test_wide_line_at_45_degrees(tmp_path):
    wide = gdstk.Polygon([(0, 0), (5, 5), (4.6, 5.4), (-0.4, 0.4)], layer=8)
    other = gdstk.Polygon([(0.2, -0.2), (0.4, -0.4), (5.4, 4.6), (5.2, 4.8)], layer=8)
    out = figures(tmp_path, [wide, other])
    assert out["m1_wide_lines"] == 1
    assert out["m1_wide_space_um"] == pytest.approx(0.2 * 2 ** 0.5, abs=1e-3)


def test_narrow_line_not_counted(tmp_path):
    # exactly 0.30 um is no wider than the M1.e width
    out = figures(tmp_path, [box(M1, 0, 0, 0.3, 5), box(M1, 0.5, 0, 0.66, 5)])
    assert out["m1_wide_lines"] == 0
    assert "m1_wide_space_um" not in out


def test_short_run_not_counted(tmp_path):
    # 0.20 um over 0.9 um of run on one side, 0.35 um over 5 um on the other
    shapes = [box(M1, 0, 0, 0.5, 5), box(M1, 0.7, 2, 0.86, 2.9), box(M1, -0.51, 0, -0.35, 5)]
    out = both_orders(tmp_path, shapes)
    assert out["m1_wide_space_um"] == pytest.approx(0.35, abs=1e-6)


def test_run_is_the_overlap(tmp_path):
    # a 5 um neighbour offset by 4.2 um along the line overlaps it by 0.8 um only
    out = figures(tmp_path, [box(M1, 0, 0, 0.5, 5), box(M1, 0.7, 4.2, 0.86, 9.2)])
    assert "m1_wide_space_um" not in out


def test_worst_of_two_wide_lines(tmp_path):
    shapes = [box(M2, 0, 0, 0.5, 5), box(M2, 0.8, 0, 1.0, 5),
              box(M2, 10, 0, 10.5, 5), box(M2, 10.74, 0, 10.94, 5)]
    out = both_orders(tmp_path, shapes)
    assert out["m2_wide_lines"] == 2
    assert out["m2_wide_space_um"] == pytest.approx(0.24, abs=1e-6)
    assert out["m1_wide_lines"] == 0


def test_hole_slit_is_no_space(tmp_path):
    # a wide frame around a line 0.25 um from its inner edge: the hole's slit must not read 0
    frame = gdstk.boolean(box(M1, 0, 0, 10, 10), box(M1, 2, 2, 8, 8), "not", layer=8)
    out = figures(tmp_path, frame + [box(M1, 2.25, 3, 2.45, 7)])
    assert out["m1_wide_space_um"] == pytest.approx(0.25, abs=1e-6)


def test_outline_of_a_frame():
    # four outer and four inner sides, none from the slit that joins the hole to the outline
    frame = gdstk.boolean(box(M1, 0, 0, 10, 10), box(M1, 2, 2, 8, 8), "not")
    rows = rules.edges(frame)
    assert len(rows) == 8
    assert sum(rows[:, 3] - rows[:, 2]) == pytest.approx(40 + 24)


def test_ten_micron_class(tmp_path):
    shapes = [box(M2, 0, 0, 12, 20), box(M2, 12.5, 0, 12.7, 20)]
    out = both_orders(tmp_path, shapes)
    assert out["m2_wide10_lines"] == 1
    assert out["m2_wide10_space_um"] == pytest.approx(0.5, abs=1e-6)
    assert out["m2_wide_space_um"] == pytest.approx(0.5, abs=1e-6)


def test_topmetal2_class(tmp_path):
    long_run = [box(TM2, 0, 0, 6, 60), box(TM2, 11.5, 0, 13.5, 60)]
    out = figures(tmp_path, long_run)
    assert out["tm2_wide_lines"] == 1
    assert out["tm2_wide_space_um"] == pytest.approx(5.5, abs=1e-6)
    short_run = [box(TM2, 0, 0, 6, 60), box(TM2, 8, 0, 10, 40)]
    assert "tm2_wide_space_um" not in figures(tmp_path, short_run)


# Inputs that can't be measured

def test_cli_prints_figures(tmp_path):
    path = write(tmp_path, tie(0, 0, 1, 1) + [box(ACTIV, 15, 20, 16, 21)])
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert "lub_max_um = 25.00" in result.stdout
    assert "tm2_wide_lines = 0" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(str(tmp_path / "none.gds"))
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("garble", ["text", "truncated"])
def test_garbled_file_fails(tmp_path, garble):
    path = tmp_path / "bad.gds"
    if garble == "text":
        path.write_text("not a stream\n")
    else:
        good = write(tmp_path, tie(0, 0, 1, 1), "good.gds")
        with open(good, "rb") as f:
            path.write_bytes(f.read()[:-30])
    result = run(str(path))
    assert result.returncode != 0
    assert result.stderr.strip()
    assert result.stdout == ""


def test_missing_cell_fails(tmp_path):
    result = run(write(tmp_path, tie(0, 0, 1, 1)), "--cell", "other")
    assert result.returncode != 0
    assert "no cell other" in result.stderr


def test_netlist_must_hold_the_cell(tmp_path):
    path = write(tmp_path, tie(0, 0, 1, 1))
    holds = tmp_path / "holds.spice"
    holds.write_text("* cells\n.SUBCKT top A B\n.ends\n")
    other = tmp_path / "other.spice"
    other.write_text("* cells\n.subckt top_2 A B\n.ends\n")
    assert run(path, "--netlist", str(holds)).returncode == 0
    for netlist in (other, tmp_path / "none.spice"):
        result = run(path, "--netlist", str(netlist))
        assert result.returncode != 0
        assert result.stdout == ""
