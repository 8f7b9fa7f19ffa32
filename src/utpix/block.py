"""`ut block NAME`: a block of blocks/NAME/ (Verilog, SDC, block.yaml) through the Utpix
platform (`ut platform`, build/platform): Yosys (flow/synth.tcl) -> OpenROAD place and
route (flow/pnr.tcl) -> KLayout merge of the routed DEF with our cell GDS (flow/merge.py)
-> the kit's DRC (no density) and LVS (deep) -> OpenSTA (flow/sta.tcl).
Everything lands in build/blocks/NAME/ (never committed); a short summary goes to
reports/NAME.md.

LVS: the layout is flattened first (each cell is tapless: its wells reach VDD/VSS only
through the taps beside it, so a cell alone does not extract as its CDL), with the
cells' own labels dropped so that only the block's pins name nets. The schematic is
OpenROAD's write_cdl of the routed block, which instantiates the hand-written cell
CDLs (cells/*/CELL.cdl, as concatenated into the platform); they are put in front of it."""
import json
import re
import shutil
import subprocess
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import klayout.db as db
import yaml

from .platform import PLATFORM, generate, roles
from .runners import kit_drc, kit_lvs
from .tech import BUILD, GDS, ROOT, UtError, jobs, known_cells, template

BLOCKS = ROOT / "blocks"
FLOW = ROOT / "flow"


@dataclass
class BlockResult:
    name: str
    out: str
    cells: dict = field(default_factory=dict)       # master -> count in the routed block
    drt_violations: int = -1
    tap_rows: list = field(default_factory=list)    # per row: tap x origins (um)
    tap_max_gap: float = 0.0
    drc: list = field(default_factory=list)         # [(rule, marker)]
    lvs_match: bool = False
    lvs_log: str = ""
    worst_setup_slack: float = float("nan")
    worst_hold_slack: float = float("nan")
    die: tuple = ()
    times: dict = field(default_factory=dict)

    @property
    def ok(self):
        return self.drt_violations == 0 and not self.drc and self.lvs_match


def config(name):
    path = BLOCKS / name / "block.yaml"
    if not path.exists():
        known = sorted(p.parent.name for p in BLOCKS.glob("*/block.yaml"))
        raise UtError(f"unknown block '{name}'. Known blocks: {', '.join(known)}", code=2)
    return yaml.safe_load(path.read_text())


def _run(cmd, log, env=None, what=""):
    import os
    e = dict(os.environ, **(env or {}))
    p = subprocess.run(cmd, capture_output=True, text=True, env=e, cwd=ROOT)
    Path(log).write_text(p.stdout + p.stderr)
    return p


def _errors(text):
    return [ln for ln in text.splitlines() if "[ERROR" in ln or ln.startswith("ERROR")]


def synth(name, cfg, platform, out):
    verilog = " ".join(str(BLOCKS / name / v) for v in cfg["verilog"])
    net = out / f"{cfg['top']}.syn.v"
    p = _run(["yosys", "-q", "-c", str(FLOW / "synth.tcl")], out / "synth.log",
             {"PLATFORM_DIR": str(platform), "DESIGN": cfg["top"], "VERILOG_FILES": verilog,
              "OUT": str(net)})
    if p.returncode != 0 or not net.exists():
        raise UtError(f"synthesis failed (see {out / 'synth.log'}):\n" + (p.stdout + p.stderr)[-2000:])
    return net


def netlist_cells(path):
    """{master: count} of a Yosys/OpenROAD structural Verilog netlist."""
    counts = {}
    for m in re.finditer(r"^\s*(ut_\w+)\s+\S+\s*\(", Path(path).read_text(), re.M):
        counts[m.group(1)] = counts.get(m.group(1), 0) + 1
    return counts


def threads():
    """OpenROAD threads: at most 2. A block this small gains nothing from more, and on a
    busy 8-core machine 8 threads made place and route 30x slower (59 s against 2 s)."""
    return min(2, jobs())


def pnr(name, cfg, platform, out, net):
    env = {"PLATFORM_DIR": str(platform), "DESIGN": cfg["top"], "NETLIST": str(net),
           "SDC": str(BLOCKS / name / cfg["sdc"]), "OUT_DIR": str(out),
           "CORE_SITES": str(cfg["core_sites"]), "CORE_ROWS": str(cfg["core_rows"]),
           "MARGIN_SITES": str(cfg["margin_sites"]), "MARGIN_ROWS": str(cfg["margin_rows"]),
           "PLACE_DENSITY": str(cfg["place_density"]), "THREADS": str(threads())}
    log = out / "pnr.log"
    p = _run(["openroad", "-exit", "-no_init", "-no_splash", str(FLOW / "pnr.tcl")], log, env)
    text = p.stdout + p.stderr
    if p.returncode != 0 or "UTPIX: done" not in text:
        errs = _errors(text) or text.splitlines()[-20:]
        raise UtError(f"place and route failed (see {log}):\n  " + "\n  ".join(errs))
    m = re.search(r"UTPIX: detailed route violations (\d+)", text)
    return int(m.group(1))


def def_taps(def_path, tap):
    """Per row (sorted by y): the x origins (um) of the taps, the row's x span, from a DEF."""
    text = Path(def_path).read_text()
    unit = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    rows = {}
    for m in re.finditer(r"^ROW \S+ \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+)", text, re.M):
        x, y, n, step = (int(v) for v in m.groups())
        rows[y] = (x / unit, (x + n * step) / unit, [])
    for m in re.finditer(rf"^\s*- \S+ {tap} .*?\( (-?\d+) (-?\d+) \)", text, re.M):
        x, y = int(m.group(1)), int(m.group(2))
        if y in rows:
            rows[y][2].append(x / unit)
    return [(y / unit, lo, hi, sorted(xs)) for y, (lo, hi, xs) in sorted(rows.items())]


def check_taps(def_path):
    """Errors of the tap arrangement: every row starts and ends with a tap, taps at
    most the template pitch apart (origin to origin). Returns (errors, rows, max gap)."""
    t = template()
    tap = t["tap"]["cell"]
    pitch = t["tap"]["pitch_sites"] * t["site"]["width"]
    tap_w = float(yaml.safe_load((ROOT / "cells" / tap / "sizing.yaml").read_text())["sites"]) * t["site"]["width"]
    errors, worst, rows = [], 0.0, def_taps(def_path, tap)
    for y, lo, hi, xs in rows:
        if not xs:
            errors.append(f"row y={y}: no tap")
            continue
        if abs(xs[0] - lo) > 1e-6:
            errors.append(f"row y={y}: first tap at {xs[0]}, row starts at {lo}")
        if abs(xs[-1] + tap_w - hi) > 1e-6:
            errors.append(f"row y={y}: last tap ends at {xs[-1] + tap_w}, row ends at {hi}")
        for a, b in zip(xs, xs[1:]):
            worst = max(worst, b - a)
            if b - a > pitch + 1e-6:
                errors.append(f"row y={y}: taps at {a} and {b}, {b - a:.2f} um > pitch {pitch:.2f}")
    return errors, [xs for _, _, _, xs in rows], round(worst, 3)


def merge(platform, out, top):
    gds = out / f"{top}.gds"
    p = _run(["klayout", "-zz", "-r", str(FLOW / "merge.py"), "-rd", f"platform={Path(platform).resolve()}",
              "-rd", f"def={(out / f'{top}.def').resolve()}", "-rd", f"top={top}", "-rd", f"out={gds.resolve()}"],
             out / "merge.log")
    if p.returncode != 0 or not gds.exists():
        raise UtError(f"GDS merge failed (see {out / 'merge.log'}):\n" + (p.stdout + p.stderr)[-2000:])
    return gds


def lvs_inputs(gds, out, top, platform):
    """A flat copy of the merged GDS without the cells' own labels, and the LVS CDL:
    the hand cell CDLs followed by OpenROAD's write_cdl of the block."""
    ly = db.Layout()
    ly.read(str(gds))
    t = ly.cell(top)
    for c in ly.each_cell():
        if c.cell_index() == t.cell_index():
            continue
        for li in ly.layer_indexes():
            texts = list(c.shapes(li).each(db.Shapes.STexts))
            for s in texts:
                c.shapes(li).erase(s)
    t.flatten(True)
    flat = out / f"{top}_flat.gds"
    ly.write(str(flat))
    block_cdl = (out / f"{top}.cdl").read_text()
    cdl = out / f"{top}_lvs.cdl"
    cdl.write_text((Path(platform) / "cdl" / "utpix.cdl").read_text() + "\n"
                   + "\n".join(ln for ln in block_cdl.splitlines() if not ln.startswith("*.")) + "\n")
    return flat, cdl


def sta(name, cfg, platform, out):
    rpt = out / "sta.rpt"
    p = _run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")], rpt,
             {"PLATFORM_DIR": str(platform), "DESIGN": cfg["top"], "OUT_DIR": str(out),
              "SDC": str(BLOCKS / name / cfg["sdc"])})
    text = rpt.read_text()
    if p.returncode != 0:
        raise UtError(f"OpenSTA failed (see {rpt})")
    setup = re.search(r"worst slack max (\S+)", text)
    hold = re.search(r"worst slack min (\S+)", text)
    if not setup or not hold:
        raise UtError(f"OpenSTA reported no worst slack (see {rpt})")
    return float(setup.group(1)), float(hold.group(1))


def run_block(name, lef=None, gds_dir=GDS, out=None, platform=None, drc=True, lvs=True, timing=True):
    """The whole flow for one block; returns a BlockResult (also written as summary.json).
    UtError when a stage cannot go on (LEF-vs-GDS check, synthesis, pin access, routing)."""
    cfg = config(name)
    top = cfg["top"]
    out = Path(out or BUILD / "blocks" / name)
    platform = Path(platform or PLATFORM)
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    res = BlockResult(name=name, out=str(out))
    t0 = time.monotonic()

    def lap(stage):
        nonlocal t0
        now = time.monotonic()
        res.times[stage] = round(now - t0, 1)
        t0 = now

    kw = {"lef": lef} if lef else {}
    generate(platform, gds_dir=gds_dir, **kw)
    lap("platform")
    net = synth(name, cfg, platform, out)
    lap("synth")
    if cfg.get("require_all_cells"):
        r = roles()
        want = set(known_cells()) - {r["tap"], *r["fill"], *r["decap"]}
        missing = sorted(want - set(netlist_cells(net)))
        if missing:
            raise UtError(f"block {name} must use every library cell; missing {', '.join(missing)}")
    res.drt_violations = pnr(name, cfg, platform, out, net)
    lap("pnr")
    res.cells = dict(sorted(netlist_cells_def(out / f"{top}.def").items()))
    tap_errors, res.tap_rows, res.tap_max_gap = check_taps(out / f"{top}.def")
    if tap_errors:
        raise UtError("tap arrangement breaks the template pitch:\n  " + "\n  ".join(tap_errors))
    gds = merge(platform, out, top)
    ly = db.Layout()
    ly.read(str(gds))
    b = ly.cell(top).dbbox()
    res.die = (round(b.width(), 3), round(b.height(), 3))
    lap("merge")
    if drc:
        res.drc = [(v.rule, v.where) for v in kit_drc(gds, top, out / "drc")]
        lap("drc")
    if lvs:
        flat, cdl = lvs_inputs(gds, out, top, platform)
        r = kit_lvs(flat, cdl, top, out / "lvs")
        res.lvs_match, res.lvs_log = r.match, str(r.log)
        lap("lvs")
    if timing:
        res.worst_setup_slack, res.worst_hold_slack = sta(name, cfg, platform, out)
        lap("sta")
    (out / "summary.json").write_text(json.dumps(asdict(res), indent=1))
    return res


def netlist_cells_def(def_path):
    """{master: count} of the COMPONENTS of a DEF."""
    text = Path(def_path).read_text()
    sect = text[text.index("COMPONENTS"):text.index("END COMPONENTS")]
    counts = {}
    for m in re.finditer(r"^\s*- \S+ (\S+)", sect, re.M):
        counts[m.group(1)] = counts.get(m.group(1), 0) + 1
    return counts


def write_report(res, path=None):
    path = Path(path or ROOT / "reports" / f"{res.name}.md")
    cfg = config(res.name)
    total = sum(res.times.values())
    lines = [
        f"# Block {res.name}",
        "",
        f"Generated by `ut block {res.name}` (src/utpix/block.py) from blocks/{res.name}/ through the",
        "platform of `ut platform` (build/platform). Results in build/blocks/" + res.name + "/.",
        "",
        f"- Die {res.die[0]} x {res.die[1]} um; core {cfg['core_sites']} sites x {cfg['core_rows']} rows.",
        "- Cells in the routed block: " + ", ".join(f"{c} {n}" for c, n in res.cells.items()) + ".",
        f"- Taps in columns, max gap origin to origin {res.tap_max_gap} um "
        f"(template pitch {template()['tap']['pitch_sites'] * template()['site']['width']:.2f} um).",
        f"- Detailed route: {res.drt_violations} violations.",
        f"- Kit DRC (run_drc.py, no density): {len(res.drc)} violations.",
        f"- Kit LVS (run_lvs.py, deep, flattened layout vs write_cdl + hand cell CDLs): "
        f"{'match' if res.lvs_match else 'MISMATCH'}.",
        f"- OpenSTA (typ Liberty, RCX parasitics, blocks/{res.name}/{cfg['sdc']}): worst setup slack "
        f"{res.worst_setup_slack:.4f} ns, worst hold slack {res.worst_hold_slack:.4f} ns "
        "(report: build/blocks/" + res.name + "/sta.rpt).",
        f"- Run time {total:.0f} s: " + ", ".join(f"{k} {v:.0f} s" for k, v in res.times.items()) + ".",
    ]
    if res.drc:
        lines += ["", "DRC violations:", ""] + [f"- {r}: {w}" for r, w in res.drc[:50]]
    path.write_text("\n".join(lines) + "\n")
    return path


def block_verb(name):
    print(f"block {name}: platform, synthesis, place and route, merge, kit DRC + LVS, STA ...", flush=True)
    res = run_block(name)
    for rule, where in res.drc:
        print(f"  DRC {rule}: {where}")
    print(f"detailed route: {res.drt_violations} violations")
    print(f"kit DRC: {len(res.drc)} violations")
    print(f"kit LVS: {'match' if res.lvs_match else 'MISMATCH (' + res.lvs_log + ')'}")
    print(f"OpenSTA: worst setup slack {res.worst_setup_slack:.4f} ns, hold {res.worst_hold_slack:.4f} ns")
    print(f"run time: {sum(res.times.values()):.0f} s ({', '.join(f'{k} {v}' for k, v in res.times.items())})")
    print(f"wrote {write_report(res).relative_to(ROOT)}")
    return 0 if res.ok else 1


# --- fault copies for the tests (built in build/blocks/faults/, never in cells/) ------------

FAULTS = BUILD / "blocks" / "faults"


def moved_pin_lef(cell="ut_inv_1", pin="A", dx=0.5):
    """views/lef/utpix.lef with cell.pin's port moved dx um off its Metal1."""
    from .lef import move_pin
    d = FAULTS / "moved_pin"
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    path = d / "utpix.lef"
    path.write_text(move_pin((ROOT / "views" / "lef" / "utpix.lef").read_text(), cell, pin, dx))
    return path


def blocked_pin_copy(cell="ut_buf_2", pin="X", gds_dir=GDS):
    """Every built GDS copied into build/blocks/faults/blocked_pin/gds, with `cell`
    damaged: a Metal1 bar (min width 0.16) at exactly the Metal1 spacing (0.18) on each
    side of the Metal1 of `pin`'s net, over its full height. The pin (a 0.16-wide
    column) keeps its shape, but no Via1 fits on it any more: every Via1 Metal1 pad
    (0.21 or 0.29 wide) overhangs the column and comes within 0.18 of a bar, and the
    column's ends are too close to the rails for a Metal1 jog. Returns (gds dir, LEF
    written from that GDS by `ut lef`'s own writer)."""
    from .lef import _labels, _read, _region, cells_text
    from .tech import layer
    d = FAULTS / "blocked_pin"
    shutil.rmtree(d, ignore_errors=True)
    shutil.copytree(gds_dir, d / "gds")
    path = d / "gds" / f"{cell}.gds"
    ly, top = _read(cell, d / "gds")
    m1 = _region(ly, top, "Metal1")
    pins = _region(ly, top, "Metal1.pin")
    mine = db.Region()
    for poly in pins.each():
        if any(t == pin and poly.inside(pt) for t, pt in _labels(ly, top)):
            mine.insert(poly)
    net = m1.interacting(mine).bbox()
    space, width = 180, 160  # M1.b, M1.a in dbu
    li = ly.layer(*layer("Metal1"))
    top.shapes(li).insert(db.Box(net.left - space - width, net.bottom, net.left - space, net.top))
    top.shapes(li).insert(db.Box(net.right + space, net.bottom, net.right + space + width, net.top))
    ly.write(str(path))
    lef = d / "utpix.lef"
    lef.write_text(cells_text(gds_dir=d / "gds"))
    return d / "gds", lef
