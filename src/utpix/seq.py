"""Sequential cells: their state machine (the `seq:` block of cells/CELL/sizing.yaml, in
Liberty terms) and `ut verify` with clocked sequences against the Verilog model.

    seq:
      clock: CLK            # rising-edge clock pin (absent: an unclocked set/reset latch)
      next_state: "D"       # Liberty expression over the inputs and IQ
      clear: "!RN"          # asynchronous clear (IQ -> 0), a pin or its negation
      preset: "HIT"         # asynchronous preset (IQ -> 1), optional
      outputs: {Q: "IQ"}    # output functions over IQ and the inputs

Verify: a seeded random sequence of input vectors, one per clock period P (5 ns). Data
pins change at the start of a period, the clock rises at 0.4 P and falls at 0.9 P; the
asynchronous pins change at the start of even periods and while the clock is high (0.75 P)
in odd ones, so clear and preset act in both clock phases. Checks at 0.38, 0.73, 0.88 and
0.99 P (0.65 ns or more after the event before them; 1.65 ns after a clock edge). Icarus
runs the same events on the model; the
extracted cell, driven through two inverters on their own supply and loaded with four
inverters per output, must match it at every check point (before each clock edge, after
it, and before each period ends) within SWING of the rails."""
import random
from dataclasses import dataclass

from .logic import _eval, _parse, _tokens
from .spice import render, run
from .tech import UtError, sizing

P_SEQ = 5e-9        # s per clock period in verify
CYCLES = 24         # periods per verify run
SEED = 7


@dataclass
class Seq:
    cell: str
    inputs: list
    outputs: list
    clock: str = None
    next_state: str = None
    clear: tuple = None     # (pin, active level)
    preset: tuple = None
    functions: dict = None  # {out: Liberty expression over IQ and inputs}

    @property
    def asyncs(self):
        return [p for p in (self.clear, self.preset) if p]

    @property
    def data(self):
        """Synchronous inputs: neither the clock nor an asynchronous pin."""
        skip = {self.clock} | {p for p, _ in self.asyncs}
        return [p for p in self.inputs if p not in skip]

    def next(self, iq, bits):
        return _ev(self.next_state, {**bits, "IQ": iq})

    def out(self, o, iq, bits):
        return _ev(self.functions[o], {**bits, "IQ": iq})


def _ev(expr, bits):
    return _eval(_parse(_tokens(expr)), bits)


def _pin_level(expr):
    e = expr.strip()
    return (e[1:].strip(), 0) if e.startswith("!") else (e, 1)


def seq_of(cell, inputs, outputs):
    """The cell's Seq from its sizing file; a clear error if the block is missing or wrong."""
    s = sizing(cell).get("seq")
    if not s:
        raise UtError(f"{cell}: sequential model but no `seq:` block in cells/{cell}/sizing.yaml")
    q = Seq(cell, inputs, outputs, s.get("clock"), s.get("next_state"),
            _pin_level(s["clear"]) if s.get("clear") else None,
            _pin_level(s["preset"]) if s.get("preset") else None, dict(s.get("outputs", {})))
    named = [q.clock] + [p for p, _ in q.asyncs]
    bad = [p for p in named if p and p not in inputs] + [o for o in q.functions if o not in outputs]
    if bad or set(q.functions) != set(outputs) or (q.clock and not q.next_state):
        raise UtError(f"{cell}: seq block does not fit the model's ports {inputs} -> {outputs} ({bad})")
    return q


# --- verify ---------------------------------------------------------------------------

def stimulus(q, cycles=CYCLES, period=P_SEQ, seed=SEED):
    """(events [(t, pin, bit)], checks [t]) for a clocked or unclocked cell. t = 0 sets
    every input: asynchronous pins active (the cell starts cleared), the rest 0."""
    rng = random.Random(seed)
    ev = [(0.0, p, 0) for p in q.inputs if p not in dict(q.asyncs)]
    ev += [(0.0, p, a) for p, a in q.asyncs]
    checks = []
    for k in range(cycles):
        b = (k + 1) * period
        for p in q.data:
            ev.append((b, p, rng.randint(0, 1)))
        for p, a in q.asyncs:   # active about one period in four
            level = a if rng.random() < 0.25 else 1 - a
            ev.append((b + (0.75 * period if (k % 2 and q.clock) else 0.0), p, level))
        if q.clock:
            ev += [(b + 0.4 * period, q.clock, 1), (b + 0.9 * period, q.clock, 0)]
            checks += [b + 0.38 * period, b + 0.73 * period, b + 0.88 * period, b + 0.99 * period]
        else:
            checks += [b + 0.55 * period, b + 0.98 * period]
    return sorted(ev, key=lambda e: e[0]), checks


def expected_seq(cell, q, events, checks, work):
    """Outputs of the Verilog model at each check time, simulated by Icarus (1 ps steps)."""
    from .verify import icarus
    ps = lambda t: int(round(t * 1e12))  # noqa: E731
    items = [(ps(t), 0, f"{p} = {v};") for t, p, v in events]
    items += [(ps(t), 1, f'$display("{"%b" * len(q.outputs)}", {", ".join(q.outputs)});') for t in checks]
    body, now = "", 0
    for t, _, stmt in sorted(items):
        body += f"    #{t - now} {stmt}\n"
        now = t
    regs = "".join(f"  reg {n};\n" for n in q.inputs)
    wires = "".join(f"  wire {n};\n" for n in q.outputs)
    conns = ", ".join(f".{n}({n})" for n in q.inputs + q.outputs)
    out = icarus(cell, "1ps/1ps", regs + wires, conns, body, work)
    rows = [l for l in out.split() if set(l) <= set("01xz") and len(l) == len(q.outputs)]
    if len(rows) != len(checks) or any(set(r) - set("01") for r in rows):
        raise UtError(f"{cell}: the model gave {rows[:4]}... for {len(checks)} checks (x or z in a clocked sequence?)")
    return [{o: int(r[i]) for i, o in enumerate(q.outputs)} for r in rows]


def pwl_events(evs, vdd, edge=20e-12):
    """PWL text of one pin's [(t, bit)] (the first at t = 0), steps of `edge`."""
    pts = [f"0 {evs[0][1] * vdd}"]
    last = evs[0][1]
    for t, v in evs[1:]:
        if v != last:
            pts.append(f"{t:.4e} {last * vdd} {t + edge:.4e} {v * vdd}")
            last = v
    return " ".join(pts)


def verify_seq(cell, corner, netlist, inv, work, q):
    """A verify Result for sequential cell `q` (a Seq) on `netlist`."""
    from .verify import DRIVER, LOAD, RAILS, SWING, Result, xline
    events, checks = stimulus(q)
    want = expected_seq(cell, q, events, checks, work)
    vdd, half = corner["vdd"], corner["vdd"] / 2
    sources, inst, meas = [], [], []
    for p in q.inputs:
        sources.append((p, pwl_events([(t, v) for t, n, v in events if n == p], vdd)))
        inst.append(xline(f"d1_{p}", DRIVER, inv, {"A": f"src_{p}", "Y": f"mid_{p}", "VDD": "vddd", "VSS": "vss"}))
        inst.append(xline(f"d2_{p}", DRIVER, inv, {"A": f"mid_{p}", "Y": p, "VDD": RAILS["driver"], "VSS": "vss"}))
    inst.append(xline("dut", cell, netlist, {**{p: p for p in q.inputs + q.outputs}, "VDD": "vdd", "VSS": "vss"}))
    for o in q.outputs:
        for k in range(4):
            inst.append(xline(f"l{k}_{o}", LOAD, inv, {"A": o, "Y": f"ld{k}_{o}", "VDD": "vdd", "VSS": "vss"}))
    cause, last, changes = {}, {}, []
    for te, p, v in events:     # only the events that change their pin can cause anything
        if last.get(p) != v:
            changes.append((te, p))
        last[p] = v
    for i, t in enumerate(checks):
        for o in q.outputs:
            meas.append(f".measure tran v_{i}_{o} FIND v({o}) AT={t:.4e}")
            if i and want[i][o] != want[i - 1][o]:
                t0 = checks[i - 1]
                moved = [(te, p) for te, p in changes if t0 < te <= t]
                moved = [e for e in moved if e[1] == q.clock] or moved   # the clock edge, if any
                if moved:
                    te, p = moved[-1]
                    cause[(i, o)] = p
                    meas.append(f".measure tran d_{i}_{o} TRIG v({p}) VAL={half} TD={te - 5e-12:.4e} CROSS=1 "
                                f"TARG v({o}) VAL={half} TD={te:.4e} CROSS=1")
    text = render("logic.sp.j2", cell=cell, corner=corner, includes=[netlist, inv], sources=sources,
                  supplies=[], instances=inst, measures=meas, step="5p",
                  tstop=f"{(CYCLES + 1.05) * P_SEQ:.4e}")
    m = run(work / f"{cell}.sp", text)
    r = Result(cell, corner["name"], vectors=len(checks))
    highs, lows = [], []
    for i in range(len(checks)):
        for o in q.outputs:
            v, w = m.get(f"v_{i}_{o}".lower()), want[i][o]
            if v is None:
                r.errors.append(f"check {i} {o}: no value")
                continue
            (highs if w else lows).append(v)
            if abs(v - w * vdd) > SWING * vdd:
                r.errors.append(f"check {i} at {checks[i] * 1e9:.2f} ns {o}={v:.4f} V, model says {w}")
            if (i, o) in cause:
                d = m.get(f"d_{i}_{o}".lower())
                if d is None:
                    r.errors.append(f"check {i} {o}: no transition")
                else:
                    p = cause[(i, o)]
                    r.input_delay[p] = max(d, r.input_delay.get(p, d))
    r.worst_high = min(highs) if highs else None
    r.worst_low = max(lows) if lows else None
    r.worst_delay = max(r.input_delay.values()) if r.input_delay else None
    return r
