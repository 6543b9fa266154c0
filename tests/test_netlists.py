"""Checks of the hand-written and generated netlists in cells/ that SPICE itself lets pass.

SPICE names ignore case, so a net named 'k' inside a subcircuit whose port is 'K' is the port:
such a slip shorted a latch's input to its output. Each subcircuit's inner nets must differ from
its ports in more than case.
"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def case_clashes(text):
    """(subcircuit, net, port) for every net that equals a port of its subcircuit but for case."""
    found, ports, name = [], {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name, ports = words[1], {p.lower(): p for p in words[2:] if "=" not in p}
        elif words[0].lower() == ".ends":
            name, ports = None, {}
        elif name and words[0][0] in "xXmM":
            for net in words[1:]:
                if "=" in net:
                    break
                if net.lower() in ports and net != ports[net.lower()]:
                    found.append((name, net, ports[net.lower()]))
    return found


def test_known_clash_is_found():
    text = ".subckt drv K Y VDD VSS\nXL K LE leb k VDD VSS dlat\nXI Y k VDD VSS inv\n.ends drv\n"
    assert case_clashes(text) == [("drv", "k", "K"), ("drv", "k", "K")]


def test_clean_subcircuit_passes():
    text = ".subckt drv K Y VDD VSS\nXL K LE leb kl VDD VSS dlat\nXI Y kl VDD VSS inv\n.ends drv\n"
    assert case_clashes(text) == []


def test_cells_have_no_case_clash():
    cells = sorted((ROOT / "cells").glob("*.spice"))
    assert cells, "no netlists found in cells/"
    clashes = [(path.name, *c) for path in cells for c in case_clashes(path.read_text())]
    assert clashes == []


def test_generated_files_are_current():
    for script in ("tools/netlists.py", "tools/benches.py"):
        done = subprocess.run([sys.executable, script, "--check"], cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
