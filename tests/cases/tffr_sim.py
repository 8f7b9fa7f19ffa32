"""Schematic-level (or extracted) proof of ut_tffr_1 (not part of the pytest suite).

    .venv/bin/python tests/cases/tffr_sim.py [--corners typ,slow] [--cdl PATH] [--spice PATH]

The hand CDL (cells/ut_tffr_1/ut_tffr_1.cdl, or --cdl) converted to X lines
(utpix.netlist.cdl_to_spice), or a SPICE netlist of the cell (--spice, e.g. a Magic
extraction), simulated by ngspice (utpix.spice.run_many) at each corner of
tech/corners.yaml. As in tests/cases/dffr_sim.py: every input (CLK, RN) through two
ut_inv_1 on their own supply, Q loaded by four ut_inv_1 (schematic, from its hand CDL).

Function: reset while CLK rises (Q stays 0), release while CLK is low, toggle on every
rising edge (1, 0, 1), hold while CLK is high and while it is low, asynchronous reset
while CLK is high and released while CLK is still high (Q must stay 0 until the next
rising edge), reset while CLK is low, toggles after release. Q is sampled at each check
point and must be within 5 % of VDD of the expected rail. Then a fast run: 8 rising edges
at the given period (--period, default 1.0 ns) must give Q = 1,0,1,0,...
Clock-to-Q (CLK 50 % -> Q 50 %) rising and falling, RN-to-Q.

Decks and logs under build/tffr_sim/CORNER/; a summary in build/tffr_sim/summary.md.
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from utpix.netlist import cdl_to_spice, subckt_pins  # noqa: E402
from utpix.spice import corner, run_many  # noqa: E402
from utpix.tech import BUILD, cdl  # noqa: E402

CELL = "ut_tffr_1"
OUT = BUILD / "tffr_sim"
EDGE = 20e-12
SWING = 0.05


def ns(x):
    return x * 1e-9


def deck(c, net, inv, sources, checks, measures, tstop):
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
    net_of = {"CLK": "clk", "RN": "rn", "Q": "q", "VDD": "vdd", "VSS": "vss"}
    lines.append(f"Xdut {' '.join(net_of[p] for p in subckt_pins(net, CELL))} {CELL}")
    for k in range(4):
        lines.append(f"Xl{k} q ld{k} vdd vss ut_inv_1")
    lines.append(f".tran 2p {tstop:.4e}")
    for name, t in checks:
        lines.append(f".measure tran {name} FIND v(q) AT={t:.4e}")
    lines += measures
    lines.append(".end")
    return "\n".join(lines) + "\n"


def function_bench(c, net, inv, k=2.0):
    """Events on a 1 ns grid stretched by k; CLK rises at odd k ns, falls at even."""
    h = c["vdd"] / 2
    T = lambda t: ns(t * k)  # noqa: E731
    clk = [(0, 0)] + [(T(t), 1 if t % 2 else 0) for t in range(1, 14)]
    rn = [(0, 0), (T(2.5), 1), (T(7.62), 0), (T(7.85), 1), (T(10.2), 0), (T(10.7), 1)]
    checks = [
        ("q_rst_clkup", 1.9, 0), ("q_released", 2.9, 0), ("q_tog1", 3.45, 1),
        ("q_hold1_clkhi", 3.95, 1), ("q_hold1_clklo", 4.95, 1), ("q_tog0", 5.45, 0),
        ("q_hold0_clkhi", 5.95, 0), ("q_hold0_clklo", 6.95, 0), ("q_tog1b", 7.55, 1),
        ("q_rst_clkhi_rel_hi", 7.95, 0), ("q_after_rel_hi_lo", 8.95, 0), ("q_tog1c", 9.45, 1),
        ("q_hold1c", 9.95, 1), ("q_rst_clklo", 10.65, 0), ("q_rst_rel2", 10.95, 0),
        ("q_tog1d", 11.45, 1), ("q_tog0d", 13.45, 0)]
    meas = [
        f".measure tran c2q_rise TRIG v(clk) VAL={h} TD={T(2.9):.4e} RISE=1 TARG v(q) VAL={h} TD={T(2.9):.4e} RISE=1",
        f".measure tran c2q_fall TRIG v(clk) VAL={h} TD={T(4.9):.4e} RISE=1 TARG v(q) VAL={h} TD={T(4.9):.4e} FALL=1",
        f".measure tran rn2q_hi TRIG v(rn) VAL={h} TD={T(7.59):.4e} FALL=1 TARG v(q) VAL={h} TD={T(7.59):.4e} FALL=1",
        f".measure tran rn2q_lo TRIG v(rn) VAL={h} TD={T(10.1):.4e} FALL=1 TARG v(q) VAL={h} TD={T(10.1):.4e} FALL=1",
    ]
    text = deck(c, net, inv, {"CLK": clk, "RN": rn}, [(n, T(t)) for n, t, _ in checks], meas, T(14))
    return text, [(n, round(t * k, 3), v) for n, t, v in checks]


def fast_bench(c, net, inv, period):
    """Reset, release, then 8 rising edges at `period`; Q checked before each next edge."""
    p = ns(period)
    t0 = ns(1.0)
    clk = [(0, 0)] + [(t0 + i * p / 2, 1 if i % 2 == 0 else 0) for i in range(16)]
    rn = [(0, 0), (ns(0.5), 1)]
    checks = [(f"q_fast{i}", t0 + i * p + 0.9 * p, (i + 1) % 2) for i in range(8)]
    text = deck(c, net, inv, {"CLK": clk, "RN": rn}, [(n, t) for n, t, _ in checks], [], t0 + 8.5 * p)
    return text, [(n, round(t * 1e9, 3), v) for n, t, v in checks]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("--cdl", default=str(cdl(CELL)))
    ap.add_argument("--spice", help="a SPICE netlist of the cell instead of the CDL (e.g. a Magic extraction)")
    ap.add_argument("--period", type=float, default=1.0, help="clock period (ns) of the fast toggle run")
    ap.add_argument("--out", default=str(OUT))
    a = ap.parse_args()
    out = Path(a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    net = Path(a.spice).resolve() if a.spice else cdl_to_spice(a.cdl, out / f"{CELL}.sp")
    inv = cdl_to_spice(cdl("ut_inv_1"), out / "ut_inv_1.sp")
    report, ok = [f"# {CELL} simulation ({a.spice or a.cdl})\n"], True
    for cname in a.corners.split(","):
        c = corner(cname)
        w = out / cname
        text, checks = function_bench(c, net, inv)
        ftext, fchecks = fast_bench(c, net, inv, a.period)
        m, fm = run_many([(w / "function" / "function.sp", text), (w / "fast" / "fast.sp", ftext)])
        vdd = c["vdd"]
        report.append(f"\n## {cname} ({c['lib']}, {vdd} V, {c['temp']} C)\n\n| check | t (ns) | want | Q (V) | |\n|---|---|---|---|---|\n")
        for res, rows in ((m, checks), (fm, fchecks)):
            for name, t, want in rows:
                v = res.get(name)
                good = v is not None and abs(v - want * vdd) <= SWING * vdd
                ok &= good
                report.append(f"| {name} | {t} | {want} | {'n/a' if v is None else f'{v:.3f}'} | {'ok' if good else 'FAIL'} |\n")
        ps = lambda k: f"{m[k] * 1e12:.1f} ps" if k in m else "n/a"  # noqa: E731
        report.append(f"\nClock-to-Q rise {ps('c2q_rise')}, fall {ps('c2q_fall')}; RN-to-Q (CLK high) "
                      f"{ps('rn2q_hi')}, (CLK low) {ps('rn2q_lo')}; fast run at {a.period} ns period.\n")
    report.append(f"\n{'PASS' if ok else 'FAIL'}\n")
    (out / "summary.md").write_text("".join(report))
    print("".join(report))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
