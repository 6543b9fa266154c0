"""Parameters of the real-number model tcam16x16, from the tables that the block decks write.

The block decks (written and run by dun_tcam.modelbench) save their waveforms and sweeps with
ngspice's `wrdata` under `set wr_singlescale` and `set wr_vecnames`: one line of column names,
then one line of numbers a point, the scale (time, a swept source or temperature) first. This
module reads those tables and measures on them:

- crossing times: a signal passing a level in a given direction (rise or fall), linearly
  interpolated between points, the first one at or after a given time;
- delays between two crossings (CLK pin at vdd/2 to SL at vdd/2, ML at the trip to MISS at vdd/2);
- a value read off a sweep at a given scale (the stack current at the corner's vdd);
- the switching point of an inverter's DC transfer (the sense trip of mlsa: where vout = vin);
- a capacitance from a constant-current ramp (charge over swing: C = I dt / dV);
- the drive law I = K (T/Tref)^-MU_EX (V - VT0 - KVT (T - Tref))^ALPHA fitted to supply sweeps
  at several temperatures (temperatures in C, the law's T in kelvin);
- the model's error against the transistors, and the worst of several.

Every function raises ModelFitError, with the file and line where there is one, on a missing
file, a garbled line, a column that is not there, or a signal that never crosses: a figure is
never made up from a partial table.
"""
import math
import os

KELVIN = 273.15
MIN_ROWS = 2


class ModelFitError(ValueError):
    """A table or a waveform from which a parameter cannot be measured."""


# --- tables ---------------------------------------------------------------------------------

def read_table(path, need=()):
    """Read an ngspice wrdata table (wr_singlescale, wr_vecnames).

    Returns a dict from column name (lower case, as ngspice writes it) to a list of floats, in
    file order, plus the key "" for the first column (the scale). `need` lists column names that
    must be present.
    """
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise ModelFitError(f"{path}: cannot read: {e.strerror}") from None
    names = None
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s[0] in "#*":
            continue
        tok = s.split()
        if names is None:
            try:
                [float(t) for t in tok]
            except ValueError:
                names = [t.lower() for t in tok]
                if len(set(names)) != len(names):
                    raise ModelFitError(f"{path}:{n}: a column name repeats: {s[:80]!r}")
                continue
            raise ModelFitError(f"{path}:{n}: no line of column names before the numbers "
                                "(wrdata needs `set wr_vecnames`)")
        if len(tok) != len(names):
            raise ModelFitError(f"{path}:{n}: {len(tok)} columns, the header names "
                                f"{len(names)} (wrdata needs `set wr_singlescale`)")
        try:
            vals = [float(t) for t in tok]
        except ValueError:
            raise ModelFitError(f"{path}:{n}: not numeric: {s[:80]!r}") from None
        if not all(math.isfinite(v) for v in vals):
            raise ModelFitError(f"{path}:{n}: value not finite: {s[:80]!r}")
        rows.append(vals)
    if names is None:
        raise ModelFitError(f"{path}: empty: no column names and no data")
    if len(rows) < MIN_ROWS:
        raise ModelFitError(f"{path}: {len(rows)} data lines, need at least {MIN_ROWS}")
    table = {name: [r[i] for r in rows] for i, name in enumerate(names)}
    table[""] = table[names[0]]
    for name in need:
        if name.lower() not in table:
            raise ModelFitError(f"{path}: no column {name!r} (has {', '.join(names)})")
    table["__file__"] = os.fspath(path)
    return table


def column(table, name):
    """One column of a table, by name (case-insensitive)."""
    key = name.lower()
    if key not in table:
        src = table.get("__file__", "table")
        raise ModelFitError(f"{src}: no column {name!r}")
    return table[key]


def _rising(xs, what):
    for a, b in zip(xs, xs[1:]):
        if b <= a:
            raise ModelFitError(f"{what}: scale does not rise ({a:g} then {b:g})")


# --- crossings and delays -------------------------------------------------------------------

def crossing(t, v, level, edge, after=None, what="signal"):
    """Time of the first crossing of `level` by v(t) in direction `edge` ("rise" or "fall") at
    or after time `after` (default: the start), linearly interpolated between points.

    A crossing needs the signal on the far side of the level before it: a signal that starts
    above the level does not "rise" through it at the first point.
    """
    if edge not in ("rise", "fall"):
        raise ModelFitError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if len(t) != len(v) or len(t) < MIN_ROWS:
        raise ModelFitError(f"{what}: {len(t)} times and {len(v)} values")
    _rising(t, what)
    start = t[0] if after is None else after
    sign = 1.0 if edge == "rise" else -1.0
    for i in range(1, len(t)):
        if t[i] < start:
            continue
        a = sign * (v[i - 1] - level)
        b = sign * (v[i] - level)
        if a < 0 <= b:
            tc = t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a)
            if tc >= start:
                return tc
    where = "" if after is None else f" after {after:.4g} s"
    raise ModelFitError(f"{what} never {edge}s through {level:.4g}{where}")


def delay(table, a, level_a, edge_a, b, level_b, edge_b, after=None):
    """Time from the first crossing of column a to the first crossing of column b after it."""
    t = table[""]
    ta = crossing(t, column(table, a), level_a, edge_a, after, what=a)
    tb = crossing(t, column(table, b), level_b, edge_b, ta, what=b)
    return tb - ta


def value_at(x, y, x0, what="sweep"):
    """y at scale x0, linearly interpolated; x0 must lie inside the sweep."""
    if len(x) != len(y) or len(x) < MIN_ROWS:
        raise ModelFitError(f"{what}: {len(x)} scale points and {len(y)} values")
    _rising(x, what)
    tol = 1e-9 * max(1.0, abs(x[-1] - x[0]))
    if not x[0] - tol <= x0 <= x[-1] + tol:
        raise ModelFitError(f"{what}: {x0:g} lies outside the sweep {x[0]:g}..{x[-1]:g}")
    for i in range(1, len(x)):
        if x0 <= x[i] + tol:
            x1, x2 = x[i - 1], x[i]
            return y[i - 1] + (y[i] - y[i - 1]) * (x0 - x1) / (x2 - x1)
    return y[-1]


def switching_point(vin, vout, what="DC transfer"):
    """Switching point of an inverting stage: the input at which vout = vin, on a sweep of vin.

    The difference vout - vin falls through 0 there; a transfer that never does (a stage that
    does not invert, or a sweep that stops short) is an error.
    """
    if len(vin) != len(vout) or len(vin) < MIN_ROWS:
        raise ModelFitError(f"{what}: {len(vin)} inputs and {len(vout)} outputs")
    if not vout[0] - vout[-1] > 0.5 * (vin[-1] - vin[0]):
        raise ModelFitError(f"{what}: the output does not fall by half the input's sweep: "
                            "not an inverting stage, or a sweep that stops short")
    d = [o - i for i, o in zip(vin, vout)]
    return crossing(vin, d, 0.0, "fall", what=f"{what} (vout - vin)")


def cap_from_ramp(t, v, i_sink, v_hi, v_lo, what="node"):
    """Capacitance of a node that a constant current i_sink (A, > 0) pulls down: the time from
    v_hi to v_lo on its first fall, times the current, over the swing (C = I dt / dV)."""
    if not i_sink > 0:
        raise ModelFitError(f"{what}: the sink current must be positive, not {i_sink!r}")
    if not v_hi > v_lo:
        raise ModelFitError(f"{what}: v_hi {v_hi:g} must lie above v_lo {v_lo:g}")
    t1 = crossing(t, v, v_hi, "fall", what=what)
    t2 = crossing(t, v, v_lo, "fall", t1, what=what)
    return i_sink * (t2 - t1) / (v_hi - v_lo)


# --- drive law ------------------------------------------------------------------------------

def drive(v, temp, p):
    """The drive law's current, relative: (T/Tref)^-MU_EX (V - VT(T))^ALPHA (T in C)."""
    vt = p["VT0"] + p["KVT"] * (temp - p["TREF"])
    ov = v - vt
    if ov <= 0:
        raise ModelFitError(f"drive law: no overdrive at {v:g} V, {temp:g} C (VT {vt:g} V)")
    return ((temp + KELVIN) / (p["TREF"] + KELVIN)) ** (-p["MU_EX"]) * ov ** p["ALPHA"]


def _solve3(a, b):
    """Solve the 3 x 3 system a x = b (Gaussian elimination, partial pivoting)."""
    m = [row[:] + [v] for row, v in zip(a, b)]
    for i in range(3):
        k = max(range(i, 3), key=lambda r: abs(m[r][i]))
        if abs(m[k][i]) < 1e-300:
            raise ModelFitError("drive law: the sweeps do not determine the law (singular fit)")
        m[i], m[k] = m[k], m[i]
        for r in range(i + 1, 3):
            f = m[r][i] / m[i][i]
            m[r] = [x - f * y for x, y in zip(m[r], m[i])]
    x = [0.0] * 3
    for i in (2, 1, 0):
        x[i] = (m[i][3] - sum(m[i][j] * x[j] for j in range(i + 1, 3))) / m[i][i]
    return x


def _law_lsq(pts, vt0, kvt, tref):
    """For fixed VT0 and KVT: least squares of log I = c + ALPHA log(V - VT) - MU_EX log(T/Tref)
    over pts [(V, T, I)]. Returns (c, ALPHA, MU_EX, sum of squared residuals); an infinite sum
    where some point has no overdrive."""
    rows = []
    for v, t, i in pts:
        ov = v - vt0 - kvt * (t - tref)
        if ov <= 0:
            return 0.0, 0.0, 0.0, math.inf
        rows.append(([1.0, math.log(ov), math.log((t + KELVIN) / (tref + KELVIN))], math.log(i)))
    ata = [[sum(r[0][j] * r[0][k] for r in rows) for k in range(3)] for j in range(3)]
    atb = [sum(r[0][j] * r[1] for r in rows) for j in range(3)]
    c, alpha, b = _solve3(ata, atb)
    sse = sum((y - c - alpha * x[1] - b * x[2]) ** 2 for x, y in rows)
    return c, alpha, -b, sse


def fit_drive_law(pts, vref, tref):
    """Fit the drive law I = K (T/Tref)^-MU_EX (V - VT0 - KVT (T - Tref))^ALPHA to the currents
    pts [(V, T in C, I)], from supply sweeps at several temperatures. Returns {VT0, KVT, ALPHA,
    MU_EX, TREF, K, rms_pct}; K is the law's current at (vref, tref) and rms_pct the rms relative
    error of the law over pts, in percent.

    For each (VT0, KVT) the rest is linear in log I; VT0 and KVT are searched on a grid (VT0 from
    0 to just under the lowest supply, KVT from -3 to +1 mV/K), then refined one at a time.
    """
    if len(pts) < 6:
        raise ModelFitError(f"drive law: {len(pts)} points, needs 6 or more")
    if len({round(t, 6) for _, t, _ in pts}) < 2 or len({round(v, 6) for v, _, _ in pts}) < 3:
        raise ModelFitError("drive law: needs 3 or more supplies and 2 or more temperatures")
    if min(i for _, _, i in pts) <= 0:
        raise ModelFitError("drive law: a current <= 0")
    vmin = min(v for v, _, _ in pts)
    kvt_lo, kvt_hi = -3e-3, 1e-3
    sse = lambda a, b: _law_lsq(pts, a, b, tref)[3]  # noqa: E731
    n = 40
    grid = [(vmin * j / n, kvt_lo + (kvt_hi - kvt_lo) * k / n)
            for j in range(n) for k in range(n + 1)]
    vt0, kvt = min(grid, key=lambda g: sse(*g))
    dv, dk = vmin / n, (kvt_hi - kvt_lo) / n
    for _ in range(6):
        vt0 = _golden(lambda a: sse(a, kvt), max(0.0, vt0 - dv), min(vmin - 1e-4, vt0 + dv))
        kvt = _golden(lambda b: sse(vt0, b), kvt - dk, kvt + dk)
        dv, dk = dv / 2, dk / 2
    c, alpha, mu_ex, s = _law_lsq(pts, vt0, kvt, tref)
    if not math.isfinite(s):
        raise ModelFitError("drive law: no fit with an overdrive at every point")
    p = {"VT0": vt0, "KVT": kvt, "ALPHA": alpha, "MU_EX": mu_ex, "TREF": tref}
    p["K"] = math.exp(c) * drive(vref, tref, p)
    errs = [(math.exp(c) * drive(v, t, p) - i) / i for v, t, i in pts]
    p["rms_pct"] = 100 * math.sqrt(sum(e * e for e in errs) / len(errs))
    return p


def _golden(f, lo, hi, iters=60):
    """Minimum of a unimodal f on [lo, hi]."""
    g = (math.sqrt(5) - 1) / 2
    a, b = lo, hi
    c, d = b - g * (b - a), a + g * (b - a)
    fc, fd = f(c), f(d)
    for _ in range(iters):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - g * (b - a)
            fc = f(c)
        else:
            a, c, fc = c, d, fd
            d = a + g * (b - a)
            fd = f(d)
    return (a + b) / 2


# --- the comparison -------------------------------------------------------------------------

def error_pct(model, spice):
    """|model - spice| / spice, in percent."""
    if not spice > 0:
        raise ModelFitError(f"transistor delay must be positive, not {spice!r}")
    if not math.isfinite(model) or model <= 0:
        raise ModelFitError(f"model delay must be positive, not {model!r}")
    return abs(model - spice) / spice * 100.0


def worst_error_pct(pairs):
    """The largest error of (model, spice) pairs, and its index."""
    if not pairs:
        raise ModelFitError("no delay to compare")
    errs = [error_pct(m, s) for m, s in pairs]
    k = max(range(len(errs)), key=lambda j: errs[j])
    return errs[k], k
