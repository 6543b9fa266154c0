"""Static noise margin of a storage cell: the largest square inside the butterfly.

The butterfly is made of two voltage transfer curves (VTCs), one of each inverter of the cell,
each given as points (vin, vout) in volts. The first is drawn as y = f1(x); the second is mirrored
about y = x, that is drawn as x = f2(y). The SNM is the side of the largest square that fits in
the smaller of the two lobes (Seevinck's method).

For monotone falling curves a square in a lobe has two opposite corners on the two curves, on one
line x - y = c. Along that line the side of the square is the difference of the x of the two
curves: s(c) = xA(c) - xB(c). One lobe is where s > 0, the other where s < 0, and
    SNM = min(max_c s(c), max_c -s(c)),
evaluated exactly on the piecewise-linear curves (the maximum of a piecewise-linear difference
lies at a breakpoint of either curve). A lobe that has vanished (a monostable cell) gives 0.
squares() gives each lobe's largest square with its place (its two corners on the curves), for
drawing it on the butterfly.

CLI: python3 -m dun_tcam.snm VTC1 VTC2  ->  prints "snm_mv = <number>", exit 0.
Input files: two numeric columns vin vout a line (ngspice wrdata with wr_singlescale), with an
optional header line of names and comment lines starting with '#' or '*'. Missing, empty or
garbled input exits non-zero with a message on stderr and prints no figure.
"""
import bisect
import collections
import math
import sys

# a falling VTC may rise by at most this share of its swing between points (solver noise)
RISE_TOL = 0.01
# each curve's vin range must cover the other's vout range to within this share of the swing
SPAN_TOL = 0.05
MIN_POINTS = 3


Square = collections.namedtuple("Square", "lobe side c on_vtc1 on_vtc2")


class SnmError(ValueError):
    """Input that is not a usable pair of VTCs."""


def read_vtc(path):
    """Read one VTC file; return (vin, vout) lists sorted by rising vin."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise SnmError(f"{path}: cannot read: {e.strerror}") from None
    pts = []
    header_seen = False
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s[0] in "#*":
            continue
        tok = s.replace(",", " ").split()
        try:
            vals = [float(t) for t in tok]
        except ValueError:
            if not pts and not header_seen:
                header_seen = True  # one line of column names before the data
                continue
            raise SnmError(f"{path}:{n}: not numeric: {s[:60]!r}") from None
        if len(vals) != 2:
            raise SnmError(f"{path}:{n}: expected 2 columns (vin vout), found {len(vals)}")
        if not all(math.isfinite(v) for v in vals):
            raise SnmError(f"{path}:{n}: value not finite: {s[:60]!r}")
        pts.append((vals[0], vals[1]))
    if len(pts) < MIN_POINTS:
        raise SnmError(f"{path}: {len(pts)} data points, need at least {MIN_POINTS}")
    pts.sort()
    vin = [p[0] for p in pts]
    vout = [p[1] for p in pts]
    for a, b in zip(vin, vin[1:]):
        if b <= a:
            raise SnmError(f"{path}: vin repeats ({a:g}): not one sweep")
    swing = max(vout) - min(vout)
    if swing <= 0 or vout[0] <= vout[-1]:
        raise SnmError(f"{path}: vout does not fall as vin rises: not an inverter's VTC")
    lo = vout[0]
    for v in vout:
        if v > lo + RISE_TOL * swing:
            raise SnmError(f"{path}: vout rises by {v - lo:.3g} V inside the sweep: "
                           "not a monotone VTC")
        lo = min(lo, v)
    return vin, vout


def _falling_envelope(vout):
    """Running minimum: removes the solver's sub-tolerance wiggles so that x - y is monotone."""
    out, lo = [], math.inf
    for v in vout:
        lo = min(lo, v)
        out.append(lo)
    return out


def _interp(xs, ys, x):
    """Linear interpolation in rising xs (x inside the range)."""
    i = bisect.bisect_left(xs, x)
    if i <= 0:
        return ys[0]
    if i >= len(xs):
        return ys[-1]
    x0, x1 = xs[i - 1], xs[i]
    if x1 == x0:
        return ys[i]
    return ys[i - 1] + (ys[i] - ys[i - 1]) * (x - x0) / (x1 - x0)


def _profile(vtc1, vtc2):
    """The butterfly along the lines x - y = c: (grid of c, x on curve A, x on curve B)."""
    vin1, vout1 = vtc1
    vin2, vout2 = vtc2
    swing = max(max(vout1) - min(vout1), max(vout2) - min(vout2))
    # each inverter's sweep must reach the other's output levels, or a lobe is cut off
    for (vi, name), vo in (((vin1, "VTC1"), vout2), ((vin2, "VTC2"), vout1)):
        if vi[0] > min(vo) + SPAN_TOL * swing or vi[-1] < max(vo) - SPAN_TOL * swing:
            raise SnmError(f"{name}: vin sweep {vi[0]:g}..{vi[-1]:g} V does not cover the "
                           f"other curve's output {min(vo):g}..{max(vo):g} V")
    # curve A: y = f1(x); points (x, y) = (vin1, vout1); c = x - y rises with x
    ya = _falling_envelope(vout1)
    ca = [x - y for x, y in zip(vin1, ya)]
    xa = list(vin1)
    # curve B: x = f2(y); points (x, y) = (vout2, vin2); c = x - y falls as y rises
    xb_rev = _falling_envelope(vout2)
    cb = [x - y for x, y in zip(xb_rev, vin2)][::-1]
    xb = xb_rev[::-1]
    c_lo, c_hi = max(ca[0], cb[0]), min(ca[-1], cb[-1])
    if c_hi <= c_lo:
        raise SnmError("the two curves do not overlap: not a butterfly")
    grid = sorted({c for c in ca + cb if c_lo <= c <= c_hi} | {c_lo, c_hi})
    return grid, [_interp(ca, xa, c) for c in grid], [_interp(cb, xb, c) for c in grid]


def lobes(vtc1, vtc2):
    """Largest-square side (V) of each lobe: (upper-left, lower-right), each >= 0."""
    grid, xa, xb = _profile(vtc1, vtc2)
    side = [a - b for a, b in zip(xa, xb)]
    upper_left = max(0.0, max(side))
    lower_right = max(0.0, max(-s for s in side))
    return upper_left, lower_right


def squares(vtc1, vtc2):
    """The largest square of each lobe, with its place: (upper-left, lower-right) Squares.

    A Square holds lobe ("upper-left" or "lower-right"), side (V, as lobes() gives it), c (the
    line x - y = c of its diagonal, V) and its two opposite corners in the butterfly's axes:
    on_vtc1, a point (x, y) of curve 1 drawn as y = f1(x), and on_vtc2, a point (x, y) of curve 2
    drawn mirrored, x = f2(y). Its other corners are (on_vtc1[0], on_vtc2[1]) and
    (on_vtc2[0], on_vtc1[1]). A lobe that has vanished has side 0 and c and corners None. Where
    several lines give the same side (a flat maximum), the one with the smallest c is taken.
    The corners lie on the curves' falling envelope (lobes() removes the same sub-tolerance
    wiggles), which is the curve wherever the curve falls monotonically.
    """
    grid, xa, xb = _profile(vtc1, vtc2)
    side = [a - b for a, b in zip(xa, xb)]
    out = []
    for lobe, sign in (("upper-left", 1.0), ("lower-right", -1.0)):
        best = max(range(len(grid)), key=lambda i: (sign * side[i], -grid[i]))
        s = sign * side[best]
        if s <= 0.0:
            out.append(Square(lobe, 0.0, None, None, None))
            continue
        c = grid[best]
        out.append(Square(lobe, s, c, (xa[best], xa[best] - c), (xb[best], xb[best] - c)))
    return tuple(out)


def snm(vtc1, vtc2):
    """SNM in V: the side of the largest square in the smaller lobe."""
    return min(lobes(vtc1, vtc2))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m dun_tcam.snm VTC1 VTC2", file=sys.stderr)
        return 2
    try:
        value = snm(read_vtc(argv[0]), read_vtc(argv[1]))
    except SnmError as e:
        print(f"snm: error: {e}", file=sys.stderr)
        return 1
    print(f"snm_mv = {value * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
