#!/usr/bin/env python3
"""Writes the whole-macro benches of tcam16x16: benches/pattern.sp, benches/energy.sp, benches/leakage.sp.

The pattern is long and regular (16 writes, 16 reads, searches, about 600 checks), so its deck is
generated from the storage encoding below; `python3 tools/benches.py --check` exits non-zero when a
committed deck differs from what this script writes. The power-up contents are drawn from a fixed
seed, so every run of a deck is the same run.

Storage encoding (Architecture, Storage encoding): a ternary cell holds (X, Y).
  write  X = NOR(WD, WM), Y = NOR(not WD, WM)
  read   RD = Y, RM = XNOR(X, Y)
  search SL = K and not KM, SLB = not K and not KM; a row misses when some cell has X and SL, or Y and SLB
"""
import random
import sys

from generated import write_or_check

N = 16
PERIOD = 20.0      # ns, bench clock; CLK high (evaluate) for half of it
T0 = 10.0          # ns, first CLK rise: a 10 ns power-up precharge phase before it
LAUNCH = 0.15      # ns, inputs switch this long after the CLK fall (a kit flip-flop's clock-to-Q)
EDGE = 0.1         # ns, edges of every source
SEED = 2026        # power-up contents and the pattern's data


def cell_nodes(r, c):
    """The storage nodes (Q of the X cell, its QB, Q of the Y cell, its QB) of row r, column c."""
    if c < 4:
        base = f"xdut.xrow{r}.xr4.xc{c}"
    else:
        base = f"xdut.xrow{r}.xc{c}"
    return (f"{base}.x", f"{base}.xb", f"{base}.y", f"{base}.yb")


def encode(wd, wm):
    return (int(not (wd or wm)), int(not ((not wd) or wm)))


def decode(x, y):
    return y, int(x == y)


def row_misses(state, key, kmask):
    for c in range(N):
        k, km = key >> c & 1, kmask >> c & 1
        sl, slb = k and not km, (not k) and not km
        x, y = state[c]
        if (x and sl) or (y and slb):
            return 1
    return 0


def bits(word):
    return [word >> i & 1 for i in range(N)]


class Pattern:
    """A sequence of operations, one a cycle, and the checks that follow from the encoding."""

    def __init__(self, seed):
        rng = random.Random(seed)
        # power-up: every storage node random, so (1, 1) occurs and writes flip cells
        self.state = [[(rng.randint(0, 1), rng.randint(0, 1)) for _ in range(N)] for _ in range(N)]
        self.power_up = [list(row) for row in self.state]
        self.data = [rng.getrandbits(N) for _ in range(N)]
        self.mask = [0] * N
        for r in (2, 5, 9, 12):  # entries with stored don't-care bits
            for b in rng.sample(range(N), 3):
                self.mask[r] |= 1 << b
        self.ops = []      # (op, dict of input values)
        self.checks = []   # (cycle, kind, node, expected)

    def write(self, r):
        self.ops.append(("W", dict(WE=1, A=r, WD=self.data[r], WM=self.mask[r])))
        self.state[r] = [encode(d, m) for d, m in zip(bits(self.data[r]), bits(self.mask[r]))]

    def read(self, r):
        cycle = len(self.ops)
        self.ops.append(("R", dict(RE=1, A=r)))
        for c, (x, y) in enumerate(self.state[r]):
            rd, rm = decode(x, y)
            self.checks.append((cycle, "read", f"rd{c}", rd, f"row {r} RD{c}"))
            self.checks.append((cycle, "read", f"rm{c}", rm, f"row {r} RM{c}"))

    def search(self, key, kmask, why):
        cycle = len(self.ops)
        self.ops.append(("S", dict(SE=1, K=key, KM=kmask)))
        for r in range(N):
            self.checks.append((cycle, "search", f"missq{r}", row_misses(self.state[r], key, kmask),
                                f"{why}: MISS{r}"))


def build_pattern():
    p = Pattern(SEED)
    for r in range(14):
        p.write(r)
    p.read(0)                                                   # W-R
    p.write(14)                                                 # R-W
    p.search(p.data[3], 0, "exact match of entry 3, entry 15 still at power-up")   # W-S
    p.read(15)      # S-R; power-up contents, with (1, 1) cells that must read RD = 1, RM = 1
    assert (1, 1) in p.state[15], "the seed leaves no (1, 1) cell in entry 15"
    p.write(15)                                                 # R-W
    for r in range(1, 9):
        p.read(r)
    cared7 = [b for b in range(N) if not p.mask[7] >> b & 1]
    p.search(p.data[7] ^ (1 << cared7[-1]), 0, "single-bit miss of entry 7")       # R-S
    for r in range(9, 16):                                      # S-R
        p.read(r)
    km = 0
    for b in random.Random(SEED + 1).sample(range(N), 4):
        km |= 1 << b
    p.search(p.data[9] ^ km, km, "entry 9 with four key-masked bits flipped")
    p.search(p.data[12] ^ p.mask[12], 0, "entry 12 with its stored don't-care bits flipped")
    p.search(p.data[5] ^ 1, 0, "single-bit miss of entry 5 in bit 0" if not p.mask[5] & 1
             else "entry 5 with bit 0 flipped")
    p.search(0, (1 << N) - 1, "every key bit masked")
    return p


def pwl(levels, times):
    """PWL text for a 0/1 sequence: levels[i] holds from times[i]; edges of EDGE ns."""
    pts = [(0.0, levels[0])]
    for lvl, t in zip(levels[1:], times[1:]):
        if lvl != pts[-1][1]:
            pts += [(t, pts[-1][1]), (t + EDGE, lvl)]
    return " ".join(f"{t:g}n {'{vdd}' if v else 0}" for t, v in pts)


def pin_values(ops):
    """Per input pin, its 0/1 value for each cycle (idle inputs low, A and data held otherwise)."""
    pins = {name: [] for name in ["WE", "RE", "SE"] + [f"A{i}" for i in range(4)] +
            [f"{b}{i}" for b in ("WD", "WM", "K", "KM") for i in range(N)]}
    last = dict(A=0, WD=0, WM=0, K=0, KM=0)
    for _, inputs in ops:
        for word in last:
            last[word] = inputs.get(word, last[word])
        for op in ("WE", "RE", "SE"):
            pins[op].append(inputs.get(op, 0))
        for i in range(4):
            pins[f"A{i}"].append(last["A"] >> i & 1)
        for word in ("WD", "WM", "K", "KM"):
            for i in range(N):
                pins[f"{word}{i}"].append(last[word] >> i & 1)
    return pins


def rise(n):
    return T0 + n * PERIOD


def common(pins, cycles):
    """Supplies, clock, input drivers through kit buffers, the macro and its output loads."""
    launch = [0.0] + [rise(n - 1) + PERIOD / 2 + LAUNCH for n in range(1, cycles)]
    lines = [
        "* Generated by tools/benches.py; edit that script, not this file.",
        ".include ../cells/tcam16x16.spice",
        ".csparam vh = {vdd/2}",
        ".csparam vsup = {vdd}",
        "VDD  vdd  0 {vdd}",
        "VDDA vdda 0 {vdd}",
        "* the wrapper's own supply: bench drivers, output loads and capture flops, kept out of",
        "* the macro's VDD and VDDA so that the energy counts the macro alone",
        "VTB  vtb  0 {vdd}",
        "* bench clock: 100 ps edges through a kit buffer into the CLK pin",
        f"VCLK clks 0 PULSE(0 {{vdd}} {T0:g}n {EDGE:g}n {EDGE:g}n {PERIOD / 2 - EDGE:g}n {PERIOD:g}n)",
        "XCKB clk clks vtb 0 sg13g2_buf_4",
        "* inputs: launched a flip-flop's delay after each CLK fall, through kit buffers",
    ]
    for name, levels in pins.items():
        lines.append(f"V{name} {name.lower()}_s 0 PWL({pwl(levels, launch)})")
        lines.append(f"XB{name} {name.lower()} {name.lower()}_s vtb 0 sg13g2_buf_1")
    ports = " ".join(["vdd 0 vdda clk we re se"] + [f"a{i}" for i in range(4)] +
                     [f"{w}{i}" for w in ("wd", "wm", "k", "km", "rd", "rm", "miss") for i in range(N)])
    lines.append(f"XDUT {ports} tcam16x16")
    lines.append("* outputs loaded by kit cells: RD and RM by an inverter, MISS by the capture flip-flop")
    for i in range(N):
        lines.append(f"XLRD{i} rdl{i} rd{i} vtb 0 sg13g2_inv_1")
        lines.append(f"XLRM{i} rml{i} rm{i} vtb 0 sg13g2_inv_1")
    lines.append("* MISS captured by kit flip-flops on a buffered CLK fall")
    lines.append("XCKN clkn clks vtb 0 sg13g2_inv_4")
    for i in range(N):
        lines.append(f"XFM{i} missq{i} clkn miss{i} vtb vtb 0 sg13g2_dfrbpq_1")
    return lines


def initial_conditions(state, extra=()):
    lines = ["* power-up contents of the storage cells, drawn from a fixed seed"]
    for r in range(N):
        words = []
        for c in range(N):
            qx, qbx, qy, qby = cell_nodes(r, c)
            x, y = state[r][c]
            words += [f"v({qx})={'{vdd}' if x else 0}", f"v({qbx})={0 if x else '{vdd}'}",
                      f"v({qy})={'{vdd}' if y else 0}", f"v({qby})={0 if y else '{vdd}'}"]
        for i in range(0, len(words), 8):
            lines.append(".ic " + " ".join(words[i:i + 8]))
    lines += list(extra)
    return lines


def pattern_deck():
    p = build_pattern()
    cycles = len(p.ops)
    stop = rise(cycles) + 2.0
    lines = ["tcam16x16 pattern: 16 writes, 16 reads and searches, every wrong bit and flag counted"]
    lines += common(pin_values(p.ops), cycles)
    lines += initial_conditions(p.power_up, [
        "* power-up case: the held RE latch at 1, PRE off, every bitline at 0 V; the first write",
        "* must still land (the long delay in ctrl sets PRE without the sense amplifiers)",
        ".ic v(xdut.xctrl.rel)={vdd} v(xdut.xctrl.pre)=0 v(xdut.xctrl.pren)={vdd}",
    ] + [".ic " + " ".join(f"v(xdut.{b}{c})=0" for b in ("blx", "blbx", "bly", "blby"))
         for c in range(N)])
    saves = ["v(clk)"] + [f"v({n}{i})" for n in ("rd", "rm", "missq") for i in range(N)]
    saves += ["v(xdut.sae)", "v(xdut.xctrl.done)"]
    saves += [f"v(xdut.{b}{c})" for c in range(N) for b in ("blx", "blbx", "bly", "blby")]
    lines.append(".save " + " ".join(saves))
    # ngspice's default tolerances: with reltol=3e-3 (a third less run time) the whole macro
    # stopped with "timestep too small" at the PRE edge after a CLK fall (tt at 281 ns, ff_hot at
    # 121 ns); the default ran through at all five corners (Design failures, Whole macro)
    lines.append(f".tran 0.1n {stop:g}n 0 0.25n uic")
    lines.append(".control")
    lines.append("run")
    lines.append("let errors = 0")
    for k, (cycle, kind, node, want, what) in enumerate(p.checks):
        # read data is valid from the CLK fall on and held; sampled at the next CLK rise.
        # the captured MISS changes at the CLK fall; sampled just before the next CLK rise.
        at = rise(cycle + 1) - (0.0 if kind == "read" else 0.5)
        # a failed meas keeps the value that it had: -1 stands for a missing sample, an error
        lines.append(f"let c{k} = -1")
        lines.append(f"meas tran c{k} find v({node}) at={at:g}n")
        lines.append(f"if c{k} < -0.5")
        lines.append(f"  let errors = errors + 1")
        lines.append(f"  echo \"missing: cycle {cycle} {what}, no sample\"")
        lines.append("end")
        cond = f"(c{k} > -0.5) & (c{k} < vh)" if want else f"c{k} > vh"
        lines.append(f"if {cond}")
        lines.append(f"  let errors = errors + 1")
        lines.append(f"  echo \"wrong: cycle {cycle} {what}, expected {want}\"")
        lines.append("end")
    # Design review DR2: the smallest bitline split at SAE rise over every read and column, and
    # the sense amplifiers' resolve time (SAE rise to DONE of all 16 columns), the slowest read
    reads = sorted({cycle for cycle, kind, *_ in p.checks if kind == "read"})
    lines.append("let split_min = 10")
    lines.append("let t_sa_max = 0")
    for k, cycle in enumerate(reads):
        fall = rise(cycle) + PERIOD / 2
        lines.append(f"let ts{k} = -1")
        lines.append(f"let tdn{k} = -1")
        lines.append(f"meas tran ts{k} when v(xdut.sae)=vh rise=1 td={fall - 0.05:g}n")
        lines.append(f"meas tran tdn{k} when v(xdut.xctrl.done)=vh rise=1 td={fall - 0.05:g}n")
        lines.append(f"if (ts{k} < 0) | (tdn{k} < ts{k})")
        lines.append(f"  let errors = errors + 1")
        lines.append(f"  echo \"missing: cycle {cycle} SAE or DONE edge not found\"")
        lines.append(f"  let ts{k} = {fall:g}e-9")
        lines.append("end")
        lines.append(f"if tdn{k} - ts{k} > t_sa_max")
        lines.append(f"  let t_sa_max = tdn{k} - ts{k}")
        lines.append("end")
        for c in range(N):
            for bl, blb in (("blx", "blbx"), ("bly", "blby")):
                lines.append("let sp = -10")
                lines.append("let sn = -10")
                lines.append(f"meas tran sp find v(xdut.{bl}{c}) at=$&ts{k}")
                lines.append(f"meas tran sn find v(xdut.{blb}{c}) at=$&ts{k}")
                lines.append("if (sp < -5) | (sn < -5)")
                lines.append("  let errors = errors + 1")
                lines.append(f"  echo \"missing: cycle {cycle} bitline {bl}{c} at SAE\"")
                lines.append("end")
                lines.append("if abs(sp - sn) < split_min")
                lines.append("  let split_min = abs(sp - sn)")
                lines.append("end")
    lines.append("let bl_split_mv = split_min * 1e3")
    lines.append("let t_sa_ps = t_sa_max * 1e12")
    lines.append("echo \"bl_split_mv = $&bl_split_mv\"")
    lines.append("echo \"t_sa_ps = $&t_sa_ps\"")
    lines.append("let time_points = length(time)")
    lines.append("echo \"time_points = $&time_points\"")
    lines.append("echo \"checks = " + str(len(p.checks)) + "\"")
    lines.append("echo \"errors = $&errors\"")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def energy_deck():
    """Three searches with the same key; every row misses and every column drives SL or SLB.
    Energy of the second search, from its CLK rise to the next, from VDD and VDDA."""
    rng = random.Random(SEED + 2)
    key = rng.getrandbits(N)
    # each row holds a legal cared entry that differs from the key in one to four bits
    state = []
    for r in range(N):
        word = key
        for b in rng.sample(range(N), 1 + r % 4):
            word ^= 1 << b
        state.append([encode(d, 0) for d in bits(word)])
    ops = [("S", dict(SE=1, K=key, KM=0))] * 3
    assert all(row_misses(s, key, 0) for s in state)
    stop = rise(3)
    lines = ["tcam16x16 search energy: all 16 rows miss, every column drives SL or SLB"]
    lines += common(pin_values(ops), 3)
    lines += initial_conditions(state)
    lines.append(".save v(clk) i(vdd) i(vdda)")
    lines.append(f".tran 0.1n {stop + 0.5:g}n 0 0.25n uic")
    lines += [
        ".control",
        "run",
        "meas tran t2 when v(clk)=vh rise=2",
        "meas tran t3 when v(clk)=vh rise=3",
        "meas tran t2f when v(clk)=vh fall=1 td=25n",
        "let p = -(i(vdd) + i(vdda)) * vsup",
        "meas tran esrch integ p from=t2 to=t3",
        "let pa = -i(vdda) * vsup",
        "meas tran earr integ pa from=t2 to=t3",
        "meas tran ipk min i(vdda) from=t2f to=t3",
        "let e_search_pj = esrch * 1e12",
        "let i_pre_peak_ua = -ipk * 1e6",
        "echo \"e_search_pj = $&e_search_pj\"",
        "echo \"i_pre_peak_ua = $&i_pre_peak_ua\"",
        "let time_points = length(time)",
        "echo \"time_points = $&time_points\"",
        "let e_vdda_pj = earr * 1e12",
        "echo \"e_vdda_pj = $&e_vdda_pj\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def leakage_deck():
    """Clock parked low, every input low: wordlines and searchlines low, bitlines and matchlines
    precharged. Current into VDDA, averaged over the last 20 ns of a 100 ns settled transient."""
    rng = random.Random(SEED + 3)
    state = [[encode(rng.randint(0, 1), rng.randint(0, 3) == 0) for _ in range(N)] for _ in range(N)]
    lines = [
        "tcam16x16 standby array leakage: clock parked low, current into VDDA",
        "* Generated by tools/benches.py; edit that script, not this file.",
        ".include ../cells/tcam16x16.spice",
        "VDD  vdd  0 {vdd}",
        "VDDA vdda 0 {vdd}",
        "VTB  vtb  0 {vdd}",
        "* clock parked low and every input low, each through a kit buffer",
        "VLOW low 0 0",
        "XCKB clk low vtb 0 sg13g2_buf_4",
    ]
    names = ["we", "re", "se"] + [f"a{i}" for i in range(4)] + \
            [f"{w}{i}" for w in ("wd", "wm", "k", "km") for i in range(N)]
    lines.append("XBIN in0 low vtb 0 sg13g2_buf_4")
    ports = " ".join(["vdd 0 vdda clk"] + ["in0"] * len(names) +
                     [f"{w}{i}" for w in ("rd", "rm", "miss") for i in range(N)])
    lines.append(f"XDUT {ports} tcam16x16")
    for i in range(N):
        lines += [f"XLRD{i} rdl{i} rd{i} vtb 0 sg13g2_inv_1", f"XLRM{i} rml{i} rm{i} vtb 0 sg13g2_inv_1",
                  f"XLMS{i} msl{i} miss{i} vtb 0 sg13g2_inv_1"]
    lines += initial_conditions(state)
    lines += [
        ".save i(vdda)",
        ".tran 0.5n 100n 0 2n",
        ".control",
        "run",
        "meas tran iavg avg i(vdda) from=80n to=100n",
        "let time_points = length(time)",
        "echo \"time_points = $&time_points\"",
        "let i_leak_ua = -iavg * 1e6",
        "echo \"i_leak_ua = $&i_leak_ua\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


FILES = {"benches/pattern.sp": pattern_deck, "benches/energy.sp": energy_deck,
         "benches/leakage.sp": leakage_deck}


def main(argv):
    return write_or_check(FILES, argv, "tools/benches.py")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
