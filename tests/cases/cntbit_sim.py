"""Schematic-level (or extracted) proof of ut_cntbit_1 (not part of the pytest suite).

    .venv/bin/python tests/cases/cntbit_sim.py [--corners typ,slow] [--cdl PATH] [--spice PATH]

The hand CDL (cells/ut_cntbit_1/ut_cntbit_1.cdl, or --cdl) converted to X lines
(utpix.netlist.cdl_to_spice), or a SPICE netlist of the cell (--spice, e.g. a Magic
extraction), simulated by ngspice (utpix.spice.run_many) at each corner of
tech/corners.yaml. Inputs through two ut_inv_1 on their own supply (as
tests/cases/dffr_sim.py); ut_inv_1 schematic from its hand CDL.

1. One bit (Q and CO each loaded by four ut_inv_1): reset while CLK rises, release; with
   EN = CI = 1 Q toggles on each rising edge and CO = Q; EN = 0 holds Q = 1 (CO = 0); CI = 0
   holds Q = 1 (CO = 0); asynchronous reset while CLK is high, released while CLK is still
   high (Q stays 0 to the next edge); reset while CLK is low; toggles after release.
2. A 4-bit ripple counter: four ut_cntbit_1, CO of bit k -> CI of bit k+1, CI of bit 0
   tied to VDD, shared CLK, EN, RN (each Q loaded by two ut_inv_1, the last CO by two):
   reset, 16 rising edges with EN = 1 (the count runs 1 .. 15, 0; CO3 = 1 at 15), then EN =
   0 for two edges (the count holds), then EN = 1 for two edges (1, 2). Q3..Q0 and CO3 are
   sampled before every next edge and must be within 5 % of VDD of the expected rail.

Decks and logs under build/cntbit_sim/CORNER/; a summary in build/cntbit_sim/summary.md.
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from utpix.netlist import cdl_to_spice, subckt_pins  # noqa: E402
from utpix.spice import corner, run_many  # noqa: E402
from utpix.tech import BUILD, cdl  # noqa: E402

CELL = "ut_cntbit_1"
OUT = BUILD / "cntbit_sim"
EDGE = 20e-12
SWING = 0.05


def ns(x):
    return x * 1e-9


def head(c, net, inv):
    vdd = c["vdd"]
    return [f"* {CELL} bench at {c['name']} ({c['lib']}, {vdd} V, {c['temp']} C)",
            f".lib cornerMOSlv.lib {c['lib']}", f".include {net}", f".include {inv}",
            f".temp {c['temp']}", ".option method=gear",
            f"VDD vdd 0 {vdd}", f"VDDD vddd 0 {vdd}", "VSS vss 0 0"]


def sources(c, srcs):
    vdd, lines = c["vdd"], []
    for pin, steps in srcs.items():
        pts = [f"0 {steps[0][1] * vdd}"]
        for (t, v), (_, v0) in zip(steps[1:], steps[:-1]):
            pts.append(f"{t:.4e} {v0 * vdd} {t + EDGE:.4e} {v * vdd}")
        lines.append(f"V{pin} src_{pin} 0 PWL({' '.join(pts)})")
        lines.append(f"Xd1_{pin} src_{pin} mid_{pin} vddd vss ut_inv_1")
        lines.append(f"Xd2_{pin} mid_{pin} {pin.lower()} vddd vss ut_inv_1")
    return lines


def inst(net, name, nets):
    return f"X{name} {' '.join(nets[p] for p in subckt_pins(net, CELL))} {CELL}"


def bit_bench(c, net, inv, k=2.0):
    """One bit; events on a 1 ns grid stretched by k, CLK rises at odd k ns."""
    T = lambda t: ns(t * k)  # noqa: E731
    clk = [(0, 0)] + [(T(t), 1 if t % 2 else 0) for t in range(1, 18)]
    rn = [(0, 0), (T(2.5), 1), (T(11.62), 0), (T(11.85), 1), (T(14.2), 0), (T(14.7), 1)]
    en = [(0, 1), (T(4.5), 0), (T(6.5), 1)]
    ci = [(0, 1), (T(6.5), 0), (T(8.5), 1)]
    checks = [  # name, t, signal, want
        ("q_rst_clkup", 1.9, "q", 0), ("q_released", 2.9, "q", 0),
        ("q_tog1", 3.9, "q", 1), ("co_tog1", 3.9, "co", 1), ("co_en0", 4.9, "co", 0),
        ("q_en0_hold", 5.9, "q", 1), ("q_en0_hold_lo", 6.4, "q", 1), ("co_ci0", 6.9, "co", 0),
        ("q_ci0_hold", 7.9, "q", 1), ("q_ci0_hold_lo", 8.4, "q", 1), ("co_back", 8.9, "co", 1),
        ("q_tog0", 9.9, "q", 0), ("co_tog0", 9.9, "co", 0), ("q_tog1c", 11.5, "q", 1),
        ("q_rst_clkhi_rel_hi", 11.95, "q", 0), ("q_after_rel_hi", 12.95, "q", 0), ("q_tog1d", 13.9, "q", 1),
        ("q_rst_clklo", 14.65, "q", 0), ("q_rst_rel2", 14.95, "q", 0), ("q_tog1e", 15.9, "q", 1),
        ("co_tog1e", 15.9, "co", 1), ("q_tog0e", 17.5, "q", 0)]
    nets = {"CLK": "clk", "EN": "en", "CI": "ci", "RN": "rn", "Q": "q", "CO": "co", "VDD": "vdd", "VSS": "vss"}
    lines = head(c, net, inv) + sources(c, {"CLK": clk, "EN": en, "CI": ci, "RN": rn})
    lines.append(inst(net, "dut", nets))
    for k2 in range(4):
        lines.append(f"Xlq{k2} q lq{k2} vdd vss ut_inv_1")
        lines.append(f"Xlc{k2} co lc{k2} vdd vss ut_inv_1")
    lines.append(f".tran 2p {T(18):.4e}")
    for name, t, sig, _ in checks:
        lines.append(f".measure tran {name} FIND v({sig}) AT={T(t):.4e}")
    h = c["vdd"] / 2
    lines.append(f".measure tran c2q_rise TRIG v(clk) VAL={h} TD={T(2.9):.4e} RISE=1 TARG v(q) VAL={h} TD={T(2.9):.4e} RISE=1")
    lines.append(f".measure tran c2q_fall TRIG v(clk) VAL={h} TD={T(8.9):.4e} RISE=1 TARG v(q) VAL={h} TD={T(8.9):.4e} FALL=1")
    lines.append(".end")
    return "\n".join(lines) + "\n", [(n, round(t * k, 3), s_, v) for n, t, s_, v in checks]


def chain_bench(c, net, inv, period):
    """4-bit ripple counter: reset, 16 edges EN=1, 2 edges EN=0, 2 edges EN=1."""
    p = ns(period)
    t0 = ns(2.0)
    n = 20
    clk = [(0, 0)] + [(t0 + i * p / 2, 1 if i % 2 == 0 else 0) for i in range(2 * n)]
    rn = [(0, 0), (ns(1.0), 1)]
    en = [(0, 1), (t0 + 16 * p - p / 2, 0), (t0 + 18 * p - p / 2, 1)]
    count, seq = 0, []
    for i in range(n):
        if not (16 <= i < 18):
            count = (count + 1) % 16
        seq.append((i, count, 1 if (count == 15 and not (15 <= i < 17)) else 0))
    lines = head(c, net, inv) + sources(c, {"CLK": clk, "EN": en, "RN": rn})
    for b in range(4):
        nets = {"CLK": "clk", "EN": "en", "CI": "vdd" if b == 0 else f"co{b - 1}", "RN": "rn",
                "Q": f"q{b}", "CO": f"co{b}", "VDD": "vdd", "VSS": "vss"}
        lines.append(inst(net, f"b{b}", nets))
        lines += [f"Xlq{b}a q{b} lq{b}a vdd vss ut_inv_1", f"Xlq{b}b q{b} lq{b}b vdd vss ut_inv_1"]
    lines += ["Xlco3a co3 lco3a vdd vss ut_inv_1", "Xlco3b co3 lco3b vdd vss ut_inv_1"]
    lines.append(f".tran 5p {t0 + (n + 0.2) * p:.4e}")
    checks = []
    for i, cnt, co in seq:
        t = t0 + i * p + 0.95 * p   # just before the next rising edge
        for b in range(4):
            checks.append((f"q{b}_e{i:02d}", t, f"q{b}", (cnt >> b) & 1))
        checks.append((f"co3_e{i:02d}", t, "co3", co))
    for name, t, sig, _ in checks:
        lines.append(f".measure tran {name} FIND v({sig}) AT={t:.4e}")
    lines.append(".end")
    return "\n".join(lines) + "\n", checks, seq


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("--cdl", default=str(cdl(CELL)))
    ap.add_argument("--spice", help="a SPICE netlist of the cell instead of the CDL (e.g. a Magic extraction)")
    ap.add_argument("--period", type=float, default=2.0, help="clock period (ns) of the 4-bit counter run")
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
        btext, bchecks = bit_bench(c, net, inv)
        ctext, cchecks, seq = chain_bench(c, net, inv, a.period)
        m, cm = run_many([(w / "bit" / "bit.sp", btext), (w / "chain" / "chain.sp", ctext)])
        vdd = c["vdd"]
        good_v = lambda v, want: v is not None and abs(v - want * vdd) <= SWING * vdd  # noqa: E731
        report.append(f"\n## {cname} ({c['lib']}, {vdd} V, {c['temp']} C)\n\n### One bit\n\n| check | t (ns) | signal | want | V | |\n|---|---|---|---|---|---|\n")
        for name, t, sig, want in bchecks:
            v = m.get(name)
            g = good_v(v, want)
            ok &= g
            report.append(f"| {name} | {t} | {sig} | {want} | {'n/a' if v is None else f'{v:.3f}'} | {'ok' if g else 'FAIL'} |\n")
        ps = lambda k: f"{m[k] * 1e12:.1f} ps" if k in m else "n/a"  # noqa: E731
        report.append(f"\nClock-to-Q rise {ps('c2q_rise')}, fall {ps('c2q_fall')}.\n")
        report.append(f"\n### 4-bit ripple counter, {a.period} ns period\n\n| edge | EN | want Q3..Q0 | got | CO3 want/got | |\n|---|---|---|---|---|---|\n")
        for i, cnt, co in seq:
            bits = [cm.get(f"q{b}_e{i:02d}") for b in range(4)]
            got = "".join("?" if v is None else ("1" if v > vdd / 2 else "0") for v in reversed(bits))
            g = all(good_v(v, (cnt >> b) & 1) for b, v in enumerate(bits))
            cv = cm.get(f"co3_e{i:02d}")
            gc = good_v(cv, co)
            ok &= g and gc
            report.append(f"| {i + 1} | {0 if 16 <= i < 18 else 1} | {cnt:04b} | {got} | {co}/{'?' if cv is None else f'{cv:.2f}'} | {'ok' if g and gc else 'FAIL'} |\n")
    report.append(f"\n{'PASS' if ok else 'FAIL'}\n")
    (out / "summary.md").write_text("".join(report))
    print("".join(report))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
