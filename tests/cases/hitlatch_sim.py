"""Schematic (or extracted) proof of ut_hitlatch_1 (not part of the pytest suite).

    .venv/bin/python tests/cases/hitlatch_sim.py [--corners typ,slow] [--cdl PATH] [--spice PATH]

The hand CDL (cells/ut_hitlatch_1/ut_hitlatch_1.cdl, or --cdl) converted to X lines
(utpix.netlist.cdl_to_spice), or a SPICE netlist of the cell (--spice, e.g. a Magic
extraction), simulated by ngspice (utpix.spice.run) at each corner of tech/corners.yaml.
As in tests/cases/dffr_sim.py: every input (HIT, RN) through two ut_inv_1 on their own
supply, Q loaded by four ut_inv_1 (schematic ut_inv_1, from its hand CDL).

1. Function: reset, release (Q stays 0), set by a HIT pulse, hold after it, a second
   HIT pulse while set (Q stays 1), reset, HIT while RN = 0 (reset wins: Q = 0), RN
   released while HIT is still high (Q sets then), reset while HIT is high (reset wins
   again), HIT falls during reset (Q stays 0), release. Q is sampled at each check point
   and must be within 5 % of VDD of the expected rail.
2. HIT-to-Q (HIT 50 % -> Q 50 %, rising) and RN-to-Q (RN 50 % -> Q 50 %, falling).
3. Minimum HIT pulse: from Q = 0 (reset, released), one HIT pulse; bisection of the source
   pulse width for the narrowest pulse that still sets Q (Q within 5 % of VDD 2 ns after
   it, at the end of the run). Reported as the pulse width at the cell pin (HIT 50 % rise to
   50 % fall), the figure a pixel front end must guarantee.

Decks and logs under build/hitlatch_sim/CORNER/; a summary in build/hitlatch_sim/summary.md.
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from utpix.netlist import cdl_to_spice, subckt_pins  # noqa: E402
from utpix.spice import corner, run, run_many  # noqa: E402
from utpix.tech import BUILD, cdl  # noqa: E402

CELL = "ut_hitlatch_1"
OUT = BUILD / "hitlatch_sim"
EDGE = 20e-12     # ideal source edges; the two driver inverters shape them
SWING = 0.05


def ns(x):
    return x * 1e-9


def deck(c, net, inv, sources, checks, measures, tstop):
    """sources: {pin: [(t, v01), ...]} ideal steps at src_PIN; checks: [(name, t)]."""
    vdd = c["vdd"]
    lines = [f"* {CELL} bench at {c['name']} ({c['lib']}, {vdd} V, {c['temp']} C)",
             f".lib cornerMOSlv.lib {c['lib']}", f".include {net}", f".include {inv}",
             f".temp {c['temp']}", ".option method=gear",
             f"VDD vdd 0 {vdd}", f"VDDD vddd 0 {vdd}", "VSS vss 0 0"]
    for pin, steps in sources.items():
        pts = [f"0 {steps[0][1] * vdd}"]
        for (t, v), (_, v0) in zip(steps[1:], steps[:-1]):
            pts.append(f"{t:.4e} {v0 * vdd} {t + EDGE:.4e} {v * vdd}")
        lines.append(f"V{pin} src_{pin} 0 PWL({' '.join(pts)})")
        lines.append(f"Xd1_{pin} src_{pin} mid_{pin} vddd vss ut_inv_1")
        lines.append(f"Xd2_{pin} mid_{pin} {pin.lower()} vddd vss ut_inv_1")
    net_of = {"HIT": "hit", "RN": "rn", "Q": "q", "VDD": "vdd", "VSS": "vss"}
    lines.append(f"Xdut {' '.join(net_of[p] for p in subckt_pins(net, CELL))} {CELL}")
    for k in range(4):
        lines.append(f"Xl{k} q ld{k} vdd vss ut_inv_1")
    lines.append(f".tran 1p {tstop:.4e}")
    for name, t in checks:
        lines.append(f".measure tran {name} FIND v(q) AT={t:.4e}")
    lines += measures
    lines.append(".end")
    return "\n".join(lines) + "\n"


def function_bench(c, net, inv, k=2.0):
    """Events on a 1 ns grid stretched by k; every check sits at least 0.4k ns after the
    event it checks."""
    h = c["vdd"] / 2
    T = lambda t: ns(t * k)  # noqa: E731
    hit = [(0, 0), (T(2.0), 1), (T(2.5), 0), (T(4.0), 1), (T(4.5), 0),
           (T(6.0), 1), (T(7.5), 0), (T(8.5), 1), (T(9.5), 0)]
    rn = [(0, 0), (T(1.0), 1), (T(5.0), 0), (T(7.0), 1), (T(8.0), 0), (T(9.0), 0), (T(10.0), 1)]
    checks = [  # name, time (unscaled), expected Q
        ("q_reset", 0.9, 0), ("q_released", 1.9, 0), ("q_set", 2.45, 1), ("q_hold1", 3.9, 1),
        ("q_hit_again", 4.45, 1), ("q_hold1b", 4.95, 1), ("q_rst", 5.9, 0),
        ("q_rst_wins", 6.9, 0), ("q_rel_hit_hi", 7.45, 1), ("q_hold1c", 7.95, 1),
        ("q_rst2", 8.45, 0), ("q_rst_wins2", 8.95, 0), ("q_hit_fall_rst", 9.9, 0),
        ("q_rel_end", 10.9, 0)]
    meas = [
        f".measure tran hit2q TRIG v(hit) VAL={h} TD={T(1.9):.4e} RISE=1 TARG v(q) VAL={h} TD={T(1.9):.4e} RISE=1",
        f".measure tran rn2q TRIG v(rn) VAL={h} TD={T(4.9):.4e} FALL=1 TARG v(q) VAL={h} TD={T(4.9):.4e} FALL=1",
        f".measure tran rn2q_hit TRIG v(rn) VAL={h} TD={T(7.9):.4e} FALL=1 TARG v(q) VAL={h} TD={T(7.9):.4e} FALL=1",
        f".measure tran rnrel2q TRIG v(rn) VAL={h} TD={T(6.9):.4e} RISE=1 TARG v(q) VAL={h} TD={T(6.9):.4e} RISE=1",
    ]
    text = deck(c, net, inv, {"HIT": hit, "RN": rn}, [(n, T(t)) for n, t, _ in checks], meas, T(11))
    return text, [(n, round(t * k, 3), v) for n, t, v in checks]


def pulse_bench(c, net, inv, wsrc):
    """Reset until 1 ns, HIT pulse of source width wsrc at 2 ns, Q read at 4.5 ns."""
    h = c["vdd"] / 2
    hit = [(0, 0), (ns(2), 1), (ns(2) + wsrc, 0)]
    rn = [(0, 0), (ns(1), 1)]
    meas = [f".measure tran wpin TRIG v(hit) VAL={h} TD={ns(1.5):.4e} RISE=1 TARG v(hit) VAL={h} TD={ns(1.5):.4e} FALL=1"]
    return deck(c, net, inv, {"HIT": hit, "RN": rn}, [("q_end", ns(4.5))], meas, ns(4.6))


def min_pulse(c, net, inv, w, steps=12):
    """Bisection of the source width; returns (pin width of the narrowest set, its source
    width, pin width of the widest miss)."""
    vdd = c["vdd"]

    def sets(ws, tag):
        m = run(w / tag / f"{tag}.sp", pulse_bench(c, net, inv, ws))
        return abs(m.get("q_end", 0) - vdd) <= SWING * vdd, m.get("wpin")

    lo, hi = 0.0, 300e-12
    good, wp_hi = sets(hi, "pulse_hi")
    if not good:
        return None, None, None
    wp_lo = None
    for i in range(steps):
        mid = (lo + hi) / 2
        good, wpin = sets(mid, f"pulse_{i:02d}")
        if good:
            hi, wp_hi = mid, wpin
        else:
            lo, wp_lo = mid, wpin
    return wp_hi, hi, wp_lo


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("--cdl", default=str(cdl(CELL)))
    ap.add_argument("--spice", help="a SPICE netlist of the cell instead of the CDL (e.g. a Magic extraction)")
    ap.add_argument("--out", default=str(OUT))
    a = ap.parse_args()
    out = Path(a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    net = Path(a.spice).resolve() if a.spice else cdl_to_spice(a.cdl, out / f"{CELL}.sp")
    inv = cdl_to_spice(cdl("ut_inv_1"), out / "ut_inv_1.sp")
    report, ok = [f"# {CELL} simulation ({a.spice or a.cdl})\n"], True
    names = a.corners.split(",")
    cs = [corner(n) for n in names]
    funcs = [function_bench(c, net, inv) for c in cs]
    res = run_many([(out / c["name"] / "function" / "function.sp", f[0]) for c, f in zip(cs, funcs)])
    from utpix.runners import pmap
    pulses = pmap(lambda c: min_pulse(c, net, inv, out / c["name"]), cs)
    for c, (_, checks), m, (wp, ws, wmiss) in zip(cs, funcs, res, pulses):
        vdd = c["vdd"]
        report.append(f"\n## {c['name']} ({c['lib']}, {vdd} V, {c['temp']} C)\n\n| check | t (ns) | want | Q (V) | |\n|---|---|---|---|---|\n")
        for name, t, want in checks:
            v = m.get(name)
            good = v is not None and abs(v - want * vdd) <= SWING * vdd
            ok &= good
            report.append(f"| {name} | {t} | {want} | {'n/a' if v is None else f'{v:.3f}'} | {'ok' if good else 'FAIL'} |\n")
        ps = lambda k: f"{m[k] * 1e12:.1f} ps" if k in m else "n/a"  # noqa: E731
        report.append(f"\nHIT-to-Q (rise) {ps('hit2q')}; RN-to-Q (fall) {ps('rn2q')}, with HIT high {ps('rn2q_hit')}; "
                      f"RN release to Q with HIT high (rise) {ps('rnrel2q')}.\n")
        if wp is None:
            report.append("Minimum HIT pulse: no set even at 300 ps (source)\n")
            ok = False
        else:
            miss = f"{wmiss * 1e12:.1f} ps" if wmiss else "swallowed by the drivers"
            report.append(f"Minimum HIT pulse (at the pin, 50 % to 50 %): {wp * 1e12:.1f} ps sets Q "
                          f"(source {ws * 1e12:.1f} ps); the widest miss: {miss}.\n")
    report.append(f"\n{'PASS' if ok else 'FAIL'}\n")
    (out / "summary.md").write_text("".join(report))
    print("".join(report))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
