"""Figures of the wrapper's stock OpenROAD flow, read from what the flow and its sign-off timing
wrote (flow/run.sh calls this).

- counts(json, keys): non-negative integer counts from an ORFS metrics file (5_2_route.json:
  detailed-route DRC errors, nets that break the antenna rule);
- drc_counts(lyrdb): the KLayout DRC report of the final GDS, split into geometry findings (width,
  space, enclosure, forbidden layers) and density findings (global density and coverage per
  800 x 800 um window: chip-level fill rules that a 200 um block can't be judged by alone);
- sta_figures(log): the "name = number" lines of flow/sta.tcl for one corner.

CLI:
    python3 -m dun_tcam.flowfig --route ROUTE.json --lyrdb 6_drc.lyrdb \
        --sta slow=sta_slow.log --sta fast=sta_fast.log
prints drc_errors, antenna_nets, drv_violations, klayout_drc, density_findings (not counted),
route_violations (the sum of the first four), then setup_slack_CORNER_ns and hold_slack_CORNER_ns
for each corner. A missing, empty or garbled input exits non-zero with a message on stderr and
prints no figure.
"""
import argparse
import json
import math
import re
import sys
import xml.etree.ElementTree as ET

ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
STA_SLACKS = ("setup_slack_ns", "hold_slack_ns")
STA_COUNTS = ("max_slew_violations", "max_cap_violations", "max_fanout_violations")
DENSITY = re.compile(r"density|coverage", re.I)
LINE = re.compile(r"^([a-z_]+) = (\S+)$")


class FlowFigureError(ValueError):
    """An input that holds no usable figure."""


def _count(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowFigureError(f"{what} is not a number: {value!r}")
    if value != value or value < 0 or value != int(value):
        raise FlowFigureError(f"{what} is not a count: {value!r}")
    return int(value)


def counts(path, keys):
    """{key: count} from an ORFS metrics JSON file; every key must be there."""
    try:
        with open(path) as f:
            data = json.load(f)
    except (OSError, ValueError) as e:
        raise FlowFigureError(f"cannot read metrics {path}: {e}") from e
    if not isinstance(data, dict):
        raise FlowFigureError(f"{path} is not a metrics object")
    missing = [k for k in keys if k not in data]
    if missing:
        raise FlowFigureError(f"{path} has no {', '.join(missing)}")
    return {k: _count(data[k], f"{k} in {path}") for k in keys}


def drc_counts(path):
    """(geometry, density): the numbers of findings of a KLayout report database."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        raise FlowFigureError(f"cannot read DRC report {path}: {e}") from e
    if root.tag != "report-database":
        raise FlowFigureError(f"{path} is not a KLayout report database")
    described = {}
    for cat in root.iter("category"):
        name = cat.find("name")
        if name is not None and name.text:
            desc = cat.find("description")
            described[name.text.strip()] = (desc.text or "") if desc is not None else ""
    if not described:
        raise FlowFigureError(f"{path} lists no rule: the deck did not run")
    items = root.find("items")
    if items is None:
        raise FlowFigureError(f"{path} has no items section")
    geometry = density = 0
    for item in items.findall("item"):
        cat = item.find("category")
        name = (cat.text or "").strip().strip("'\"") if cat is not None else ""
        if name not in described:
            raise FlowFigureError(f"{path}: a finding of unknown rule {name!r}")
        mult = item.find("multiplicity")
        n = 1
        if mult is not None and mult.text:
            try:
                n = _count(int(mult.text), f"multiplicity of {name}")
            except ValueError as e:
                raise FlowFigureError(f"{path}: multiplicity {mult.text!r} of {name}") from e
        if DENSITY.search(described[name]):
            density += max(n, 1)
        else:
            geometry += max(n, 1)
    return geometry, density


def sta_figures(path):
    """{name: value} of one corner's sign-off timing log: both slacks and the three counts."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise FlowFigureError(f"cannot read timing log {path}: {e}") from e
    found = {}
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if m and m.group(1) in STA_SLACKS + STA_COUNTS:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError as e:
                raise FlowFigureError(f"{path}: {line.strip()!r} is no number") from e
    missing = [k for k in STA_SLACKS + STA_COUNTS if k not in found]
    if missing:
        raise FlowFigureError(f"{path} has no {', '.join(missing)}")
    for k in STA_SLACKS:
        if not math.isfinite(found[k]) or abs(found[k]) > 1e3:
            raise FlowFigureError(f"{path}: {k} = {found[k]} is no slack (no constrained path?)")
    for k in STA_COUNTS:
        found[k] = _count(found[k], f"{k} in {path}")
    return found


def figures(route, lyrdb, stas):
    """The list of (name, value) that the flow prints; stas is [(corner, log path)]."""
    if not stas:
        raise FlowFigureError("no corner's timing log given")
    r = counts(route, ROUTE_KEYS)
    geometry, density = drc_counts(lyrdb)
    per = [(corner, sta_figures(log)) for corner, log in stas]
    drv = sum(f[k] for _, f in per for k in STA_COUNTS)
    drc, antenna = (r[k] for k in ROUTE_KEYS)
    out = [("drc_errors", drc), ("antenna_nets", antenna), ("drv_violations", drv),
           ("klayout_drc", geometry), ("density_findings", density),
           ("route_violations", drc + antenna + drv + geometry)]
    for corner, f in per:
        out.append((f"setup_slack_{corner}_ns", f["setup_slack_ns"]))
        out.append((f"hold_slack_{corner}_ns", f["hold_slack_ns"]))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--route", required=True, help="ORFS metrics of detailed routing (5_2_route.json)")
    ap.add_argument("--lyrdb", required=True, help="KLayout DRC report of the final GDS")
    ap.add_argument("--sta", action="append", default=[], metavar="CORNER=LOG",
                    help="flow/sta.tcl's output at one corner")
    args = ap.parse_args(argv)
    try:
        stas = []
        for s in args.sta:
            corner, sep, log = s.partition("=")
            if not sep or not re.fullmatch(r"[a-z]+", corner) or not log:
                raise FlowFigureError(f"--sta takes CORNER=LOG, not {s!r}")
            stas.append((corner, log))
        out = figures(args.route, args.lyrdb, stas)
    except FlowFigureError as e:
        print(f"flowfig: {e}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
