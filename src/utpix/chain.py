"""The ripple-chain proof of a full adder: STAGES copies in a row, each CO wired straight to
the next CI (no buffers between stages), driven by the carry-propagate pattern that walks
the carry through every stage (A != B at every stage, CI toggled, for both A=1/B=0 and
A=0/B=1). Inputs go through two ut_inv_1 on their own supply, as `ut verify` drives them;
each S and the last CO are loaded with four ut_inv_1. Every settled S and CO must equal the
full-adder truth and lie within SWING of its rail; the carry delay from CI to each CO is
measured, and the delay per stage is the last CO's delay over the stage count.

Works on any netlist holding `.subckt CELL` with pins A B CI S CO VDD VSS (schematic or
extracted): pins are mapped by name (utpix.verify.xline)."""
from dataclasses import dataclass, field
from pathlib import Path

from .spice import render, run
from .verify import DRIVER, LOAD, SWING, xline

STAGES = 16
PERIOD = 10e-9  # s per input state: 100 MHz, the n-CFA frequency of Naseri & Timarchi (Table III)
EDGE = 20e-12

# (A, B, CI) of every stage per step: the carry propagates through all stages
PATTERN = [(1, 0, 0), (1, 0, 1), (1, 0, 0), (0, 1, 0), (0, 1, 1), (0, 1, 0)]


@dataclass
class ChainResult:
    cell: str
    corner: str
    stages: int
    period: float
    stage_ok: list = field(default_factory=list)    # per stage: every settled S and CO right
    co_delay: list = field(default_factory=list)    # per stage: worst CI(0) -> CO(i) delay, s
    s_delay: list = field(default_factory=list)     # per stage: worst CI(0) -> S(i) delay, s
    settle: list = field(default_factory=list)      # per stage: worst CI(0) -> S/CO within SWING, s
    worst_high: float = None
    worst_low: float = None
    errors: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.errors

    @property
    def worst_settle(self):
        """Longest CI(0) -> output-within-SWING time over all stages (inf: never)."""
        return max((t for t in self.settle if t is not None), default=None)

    @property
    def per_stage(self):
        """Carry delay per stage: the last CO's worst delay over the stage count."""
        d = self.co_delay[-1] if self.co_delay else None
        return None if d is None else d / self.stages


def truth(pattern, stages):
    """Per step, per stage: (S, CO) of the ripple chain."""
    out = []
    for a, b, c in pattern:
        row = []
        for _ in range(stages):
            s, c = a ^ b ^ c, (a & b) | (a & c) | (b & c)
            row.append((s, c))
        out.append(row)
    return out


def pwl(values, vdd, period):
    pts = [f"0 {values[0] * vdd}"]
    for i in range(1, len(values)):
        t = i * period
        pts.append(f"{t:.4e} {values[i - 1] * vdd} {t + EDGE:.4e} {values[i] * vdd}")
    return " ".join(pts)


def bench(cell, corner, netlist, inv, stages=STAGES, period=PERIOD, pattern=PATTERN):
    vdd = corner["vdd"]
    half = vdd / 2
    sources, inst, meas = [], [], []
    for k, name in enumerate(("A", "B", "CI")):
        sources.append((name, pwl([p[k] for p in pattern], vdd, period)))
    pin = {"VDD": "vdd", "VSS": "vss"}

    def drive(src, node, tag):
        inst.append(xline(f"d1_{tag}", DRIVER, inv, {"A": f"src_{src}", "Y": f"mid_{tag}", "VDD": "vddd", "VSS": "vss"}))
        inst.append(xline(f"d2_{tag}", DRIVER, inv, {"A": f"mid_{tag}", "Y": node, "VDD": "vddd", "VSS": "vss"}))

    drive("CI", "c0", "c0")
    for i in range(stages):
        drive("A", f"a{i}", f"a{i}")
        drive("B", f"b{i}", f"b{i}")
        inst.append(xline(f"fa{i}", cell, netlist, {"A": f"a{i}", "B": f"b{i}", "CI": f"c{i}",
                                                     "S": f"s{i}", "CO": f"c{i + 1}", **pin}))
        loads = [f"s{i}"] + ([f"c{stages}"] if i == stages - 1 else [])
        for o in loads:
            for k in range(4):
                inst.append(xline(f"l{k}_{o}", LOAD, inv, {"A": o, "Y": f"ld{k}_{o}", **pin}))
    want = truth(pattern, stages)
    for j in range(len(pattern)):
        t0 = j * period
        for i in range(stages):
            for o in (f"s{i}", f"c{i + 1}"):
                meas.append(f".measure tran v_{j}_{o} FIND v({o}) AT={t0 + 0.95 * period:.4e}")
        if j and pattern[j][2] != pattern[j - 1][2]:   # CI toggled: the carry ripples
            for i in range(stages):
                for o, k in ((f"s{i}", 0), (f"c{i + 1}", 1)):
                    if want[j][i][k] != want[j - 1][i][k]:
                        meas.append(f".measure tran d_{j}_{o} TRIG v(c0) VAL={half} TD={t0:.4e} CROSS=1 "
                                    f"TARG v({o}) VAL={half} TD={t0:.4e} CROSS=1")
                        w = want[j][i][k]   # settled: within SWING of the new rail
                        band, edge = ((1 - SWING) * vdd, "RISE") if w else (SWING * vdd, "FALL")
                        meas.append(f".measure tran t_{j}_{o} TRIG v(c0) VAL={half} TD={t0:.4e} CROSS=1 "
                                    f"TARG v({o}) VAL={band:.4f} TD={t0:.4e} {edge}=1")
    return want, render("chain.sp.j2", cell=cell, stages=stages, corner=corner,
                        includes=[netlist, inv], sources=sources, instances=inst, measures=meas,
                        step="10p", tstop=f"{len(pattern) * period:.4e}")


def ripple(cell, corner, netlist, inv, work, stages=STAGES, period=PERIOD, pattern=PATTERN):
    """Simulate the chain in `work` (a folder of its own: ngspice's .spiceinit is written
    beside each deck, so parallel runs must not share it); returns a ChainResult."""
    want, text = bench(cell, corner, netlist, inv, stages, period, pattern)
    m = run(Path(work) / f"{cell}_chain{stages}.sp", text)
    vdd = corner["vdd"]
    tol = SWING * vdd
    r = ChainResult(cell, corner["name"], stages, period)
    highs, lows = [], []
    for i in range(stages):
        ok, dco, ds, st = True, [], [], []
        for j in range(len(pattern)):
            for o, k in ((f"s{i}", 0), (f"c{i + 1}", 1)):
                w = want[j][i][k]
                v = m.get(f"v_{j}_{o}")
                if v is None:
                    r.errors.append(f"step {j} stage {i} {o}: no value")
                    ok = False
                    continue
                (highs if w else lows).append(v)
                if abs(v - w * vdd) > tol:
                    r.errors.append(f"step {j} stage {i} {o}={v:.4f} V, want {w}")
                    ok = False
                if j and pattern[j][2] != pattern[j - 1][2] and w != want[j - 1][i][k]:
                    d = m.get(f"d_{j}_{o}")
                    if d is None or d > period:
                        r.errors.append(f"step {j} stage {i} {o}: no transition within the state")
                        ok = False
                    else:
                        (ds if k == 0 else dco).append(d)
                    t = m.get(f"t_{j}_{o}")
                    # inf: not within SWING before the next state (or never)
                    st.append(float("inf") if t is None or t > period else t)
        r.stage_ok.append(ok)
        r.co_delay.append(max(dco) if dco else None)
        r.s_delay.append(max(ds) if ds else None)
        r.settle.append(max(st) if st else None)
    r.worst_high = min(highs) if highs else None
    r.worst_low = max(lows) if lows else None
    return r
