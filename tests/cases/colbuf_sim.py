"""Schematic-level (and optionally extracted) proof of ut_colbuf_2 (not part of the pytest suite).

    .venv/bin/python tests/cases/colbuf_sim.py [--corners typ,slow] [--cdl PATH | --spice PATH]
    .venv/bin/python tests/cases/colbuf_sim.py --extract [--gds-dir DIR]

The hand CDL (cells/ut_colbuf_2/ut_colbuf_2.cdl, or --cdl) converted to X lines
(utpix.netlist.cdl_to_spice), or a SPICE netlist of the cell (--spice, e.g. a Magic
extraction; --extract runs utpix.pex.extract(..., "magic") on build/wip/ut_colbuf_2/gds),
simulated by ngspice (utpix.spice.run_many) at each corner of tech/corners.yaml. As in
`ut verify`: every input through two ut_inv_1 on their own supply (schematic ut_inv_1).

The column: one node `col` with 200 fF to VSS, driven by the cell under test (DUT: A, EN_N)
and by a second ut_colbuf_2 (OTH: A2, EN2_N) of the same netlist. Enable is active low.

1. Function (one deck): DUT drives 0 and 1; DUT disabled and OTH enabled with the opposite
   value: the column follows OTH while DUT's A keeps the other value and toggles; both
   disabled: the column holds its charge while A toggles; DUT enabled onto a column held
   at the opposite level, both directions. The enables never overlap. Each check point
   must be within 5 % of VDD of the expected rail.
2. Delays into the 200 fF column (50 % to 50 %, at the cell pins): A -> Z rise and fall,
   EN_N -> Z enable (Z rising and falling), Z 20-80 % slews.
3. Disable: DUT drives 1 (0) into the column with 20 kOhm to VSS (VDD); its output
   current is read through a 0 V source in series with Z. Disable time = EN_N 50 % to the
   current falling to 10 % of its on value (first pass reads the on value, second the time).

Decks and logs under build/colbuf_sim/CORNER/; a summary in build/colbuf_sim/summary.md
(build/colbuf_sim_pex/ for --extract).
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from utpix.netlist import cdl_to_spice, subckt_pins  # noqa: E402
from utpix.spice import corner, run_many  # noqa: E402
from utpix.tech import BUILD, cdl  # noqa: E402

CELL = "ut_colbuf_2"
OUT = BUILD / "colbuf_sim"
EDGE = 20e-12     # ideal source edges; the two driver inverters shape them
SWING = 0.05
CLOAD = 200e-15
RDIS = 20e3


def ns(x):
    return x * 1e-9


def header(c, net, inv):
    vdd = c["vdd"]
    return [f"* {CELL} column bench at {c['name']} ({c['lib']}, {vdd} V, {c['temp']} C)",
            f".lib cornerMOSlv.lib {c['lib']}", f".include {net}", f".include {inv}",
            f".temp {c['temp']}", ".option method=gear",
            f"VDD vdd 0 {vdd}", f"VDDD vddd 0 {vdd}", "VSS vss 0 0"]


def drive(c, sources):
    """sources: {net: [(t, v01), ...]} ideal steps through two ut_inv_1 onto `net`."""
    vdd, lines = c["vdd"], []
    for pin, steps in sources.items():
        pts = [f"0 {steps[0][1] * vdd}"]
        for (t, v), (_, v0) in zip(steps[1:], steps[:-1]):
            pts.append(f"{t:.4e} {v0 * vdd} {t + EDGE:.4e} {v * vdd}")
        lines.append(f"V{pin} src_{pin} 0 PWL({' '.join(pts)})")
        lines.append(f"Xd1_{pin} src_{pin} mid_{pin} vddd vss ut_inv_1")
        lines.append(f"Xd2_{pin} mid_{pin} {pin} vddd vss ut_inv_1")
    return lines


def inst(name, net, nets):
    """An X line of the cell with pins mapped by name (pin order from the netlist)."""
    return f"X{name} {' '.join(nets[p.upper()] for p in subckt_pins(net, CELL))} {CELL}"


# Function timeline (ns, unscaled): (time, net, value). Checks: (name, t, expected col).
EVENTS = [(5, "a", 0), (10, "a", 1), (15, "en_n", 1), (20, "en2_n", 0), (25, "a", 0),
          (27, "a2", 1), (35, "en2_n", 1), (36, "a", 1), (38, "a", 0), (45, "en_n", 0),
          (50, "en_n", 1), (52, "a2", 0), (55, "en2_n", 0), (60, "en2_n", 1), (61, "a", 1),
          (65, "en_n", 0), (68, "a", 0)]
INIT = {"a": 1, "en_n": 0, "a2": 0, "en2_n": 1}
CHECKS = [("z_drv1", 4.5, 1), ("z_drv0", 9.5, 0), ("z_drv1b", 14.5, 1),
          ("z_oth0_a1", 24.5, 0),      # DUT off with A = 1, OTH drives 0
          ("z_oth1_a0", 34.5, 1),      # DUT off with A = 0, OTH drives 1
          ("z_hold1", 44.5, 1),        # both off 9.5 ns, A toggled meanwhile
          ("z_en0", 49.5, 0),          # DUT enabled with A = 0 onto a column at 1
          ("z_oth0", 59.5, 0),
          ("z_hold0", 64.5, 0),        # both off, DUT's A = 1
          ("z_en1", 67.5, 1),          # DUT enabled with A = 1 onto a column at 0
          ("z_drv0c", 71.5, 0)]
TSTOP = 72


def function_bench(c, net, inv, k):
    h = c["vdd"] / 2
    T = lambda t: ns(t * k)  # noqa: E731
    src = {n: [(0, v)] for n, v in INIT.items()}
    for t, n, v in EVENTS:
        src[n].append((T(t), v))
    lines = header(c, net, inv) + drive(c, src)
    lines.append(inst("dut", net, {"A": "a", "EN_N": "en_n", "Z": "col", "VDD": "vdd", "VSS": "vss"}))
    lines.append(inst("oth", net, {"A": "a2", "EN_N": "en2_n", "Z": "col", "VDD": "vdd", "VSS": "vss"}))
    lines.append(f"Ccol col vss {CLOAD}")
    lines.append(f".tran 2p {T(TSTOP):.4e}")
    for name, t, _ in CHECKS:
        lines.append(f".measure tran {name} FIND v(col) AT={T(t):.4e}")
    m = lambda name, trig, td, tk, targ, gk: (  # noqa: E731
        f".measure tran {name} TRIG v({trig}) VAL={h} TD={T(td):.4e} {tk}=1 TARG v(col) VAL={h} TD={T(td):.4e} {gk}=1")
    lo, hi = 0.2 * c["vdd"], 0.8 * c["vdd"]
    lines += [m("a2z_fall", "a", 4.9, "FALL", "col", "FALL"), m("a2z_rise", "a", 9.9, "RISE", "col", "RISE"),
              m("en2z_fall", "en_n", 44.9, "FALL", "col", "FALL"), m("en2z_rise", "en_n", 64.9, "FALL", "col", "RISE"),
              f".measure tran slew_fall TRIG v(col) VAL={hi} TD={T(4.9):.4e} FALL=1 TARG v(col) VAL={lo} TD={T(4.9):.4e} FALL=1",
              f".measure tran slew_rise TRIG v(col) VAL={lo} TD={T(9.9):.4e} RISE=1 TARG v(col) VAL={hi} TD={T(9.9):.4e} RISE=1",
              f".measure tran a_slew TRIG v(a) VAL={lo} TD={T(9.9):.4e} RISE=1 TARG v(a) VAL={hi} TD={T(9.9):.4e} RISE=1",
              f".measure tran pk_hold1 MIN v(col) FROM={T(36):.4e} TO={T(44.5):.4e}",
              f".measure tran pk_hold0 MAX v(col) FROM={T(61):.4e} TO={T(64.5):.4e}",
              ".end"]
    return "\n".join(lines) + "\n"


def disable_bench(c, net, inv, high, thresh=None):
    """DUT drives `high` into 200 fF + RDIS to the other rail; EN_N rises at 3 ns."""
    h = c["vdd"] / 2
    lines = header(c, net, inv) + drive(c, {"a": [(0, 1 if high else 0)], "en_n": [(0, 0), (ns(3), 1)]})
    lines.append(inst("dut", net, {"A": "a", "EN_N": "en_n", "Z": "zp", "VDD": "vdd", "VSS": "vss"}))
    lines.append("Vz zp col 0")
    lines.append(f"Ccol col vss {CLOAD}")
    lines.append(f"Rdis col {'vss' if high else 'vdd'} {RDIS}")
    lines.append(f".tran 1p {ns(6):.4e}")
    lines.append(f".measure tran i_on FIND i(vz) AT={ns(2.9):.4e}")
    if thresh is not None:
        # i(vz) flows into zp (from the column) when DUT sinks; sign as i_on.
        kind = "FALL" if thresh > 0 else "RISE"
        lines.append(f".measure tran t_dis TRIG v(en_n) VAL={h} TD={ns(2.5):.4e} RISE=1 "
                     f"TARG i(vz) VAL={thresh:.6e} TD={ns(2.5):.4e} {kind}=1")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("--cdl", default=str(cdl(CELL)))
    ap.add_argument("--spice", help="a SPICE netlist of the cell instead of the CDL (e.g. a Magic extraction)")
    ap.add_argument("--extract", action="store_true", help="Magic-extract the wip build and simulate that")
    ap.add_argument("--gds-dir", default=str(BUILD / "wip" / CELL / "gds"))
    ap.add_argument("--out", default=None)
    ap.add_argument("--k", type=float, default=1.0, help="stretch the function timeline")
    a = ap.parse_args()
    out = Path(a.out or (OUT.parent / "colbuf_sim_pex" if a.extract else OUT)).resolve()
    out.mkdir(parents=True, exist_ok=True)
    if a.extract:
        from utpix.pex import extract
        a.spice = str(extract(CELL, out / "pex", Path(a.gds_dir), "magic"))
    net = Path(a.spice).resolve() if a.spice else cdl_to_spice(a.cdl, out / f"{CELL}.sp")
    inv = cdl_to_spice(cdl("ut_inv_1"), out / "ut_inv_1.sp")
    report, ok = [f"# {CELL} simulation ({a.spice or a.cdl}), column load {CLOAD * 1e15:.0f} fF\n"], True
    for cname in a.corners.split(","):
        c = corner(cname)
        w = out / cname
        vdd = c["vdd"]
        jobs = [(w / "function" / "function.sp", function_bench(c, net, inv, a.k))]
        jobs += [(w / f"dis_{t}" / f"dis_{t}.sp", disable_bench(c, net, inv, t == "hi")) for t in ("hi", "lo")]
        res = run_many(jobs)
        m = res[0]
        report.append(f"\n## {cname} ({c['lib']}, {vdd} V, {c['temp']} C)\n\n| check | t (ns) | want | col (V) | |\n|---|---|---|---|---|\n")
        for name, t, want in CHECKS:
            v = m.get(name)
            good = v is not None and abs(v - want * vdd) <= SWING * vdd
            ok &= good
            report.append(f"| {name} | {t * a.k:g} | {want} | {'n/a' if v is None else f'{v:.3f}'} | {'ok' if good else 'FAIL'} |\n")
        ps = lambda d, k: f"{d[k] * 1e12:.0f} ps" if k in d else "n/a"  # noqa: E731
        for k in ("a2z_rise", "a2z_fall", "en2z_rise", "en2z_fall", "slew_rise", "slew_fall"):
            ok &= k in m
        report.append(f"\nA -> Z (200 fF): rise {ps(m, 'a2z_rise')}, fall {ps(m, 'a2z_fall')}; "
                      f"Z 20-80 % rise {ps(m, 'slew_rise')}, fall {ps(m, 'slew_fall')} (A 20-80 % {ps(m, 'a_slew')}).\n"
                      f"EN_N -> Z enable: Z rise {ps(m, 'en2z_rise')}, Z fall {ps(m, 'en2z_fall')}.\n"
                      f"Column while both drivers are off: held 1 down to {m.get('pk_hold1', float('nan')):.3f} V, "
                      f"held 0 up to {m.get('pk_hold0', float('nan')):.3f} V.\n")
        # Disable: second pass at 10 % of the on current.
        jobs2 = []
        for i, t in enumerate(("hi", "lo")):
            i_on = res[1 + i].get("i_on")
            if i_on is None:
                ok = False
                continue
            jobs2.append((t, i_on, (w / f"dis2_{t}" / f"dis2_{t}.sp", disable_bench(c, net, inv, t == "hi", 0.1 * i_on))))
        res2 = run_many([j for _, _, j in jobs2])
        for (t, i_on, _), r2 in zip(jobs2, res2):
            good = "t_dis" in r2
            ok &= good
            report.append(f"Disable (Z driven {'1' if t == 'hi' else '0'}, {abs(i_on) * 1e6:.0f} uA into "
                          f"{RDIS / 1e3:.0f} kOhm): EN_N 50 % -> 10 % current {ps(r2, 't_dis')}.\n")
    report.append(f"\n{'PASS' if ok else 'FAIL'}\n")
    (out / "summary.md").write_text("".join(report))
    print("".join(report))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
