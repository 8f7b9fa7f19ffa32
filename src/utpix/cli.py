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


def _report(a):
    from .report import write_cells_report
    print(f"wrote {write_cells_report()}")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="ut", description="Utpix standard-cell library tools")
    sub = ap.add_subparsers(dest="verb", required=True)
    b = sub.add_parser("build", help="build cell layouts into build/gds")
    b.add_argument("cells", nargs="*")
    b.add_argument("--all", action="store_true", help="every cell, in parallel")
    b.set_defaults(fn=_build)
    sub.add_parser("qa", help="template deck on every built cell").set_defaults(fn=_qa)
    sub.add_parser("check", help="kit DRC and LVS on every built cell").set_defaults(fn=_check)
    sub.add_parser("report", help="write reports/cells.md").set_defaults(fn=_report)
    a = ap.parse_args(argv)
    try:
        return a.fn(a) or 0
    except UtError as e:
        print(f"ut: error: {e}", file=sys.stderr)
        return e.code


if __name__ == "__main__":
    sys.exit(main())
