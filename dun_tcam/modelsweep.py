"""The model's search delay over the specification's supply and temperature ranges.

    python3 -m dun_tcam.modelsweep --table doc/model_sweep.md --png doc/plots/model_delay_vs_vt.png \
        BASE.json [OTHER.json ...]

Each JSON file is the params.json that a run of the model bench (dun_tcam.modelbench) leaves in
its run folder: the block parameters measured at one corner, vdd and temperature, and that run's
transistor and model delays. The first file's parameters (the slow corner's, in `make
model-sweep`) drive the model over 1.08..1.32 V and -20..85 C; its drive laws carry the supply
and temperature. Every further file of another process adds its own table; every file's own
transistor delay is set against the first file's model at that file's supply and temperature
(same process only). Writes a Markdown table and a PNG plot (matplotlib).

The figures are the model's (tcam16x16.sv in Icarus), not the transistors', except the column
that says so.
"""
import argparse
import json
import sys
import tempfile
from pathlib import Path

from dun_tcam.modelbench import MODEL_PARAMS, BenchError, run_model
from dun_tcam.modelfit import ModelFitError

V_GRID = [1.08, 1.14, 1.20, 1.26, 1.32]
T_GRID = [-20.0, 0.0, 27.0, 55.0, 85.0]


def load(path):
    """A params.json of the model bench, checked for every parameter that the model takes."""
    try:
        rec = json.loads(Path(path).read_text())
    except OSError as e:
        raise ModelFitError(f"{path}: cannot read: {e.strerror}") from None
    except json.JSONDecodeError as e:
        raise ModelFitError(f"{path}: not JSON: {e}") from None
    need = MODEL_PARAMS + ["corner", "process", "t_spice_x_ns", "t_spice_y_ns", "t_model_x_ns",
                           "t_model_y_ns"]
    missing = [k for k in need if k not in rec]
    if missing:
        raise ModelFitError(f"{path}: no {', '.join(missing)}")
    rec["__file__"] = str(path)
    return rec


def sweep(rec, workdir):
    """Model miss delays (the worse of the X and Y paths, ns) on the V x T grid: {(v, t): ns}."""
    pts = [(v, t) for t in T_GRID for v in V_GRID]
    res = run_model(workdir, rec, pts)
    return {pt: max(r[:2]) for pt, r in zip(pts, res)}


def where(rec):
    return f"{rec['corner']} ({rec['process']}, {rec['VREF']:g} V, {rec['TREF']:g} C)"


def table_md(rec, grid):
    lines = [f"Model delay (ns) from parameters extracted at {where(rec)}:", "",
             "| temp \\ supply | " + " | ".join(f"{v:.2f} V" for v in V_GRID) + " |",
             "|---|" + "---|" * len(V_GRID)]
    for t in T_GRID:
        lines.append(f"| {t:g} C | " + " | ".join(f"{grid[(v, t)]:.3f}" for v in V_GRID) + " |")
    worst = max(grid, key=grid.get)
    lines += ["", f"Slowest: {grid[worst]:.3f} ns at {worst[0]:.2f} V, {worst[1]:g} C."]
    return "\n".join(lines)


def params_md(recs):
    keys = [("T_SL", "ns", 1), ("T_MLE", "ns", 1), ("T_MLD", "ns", 1), ("T_LATCH_MATCH", "ns", 1),
            ("I_STK", "uA", 1e6), ("C_ML", "fF", 1e15),
            ("V_TRP", "V", 1), ("K_TRP", "V/V", 1), ("T_SA", "ns", 1), ("VT0", "V", 1),
            ("KVT", "mV/K", 1e3), ("ALPHA", "", 1), ("MU_EX", "", 1), ("VT0_G", "V", 1),
            ("KVT_G", "mV/K", 1e3), ("ALPHA_G", "", 1), ("MU_EX_G", "", 1)]
    lines = ["| parameter | " + " | ".join(r["corner"] + (f" {r['TREF']:g} C") for r in recs) + " |",
             "|---|" + "---|" * len(recs)]
    for k, unit, scale in keys:
        lines.append(f"| {k} ({unit}) | " if unit else f"| {k} | ")
        lines[-1] += " | ".join(f"{r[k] * scale:.4g}" for r in recs) + " |"
    return "\n".join(lines)


def compare_md(base, base_grid, recs, workdir):
    """Each record's transistor delay against the model: with that record's own parameters, and
    (same process only) with the base record's, at the record's supply and temperature."""
    lines = ["| point | transistors (ns) | model, its own run's parameters (ns) | "
             f"model, parameters of {base['corner']} {base['TREF']:g} C (ns) | error of the "
             "latter |", "|---|---|---|---|---|"]
    rows = []
    for r in recs:
        pt = (r["VREF"], r["TREF"])
        s = max(r["t_spice_x_ns"], r["t_spice_y_ns"])
        own = max(r["t_model_x_ns"], r["t_model_y_ns"])
        head = f"| {r['corner']}, {pt[0]:g} V, {pt[1]:g} C | {s:.3f} | {own:.3f} | "
        if r["process"] != base["process"]:
            lines.append(head + "- | - |")
            continue
        m = base_grid[pt] if pt in base_grid else max(run_model(workdir, base, [pt])[0][:2])
        rows.append((pt, s, own, m))
        lines.append(head + f"{m:.3f} | {(m - s) / s * 100.0:+.1f}% |")
    return "\n".join(lines), rows


def plot(path, grids, points):
    """Delay against supply, a line a temperature, one style a parameter set; transistor points
    as triangles."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7.2, 4.4))
    colors = ["#1f4e9c", "#2a8c4a", "#7a7a7a", "#c27c0e", "#b22222"]
    for (label, style, grid) in grids:
        for t, c in zip(T_GRID, colors):
            ax.plot(V_GRID, [grid[(v, t)] for v in V_GRID], style, color=c, ms=4,
                    label=f"{label}, {t:g} C")
    for k, (v, s, label) in enumerate(points):
        ax.plot([v], [s], "k^", markersize=7, label="transistors" if k == 0 else None)
        ax.annotate(label, (v, s), textcoords="offset points", xytext=(10, 8 - 16 * (k % 2)),
                    fontsize=7)
    ax.axhline(4.0, color="k", lw=0.8, ls=":")
    ax.text(1.085, 3.93, "limit 4.0 ns (slow corner, 1.08 V)", ha="left", va="top", fontsize=7)
    ax.set_ylim(1.0, 4.3)
    ax.set_xlabel("supply VDD = VDDA (V)")
    ax.set_ylabel("CLK rise to MISS, single-bit miss (ns)")
    ax.set_title("tcam16x16 search delay: the real-number model", fontsize=9)
    ax.grid(True, lw=0.4)
    ax.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.01, 0.5))
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("params", nargs="+", help="params.json of model bench runs; the first drives "
                    "the sweep")
    ap.add_argument("--table", required=True)
    ap.add_argument("--png", required=True)
    a = ap.parse_args(argv)
    try:
        recs = [load(p) for p in a.params]
        base = recs[0]
        with tempfile.TemporaryDirectory(prefix="modelsweep") as wd:
            base_grid = sweep(base, wd)
            others = []
            seen = {base["process"]}
            for r in recs[1:]:
                if r["process"] not in seen:
                    seen.add(r["process"])
                    others.append((r, sweep(r, wd)))
            cmp_text, cmp_rows = compare_md(base, base_grid, recs, wd)
    except (ModelFitError, BenchError, OSError) as e:
        print(f"modelsweep: error: {e}", file=sys.stderr)
        return 1
    out = ["# Model sweep: search delay over supply and temperature", "",
           "Generated by `make model-sweep` (dun_tcam.modelsweep); do not edit. Every delay in the "
           "tables is the real-number model's (model/tcam16x16.sv in Icarus): CLK rise to MISS of "
           "a row with a single-bit miss, the worse of the X and Y paths (the model times both "
           "alike). Its block parameters were extracted by the model bench (`signoff sim "
           "signoff/tcam.toml model`, extracted tcam_row4, cells 4..15 schematic) at the corner "
           "named above each table; its drive laws carry the supply and temperature. The "
           "transistor figures are the model bench's own search deck (the search_delay bench's "
           "circuit) at that bench run's corner.", "",
           table_md(base, base_grid), ""]
    for r, g in others:
        out += [table_md(r, g), ""]
    out += ["## Model against the transistors", "", cmp_text, "",
            "## Parameters (model bench)", "", params_md(recs), ""]
    Path(a.table).parent.mkdir(parents=True, exist_ok=True)
    Path(a.table).write_text("\n".join(out))
    grids = [(f"model, {base['corner']} parameters", "-o", base_grid)]
    grids += [(f"model, {r['corner']} parameters", "--", g) for r, g in others]
    points = [(r["VREF"], max(r["t_spice_x_ns"], r["t_spice_y_ns"]),
               f"{r['corner']}, {r['TREF']:g} C: "
               f"{max(r['t_spice_x_ns'], r['t_spice_y_ns']):.2f} ns") for r in recs]
    try:
        plot(a.png, grids, points)
    except ImportError:
        print("modelsweep: error: matplotlib is absent: the plot was not written", file=sys.stderr)
        return 1
    print(f"modelsweep: wrote {a.table} and {a.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
