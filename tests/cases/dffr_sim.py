"""Schematic-level proof of ut_dffr_1 (not part of the pytest suite).

    .venv/bin/python tests/cases/dffr_sim.py [--corners typ,slow] [--cdl PATH]

The hand CDL (cells/ut_dffr_1/ut_dffr_1.cdl, or --cdl) converted to X lines
(utpix.netlist.cdl_to_spice) and simulated by ngspice (utpix.spice.run) at each corner of
tech/corners.yaml. As in `ut verify`: every input (CLK, D, RN) through two ut_inv_1 on their
own supply, Q loaded by four ut_inv_1 (schematic ut_inv_1, from its hand CDL).

1. Function: reset while CLK rises, release, capture 1 and 0 on rising edges, hold while
   CLK is high and while it is low with D toggling, asynchronous reset while CLK is high
   and while it is low, capture after release. Q is sampled at each check point and must be
   within 5 % of VDD of the expected rail.
2. Clock-to-Q (CLK 50 % -> Q 50 %) rising and falling, reset-to-Q (RN 50 % -> Q 50 %).
3. Setup: D switches ts before the CLK edge (both measured at the cell pins, 50 %); a sweep
   of ts finds the smallest ts at which Q still takes the new value, for D rising and D
   falling, and the clock-to-Q at that ts.

Decks and logs under build/dffr_sim/CORNER/; a summary in build/dffr_sim/summary.md.
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from utpix.netlist import cdl_to_spice, subckt_pins  # noqa: E402
from utpix.spice import corner, run_many  # noqa: E402
from utpix.tech import BUILD, cdl  # noqa: E402

CELL = "ut_dffr_1"
OUT = BUILD / "dffr_sim"
EDGE = 20e-12     # ideal source edges; the two driver inverters shape them
SWING = 0.05


def deck(c, net, inv, sources, checks, measures, tstop):
    """sources: {pin: [(t, v01), ...]} ideal steps at src_PIN; checks: [(name, t)]."""
    vdd = c["vdd"]
    lines = [f"* {CELL} schematic bench at {c['name']} ({c['lib']}, {vdd} V, {c['temp']} C)",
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
    net_of = {"CLK": "clk", "D": "d", "RN": "rn", "Q": "q", "VDD": "vdd", "VSS": "vss"}
    lines.append(f"Xdut {' '.join(net_of[p] for p in subckt_pins(net, CELL))} {CELL}")
    for k in range(4):
        lines.append(f"Xl{k} q ld{k} vdd vss ut_inv_1")
    lines.append(f".tran 2p {tstop:.4e}")
    for name, t in checks:
        lines.append(f".measure tran {name} FIND v(q) AT={t:.4e}")
    lines += measures
    lines.append(".end")
    return "\n".join(lines) + "\n"


def ns(x):
    return x * 1e-9


def function_bench(c, net, inv, k=2.0):
    """Events on a 1 ns grid stretched by k (CLK period 2k ns): every check sits at least
    0.3k ns after the event it checks, so slow-corner edges have settled."""
    h = c["vdd"] / 2
    T = lambda t: ns(t * k)  # noqa: E731
    clk = [(0, 0)] + [(T(t), 1 if t % 2 else 0) for t in range(1, 12)]  # rises at odd k ns
    d = [(0, 1), (T(3.5), 0), (T(4.3), 1), (T(4.5), 0), (T(5.5), 1), (T(6.3), 0), (T(6.5), 1)]
    rn = [(0, 0), (T(2.5), 1), (T(7.62), 0), (T(8.3), 1), (T(10.2), 0), (T(10.7), 1)]
    checks = [  # name, time (unscaled), expected Q
        ("q_rst_clkup", 1.9, 0), ("q_released", 2.9, 0), ("q_cap1", 3.45, 1),
        ("q_hold1_clkhi", 3.95, 1), ("q_hold1_clklo", 4.95, 1), ("q_cap0", 5.45, 0),
        ("q_hold0_clkhi", 5.95, 0), ("q_hold0_clklo", 6.95, 0), ("q_cap1b", 7.55, 1),
        ("q_rst_clkhi", 7.95, 0), ("q_rst_rel_lo", 8.95, 0), ("q_cap1c", 9.8, 1),
        ("q_rst_clklo", 10.65, 0), ("q_rst_rel2", 10.95, 0), ("q_cap1d", 11.8, 1)]
    meas = [
        f".measure tran c2q_rise TRIG v(clk) VAL={h} TD={T(2.9):.4e} RISE=1 TARG v(q) VAL={h} TD={T(2.9):.4e} RISE=1",
        f".measure tran c2q_fall TRIG v(clk) VAL={h} TD={T(4.9):.4e} RISE=1 TARG v(q) VAL={h} TD={T(4.9):.4e} FALL=1",
        f".measure tran rn2q_hi TRIG v(rn) VAL={h} TD={T(7.59):.4e} FALL=1 TARG v(q) VAL={h} TD={T(7.59):.4e} FALL=1",
        f".measure tran rn2q_lo TRIG v(rn) VAL={h} TD={T(10.1):.4e} FALL=1 TARG v(q) VAL={h} TD={T(10.1):.4e} FALL=1",
        f".measure tran clk_slew TRIG v(clk) VAL={0.2 * c['vdd']} TD={T(2.9):.4e} RISE=1 TARG v(clk) VAL={0.8 * c['vdd']} TD={T(2.9):.4e} RISE=1",
    ]
    text = deck(c, net, inv, {"CLK": clk, "D": d, "RN": rn}, [(n, T(t)) for n, t, _ in checks], meas, T(12))
    return text, [(n, round(t * k, 3), v) for n, t, v in checks]


def setup_bench(c, net, inv, rise, ts):
    """Capture !new at 1 ns, then D -> new at ~3 ns - ts (sources), CLK rises at 3 ns."""
    h = c["vdd"] / 2
    new = 1 if rise else 0
    clk = [(0, 0), (ns(1), 1), (ns(2), 0), (ns(3), 1), (ns(4), 0)]
    d = [(0, 1 - new), (ns(3) - ts, new)]
    rn = [(0, 1)]
    kind = "RISE" if rise else "FALL"
    meas = [f".measure tran t_d WHEN v(d)={h} TD={ns(1.5):.4e} {kind}=1",
            f".measure tran t_clk WHEN v(clk)={h} TD={ns(2.5):.4e} RISE=1",
            f".measure tran c2q TRIG v(clk) VAL={h} TD={ns(2.5):.4e} RISE=1 TARG v(q) VAL={h} TD={ns(2.5):.4e} {kind}=1"]
    return deck(c, net, inv, {"CLK": clk, "D": d, "RN": rn}, [("q_end", ns(3.9))], meas, ns(4))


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
    sweep = [x * 1e-12 for x in range(-60, 301, 10)]
    for cname in a.corners.split(","):
        c = corner(cname)
        w = out / cname
        text, checks = function_bench(c, net, inv)
        jobs = [(w / "function" / "function.sp", text)]  # one folder per deck: each gets its own .spiceinit
        for rise in (True, False):
            for ts in sweep:
                tag = f"setup_{'r' if rise else 'f'}_{round(ts * 1e12) + 100:03d}"
                jobs.append((w / tag / f"{tag}.sp", setup_bench(c, net, inv, rise, ts)))
        res = run_many(jobs)
        m = res[0]
        vdd = c["vdd"]
        report.append(f"\n## {cname} ({c['lib']}, {vdd} V, {c['temp']} C)\n\n| check | t (ns) | want | Q (V) | |\n|---|---|---|---|---|\n")
        for name, t, want in checks:
            v = m.get(name)
            good = v is not None and abs(v - want * vdd) <= SWING * vdd
            ok &= good
            report.append(f"| {name} | {t} | {want} | {v:.3f} | {'ok' if good else 'FAIL'} |\n")
        ps = lambda k: f"{m[k] * 1e12:.1f} ps" if k in m else "n/a"  # noqa: E731
        report.append(f"\nCLK 20-80 % at the pin {ps('clk_slew')}; clock-to-Q rise {ps('c2q_rise')}, "
                      f"fall {ps('c2q_fall')}; RN-to-Q (CLK high) {ps('rn2q_hi')}, (CLK low) {ps('rn2q_lo')}.\n")
        for i, rise in enumerate((True, False)):
            rows = res[1 + i * len(sweep): 1 + (i + 1) * len(sweep)]
            want = 1 if rise else 0
            pts = []
            for r in rows:
                if "t_d" not in r or "t_clk" not in r or "q_end" not in r:
                    continue
                tsu = r["t_clk"] - r["t_d"]
                good = abs(r["q_end"] - want * vdd) <= SWING * vdd
                pts.append((tsu, good, r.get("c2q")))
            pts.sort()
            passing = [p for p in pts if p[1]]
            # setup = smallest pin-level ts above which every point captures
            tsu = None
            for k in range(len(pts)):
                if all(p[1] for p in pts[k:]):
                    tsu = pts[k]
                    break
            base = passing[-1][2] if passing else None
            if tsu:
                report.append(f"Setup, D {'rising' if rise else 'falling'}: captured down to ts = {tsu[0] * 1e12:.0f} ps "
                              f"(clock-to-Q there {tsu[2] * 1e12:.0f} ps; at ts = {passing[-1][0] * 1e12:.0f} ps "
                              f"{base * 1e12:.0f} ps).\n")
            else:
                report.append(f"Setup, D {'rising' if rise else 'falling'}: no capture in the sweep\n")
                ok = False
    report.append(f"\n{'PASS' if ok else 'FAIL'}\n")
    (out / "summary.md").write_text("".join(report))
    print("".join(report))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
