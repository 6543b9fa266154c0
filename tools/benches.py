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
from pathlib import Path

from generated import ROOT, write_or_check
from netlists import GROUPS

N = 16
PERIOD = 20.0      # ns, bench clock; CLK high (evaluate) for half of it
T0 = 10.0          # ns, first CLK rise: a 10 ns power-up precharge phase before it
LAUNCH = 0.15      # ns, inputs switch this long after the CLK fall (a kit flip-flop's clock-to-Q)
EDGE = 0.1         # ns, edges of every source
SEED = 2026        # power-up contents and the pattern's data
# ns, the energy bench's step ceiling: e_search_pj against a 10 ps ceiling (3.5752 pJ, tt) read
# -0.72% at 0.25 ns, -0.52% at 0.1 ns and -0.08% at 0.05 ns (2,051 points, 6.1 CPU-minutes)
ENERGY_TMAX = 0.05


# the macro's body in a deck: tcam16x16 holds it as its one instance XRAILS
MACRO = "xdut.xrails"


def cell_nodes(r, c, macro=MACRO):
    """The storage nodes (Q of the X cell, its QB, Q of the Y cell, its QB) of row r, column c."""
    if c < 4:
        # cells 0..3 lie in the drawn core, simulated as its flat extraction: signoff names an
        # inner net by its schematic path with '_' below the core (xc0/x becomes xc0_x)
        base = f"{macro}.xrow{r}.xr4.xc{c}_"
    else:
        base = f"{macro}.xrow{r}.xc{c}."
    return (f"{base}x", f"{base}xb", f"{base}y", f"{base}yb")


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


def build_pattern(seed=SEED):
    p = Pattern(seed)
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
    for b in random.Random(seed + 1).sample(range(N), 4):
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


def common(pins, cycles, rails=False, cells="../cells"):
    """Supplies, clock, input drivers through kit buffers, the macro and its output loads. With
    rails, the macro's periphery supply comes in its groups (tcam16x16_rails), a source each;
    cells is the folder of the netlists as the deck sees it."""
    launch = [0.0] + [rise(n - 1) + PERIOD / 2 + LAUNCH for n in range(1, cycles)]
    supplies = [g.lower() for g, _ in GROUPS] if rails else ["vdd"]
    lines = [
        "* Generated by tools/benches.py; edit that script, not this file.",
        f".include {cells}/tcam16x16.spice",
        ".csparam vh = {vdd/2}",
        ".csparam vsup = {vdd}",
    ]
    lines += [f"V{net.upper()} {net} 0 {{vdd}}" for net in supplies]
    lines += [
        "VDDA vdda 0 {vdd}",
        "* bench drivers, loads and capture flops on their own supply, so the energy is the macro's",
        "VTB  vtb  0 {vdd}",
        "* bench clock through a kit buffer to the CLK pin",
        f"VCLK clks 0 PULSE(0 {{vdd}} {T0:g}n {EDGE:g}n {EDGE:g}n {PERIOD / 2 - EDGE:g}n {PERIOD:g}n)",
        "XCKB clk clks vtb 0 sg13g2_buf_4",
        "* inputs, a flip-flop's delay after each CLK fall",
    ]
    for name, levels in pins.items():
        lines.append(f"V{name} {name.lower()}_s 0 PWL({pwl(levels, launch)})")
        lines.append(f"XB{name} {name.lower()} {name.lower()}_s vtb 0 sg13g2_buf_1")
    ports = " ".join(["clk we re se"] + [f"a{i}" for i in range(4)] +
                     [f"{w}{i}" for w in ("wd", "wm", "k", "km", "rd", "rm", "miss") for i in range(N)])
    if rails:
        lines.append(f"XDUT {' '.join(supplies)} 0 vdda {ports} tcam16x16_rails")
    else:
        lines.append(f"XDUT vdd 0 vdda {ports} tcam16x16")
    lines.append("* output loads")
    for i in range(N):
        lines.append(f"XLRD{i} rdl{i} rd{i} vtb 0 sg13g2_inv_1")
        lines.append(f"XLRM{i} rml{i} rm{i} vtb 0 sg13g2_inv_1")
    lines.append("* MISS capture flops, clocked about 0.5 ns after the CLK pin falls as a wrapper's would be,")
    lines.append("* so that they sample after the mlsa output latch has closed")
    lines.append("XCKD1 ckd1 clk vtb 0 sg13g2_buf_1")
    lines.append("XCKD2 ckd2 ckd1 vtb 0 sg13g2_dlygate4sd3_1")
    lines.append("XCKN clkn ckd2 vtb 0 sg13g2_inv_4")
    for i in range(N):
        lines.append(f"XFM{i} missq{i} clkn miss{i} vtb vtb 0 sg13g2_dfrbpq_1")
    return lines


def initial_conditions(state, extra=(), macro=MACRO):
    lines = ["* power-up contents, fixed seed"]
    for r in range(N):
        words = []
        for c in range(N):
            qx, qbx, qy, qby = cell_nodes(r, c, macro)
            x, y = state[r][c]
            words += [f"v({qx})={'{vdd}' if x else 0}", f"v({qbx})={0 if x else '{vdd}'}",
                      f"v({qy})={'{vdd}' if y else 0}", f"v({qby})={0 if y else '{vdd}'}"]
        for i in range(0, len(words), 8):
            lines.append(".ic " + " ".join(words[i:i + 8]))
    lines += list(extra)
    return lines


def compose(name, values):
    """A control-section vector, wrapped at about 100 characters."""
    words, lines, line = [f"{v:g}" for v in values], [], f"compose {name} values"
    for w in words:
        if len(line) + len(w) > 98:
            lines.append(line)
            line = "+"
        line += " " + w
    return lines + [line]


def sample_loop(group, nodes, times, what):
    """Control lines that sample each node at each time of vector `times` and count every level
    that differs from its expected vector x_NODE (and every missing sample) in `errors`."""
    return [
        f"* {what}",
        f"foreach node {' '.join(nodes)}",
        "  let xv = x_$node",
        "  let k = 0",
        f"  while k < length({times})",
        f"    let tsamp = {times}[k]",
        f"    let cyc = n_{group}[k]",
        "    let want = xv[k]",
        "    let s = -1",
        "    meas tran s find v($node) at=$&tsamp",
        "    if s < -0.5",
        "      let errors = errors + 1",
        "      echo \"missing: $node in cycle $&cyc, no sample\"",
        "    end",
        "    if (s > -0.5) & (((want = 1) & (s < vh)) | ((want = 0) & (s > vh)))",
        "      let errors = errors + 1",
        "      echo \"wrong: $node in cycle $&cyc, expected $&want\"",
        "    end",
        "    let k = k + 1",
        "  end",
        "end",
    ]


def pattern_deck(seed=SEED, cells="../cells"):
    p = build_pattern(seed)
    cycles = len(p.ops)
    stop = rise(cycles) + 2.0
    lines = ["tcam16x16 pattern: 16 writes, 16 reads and searches, every wrong bit and flag counted"]
    lines.append("* one operation a cycle, CLK rising at 10 ns + 20 ns x cycle")
    for n, (op, inputs) in enumerate(p.ops):
        if op == "S":
            lines.append(f"*   cycle {n:2d}: search key {inputs['K']:04x} key mask {inputs['KM']:04x}")
        elif op == "W":
            lines.append(f"*   cycle {n:2d}: write entry {inputs['A']:2d} data {inputs['WD']:04x} "
                         f"mask {inputs['WM']:04x}")
        else:
            lines.append(f"*   cycle {n:2d}: read entry {inputs['A']:2d}")
    lines += common(pin_values(p.ops), cycles, cells=cells)
    lines += initial_conditions(p.power_up, [
        "* power-up case: held RE at 1, PRE off, bitlines at 0 V; the first write must still land,",
        "* since the long delay in ctrl sets PRE without the sense amplifiers",
        f".ic v({MACRO}.xctrl.rel)={{vdd}} v({MACRO}.xctrl.pre)=0 v({MACRO}.xctrl.pren)={{vdd}}",
    ] + [".ic " + " ".join(f"v({MACRO}.{b}{c})=0" for b in ("blx", "blbx", "bly", "blby"))
         for c in range(N)])
    saves = ["v(clk)", "v(clkn)"] + [f"v({n}{i})" for n in ("rd", "rm", "missq", "miss") for i in range(N)]
    saves += [f"v({MACRO}.sae)", f"v({MACRO}.xctrl.done)"]
    saves += [f"v({MACRO}.{b}{c})" for c in range(N) for b in ("blx", "blbx", "bly", "blby")]
    lines.append(".save " + " ".join(saves))
    # Gear with KLU, tstep 1 ns and a 2 ns ceiling on the step. The trapezoidal rule takes about
    # 70% of gear's iterations but stops with "timestep too small" at node clk 0.9 to 2.2 ns after
    # a CLK fall on some corner or sequence, also after the sequencer's redesign; no tolerance,
    # damping, solver, bench or delay-stage change held it on all of them, and gear runs every
    # sequence through (Design failures 43, 55)
    lines.append(".option method=gear klu")
    lines.append(f".tran 1n {stop:g}n 0 2n uic")
    lines.append(".control")
    lines.append("run")
    lines.append("rusage all")
    # the expected levels, one vector a checked node, one entry a checked cycle
    reads = [c for c, (op, _) in enumerate(p.ops) if op == "R"]
    searches = [c for c, (op, _) in enumerate(p.ops) if op == "S"]
    held = [(c, c + 1) for c in searches if c + 1 < cycles and p.ops[c + 1][0] != "S"]
    want = {}
    for cycle, kind, node, value, _ in p.checks:
        want.setdefault(node, {})[cycle] = value
    lines.append("* read data at the next CLK rise")
    lines += compose("n_rd", reads)
    lines += compose("t_rd", [rise(c + 1) * 1e-9 for c in reads])
    rd_nodes = [f"{n}{c}" for n in ("rd", "rm") for c in range(N)]
    for node in rd_nodes:
        lines += compose(f"x_{node}", [want[node][c] for c in reads])
    lines.append("* captured MISS, 0.5 ns before the next CLK rise")
    lines += compose("n_cap", searches)
    lines += compose("t_cap", [(rise(c + 1) - 0.5) * 1e-9 for c in searches])
    cap_nodes = [f"missq{r}" for r in range(N)]
    for node in cap_nodes:
        lines += compose(f"x_{node}", [want[node][c] for c in searches])
    lines.append("* MISS held at the pins, 0.2 ns before the next CLK rise and, where no search follows,")
    lines.append("* before the one after it")
    pin_cycles = [(c, c) for c in searches] + held
    lines += compose("n_pin", [c for c, _ in pin_cycles])
    lines += compose("t_pin", [(rise(at + 1) - 0.2) * 1e-9 for _, at in pin_cycles])
    pin_nodes = [f"miss{r}" for r in range(N)]
    for r, node in enumerate(pin_nodes):
        lines += compose(f"x_{node}", [want[f"missq{r}"][c] for c, _ in pin_cycles])
    checks = len(reads) * len(rd_nodes) + len(searches) * N + len(pin_cycles) * N
    lines.append("let errors = 0")
    lines += sample_loop("rd", rd_nodes, "t_rd", "read data")
    lines += sample_loop("cap", cap_nodes, "t_cap", "captured MISS")
    lines += sample_loop("pin", pin_nodes, "t_pin", "MISS held at the pins")
    # Design review DR2: the smallest bitline split at SAE rise over every read and column, and
    # the sense amplifiers' resolve time (SAE rise to DONE of all 16 columns), the slowest read
    lines.append("* smallest bitline split at SAE rise, slowest SAE to DONE")
    lines += compose("t_fall", [(rise(c) + PERIOD / 2 - 0.05) * 1e-9 for c in reads])
    lines += [
        "let split_min = 10",
        "let t_sa_max = 0",
        "let k = 0",
        "while k < length(t_fall)",
        "  let tf = t_fall[k]",
        "  let cyc = n_rd[k]",
        "  let ts = -1",
        "  let tdn = -1",
        f"  meas tran ts when v({MACRO}.sae)=vh rise=1 td=$&tf",
        f"  meas tran tdn when v({MACRO}.xctrl.done)=vh rise=1 td=$&tf",
        "  if (ts < 0) | (tdn < ts)",
        "    let errors = errors + 1",
        "    echo \"missing: cycle $&cyc SAE or DONE edge not found\"",
        "    let ts = tf",
        "  end",
        "  if tdn - ts > t_sa_max",
        "    let t_sa_max = tdn - ts",
        "  end",
        f"  foreach c {' '.join(str(c) for c in range(N))}",
        "    foreach b x y",
        "      let sp = -10",
        "      let sn = -10",
        f"      meas tran sp find v({MACRO}.bl$b$c) at=$&ts",
        f"      meas tran sn find v({MACRO}.blb$b$c) at=$&ts",
        "      if (sp < -5) | (sn < -5)",
        "        let errors = errors + 1",
        "        echo \"missing: cycle $&cyc bitline bl$b$c at SAE\"",
        "      end",
        "      if abs(sp - sn) < split_min",
        "        let split_min = abs(sp - sn)",
        "      end",
        "    end",
        "  end",
        "  let k = k + 1",
        "end",
        "let bl_split_mv = split_min * 1e3",
        "let t_sa_ps = t_sa_max * 1e12",
        "echo \"bl_split_mv = $&bl_split_mv\"",
        "echo \"t_sa_ps = $&t_sa_ps\"",
        "* capture clock delay",
        "meas tran tckf when v(clk)=vh fall=1 td=15n",
        "meas tran tcap when v(clkn)=vh rise=1 td=$&tckf",
        "let t_capclk_ns = (tcap - tckf) * 1e9",
        "echo \"t_capclk_ns = $&t_capclk_ns\"",
        "let time_points = length(time)",
        "echo \"time_points = $&time_points\"",
        f"echo \"checks = {checks}\"",
        "echo \"errors = $&errors\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# the energy bench's breakdown: figure, the sources that it sums
BREAKDOWN = [("searchline", ["vvddsl"]), ("matchline", ["vdda", "vvddml"]), ("control", ["vvddck"]),
             ("latch", ["vvddl"]), ("column", ["vvddcol"])]


def energy_deck():
    """Four searches, keys k, not k, k, k; every row misses each of them and every column drives
    SL or SLB. Energy from VDD and VDDA of the second search, from its CLK rise to the next: it
    takes the next key (every bit toggling) into the input latches in its low phase (Design
    review, R3). The third search, whose next key is the same, shows what the toggling adds."""
    rng = random.Random(SEED + 2)
    key = rng.getrandbits(N)
    # each row holds a legal cared entry that differs from the key in one to four bits, so it
    # differs from the inverted key in twelve to fifteen
    state = []
    for r in range(N):
        word = key
        for b in rng.sample(range(N), 1 + r % 4):
            word ^= 1 << b
        state.append([encode(d, 0) for d in bits(word)])
    keys = [key, key ^ (1 << N) - 1, key, key]
    ops = [("S", dict(SE=1, K=k, KM=0)) for k in keys]
    assert all(row_misses(s, k, 0) for s in state for k in keys)
    stop = rise(len(ops))
    lines = ["tcam16x16 search energy: all 16 rows miss, every column drives SL or SLB, the key toggles"]
    lines += common(pin_values(ops), len(ops), rails=True)
    lines += initial_conditions(state, macro="xdut")
    rails = [g.lower() for g, _ in GROUPS]
    lines.append(".save v(clk) i(vdda) " + " ".join(f"i(v{net})" for net in rails))
    # gear: the trapezoidal rule at 2 ns steps rings on the supply currents and misreads the
    # integral (Design failures, Whole macro)
    lines.append(".option method=gear klu")
    lines.append(f".tran 0.1n {stop + 0.5:g}n 0 {ENERGY_TMAX:g}n uic")
    lines += [
        ".control",
        "run",
        "meas tran t2 when v(clk)=vh rise=2",
        "meas tran t3 when v(clk)=vh rise=3",
        "meas tran t4 when v(clk)=vh rise=4",
        "meas tran t2f when v(clk)=vh fall=1 td=25n",
        "let p = -(i(vdda) + " + " + ".join(f"i(v{net})" for net in rails) + ") * vsup",
        "meas tran esrch integ p from=t2 to=t3",
        "meas tran esame integ p from=t3 to=t4",
        "meas tran ipk min i(vdda) from=t2f to=t3",
        "let e_search_pj = esrch * 1e12",
        "let e_key_toggle_pj = (esrch - esame) * 1e12",
        "let i_pre_peak_ua = -ipk * 1e6",
        "echo \"e_search_pj = $&e_search_pj\"",
        "echo \"e_key_toggle_pj = $&e_key_toggle_pj\"",
        "echo \"i_pre_peak_ua = $&i_pre_peak_ua\"",
        "* energy by supply group",
    ]
    for figure, sources in BREAKDOWN:
        lines += [f"let p_{figure} = -(" + " + ".join(f"i({v})" for v in sources) + ") * vsup",
                  f"meas tran e_{figure} integ p_{figure} from=t2 to=t3",
                  f"let e_{figure}_pj = e_{figure} * 1e12",
                  f"echo \"e_{figure}_pj = $&e_{figure}_pj\""]
    lines += [
        "let time_points = length(time)",
        "echo \"time_points = $&time_points\"",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def energy_rw_deck():
    """Energy per write, read and idle cycle (the datasheet's, outside CI: make timing). Cycles:
    idle, write r0, read r0, write r1, read r1, idle, idle. Energy from VDD and VDDA from each
    cycle's CLK rise to the next; the second write, the second read and the second idle are
    printed (the first of each settles the latches and the bitlines). Each write turns every
    cell of its row over (the new word is the stored one inverted, no mask), each read returns a
    row whose bits are half 1 and half 0."""
    rng = random.Random(SEED + 3)
    words = [rng.getrandbits(N) for _ in range(N)]
    ones = (1 << N) - 1
    half = 0x00FF
    # row 0 holds the inverse of 0x00FF and takes 0x00FF, then is read; row 1 takes the inverse
    # of its random word, then is read
    words[0] = half ^ ones
    state = [[encode(d, 0) for d in bits(w)] for w in words]
    ops = [("I", {}), ("W", dict(WE=1, A=0, WD=half, WM=0)), ("R", dict(RE=1, A=0)),
           ("W", dict(WE=1, A=1, WD=words[1] ^ ones, WM=0)), ("R", dict(RE=1, A=1)),
           ("I", {}), ("I", {})]
    stop = rise(len(ops))
    lines = ["tcam16x16 write, read and idle energy: one cycle each, from its CLK rise to the next"]
    lines += common(pin_values(ops), len(ops))
    lines += initial_conditions(state)
    lines.append(".save v(clk) i(vvdd) i(vdda)")
    lines.append("* gear with a 0.05 ns ceiling, as the search energy bench")
    lines.append(".option method=gear klu")
    lines.append(f".tran 0.1n {stop + 0.5:g}n 0 0.05n uic")
    lines += [
        ".control",
        "run",
        "meas tran t4 when v(clk)=vh rise=4",
        "meas tran t5 when v(clk)=vh rise=5",
        "meas tran t6 when v(clk)=vh rise=6",
        "meas tran t7 when v(clk)=vh rise=7",
        "let p = -(i(vvdd) + i(vdda)) * vsup",
        "meas tran ewr integ p from=t4 to=t5",
        "meas tran erd integ p from=t5 to=t6",
        "meas tran eid integ p from=t6 to=t7",
        "let e_write_pj = ewr * 1e12",
        "let e_read_pj = erd * 1e12",
        "let e_idle_pj = eid * 1e12",
        "echo \"e_write_pj = $&e_write_pj\"",
        "echo \"e_read_pj = $&e_read_pj\"",
        "echo \"e_idle_pj = $&e_idle_pj\"",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def leakage_deck():
    """Clock parked low, every input low: wordlines and searchlines low, bitlines and matchlines
    precharged. Current into VDDA, averaged over the last 50 ns of a 300 ns transient that starts
    from the standby state (.ic, uic) rather than from an operating point. Beside the macro, the
    array's devices again in their standby bias with each group's gate on its own source: their
    gate current, and its share of the leakage."""
    rng = random.Random(SEED + 3)
    state = [[encode(rng.randint(0, 1), rng.randint(0, 3) == 0) for _ in range(N)] for _ in range(N)]
    lines = [
        "tcam16x16 standby array leakage: clock parked low, current into VDDA",
        "* Generated by tools/benches.py; edit that script, not this file.",
        ".include ../cells/tcam16x16.spice",
        "VDD  vdd  0 {vdd}",
        "VDDA vdda 0 {vdd}",
        "VTB  vtb  0 {vdd}",
        "* clock and inputs parked low",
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
    lines += initial_conditions(state, [
        "* standby state set here: solving the operating point took most of the run",
        f".ic v({MACRO}.xctrl.pre)={{vdd}} v({MACRO}.xctrl.pren)=0 v({MACRO}.preb)=0",
    ] + [".ic " + " ".join(f"v({MACRO}.{b}{c})={{vdd}}" for b in ("blx", "blbx", "bly", "blby"))
         for c in range(N)] + [
        ".ic " + " ".join(f"v({MACRO}.xrow{r}.ml)={{vdd}}" for r in range(i, i + 8)) for i in (0, 8)])
    # gate tunnelling of the array (Architecture, Budgets: the bench shows it): the array's
    # devices again, outside the macro, in their standby bias, a group a bias state, each group's
    # gates on a source of its own, so that the gate current is that source's current alone
    cared = sum(1 for row in state for x, y in row if x or y)
    cells = N * N
    # (name, device, w um, l um, drain, gate, source, body, count): drain, source and body at
    # vfx (vdd) or 0, the gate at {vdd} or 0 on its own source
    storage = [("1", "nmos", 0.40, 0.13, "0", "{vdd}", "0", "0", 2 * cells),
               ("2", "nmos", 0.40, 0.13, "vfx", "0", "0", "0", 2 * cells),
               ("3", "pmos", 0.15, 0.30, "vfx", "0", "vfx", "vfx", 2 * cells),
               ("4", "pmos", 0.15, 0.30, "0", "{vdd}", "vfx", "vfx", 2 * cells),
               ("5", "nmos", 0.20, 0.13, "vfx", "0", "vfx", "0", 2 * cells),
               ("6", "nmos", 0.20, 0.13, "vfx", "0", "0", "0", 2 * cells)]
    compare = [("7", "nmos", 0.30, 0.13, "vfx", "0", "0", "0", 4 * cells - cared)]

    def fixture(groups):
        lines = []
        for name, dev, w, l, d, g, src, body, n in groups:
            lines += [f"VG{name} g{name} 0 {g}",
                      f"XG{name} {d} g{name} {src} {body} sg13_lv_{dev} w={{{w:.2f}u*{n}}} l={l:.2f}u ng={n}"]
        return lines
    lines += [
        "* gate tunnelling: the array's devices again outside the macro, each standby bias state on",
        "* its own gate source, whose current is the gate current",
        "* %d storage cells holding Q = 1 or 0, bitlines at vdd, WL low" % (2 * cells),
        "VFX vfx 0 {vdd}",
    ] + fixture(storage) + [
        "* compare stacks, ML at vdd, searchlines low, inner nodes at vdd for the larger field; a",
        "* storage-gated device on a stored 1 has no field and is left out (%d of %d cells cared)" % (cared, cells),
    ] + fixture(compare) + [
        ".save i(vdda) i(vg1) i(vg2) i(vg3) i(vg4) i(vg5) i(vg6) i(vg7)",
        ".option method=trap klu",
        ".tran 1n 300n 0 2n uic",
        ".control",
        "run",
        "meas tran iavg avg i(vdda) from=250n to=300n",
        "meas tran iearly avg i(vdda) from=200n to=250n",
        "let time_points = length(time)",
        "echo \"time_points = $&time_points\"",
        "let i_leak_ua = -iavg * 1e6",
        "echo \"i_leak_ua = $&i_leak_ua\"",
        "* flat: the 200-250 ns average against the 250-300 ns one",
        "let i_leak_drift_pct = (iearly - iavg) / iavg * 100",
        "echo \"i_leak_drift_pct = $&i_leak_drift_pct\"",
        "* gate current and its share",
        "let igate = 0",
        "foreach g vg1 vg2 vg3 vg4 vg5 vg6 vg7",
        "  meas tran ig avg i($g) from=250n to=300n",
        "  let igate = igate + abs(ig)",
        "end",
        "let i_gate_ua = igate * 1e6",
        "echo \"i_gate_ua = $&i_gate_ua\"",
        "let gate_share_pct = i_gate_ua / i_leak_ua * 100",
        "echo \"gate_share_pct = $&gate_share_pct\"",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


FILES = {"benches/pattern.sp": pattern_deck, "benches/energy.sp": energy_deck,
         "benches/leakage.sp": leakage_deck, "benches/energy_rw.sp": energy_rw_deck}


def main(argv):
    if "--pattern-seed" in argv:
        # the pattern with other data, for runs outside CI: python3 tools/benches.py --pattern-seed 7 --out DIR
        seed = int(argv[argv.index("--pattern-seed") + 1])
        out = Path(argv[argv.index("--out") + 1]).resolve()
        out.mkdir(parents=True, exist_ok=True)
        deck = out / "pattern.sp"
        deck.write_text(pattern_deck(seed, cells=ROOT / "cells"))
        print(deck)
        return 0
    return write_or_check(FILES, argv, "tools/benches.py")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
