"""The model bench: the real-number model tcam16x16 against the transistors, at one corner.

Run by signoff as the command bench `model` (signoff/tcam.toml), once a corner, in the project's
root with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP set. In
SIGNOFF_DIR it writes small ngspice decks that include the header (the kit's models at the corner)
and the netlist (the blocks that signoff provides: sram6t, dlat, mlpre, mlsa, the extracted
tcam_row4 and the kit's standard cells), with the blocks above them (ctrl, sldrv, tcam_cell,
tcam_row16) and the bench loads inlined from cells/ and benches/loads.spice, and runs each on one
ngspice thread:

  trip    mlsa's sense inverter, DC transfer of ML at the corner's supply and 0.12 V either side:
          the sense trip V_TRP (the switching point, where s = ML) and its slope K_TRP
  stack   one tcam_cell's compare stack (X = 1, SL at the supply), ML at half the supply, DC over
          the supply at four or five temperatures: I_STK at the corner, and the stack's drive law
          (VT0, KVT, ALPHA, MU_EX) fitted to all of it
  gate    a kit NMOS and PMOS, their effective switching current over the same supplies and
          temperatures: a gate's drive law (VT0_G, KVT_G, ALPHA_G, MU_EX_G)
  sl      ctrl and 16 sldrv on a search cycle, each line loaded by 16 rows: CLK pin at vdd/2 to
          SL at vdd/2 (T_SL), to MLE at vdd/2 (T_MLE) and to MLDB falling through vdd/2, the
          deadline MLD (T_MLD)
  mlcap   one tcam_row16 (extracted core, cells 4..15 schematic) holding row A of the search
          below, searchlines at their evaluate levels with the missing column's held low, ML
          pulled down by a current equal to I_STK: C_ML = I dt / dV from vdd - 0.1 V to the trip
  mlsa    the same row, its missing stack switched on by SL15 through a kit buffer, before the
          deadline (MLDB high): ML at the trip to the MISS pin at vdd/2 (T_SA), the sense
          inverter, the output latch and the pin's buffer
  match   row C of the search, which matches, its MISS latch holding 1 from a miss before; MLDB
          falls through a kit buffer under the other rows' load: MLDB at vdd/2 to the MISS pin
          falling through vdd/2 (T_LATCH_MATCH)
  search  the transistors' search delay, the circuit of the search_delay bench: ctrl, 16 sldrv,
          three tcam_row16, two with a single-bit miss in cell 15 (row A on the X path through
          SL15, row B on the Y path through SLB14) from a match before, and row C, which matches
          from a miss before; each MISS pin with its buffer and wire, the searchline and control
          loads

Then it runs the model in Icarus (iverilog -g2012, vvp) with those parameters at the corner's
vdd and temperature: the same three rows are written, searched once with a key that only row C
misses, then with the search's key, and each row's MISS is timed from that CLK rise; a third,
repeated search must leave every MISS still. It prints every parameter and figure as
`name = number`: miss_err_pct, the larger of the two miss paths' |model - transistors| /
transistors * 100, match_err_pct, the same for row C's match, and delay_err_pct, the larger of
the two.

The model as shipped, with the defaults written in model/tcam16x16.sv and only VDD and TEMP set,
runs the same search at the corner and is set against the same transistor delays:
shipped_err_pct, the worse of its miss and match errors, as delay_err_pct is built. Its wrong
MISS words or moves (a miss after its own deadline) are counted in shipped_errors and do not
stop the bench; each row's delay is then taken at its final value.

Exit status: 0 when every simulation ran and every figure was measured, 1 otherwise (with the
reason on stderr); a check that can't run fails.

Also importable: measure(workdir, header, netlist, vdd, temp) returns the parameters, and
run_model(...) runs the model (dun_tcam.modelsweep uses both).
"""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from dun_tcam import modelfit
from dun_tcam.modelfit import ModelFitError, column, read_table

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "tcam16x16.sv"
# blocks above the leaf cells, and the loads of the row benches, inlined into each deck
BLOCK_FILES = ["cells/ctrl.spice", "cells/tcam_row16.spice", "benches/loads.spice"]
# subcircuits that the kit's model files define (the header brings them)
KIT_SUBCKTS = {"sg13_lv_nmos", "sg13_lv_pmos", "cparasitic"}

# supply sweep of the stack (V) and temperature sweep (C): they cover the specification's ranges
# at every corner's vdd, so that the drive law is fitted where the model is used
V_SWEEP = (0.95, 1.45, 0.025)
LAW_TEMPS = (-20.0, 10.0, 40.0, 85.0)
# supplies, relative to the corner's, of the trip's DC transfers (the slope K_TRP)
TRIP_DV = 0.12
# the matchline's capacitance is taken from this far below vdd down to the trip (V); the
# current sink has settled by then
CAP_TOP = 0.10

# --- the search pattern: both rows of the search_delay bench ---------------------------------
# (X, Y) a column for columns 0..13 (alike in both rows), the key bit of each column (KM = 0
# everywhere, so every column pulses SL or SLB)
_COLS = [((1, 0), 0), ((0, 1), 1), ((0, 0), 0), ((1, 0), 0), ((0, 1), 1), ((0, 0), 1),
         ((1, 0), 0), ((0, 1), 1), ((0, 0), 0), ((1, 0), 0), ((0, 1), 1), ((0, 0), 1),
         ((1, 0), 0), ((0, 1), 1)]
KEY = [k for _, k in _COLS] + [0, 1]
# row A: cell 14 (0, 0) on column 14, cell 15 (1, 0) on column 15: key 1 drives SL15, X = 1
# misses (the X path). Row B: cell 14 (0, 0) on column 15, cell 15 (0, 1) on column 14: key 0
# drives SLB14, Y = 1 misses (the Y path). Each entry: (X, Y, column) of a cell, cells 0..15.
ROW_A = [(x, y, c) for c, ((x, y), _) in enumerate(_COLS)] + [(0, 0, 14), (1, 0, 15)]
ROW_B = [(x, y, c) for c, ((x, y), _) in enumerate(_COLS)] + [(0, 0, 15), (0, 1, 14)]
# row C: row A with cell 15 (0, 1), which matches key 1. The search before it uses KEY_BEFORE
# (columns 14 and 15 flipped), which only row C misses, so that rows A and B miss from a match
# and row C matches from a miss.
ROW_C = ROW_A[:15] + [(0, 1, 15)]
KEY_BEFORE = KEY[:14] + [1 - KEY[14], 1 - KEY[15]]


class BenchError(RuntimeError):
    """A simulation that did not run or did not finish."""


def entry_of(row):
    """The logical entry of a row: (X, Y) of each column 0..15."""
    e = [None] * 16
    for x, y, c in row:
        e[c] = (x, y)
    return e


def misses(row, key=KEY):
    """Columns in which the row misses the key (KM = 0): X = 1 with key 1, Y = 1 with key 0."""
    return [c for c, (x, y) in enumerate(entry_of(row)) if (x and key[c]) or (y and not key[c])]


# --- netlist assembly ------------------------------------------------------------------------

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
_ENDS = re.compile(r"^\s*\.ends\b", re.I)
_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I)


def subckts_of(text):
    """Names (lower case) of the subcircuits that a netlist defines."""
    return {m.group(1).lower() for m in map(_SUBCKT.match, text.splitlines()) if m}


def inline_blocks(files, provided, root=ROOT):
    """The subcircuits of `files` (and the files they .include), less those in `provided`, each
    once, as netlist text. An include that names a missing file is an error."""
    out, seen, done = [], set(provided), set()

    def add(path):
        path = Path(path).resolve()
        if path in done:
            return
        done.add(path)
        try:
            lines = path.read_text().splitlines()
        except OSError as e:
            raise BenchError(f"{path}: cannot read: {e.strerror}") from None
        keep = None
        for line in lines:
            m = _INCLUDE.match(line)
            if m and keep is None:
                add(path.parent / m.group(1).strip("'\""))
                continue
            m = _SUBCKT.match(line)
            if m:
                name = m.group(1).lower()
                keep = [] if name not in seen else False
                seen.add(name)
            if keep is not None and keep is not False:
                keep.append(line)
            if _ENDS.match(line):
                if keep:
                    out.append("\n".join(keep))
                keep = None
    for f in files:
        add(root / f)
    return "\n".join(out) + "\n"


def instances_of(text):
    """Subcircuit names that X lines instantiate (the last word before any name=value)."""
    names, cur = set(), None
    for line in text.splitlines() + [""]:
        s = line.strip()
        if s.startswith("+") and cur is not None:
            cur += " " + s[1:]
            continue
        if cur is not None:
            words = [w for w in cur.split() if "=" not in w]
            if len(words) >= 2:
                names.add(words[-1].lower())
            cur = None
        if s[:1] in ("x", "X"):
            cur = s
    return names


# --- ngspice ---------------------------------------------------------------------------------

def run_ngspice(workdir, name, body, header, netlist, blocks):
    """Write deck NAME.sp (header, netlist, blocks, body) in workdir and run it in batch mode.
    Fails on a non-zero exit, an error line, or an ERROR that the deck echoes."""
    deck = Path(workdir) / f"{name}.sp"
    log = Path(workdir) / f"{name}.log"
    missing = instances_of(body + blocks) - subckts_of(Path(netlist).read_text()) \
        - subckts_of(blocks) - KIT_SUBCKTS
    if missing:
        raise BenchError(f"deck {name}: no subcircuit for {', '.join(sorted(missing))} "
                         "(a block missing from the bench's cell list?)")
    deck.write_text(f"model bench: {name}\n.include {header}\n.include {netlist}\n"
                    f".include blocks.spice\n{body}\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                              text=True)
    except FileNotFoundError:
        raise BenchError("ngspice not found") from None
    log.write_text(done.stdout + done.stderr)
    bad = [ln for ln in (done.stdout + done.stderr).splitlines()
           if re.match(r"\s*error\b", ln, re.I) or "timestep too small" in ln.lower()]
    if done.returncode != 0 or bad:
        why = bad[0].strip() if bad else f"exit status {done.returncode}"
        raise BenchError(f"deck {name}: ngspice failed: {why} (log {log})")
    return log


def _ctrl_search_cycle():
    """Bench clock into the CLK pin through kit cells, ctrl on a search cycle (SE = 1), and the
    control lines' load of the rows beyond the deck's own (ctlload)."""
    return """\
* bench clock: PWL with 100 ps edges into kit cells; CLK is the macro pin
VCK  ck0 0 PWL(0 0 {tr} 0 {tr+0.1n} {vdd} {tf} {vdd} {tf+0.1n} 0)
XCK1 ck1 ck0 VDDP 0 sg13g2_buf_1
XCK2 CLK ck1 VDDP 0 sg13g2_buf_4
* the macro's sequencer on a search cycle: SE = 1, WE = RE = 0, DONE tied high (no read)
XCTRL CLK 0 0 VDDP""" + " VDDP" * 16 + """ LEA LEW LEK WLEN WEN SAE SLEN BLPB PREB MLE MLDB VDDP VDDP 0 ctrl
"""


def _sldrvs(key):
    """16 searchline drivers with the key tied to the rails (KM = 0)."""
    return "".join(f"XSD{c} {'VDDP' if key[c] else '0'} 0 LEK SLEN SL{c} SLB{c} VDDP VDDP 0 sldrv\n"
                   for c in range(16))


def _row_ports(row):
    """The searchline ports of a tcam_row16 instance for a row of (X, Y, column) cells."""
    return " ".join(f"SL{c} SLB{c}" for _, _, c in row)


def _row_ic(inst, row):
    """.ic of the storage nodes of a tcam_row16 instance: cells 0..3 as the extracted core names
    them (xr4.xcN_x), cells 4..15 as the schematic does (xcN.x)."""
    parts = []
    for n, (x, y, _) in enumerate(row):
        p = f"{inst}.xr4.xc{n}_" if n < 4 else f"{inst}.xc{n}."
        for node, v in (("x", x), ("xb", 1 - x), ("y", y), ("yb", 1 - y)):
            parts.append(f"v({p}{node})={'{vdd}' if v else '0'}")
    return "\n".join("+ " + " ".join(parts[i:i + 8]) for i in range(0, len(parts), 8))


def _row_inst(inst, miss_node, row, ml_ctrl="PREB MLE MLDB"):
    return (f"X{inst} 0 {ml_ctrl} {miss_node} VDDP VDDA 0\n+ " + " ".join(["VDDA"] * 64)
            + f"\n+ {_row_ports(row)} tcam_row16\n")


def deck_trip(vdd):
    vs = [vdd - TRIP_DV, vdd, vdd + TRIP_DV]
    lines = ["* mlsa alone, MISS latch transparent; ML swept from 0 to the supply at three supplies",
             "VDDP VDDP 0 {vdd}", "VDDA VDDA 0 {vdd}", "VML ML 0 0",
             "VMLE MLE 0 {vdd}", "XDUT ML MLE 0 MISS VDDP VDDA 0 mlsa",
             "XLD missb MISS VDDP 0 sg13g2_buf_1",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for k, v in enumerate(vs):
        lines += [f"alter VDDP dc={v:.6f}", f"alter VDDA dc={v:.6f}", f"alter VMLE dc={v:.6f}",
                  f"dc VML 0 {v:.6f} 0.002", f"wrdata trip{k}.txt v(xdut.s)"]
    lines += [".endc"]
    return "\n".join(lines), vs


def law_temps(temp):
    """Temperatures of the drive-law sweeps: the specification's range, and the corner's own."""
    return sorted(set(LAW_TEMPS) | {temp})


def law_sweeps(temp, measure, name, columns):
    """Control lines of a drive-law deck: at each law temperature, the DC sweep of the supply VA,
    the current `measure` (a let), and `columns` written to NAME-K.txt (read by law_points)."""
    body = []
    for k, t in enumerate(law_temps(temp)):
        body += [f"option temp={t:.2f}", "dc VA %.4f %.4f %.4f" % V_SWEEP, measure,
                 f"wrdata {name}-{k}.txt {columns}"]
    return body


def deck_stack(temp):
    """One compare stack (X = 1 held by the storage cell, SL at the supply), ML at half the supply
    through a 0 V ammeter, bitlines at VDDA, WL low, the Y path off; DC over the supply at each
    law temperature."""
    lines = ["VA VDDA 0 {vdd}", "ESL SL 0 VDDA 0 1", "EML mlr 0 VDDA 0 0.5", "VML ML mlr 0",
             "XC VDDA VDDA VDDA VDDA 0 SL 0 ML VDDA 0 tcam_cell",
             ".nodeset v(xc.x)={vdd} v(xc.xb)=0 v(xc.y)=0 v(xc.yb)={vdd}",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    return "\n".join(lines + law_sweeps(temp, "let ist = -i(VML)", "stack", "ist v(xc.x)")
                     + [".endc"])


def deck_gate(temp):
    """A gate's drive: the effective current of a kit NMOS and a kit PMOS, 1.0/0.13 um, added:
    Ieff = (I(Vgs = V, Vds = V/2) + I(Vgs = V/2, Vds = V)) / 2 for each, the mean current of an
    inverter's output through its switching (Na et al., "The effective drive current in CMOS
    inverters", IEDM 2002); DC over the supply at each law temperature."""
    lines = ["VA VA 0 {vdd}", "EH vh 0 VA 0 0.5",
             "VN1 dn1 vh 0", "XN1 dn1 VA 0 0 sg13_lv_nmos w=1.0u l=0.13u",
             "VN2 dn2 VA 0", "XN2 dn2 vh 0 0 sg13_lv_nmos w=1.0u l=0.13u",
             "VP1 vh dp1 0", "XP1 dp1 0 VA VA sg13_lv_pmos w=1.0u l=0.13u",
             "VP2 0 dp2 0", "XP2 dp2 vh VA VA sg13_lv_pmos w=1.0u l=0.13u",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    return "\n".join(lines + law_sweeps(temp, "let ig = -(i(VN1) + i(VN2) + i(VP1) + i(VP2)) / 2",
                                        "gate", "ig") + [".endc"])


def law_points(workdir, name, col, temps):
    """(V, T, I) of the sweeps that deck NAME wrote, one file a temperature."""
    pts = []
    for k, t in enumerate(temps):
        tab = read_table(Path(workdir) / f"{name}-{k}.txt", need=[col])
        pts += [(v, t, i) for v, i in zip(tab[""], column(tab, col))]
    return pts


def deck_sl():
    lines = [".param tr=0.5n tf=12n", ".option klu method=trap noopiter",
             "VDDP VDDP 0 {vdd}", "VDDA VDDA 0 {vdd}", _ctrl_search_cycle(),
             "* the control lines' load of 16 rows and their wire",
             "XLCT PREB MLE MLDB SLEN LEK VDDP VDDA 0 ctlload rows=16",
             "* searchline drivers, the search's key; each line loaded by the compare stacks of 16 "
             "rows in their heaviest state and the column wire",
             _sldrvs(KEY)]
    lines += [f"XLS{c} SL{c} VDDA 0 slload_on rows=16\nXLB{c} SLB{c} VDDA 0 slload_on rows=16"
              for c in range(16)]
    lines += [".tran 20p 4n 0 20p", ".save v(CLK) v(SL15) v(MLE) v(MLDB)",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata sl.txt v(CLK) v(SL15) v(MLE) v(MLDB)", ".endc"]
    return "\n".join(lines)


def sl_delays(table, vdd):
    """T_SL, T_MLE and T_MLD (ns) of the sl deck's table: CLK pin rising through vdd/2 to SL15
    and MLE rising through vdd/2, and to MLDB falling through it (MLD is asserted low)."""
    half = vdd / 2
    after = lambda col, edge: modelfit.delay(table, "v(clk)", half, "rise", col, half,  # noqa
                                             edge) * 1e9
    return {"T_SL": after("v(sl15)", "rise"), "T_MLE": after("v(mle)", "rise"),
            "T_MLD": after("v(mldb)", "fall")}


def match_delay(table, vdd, mldb="v(mldb)", pin="v(pin)"):
    """Time (ns) from MLDB falling through vdd/2 to a matching row's MISS pin falling through
    vdd/2. The pin must hold 1 until the deadline: a row whose MISS falls before it has no
    match delay to measure."""
    half = vdd / 2
    t = table[""]
    t_mld = modelfit.crossing(t, column(table, mldb), half, "fall", what=mldb)
    t_pin = modelfit.crossing(t, column(table, pin), half, "fall", what=pin)
    if t_pin < t_mld:
        raise ModelFitError(f"{table.get('__file__', 'table')}: {pin} falls at {t_pin:.4g} s, "
                            f"before the deadline ({mldb} at {t_mld:.4g} s)")
    return (t_pin - t_mld) * 1e9


def search_delays(table, vdd):
    """The transistors' delays (ns) on the search deck's table: CLK pin rising through vdd/2
    to row A's and row B's MISS pins rising (t_spice_x_ns, t_spice_y_ns), to row C's falling
    (t_spice_match_ns), and to MLDB falling (t_spice_mld_ns), each through vdd/2."""
    half = vdd / 2
    after = lambda col, edge: modelfit.delay(table, "v(clk)", half, "rise", col, half,  # noqa
                                             edge) * 1e9
    d = {"t_spice_x_ns": after("v(pina)", "rise"), "t_spice_y_ns": after("v(pinb)", "rise"),
         "t_spice_match_ns": after("v(pinc)", "fall"), "t_spice_mld_ns": after("v(mldb)", "fall")}
    match_delay(table, vdd, pin="v(pinc)")     # row C held its 1 until the deadline
    return d


def _row_static(row, hold_low):
    """Searchlines of a row held at the search's evaluate levels (the key, KM = 0) by DC
    sources, but for the columns in hold_low, whose lines stay low."""
    out = []
    for c in range(16):
        sl = KEY[c] and c not in hold_low
        slb = (not KEY[c]) and c not in hold_low
        out.append(f"VSL{c} SL{c} 0 {'{vdd}' if sl else '0'}")
        out.append(f"VSB{c} SLB{c} 0 {'{vdd}' if slb else '0'}")
    return "\n".join(out)


def deck_mlcap(i_sink):
    miss = misses(ROW_A)
    lines = ["* row A of the search, its missing column's lines held low; ML precharged, then",
             "* pulled down by a constant current equal to one stack's at ML = vdd/2",
             "VDDP VDDP 0 {vdd}", "VDDA VDDA 0 {vdd}",
             "VPR pr0 0 PWL(0 0 1n 0 1.1n {vdd})", "XPR PREB pr0 VDDP 0 sg13g2_buf_1",
             "* MISS latch: miss side open, deadline not reached",
             "VMLE MLE 0 {vdd}", "VMLDB MLDB 0 {vdd}",
             _row_static(ROW_A, miss),
             _row_inst("ROWA", "MISS", ROW_A),
             "XOUT MISS PIN VDDP 0 missout",
             f"ISK xrowa.ml 0 PWL(0 0 1.5n 0 1.51n {i_sink:.6e})",
             ".ic v(xrowa.ml)={vdd} v(MISS)=0", _row_ic("xrowa", ROW_A),
             ".tran 5p 4n 0 10p", ".save v(xrowa.ml)",
             ".control", "run", "set wr_singlescale", "set wr_vecnames",
             "wrdata mlcap.txt v(xrowa.ml)", ".endc"]
    return "\n".join(lines)


def deck_mlsa():
    miss = misses(ROW_A)
    lines = ["* row A of the search: its missing column's SL rises through a kit buffer at 2 ns;",
             "* the other lines sit at their evaluate levels; the MISS latch's miss side is open",
             "* and the deadline not reached, as for a miss in time",
             "VDDP VDDP 0 {vdd}", "VDDA VDDA 0 {vdd}",
             "VPR pr0 0 PWL(0 0 1n 0 1.1n {vdd})", "XPR PREB pr0 VDDP 0 sg13g2_buf_1",
             "VMLE MLE 0 {vdd}", "VMLDB MLDB 0 {vdd}"]
    static = _row_static(ROW_A, miss).splitlines()
    c = miss[0]
    static = [ln for ln in static if not ln.startswith(f"VSL{c} ")]
    lines += static
    lines += [f"VSLP slin 0 PWL(0 0 2n 0 2.1n {{vdd}})", f"XSLD SL{c} slin VDDP 0 sg13g2_buf_4",
              f"XSLL SL{c} VDDA 0 slload_on rows=15",
              _row_inst("ROWA", "MISS", ROW_A),
              "XOUT MISS PIN VDDP 0 missout",
              ".ic v(xrowa.ml)={vdd} v(xrowa.xr4.xsa_m)={vdd} v(MISS)=0", _row_ic("xrowa", ROW_A),
              ".tran 5p 4.5n 0 10p", f".save v(SL{c}) v(xrowa.ml) v(PIN)",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata mlsa.txt v(SL{c}) v(xrowa.ml) v(PIN)", ".endc"]
    return "\n".join(lines), c


def deck_match():
    """Row C, which matches the key, its MISS latch holding 1; the deadline MLDB falls at 2 ns
    through a kit inverter and buf_4, as ctrl drives it, under the other 15 rows' latch gates and
    the line's wire (ctlload)."""
    if misses(ROW_C):
        raise BenchError(f"row C misses the key in columns {misses(ROW_C)}")
    lines = ["* row C of the search: every line at its evaluate level, the row matches; its MISS",
             "* latch holds 1 from a miss before, the miss side open, then the deadline comes",
             "VDDP VDDP 0 {vdd}", "VDDA VDDA 0 {vdd}",
             "VPR pr0 0 PWL(0 0 1n 0 1.1n {vdd})", "XPR PREB pr0 VDDP 0 sg13g2_buf_1",
             "VMLE MLE 0 {vdd}",
             "VMD md0 0 PWL(0 0 2n 0 2.1n {vdd})", "XMDN mldb_i md0 VDDP 0 sg13g2_inv_1",
             "XMDB MLDB mldb_i VDDP 0 sg13g2_buf_4",
             "XLCT 0 MLE MLDB 0 0 VDDP VDDA 0 ctlload rows=15",
             _row_static(ROW_C, []),
             _row_inst("ROWC", "MISS", ROW_C),
             "XOUT MISS PIN VDDP 0 missout",
             ".ic v(xrowc.ml)={vdd} v(xrowc.xr4.xsa_m)=0 v(MISS)={vdd}", _row_ic("xrowc", ROW_C),
             ".tran 5p 4n 0 10p", ".save v(MLDB) v(xrowc.ml) v(PIN)",
             ".control", "run", "set wr_singlescale", "set wr_vecnames",
             "wrdata match.txt v(MLDB) v(xrowc.ml) v(PIN)", ".endc"]
    return "\n".join(lines)


def deck_search():
    """The transistors' search delay: the circuit of the search_delay bench."""
    lines = [".param tr=0.5n tf=12n", ".option klu method=trap noopiter",
             "VDDP VDDP 0 {vdd}", "VDDA VDDA 0 {vdd}", _ctrl_search_cycle(),
             "XLCT PREB MLE MLDB SLEN LEK VDDP VDDA 0 ctlload rows=14",
             _sldrvs(KEY),
             "* each searchline: the column wire and 14 more rows' stacks, heaviest state"]
    lines += [f"XLS{c} SL{c} VDDA 0 slload_on rows=14\nXLB{c} SLB{c} VDDA 0 slload_on rows=14"
              for c in range(16)]
    lines += ["* row A misses on the X path (cell 15, SL15), row B on the Y path (cell 15 on "
              "column 14, SLB14), both from a match; row C matches from a miss",
              _row_inst("ROWA", "MISSA", ROW_A), _row_inst("ROWB", "MISSB", ROW_B),
              _row_inst("ROWC", "MISSC", ROW_C),
              "XOA MISSA PINA VDDP 0 missout", "XOB MISSB PINB VDDP 0 missout",
              "XOC MISSC PINC VDDP 0 missout",
              ".ic v(xrowa.ml)={vdd} v(xrowa.xr4.xsa_m)={vdd} v(MISSA)=0",
              "+ v(xrowb.ml)={vdd} v(xrowb.xr4.xsa_m)={vdd} v(MISSB)=0",
              "+ v(xrowc.ml)={vdd} v(xrowc.xr4.xsa_m)=0 v(MISSC)={vdd}",
              _row_ic("xrowa", ROW_A), _row_ic("xrowb", ROW_B), _row_ic("xrowc", ROW_C),
              ".tran 20p 5n 0 20p",
              ".save v(CLK) v(SL15) v(SLB14) v(MLDB) v(PINA) v(PINB) v(PINC)",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata search.txt v(CLK) v(SL15) v(SLB14) v(MLDB) v(PINA) v(PINB) v(PINC)",
              ".endc"]
    return "\n".join(lines)


# --- the block runs --------------------------------------------------------------------------

def measure(workdir, header, netlist, vdd, temp, search=True):
    """Run the block decks in workdir and return the model's parameters (SI units but times in
    ns), and, with search, the transistors' delays (search_delays)."""
    workdir = Path(workdir).resolve()
    text = Path(netlist).read_text()
    blocks = inline_blocks(BLOCK_FILES, subckts_of(text))
    (workdir / "blocks.spice").write_text(blocks)
    run = lambda name, body: run_ngspice(workdir, name, body, header, netlist, blocks)  # noqa
    half = vdd / 2
    p = {"VREF": vdd, "TREF": temp}

    # sense trip, and its slope against the supply
    body, vs = deck_trip(vdd)
    run("trip", body)
    trips = []
    for k, v in enumerate(vs):
        tab = read_table(workdir / f"trip{k}.txt", need=["v(xdut.s)"])
        # the sense inverter's input is ML, its output s: the switching point of s against ML
        trips.append(modelfit.switching_point(tab[""], column(tab, "v(xdut.s)"),
                                              what=f"mlsa sense inverter at {v:.3f} V"))
    p["V_TRP"] = trips[1]
    p["K_TRP"] = (trips[2] - trips[0]) / (vs[2] - vs[0])

    # stack current and the two drive laws: the stack's, and a gate's (kit NMOS + PMOS)
    temps = law_temps(temp)
    run("stack", deck_stack(temp))
    pts = law_points(workdir, "stack", "ist", temps)
    tab = read_table(workdir / f"stack-{temps.index(temp)}.txt", need=["ist"])
    p["I_STK"] = modelfit.value_at(tab[""], column(tab, "ist"), vdd, what="stack supply sweep")
    law = modelfit.fit_drive_law(pts, vdd, temp)
    p.update({k: law[k] for k in ("VT0", "KVT", "ALPHA", "MU_EX")})
    p["stack_fit_rms_pct"] = law["rms_pct"]
    run("gate", deck_gate(temp))
    law = modelfit.fit_drive_law(law_points(workdir, "gate", "ig", temps), vdd, temp)
    p.update({k + "_G": law[k] for k in ("VT0", "KVT", "ALPHA", "MU_EX")})
    p["gate_fit_rms_pct"] = law["rms_pct"]

    # searchline path, the MISS latch's miss side and its deadline
    run("sl", deck_sl())
    p.update(sl_delays(read_table(workdir / "sl.txt",
                                  need=["v(clk)", "v(sl15)", "v(mle)", "v(mldb)"]), vdd))

    # matchline capacitance from a current ramp equal to one stack's current
    run("mlcap", deck_mlcap(p["I_STK"]))
    tc = read_table(workdir / "mlcap.txt", need=["v(xrowa.ml)"])
    p["C_ML"] = modelfit.cap_from_ramp(tc[""], column(tc, "v(xrowa.ml)"), p["I_STK"],
                                       vdd - CAP_TOP, p["V_TRP"], what="ML under the sink")

    # sense inverter, output latch and pin buffer on the row's own discharge
    body, c = deck_mlsa()
    run("mlsa", body)
    tm = read_table(workdir / "mlsa.txt", need=[f"v(sl{c})", "v(xrowa.ml)", "v(pin)"])
    p["T_SA"] = modelfit.delay(tm, "v(xrowa.ml)", p["V_TRP"], "fall", "v(pin)", half,
                               "rise") * 1e9
    # for the record: the row's own SL to trip time, against the model's ML equation
    p["t_ml_row_ns"] = modelfit.delay(tm, f"v(sl{c})", half, "rise", "v(xrowa.ml)", p["V_TRP"],
                                      "fall") * 1e9

    # the latch's match side, from the deadline
    run("match", deck_match())
    p["T_LATCH_MATCH"] = match_delay(read_table(workdir / "match.txt",
                                                need=["v(mldb)", "v(pin)"]), vdd)

    if search:
        run("search", deck_search())
        p.update(search_delays(read_table(workdir / "search.txt", need=[
            "v(clk)", "v(mldb)", "v(pina)", "v(pinb)", "v(pinc)"]), vdd))
    return p


# --- the model in Icarus ---------------------------------------------------------------------

# the model's parameters that the block runs give, by the model's names
MODEL_PARAMS = ["VREF", "TREF", "T_SL", "T_MLE", "T_MLD", "T_LATCH_MATCH", "I_STK", "C_ML",
                "V_TRP", "K_TRP", "T_SA", "VT0", "KVT", "ALPHA", "MU_EX", "VT0_G", "KVT_G",
                "ALPHA_G", "MU_EX_G"]


def _bits(row):
    """WD and WM (as 16-bit numbers) that write a row's entry: X = NOR(WD, WM), Y = NOR(!WD, WM)."""
    wd = wm = 0
    for c, (x, y) in enumerate(entry_of(row)):
        if (x, y) == (0, 1):
            wd |= 1 << c
        elif (x, y) == (0, 0):
            wm |= 1 << c
        elif (x, y) != (1, 0):
            raise ValueError(f"column {c}: (X, Y) = {(x, y)} cannot be written")
    return wd, wm


def testbench(params, points):
    """An Icarus bench: for each (vdd, temp) point a tcam16x16 with the parameters (None: the
    model's own defaults, only VDD and TEMP set); rows 0, 1 and 2 written with rows A, B and C,
    then three searches: KEY_BEFORE (row C misses), KEY (rows A and B miss, row C matches), KEY
    again. Prints each point's CLK-to-MISS times of the second search (rows A and B rising, row
    C falling) and a count of errors: a wrong MISS word before a CLK fall, a row that moves other
    than once in the second search (row A, B or C) or at all (the rest), a MISS that moves in
    the repeated search."""
    words = [_bits(row) for row in (ROW_A, ROW_B, ROW_C)]
    key = sum(b << c for c, b in enumerate(KEY))
    key_before = sum(b << c for c, b in enumerate(KEY_BEFORE))
    lines = ["`timescale 1ns / 1ps", "module tb;", "  reg CLK = 0, WE = 0, RE = 0, SE = 0;",
             "  reg [3:0] A = 0;", "  reg [15:0] WD = 0, WM = 0, K = 0, KM = 0;",
             "  realtime tr = 0;   // the timed search's CLK rise",
             "  integer phase = 0; // 2 the timed search, 3 the repeated one",
             "  integer errors = 0;"]
    ov = "" if params is None else "".join(f", .{k}({params[k]!r})" for k in MODEL_PARAMS)
    for n, (v, t) in enumerate(points):
        lines += [f"  wire [15:0] RD{n}, RM{n}, MISS{n};",
                  f"  tcam16x16 #(.VDD({v!r}), .TEMP({t!r}), .POWERUP(1){ov}) dut{n} "
                  f"(.CLK(CLK), .WE(WE), .RE(RE), .SE(SE), .A(A), .WD(WD), .WM(WM), .K(K), "
                  f".KM(KM), .RD(RD{n}), .RM(RM{n}), .MISS(MISS{n}));",
                  f"  realtime ta{n} = -1, tb{n} = -1, tc{n} = -1;",
                  f"  always @(MISS{n}[0]) if (phase == 2 && MISS{n}[0] === 1'b1 && ta{n} < 0) "
                  f"ta{n} = $realtime - tr;",
                  f"  always @(MISS{n}[1]) if (phase == 2 && MISS{n}[1] === 1'b1 && tb{n} < 0) "
                  f"tb{n} = $realtime - tr;",
                  f"  always @(MISS{n}[2]) if (phase == 2 && MISS{n}[2] === 1'b0 && tc{n} < 0) "
                  f"tc{n} = $realtime - tr;",
                  f"  integer flips{n} [16];",
                  f"  integer moves{n} = 0;",
                  f"  reg [15:0] last{n};",
                  f"  initial for (int b = 0; b < 16; b++) flips{n}[b] = 0;",
                  f"  always @(MISS{n}) begin",
                  f"    for (int b = 0; b < 16; b++)",
                  f"      if (phase == 2 && MISS{n}[b] !== last{n}[b]) flips{n}[b]++;",
                  f"    if (phase == 3) moves{n}++;",
                  f"    last{n} = MISS{n};",
                  "  end"]
    lines += ["  task search(input [15:0] key, input integer ph, input [15:0] want);",
              "    begin",
              "      K = key; #15 CLK = 1; phase = ph; tr = $realtime; #10;"]
    for n, _ in enumerate(points):
        lines += [f"      if (MISS{n} !== want) begin errors = errors + 1; "
                  f"$display(\"point {n}: MISS = %b before CLK fall, not %b\", MISS{n}, want); end"]
    lines += ["      CLK = 0; phase = 0;", "    end", "  endtask",
              "  initial begin",
              "    #5;"]
    for r, (wd, wm) in enumerate(words):
        lines.append(f"    WE = 1; A = {r}; WD = 16'h{wd:04x}; WM = 16'h{wm:04x}; "
                     "#15 CLK = 1; #10 CLK = 0;")
    lines += ["    WE = 0; SE = 1;",
              f"    search(16'h{key_before:04x}, 1, 16'h0004);",
              f"    search(16'h{key:04x}, 2, 16'h0003);",
              f"    search(16'h{key:04x}, 3, 16'h0003);",
              "    SE = 0;"]
    for n, _ in enumerate(points):
        lines += [f"    for (int b = 0; b < 16; b++) if (flips{n}[b] != (b < 3)) begin",
                  "      errors = errors + 1;",
                  f"      $display(\"point {n}: row %0d's MISS moved %0d times in the search\", "
                  f"b, flips{n}[b]);",
                  "    end",
                  f"    if (moves{n}) begin errors = errors + 1; "
                  f"$display(\"point {n}: MISS moved in the repeated search\"); end",
                  f"    $display(\"point {n} %0.6f %0.6f %0.6f\", ta{n}, tb{n}, tc{n});"]
    lines += ["    $display(\"errors %0d\", errors);", "    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def model_times(workdir, params, points, name):
    """Run the model at each (vdd, temp) point, with params (None: as shipped); returns the
    times [(t_x_ns, t_y_ns, t_match_ns)], one a point (rows A and B's misses and row C's match,
    from the CLK rise, each at the row's final value), and the lines in which the bench reported
    a wrong MISS word or move. Writes NAME.sv, NAME.vvp and their logs in workdir."""
    workdir = Path(workdir).resolve()
    tb = workdir / f"{name}.sv"
    tb.write_text(testbench(params, points))
    exe = workdir / f"{name}.vvp"
    for cmd in (["iverilog", "-g2012", "-o", str(exe), str(MODEL), str(tb)], ["vvp", "-n", str(exe)]):
        try:
            done = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True)
        except FileNotFoundError:
            raise BenchError(f"{cmd[0]} not found") from None
        (workdir / f"{name}.{cmd[0]}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"{cmd[0]} failed (exit {done.returncode}): "
                             f"{(done.stderr or done.stdout).strip()[:300]}")
    out = done.stdout
    m = re.search(r"^errors (\d+)$", out, re.M)
    if not m:
        raise BenchError(f"the model bench printed no error count:\n{out[:500]}")
    wrong = re.findall(r"^point \d+: .*$", out, re.M)
    if len(wrong) != int(m.group(1)):
        raise BenchError(f"the model bench counted {m.group(1)} errors and reported "
                         f"{len(wrong)}:\n{out[:800]}")
    res = []
    for n in range(len(points)):
        m = re.search(rf"^point {n} (\S+) (\S+) (\S+)$", out, re.M)
        if not m:
            raise BenchError(f"no times for point {n}:\n{out[:500]}")
        times = tuple(float(g) for g in m.groups())
        if min(times) <= 0:
            raise BenchError(f"point {n}: a row's MISS never moved in the evaluate {times}"
                             + "".join("\n" + w for w in wrong))
        res.append(times)
    return res, wrong


def run_model(workdir, params, points, name="tb_model"):
    """The times of model_times(), which must report no wrong MISS word or move."""
    res, wrong = model_times(workdir, params, points, name)
    if wrong:
        raise BenchError(f"the model gave {len(wrong)} wrong MISS words or moves:\n"
                         + "\n".join(wrong))
    return res


# --- the bench -------------------------------------------------------------------------------

FIGURES = [  # printed name, parameter, scale
    ("t_sl_ns", "T_SL", 1), ("t_mle_ns", "T_MLE", 1), ("t_mld_ns", "T_MLD", 1),
    ("t_latch_match_ns", "T_LATCH_MATCH", 1), ("i_stack_ua", "I_STK", 1e6),
    ("c_ml_ff", "C_ML", 1e15), ("v_trip_v", "V_TRP", 1), ("k_trip", "K_TRP", 1),
    ("t_sa_ns", "T_SA", 1), ("vt0_v", "VT0", 1), ("kvt_mv_per_k", "KVT", 1e3),
    ("alpha", "ALPHA", 1), ("mu_ex", "MU_EX", 1), ("stack_fit_rms_pct", "stack_fit_rms_pct", 1),
    ("vt0_g_v", "VT0_G", 1), ("kvt_g_mv_per_k", "KVT_G", 1e3), ("alpha_g", "ALPHA_G", 1),
    ("mu_ex_g", "MU_EX_G", 1), ("gate_fit_rms_pct", "gate_fit_rms_pct", 1),
    ("t_ml_row_ns", "t_ml_row_ns", 1)]


def compare(model, spice):
    """The model's delays against the transistors': model (t_x, t_y, t_match) and spice
    {t_spice_x_ns, t_spice_y_ns, t_spice_match_ns}. Returns the figures to print, in order:
    each path's error, miss_err_pct (the worse miss path), match_err_pct, and delay_err_pct
    with t_model_ns and t_spice_ns of the comparison that sets it."""
    tx, ty, tc = model
    sx, sy, sc = spice["t_spice_x_ns"], spice["t_spice_y_ns"], spice["t_spice_match_ns"]
    miss, k = modelfit.worst_error_pct([(tx, sx), (ty, sy)])
    match = modelfit.error_pct(tc, sc)
    worst, j = modelfit.worst_error_pct([((tx, ty)[k], (sx, sy)[k]), (tc, sc)])
    return [("err_x_pct", modelfit.error_pct(tx, sx)), ("err_y_pct", modelfit.error_pct(ty, sy)),
            ("miss_err_pct", miss), ("match_err_pct", match),
            ("t_model_ns", ((tx, ty)[k], tc)[j]), ("t_spice_ns", ((sx, sy)[k], sc)[j]),
            ("delay_err_pct", worst)]


def compare_shipped(model, spice):
    """The model as shipped against the same transistor delays as compare(): its delays
    (t_x, t_y, t_match) and shipped_err_pct, the worse of its miss and match errors."""
    tx, ty, tc = model
    worst = dict(compare(model, spice))["delay_err_pct"]
    return [("t_shipped_x_ns", tx), ("t_shipped_y_ns", ty), ("t_shipped_match_ns", tc),
            ("shipped_err_pct", worst)]


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set (run as signoff's command bench `model`)")
    return v


def main():
    try:
        workdir = env("SIGNOFF_DIR")
        header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        vdd, temp = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP"))
        if not os.environ.get("SPICE_USERINIT_DIR"):
            raise BenchError("SPICE_USERINIT_DIR is not set: ngspice would run without the "
                             "kit's OSDI models")
        for tool in ("ngspice", "iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} not found")
        p = measure(workdir, header, netlist, vdd, temp)
        (tx, ty, tc), = run_model(workdir, p, [(vdd, temp)])
        # the model as shipped may race its own deadline on a stale default: its wrong moves
        # are counted, not raised, so that the bad default fails model_shipped alone
        (shipped,), shipped_wrong = model_times(workdir, None, [(vdd, temp)], "tb_shipped")

        # this run's parameters and delays, for the model sweep (make model-sweep)
        rec = dict(p, corner=os.environ.get("SIGNOFF_CORNER", ""),
                   process=os.environ.get("SIGNOFF_PROCESS", ""), t_model_x_ns=tx,
                   t_model_y_ns=ty, t_model_match_ns=tc, t_shipped_x_ns=shipped[0],
                   t_shipped_y_ns=shipped[1], t_shipped_match_ns=shipped[2],
                   shipped_errors=len(shipped_wrong))
        (Path(workdir) / "params.json").write_text(json.dumps(rec, indent=1) + "\n")
        errs = compare((tx, ty, tc), p) + compare_shipped(shipped, p)
    except (BenchError, ModelFitError, ValueError, OSError) as e:
        print(f"model: error: {e}", file=sys.stderr)
        return 1
    for name, key, scale in FIGURES:
        print(f"{name} = {p[key] * scale:.6g}")
    print(f"t_model_x_ns = {tx:.6g}")
    print(f"t_spice_x_ns = {p['t_spice_x_ns']:.6g}")
    print(f"t_model_y_ns = {ty:.6g}")
    print(f"t_spice_y_ns = {p['t_spice_y_ns']:.6g}")
    print(f"t_model_match_ns = {tc:.6g}")
    print(f"t_spice_match_ns = {p['t_spice_match_ns']:.6g}")
    print(f"t_spice_mld_ns = {p['t_spice_mld_ns']:.6g}")
    for name, value in errs:
        print(f"{name} = {value:.6g}" if name.startswith("t_") else f"{name} = {value:.4g}")
    print(f"shipped_errors = {len(shipped_wrong)}")
    for line in shipped_wrong:
        print(f"model: the model as shipped: {line}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
