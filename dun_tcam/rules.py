"""Latch-up tie distance (LU.b) and wide-line spaces (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) measured on
a GDS, beside the kit's own deck.

We take the layers of the kit's KLayout deck and the derived layers of the SG13G2 Layout Rules
(Special Layer Configuration). PWell is everything outside NWell (31/0) and PWell:block (46/21).
N+Activ is Activ (1/0) outside pSD (14/0) and nSD:block (7/21), and a substrate tie is Activ
under pSD, both taken in PWell. lub_max_um is the largest distance from any point of that N+Activ
to the nearest tie, found by bisection on round-joined offsets of the ties. The deck flags only
an N+ shape that no grown tie reaches at all, so its LU.b can pass where part of a shape is
farther away.

A wide line is what survives when a layer's merged drawing (TopMetal2 less IND, 27/0) shrinks by
half the class width and grows back, as in the deck, so it is wider than that width. Its space
is measured from the parts of its edges that lie on the layer's outline to the facing parallel
edges of the same layer, over the length in which the two overlap side by side (the parallel
run). Edges at an angle to each other have no parallel run here.

    python3 -m dun_tcam.rules FILE.gds [--cell TOP] [--netlist CELLS.spice]

With --netlist, the top cell must be a subcircuit of that netlist (the extraction that the
benches simulate), so that the figures are those of the simulated layout.
"""
import argparse
import math
import os
import re
import sys

import gdstk
import numpy as np

ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK, IND = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21), (27, 0)

# figure prefix, layer, wider than, run above (um)
CLASSES = (
    ("m1_wide", (8, 0), 0.30, 1.0),
    ("m2_wide", (10, 0), 0.39, 1.0),
    ("m3_wide", (30, 0), 0.39, 1.0),
    ("m4_wide", (50, 0), 0.39, 1.0),
    ("m5_wide", (67, 0), 0.39, 1.0),
    ("m1_wide10", (8, 0), 10.0, 10.0),
    ("m2_wide10", (10, 0), 10.0, 10.0),
    ("m3_wide10", (30, 0), 10.0, 10.0),
    ("m4_wide10", (50, 0), 10.0, 10.0),
    ("m5_wide10", (67, 0), 10.0, 10.0),
    ("tm2_wide", (134, 0), 5.0, 50.0),
)

STEP = 0.005      # bisection resolution of lub_max_um
ARC = 0.0005      # largest sag of a round join's chords
EPS = 1e-6        # coordinate tolerance after offsets (um)


class RuleError(ValueError):
    """An input that can't be measured."""


def load(path, cell=None):
    """The layout's top cell, in um."""
    if not os.path.isfile(path):
        raise RuleError(f"no such file: {path}")
    with open(path, "rb") as f:
        head = f.read(4)
    if head != b"\x00\x06\x00\x02":
        raise RuleError(f"{path} is not a GDS stream (no HEADER record)")
    try:
        lib = gdstk.read_gds(path, unit=1e-6)
    except (OSError, RuntimeError) as e:
        raise RuleError(f"cannot read {path}: {e}") from e
    if cell is not None:
        found = [c for c in lib.cells if c.name == cell]
        if not found:
            raise RuleError(f"{path} has no cell {cell}")
        return found[0]
    tops = lib.top_level()
    if len(tops) != 1:
        names = ", ".join(c.name for c in tops) or "none"
        raise RuleError(f"{path} has {len(tops)} top cells ({names}): name one with --cell")
    return tops[0]


def check_netlist(path, name):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise RuleError(f"cannot read netlist {path}: {e}") from e
    if not re.search(rf"^\s*\.subckt\s+{re.escape(name)}(\s|$)", text, re.I | re.M):
        raise RuleError(f"{path} has no subcircuit {name}: not the layout measured")


def layer(top, key):
    polygons = top.get_polygons(layer=key[0], datatype=key[1])
    return gdstk.boolean(polygons, [], "or", precision=1e-4) if polygons else []


def minus(a, b):
    if not a or not b:
        return list(a)
    return gdstk.boolean(a, b, "not", precision=1e-4)


def area(polygons):
    return sum(p.area() for p in polygons)


# LU.b

def lub_max(nplus, ties):
    """Largest distance from a point of nplus to the nearest of ties, to STEP (upper end)."""
    if not ties:
        raise RuleError("N+Activ in PWell but no substrate tie at all")
    if area(minus(nplus, ties)) < EPS:
        return 0.0

    def covered(d):
        points = max(16, math.ceil(math.pi / math.acos(1 - ARC / d)))
        grown = gdstk.offset(ties, d, join="round", tolerance=points, precision=1e-4,
                             use_union=True)
        return area(minus(nplus, grown)) < EPS

    (x0, y0), (x1, y1) = gdstk.Cell("extent").add(*nplus, *ties).bounding_box()
    low, high = 0.0, 1.0
    while not covered(high):
        if high > 2 * math.hypot(x1 - x0, y1 - y0):
            raise RuleError("the grown ties never cover the N+Activ")
        low, high = high, 2 * high
    while high - low > STEP:
        mid = 0.5 * (low + high)
        if covered(mid):
            high = mid
        else:
            low = mid
    return high


# Wide-line space

def edges(polygons):
    """Outline edges as rows (angle, c, lo, hi): direction in degrees, offset along the outward
    normal and extent along the direction, with collinear pieces joined."""
    rows = []
    for p in polygons:
        a = p.points
        x, y = a[:, 0], a[:, 1]
        if np.dot(x, np.roll(y, -1)) < np.dot(np.roll(x, -1), y):
            a = a[::-1]
        b = np.roll(a, -1, axis=0)
        keep = np.hypot(*(b - a).T) > EPS
        grid = np.round(a * 1e5).astype(np.int64)
        if len(np.unique(grid, axis=0)) < len(grid):
            # a hole reaches the outline through a slit walked both ways: no edge
            ends = np.roll(grid, -1, axis=0)
            walked = set(map(tuple, np.hstack([grid, ends])))
            keep &= [(e[0], e[1], s[0], s[1]) not in walked for s, e in zip(grid, ends)]
        a, b = a[keep], b[keep]
        t = (b - a) / np.hypot(*(b - a).T)[:, None]
        n = np.stack([t[:, 1], -t[:, 0]], axis=1)
        angle = heading(np.degrees(np.arctan2(t[:, 1], t[:, 0])))
        rows.append(np.stack([angle, (a * n).sum(1), (a * t).sum(1), (b * t).sum(1)], axis=1))
    return join(np.concatenate(rows)) if rows else np.empty((0, 4))


def heading(degrees):
    """Direction in degrees, rounded, in [0, 360)."""
    d = np.round(np.round(degrees, 4) % 360.0, 4)
    return np.where(d >= 360.0, 0.0, d)


def lines(rows):
    """Rows grouped by line: {angle: [(c, rows on that line)]}, c ascending."""
    out = {}
    rows = rows[np.lexsort((rows[:, 1], rows[:, 0]))]
    breaks = np.flatnonzero((np.diff(rows[:, 0]) != 0) | (np.diff(rows[:, 1]) > 1e-4)) + 1
    for group in np.split(rows, breaks):
        if len(group):
            out.setdefault(group[0, 0], []).append((group[0, 1], group))
    return out


def join(rows):
    out = []
    for angle, groups in lines(rows).items():
        for c, group in groups:
            group = group[np.argsort(group[:, 2])]
            lo, hi = group[0, 2], group[0, 3]
            for a, b in group[1:, 2:]:
                if a <= hi + EPS:
                    hi = max(hi, b)
                else:
                    out.append((angle, c, lo, hi))
                    lo, hi = a, b
            out.append((angle, c, lo, hi))
    return np.array(out).reshape(-1, 4)


def sides(wide, outline):
    """The parts of the wide lines' edges that lie on the layer's outline."""
    on = {angle: (np.array([c for c, _ in groups]), groups)
          for angle, groups in lines(outline).items()}
    out = []
    for angle, c, lo, hi in wide:
        offsets, groups = on.get(angle, (np.empty(0), []))
        for i in range(np.searchsorted(offsets, c - 1e-4), np.searchsorted(offsets, c + 1e-4)):
            group = groups[i][1]
            a = np.maximum(group[:, 2], lo)
            b = np.minimum(group[:, 3], hi)
            out += [(angle, c, x, y) for x, y in zip(a, b) if y - x > EPS]
    return out


def wide_space(metal, width, run):
    """(number of wide lines, smallest space beside one over a run above `run`, or None)."""
    wide = gdstk.offset(metal, -width / 2, join="miter", precision=1e-4)
    wide = gdstk.offset(wide, width / 2, join="miter", precision=1e-4, use_union=True) if wide else []
    if not wide:
        return 0, None
    outline = edges(metal)

    # facing edges: direction reversed, seen in the wide side's own frame
    facing = {}
    for angle, c, lo, hi in outline:
        facing.setdefault(float(heading(angle + 180.0)), []).append((-c, -hi, -lo))
    facing = {k: np.array(sorted(v)) for k, v in facing.items()}

    best = math.inf
    for angle, c, lo, hi in sides(edges(wide), outline):
        other = facing.get(angle)
        if other is None:
            continue
        start = np.searchsorted(other[:, 0], c + EPS, side="right")
        stop = np.searchsorted(other[:, 0], c + best, side="left")
        near = other[start:stop]
        overlap = np.minimum(near[:, 2], hi) - np.maximum(near[:, 1], lo)
        near = near[overlap > run + EPS]
        if len(near):
            best = min(best, near[0, 0] - c)
    return len(wide), (None if math.isinf(best) else best)


def measure(top):
    """[(name, value)] of the top cell, flattened."""
    out = []
    outside = layer(top, NWELL) + layer(top, PWELL_BLOCK)
    activ = minus(layer(top, ACTIV), outside)
    psd = layer(top, PSD)
    nplus = minus(activ, psd + layer(top, NSD_BLOCK))
    ties = gdstk.boolean(activ, psd, "and", precision=1e-4) if activ and psd else []
    out.append(("lub_nplus_areas", len(nplus)))
    if nplus:
        out.append(("lub_max_um", lub_max(nplus, ties)))

    metals = {}
    for name, key, width, run in CLASSES:
        if key not in metals:
            metals[key] = layer(top, key)
            if key == (134, 0):
                metals[key] = minus(metals[key], layer(top, IND))
        metal = metals[key]
        count, space = wide_space(metal, width, run) if metal else (0, None)
        out.append((f"{name}_lines", count))
        if space is not None:
            out.append((f"{name}_space_um", space))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", help="the layout")
    ap.add_argument("--cell", help="its top cell (default: the only one)")
    ap.add_argument("--netlist", help="the extracted netlist that must hold the top cell")
    args = ap.parse_args(argv)
    try:
        top = load(args.gds, args.cell)
        if args.netlist:
            check_netlist(args.netlist, top.name)
        out = measure(top)
    except RuleError as e:
        print(f"rules: {e}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{name} = {value:.2f}" if name == "lub_max_um" else
              f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
