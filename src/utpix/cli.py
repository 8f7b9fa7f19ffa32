"""The `ut` command."""
import argparse
import sys

from .tech import UtError


def _build(a):
    from .build import build
    build(a.cells, a.all)


def _qa(a):
    from .qa import qa
    ok, out = qa()
    print(out, end="")
    return 0 if ok else 1


def _check(a):
    from .checks import drc_all, lvs_all
    print("kit DRC: each cell between taps and the abutment array ...", flush=True)
    vs = drc_all()
    for rule, where, marker in vs:
        print(f"  DRC {rule} in {where}: {marker}")
    print(f"kit DRC: {len(vs)} violations")
    print("kit LVS: each cell beside a tap against its hand CDL ...", flush=True)
    res = lvs_all()
    for cell, r in res.items():
        print(f"  LVS {cell}: {'match' if r.match else 'MISMATCH (' + str(r.log) + ')'}")
    bad = sum(not r.match for r in res.values())
    print(f"kit LVS: {len(res) - bad} match, {bad} mismatch")
    return 0 if not vs and not bad else 1


def _verify(a):
    from .spice import corner
    from .verify import verify, write_report
    corner(a.corner)
    print(f"verify at {a.corner}: extracting and simulating ...", flush=True)
    results = verify(a.cells, a.all, a.corner, a.pex)
    for r in results:
        line = f"{'PASS' if r.ok else 'FAIL'} {r.cell} {a.corner}: {r.vectors} vectors"
        if r.worst_delay is not None:
            line += f", worst delay {r.worst_delay * 1e12:.1f} ps"
        print(line + ("" if r.ok else " | " + "; ".join(r.errors[:3])))
    bad = sum(not r.ok for r in results)
    print(f"verify: {len(results) - bad} passed, {bad} failed")
    print(f"wrote {write_report()}")
    return 0 if not bad else 1


def _report(a):
    from .report import write_cells_report
    print(f"wrote {write_cells_report()}")


def _char(a):
    from .char import char_verb
    char_verb(a.cells, a.all, a.corner)


def _lef(a):
    from .lef import lef_verb
    lef_verb()


def _datasheet(a):
    from .datasheet import datasheet_verb
    datasheet_verb(a.cells, a.all)


def _size(a):
    from .size.run import size_verb
    return size_verb(a)


def _platform(a):
    from .platform import platform_verb
    return platform_verb()


def _block(a):
    from .block import block_verb
    return block_verb(a.name)


def _synth(a):
    from .synth import synth_verb
    libs = ["utpix", "sg13g2"] if a.lib == "both" else [a.lib]
    for lib in libs:
        synth_verb(a.name, lib)
    return 0


def _compare(a):
    from .compare import compare_verb
    return compare_verb(a.cells, a.corner, a.xor_swap)


def cells_verb(sub, name, help, fn, corner=False):
    """A verb over CELL... or --all (and --corner)."""
    p = sub.add_parser(name, help=help)
    p.add_argument("cells", nargs="*")
    p.add_argument("--all", action="store_true", help="every cell, in parallel")
    if corner:
        p.add_argument("--corner", default="typ", help="typ, slow or fast")
    p.set_defaults(fn=fn)
    return p


def main(argv=None):
    ap = argparse.ArgumentParser(prog="ut", description="Utpix standard-cell library tools")
    sub = ap.add_subparsers(dest="verb", required=True)
    cells_verb(sub, "build", "build cell layouts into build/gds", _build)
    sub.add_parser("qa", help="template deck on every built cell").set_defaults(fn=_qa)
    sub.add_parser("check", help="kit DRC and LVS on every built cell").set_defaults(fn=_check)
    v = cells_verb(sub, "verify", "extracted netlists against the Verilog models", _verify, corner=True)
    v.add_argument("--pex", default="magic", help="extraction engine: magic, magic-rc or kpex")
    sub.add_parser("report", help="write reports/cells.md").set_defaults(fn=_report)
    cells_verb(sub, "char", "Liberty from extracted netlists into views/lib", _char, corner=True)
    sub.add_parser("lef", help="views/lef/utpix.lef and utpix_tech.lef from build/gds").set_defaults(fn=_lef)
    cells_verb(sub, "datasheet", "reports/datasheets/CELL.md from views/lib and build/gds", _datasheet)
    sub.add_parser("platform", help="the flow platform into build/platform").set_defaults(fn=_platform)
    bl = sub.add_parser("block", help="a block of blocks/NAME through the platform: PnR, kit DRC/LVS, STA")
    bl.add_argument("name")
    bl.set_defaults(fn=_block)
    sy = sub.add_parser("synth", help="a block of blocks/NAME synthesised, placed and routed with one "
                        "library; reports/synth_NAME.md side by side")
    sy.add_argument("name")
    sy.add_argument("--lib", default="both", help="utpix, sg13g2 or both (default)")
    sy.set_defaults(fn=_synth)
    cp = sub.add_parser("compare", help="pass-gate cells vs the kit's (reports/compare_kit.md) and the "
                        "ut_xor2_1 A/B swap (reports/xor_ab_swap.md)")
    cp.add_argument("cells", nargs="*", help="cells of compare.PAIRS (default: every laid-out one)")
    cp.add_argument("--corner", default="typ", help="typ, slow or fast")
    cp.add_argument("--xor-swap", action="store_true", help="only the ut_xor2_1 A/B swap report")
    cp.set_defaults(fn=_compare)
    z = sub.add_parser("size", help="PSO transistor sizing on the extracted cell (min PDP)")
    z.add_argument("cell")
    z.add_argument("--pso", action="store_true", help="particle-swarm optimisation (the paper's method)")
    z.add_argument("--corner", default="typ", help="typ, slow or fast")
    z.add_argument("--particles", type=int, default=20)
    z.add_argument("--iters", type=int, default=20)
    z.add_argument("--seed", type=int, default=0)
    z.add_argument("--write", action="store_true", help="write the widths into cells/CELL/sizing.yaml")
    z.add_argument("--report-dir", help="folder for CELL.md and CELL.png (default reports/sizing)")
    z.set_defaults(fn=_size)
    a = ap.parse_args(argv)
    try:
        return a.fn(a) or 0
    except UtError as e:
        print(f"ut: error: {e}", file=sys.stderr)
        return e.code


if __name__ == "__main__":
    sys.exit(main())
