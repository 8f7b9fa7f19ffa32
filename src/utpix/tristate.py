"""Tri-state cells (a `tristate:` block in cells/CELL/sizing.yaml, Liberty terms):

    tristate:
      function: "A"          # the output value while driven
      three_state: "EN_N"    # the output is high-Z while this is true

`ut verify`: every input state and every transition (as the logic cells), one state per
P_TRI, the output on a column load of C_COLUMN plus four ut_inv_1, and a second driver: an
ideal source at the OPPOSITE of the cell's data value behind a switch of R_OTHER that
closes while the model says Z. Pass: driven states within SWING of the model's value (the
switch open); high-Z states within SWING of the other driver's level, which a cell that
still drove (against R_OTHER) could not reach. Icarus's model must give z in exactly
those states.

`ut char`: data arcs (A -> Z) with the cell enabled, as a combinational arc (utpix.char);
three_state_enable / three_state_disable arcs from the enable pin, one deck per slew
with the seven loads and a pull of R_PULL to the opposite rail: enable delay 50 % -> 50 %,
transition 20-80 %; disable delay from the enable pin's 50 % until the cell's output
current (a 0 V source in series) has fallen to 10 % of its on value VDD / R_PULL, and
its transition the time that current takes from 90 % to 10 %."""
import itertools

from .char import HI, LO, LOADS, REF, SLEWS, STEP, TMAX, _ns, arc_deck, arc_results
from .logic import Arc, Model
from .seq import _ev
from .spice import render, run
from .tech import UtError, sizing
from .verify import DRIVER, LOAD, SWING, Result, expected, ports, pwl, tour, xline

P_TRI = 2e-9        # s per state in verify (the column load settles within it at slow)
C_COLUMN = 200e-15  # F, the column line
R_OTHER = 2e3       # ohm, the second driver's switch
R_PULL = 20e3       # ohm, pull to the opposite rail in the enable/disable decks
ON_LEVEL = 0.10     # the enabled output against the pull: within 10 % of VDD of its rail
SETTLE = 4.0        # ns of pull before the enable edge, and per window


def spec(cell):
    s = sizing(cell).get("tristate")
    if not s:
        raise UtError(f"{cell}: tri-state model but no `tristate:` block in cells/{cell}/sizing.yaml")
    return s["function"], s["three_state"]


def bits_of(state, inputs):
    return {n: (state >> i) & 1 for i, n in enumerate(inputs)}


# --- verify ---------------------------------------------------------------------------

def verify_tristate(cell, corner, netlist, inv, work):
    inputs, outputs = ports(cell)
    if len(outputs) != 1:
        raise UtError(f"{cell}: one tri-state output expected, got {outputs}")
    out = outputs[0]
    fn, ts = spec(cell)
    states = tour(len(inputs), multi=True)
    model = expected(cell, inputs, outputs, states, work)
    r = Result(cell, corner["name"], vectors=len(states))
    want = []
    for i, s in enumerate(states):
        b = bits_of(s, inputs)
        z, v = _ev(ts, b), _ev(fn, b)
        if (model[i][out] == "z") != bool(z) or (not z and model[i][out] != v):
            r.errors.append(f"state {b}: the Verilog model gives {model[i][out]}, the tristate block {'z' if z else v}")
        want.append((z, v))
    if r.errors:
        return r
    vdd, half = corner["vdd"], corner["vdd"] / 2

    wave = lambda values: pwl(values, vdd, period=P_TRI)  # noqa: E731
    sources = [(n, wave([bits_of(s, inputs)[n] for s in states])) for n in inputs]
    sources += [("OTHER", wave([1 - v for _, v in want])), ("CTL", wave([z for z, _ in want]))]
    inst = []
    for n in inputs:
        inst.append(xline(f"d1_{n}", DRIVER, inv, {"A": f"src_{n}", "Y": f"mid_{n}", "VDD": "vddd", "VSS": "vss"}))
        inst.append(xline(f"d2_{n}", DRIVER, inv, {"A": f"mid_{n}", "Y": n, "VDD": "vddd", "VSS": "vss"}))
    inst.append(xline("dut", cell, netlist, {**{n: n for n in inputs}, out: out, "VDD": "vdd", "VSS": "vss"}))
    inst += [xline(f"l{k}", LOAD, inv, {"A": out, "Y": f"ld{k}", "VDD": "vdd", "VSS": "vss"}) for k in range(4)]
    inst += [f"CCOL {out} 0 {C_COLUMN:.4e}", f"SOTHER {out} src_OTHER src_CTL 0 swother",
             f".model swother sw vt={half} vh=0.1 ron={R_OTHER} roff=1e12"]
    meas = []
    for i, s in enumerate(states):
        t0 = i * P_TRI
        meas.append(f".measure tran v_{i} FIND v({out}) AT={t0 + 0.95 * P_TRI:.4e}")
        if i and not want[i][0] and not want[i - 1][0] and want[i][1] != want[i - 1][1]:
            x = inputs[(s ^ states[i - 1]).bit_length() - 1]
            meas.append(f".measure tran d_{i} TRIG v({x}) VAL={half} TD={t0:.4e} CROSS=1 "
                        f"TARG v({out}) VAL={half} TD={t0:.4e} CROSS=1")
    text = render("logic.sp.j2", cell=cell, corner=corner, includes=[netlist, inv], sources=sources,
                  supplies=[], instances=inst, measures=meas, step="5p", tstop=f"{len(states) * P_TRI:.4e}")
    m = run(work / f"{cell}.sp", text)
    highs, lows, delays = [], [], []
    for i, (z, v) in enumerate(want):
        got = m.get(f"v_{i}")
        target = (1 - v) if z else v
        if got is None:
            r.errors.append(f"step {i}: no value")
            continue
        if not z:
            (highs if v else lows).append(got)
        if abs(got - target * vdd) > SWING * vdd:
            r.errors.append(f"step {i} {out}={got:.4f} V: {'high-Z, the other driver' if z else 'driven'} should give {target}")
        if f"d_{i}" in m:
            delays.append(m[f"d_{i}"])
    r.worst_high = min(highs) if highs else None
    r.worst_low = max(lows) if lows else None
    r.worst_delay = max(delays) if delays else None
    return r


# --- char -------------------------------------------------------------------------------

def data_model(cell):
    """A Model whose table is the driven value (the enable pin held enabling by the arcs)."""
    inputs, outputs = ports(cell)
    fn, ts = spec(cell)
    table = [{outputs[0]: _ev(fn, bits_of(s, inputs))} for s in range(1 << len(inputs))]
    return Model(cell, "tristate", inputs, outputs, table, {outputs[0]: fn})


def enable_pin(cell):
    inputs, _ = ports(cell)
    _, ts = spec(cell)
    pins = [n for n in inputs if n in ts]
    if len(pins) != 1:
        raise UtError(f"{cell}: three_state '{ts}' must name one input")
    return pins[0]


def data_arcs(m, en):
    """A -> Z arcs with the enable pin enabling and the other inputs in every state."""
    fn, ts = spec(m.cell)
    out, arcs = m.outputs[0], []
    for pin in [n for n in m.inputs if n != en]:
        others = [n for n in m.inputs if n != pin]
        for side in itertools.product((0, 1), repeat=len(others)):
            b = dict(zip(others, side))
            if _ev(ts, {**b, pin: 0}):
                continue
            v0, v1 = _ev(fn, {**b, pin: 0}), _ev(fn, {**b, pin: 1})
            if v0 != v1:
                arcs.append(Arc(pin, out, tuple(b.items()), "positive_unate" if v1 else "negative_unate"))
    return arcs


def en_deck(m, en, corner, netlist, slew):
    """Enable then disable at one enable slew, seven loads, each copy twice (data 1 and 0)."""
    vdd, r = corner["vdd"], slew / (HI - LO)
    fn, ts = spec(m.cell)
    out = m.outputs[0]
    off = 1 if _ev(ts, {en: 1}) else 0          # the enable level that disables
    t1, h = SETTLE, r + SETTLE
    t2 = t1 + h
    pts, meas, lines = [], [], []
    for k, (c, data) in enumerate(itertools.product(LOADS, (1, 0))):
        # data fixes the value: for a one-data-pin cell the data pin is the other input
        conn = {"VDD": f"vdd{k}", "VSS": "0", out: f"c{k}", en: f"en{k}"}
        for n in m.inputs:
            if n != en:
                conn[n] = "hi" if data else "0"
        e0, e1 = off * vdd, (1 - off) * vdd
        lines += [f"VDD{k} vdd{k} 0 {vdd}",
                  f"VEN{k} en{k} 0 PWL(0 {e0} {_ns(t1)} {e0} {_ns(t1 + r)} {e1} {_ns(t2)} {e1} {_ns(t2 + r)} {e0})",
                  xline(f"dut{k}", m.cell, netlist, conn), f"VAM{k} c{k} z{k} 0",
                  f"RP{k} z{k} {'0' if data else 'hi'} {R_PULL}", f"CL{k} z{k} 0 {c}p"]
        d = "RISE" if data else "FALL"
        a, b = (LO, HI) if data else (HI, LO)
        ion = 0.1 * vdd / R_PULL * (1 if data else -1)
        meas += [f".measure tran en_d_{k} TRIG v(en{k}) VAL={vdd / 2} CROSS=1 TD={_ns(t1)} "
                 f"TARG v(z{k}) VAL={vdd / 2} {d}=1 TD={_ns(t1)}",
                 f".measure tran en_t_{k} TRIG v(z{k}) VAL={a * vdd} {d}=1 TD={_ns(t1)} "
                 f"TARG v(z{k}) VAL={b * vdd} {d}=1 TD={_ns(t1)}",
                 f".measure tran dis_d_{k} TRIG v(en{k}) VAL={vdd / 2} CROSS=1 TD={_ns(t2)} "
                 f"TARG i(VAM{k}) VAL={ion:.6e} CROSS=1 TD={_ns(t2)}",
                 f".measure tran dis_t_{k} TRIG i(VAM{k}) VAL={9 * ion:.6e} CROSS=1 TD={_ns(t2)} "
                 f"TARG i(VAM{k}) VAL={ion:.6e} CROSS=1 TD={_ns(t2)}",
                 f".measure tran on_{k} FIND v(z{k}) AT={_ns(t2 - 0.05)}",
                 f".measure tran qe_{k} INTEG i(VEN{k}) FROM={_ns(t1)} TO={_ns(t1 + r)}"]
    text = (f"* ut char: {m.cell} enable/disable at {slew} ns, {corner['name']}\n"
            f".lib cornerMOSlv.lib {corner['lib']}\n.include {netlist}\n.temp {corner['temp']}\n"
            f".option method=gear\nVHI hi 0 {vdd}\n" + "\n".join(lines) +
            f"\n.tran {STEP} {_ns(t2 + h)} 0 {TMAX}\n" + "\n".join(meas) + "\n.end\n")
    return text


def en_values(m, corner, meas, title):
    """{(kind, dir): [value per load]} for enable (rise/fall delay and transition) and
    disable (rise = 0 -> Z, fall = 1 -> Z), and the enable pin capacitances (pF)."""
    vdd = corner["vdd"]
    got, caps = {}, []
    for k, (c, data) in enumerate(itertools.product(LOADS, (1, 0))):
        g = {n: meas.get(f"{n}_{k}") for n in ("en_d", "en_t", "dis_d", "dis_t", "on", "qe")}
        if None in g.values():
            raise UtError(f"{title}: copy {k} missing {[n for n, v in g.items() if v is None]}")
        if abs(g["on"] - data * vdd) > ON_LEVEL * vdd:
            raise UtError(f"{title}: copy {k} enabled output at {g['on']:.3f} V")
        d = "rise" if data else "fall"
        got.setdefault(("enable", d), []).append((g["en_d"] * 1e9, g["en_t"] * 1e9))
        got.setdefault(("disable", "fall" if data else "rise"), []).append((g["dis_d"] * 1e9, g["dis_t"] * 1e9))
        caps.append(abs(g["qe"]) / vdd * 1e12)
    return got, caps


def char_cell(cell, corner, netlist, work, log=print):
    """Liberty data of tri-state `cell` (see the module docstring)."""
    from .char import leak_deck
    from .runners import pmap
    m = data_model(cell)
    en = enable_pin(cell)
    arcs = data_arcs(m, en)
    jobs = [("arc", a, si) for a in arcs for si in range(len(SLEWS))] + [("en", None, si) for si in range(len(SLEWS))]

    def go(j):
        kind, a, si = j
        if kind == "arc":
            pts = [(SLEWS[si], c) for c in LOADS]
            text, edges = arc_deck(m, a, corner, netlist, pts, f"arc {a.key} slew {SLEWS[si]} ns")
            meas = run(work / f"{a.key}_s{si}" / "deck.sp", text)
            return arc_results(m, a, corner, pts, edges, meas, f"{cell} {a.key} s{si}")
        meas = run(work / f"en_s{si}" / "deck.sp", en_deck(m, en, corner, netlist, SLEWS[si]))
        return en_values(m, corner, meas, f"{cell} enable s{si}")
    res = dict(zip(jobs, pmap(go, jobs)))
    leak = run(work / "leak" / "deck.sp", leak_deck(Model(cell, "combinational", m.inputs, m.outputs), corner, netlist))
    log(f"  {cell}: {len(jobs) + 1} decks simulated")
    return m, en, arcs, res, leak


def liberty_data(cell, corner, netlist, work, log=print):
    """The cell's Liberty data (pins, timing, power, leakage) for the seq/tri-state template."""
    m, en, arcs, res, leak = char_cell(cell, corner, netlist, work, log)
    vdd, out = corner["vdd"], m.outputs[0]
    fn, ts = spec(cell)
    timing, power, caps = [], [], {n: ([], []) for n in m.inputs}
    for a in arcs:
        rows = [res[("arc", a, si)] for si in range(len(SLEWS))]
        t = {"pin": a.pin, "type": "combinational", "sense": a.sense}
        w = {"pin": a.pin}
        for edge in ("rise", "fall"):
            pick = [[next(e for e in es if e["out"] == edge) for _, _, es in row] for row in rows]
            t[f"cell_{edge}"] = [[e["delay"] for e in r] for r in pick]
            t[f"{edge}_transition"] = [[e["trans"] for e in r] for r in pick]
            w[f"{edge}_power"] = [[e["energy"] for e in r] for r in pick]
        for row in rows:
            for _, _, es in row:
                for e in es:
                    caps[a.pin][0 if e["in"] == "rise" else 1].append(e["cap"])
        timing.append(t)
        power.append(w)
    ens = [res[("en", None, si)] for si in range(len(SLEWS))]
    sense = "negative_unate" if _ev(ts, {en: 1}) else "positive_unate"
    te = {"pin": en, "type": "three_state_enable", "sense": sense}
    for d in ("rise", "fall"):
        te[f"cell_{d}"] = [[x[0] for x in g[("enable", d)]] for g, _ in ens]
        te[f"{d}_transition"] = [[x[1] for x in g[("enable", d)]] for g, _ in ens]
    td = {"pin": en, "type": "three_state_disable", "sense": "positive_unate" if sense == "negative_unate" else "negative_unate"}
    for d in ("rise", "fall"):
        td[f"cell_{d}"] = [[x[0] for x in g[("disable", d)]] for g, _ in ens]
        td[f"{d}_transition"] = [[x[1] for x in g[("disable", d)]] for g, _ in ens]
    timing += [te, td]
    for _, c in ens:
        caps[en][0].extend(c)
        caps[en][1].extend(c)
    leaks = [-leak[f"ileak{k}"] * vdd * 1e12 for k in range(1 << len(m.inputs))]
    pins = [{"name": out, "direction": "output", "function": fn, "three_state": ts, "max_capacitance": LOADS[-1],
             "timing": timing, "power": power}]
    for n in m.inputs:
        r, f = caps[n]
        ref = (r[len(r) // 2] + f[len(f) // 2]) / 2
        pins.append({"name": n, "direction": "input", "clock": False, "max_transition": SLEWS[-1],
                     "rise_capacitance": r[len(r) // 2], "fall_capacitance": f[len(f) // 2], "capacitance": ref,
                     "rise_range": (min(r), max(r)), "fall_range": (min(f), max(f)), "constraints": []})
    return {"kind": "tristate", "leakage": sum(leaks) / len(leaks), "leakage_states": [], "pins": pins}
