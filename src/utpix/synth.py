"""`ut synth BLOCK --lib utpix|sg13g2`: a block of blocks/BLOCK/ (library-neutral RTL, SDC,
block.yaml) synthesised, placed and routed through one library with the SAME flow scripts
(flow/synth.tcl, flow/pnr.tcl, flow/sta.tcl), the same routing tracks and the same clock;
results in build/synth/BLOCK/LIB/, a summary.json beside them, and reports/synth_BLOCK.md
side by side for every library run so far.

The core is sized from the synthesised cell area: core area = area / utilisation
(block.yaml), about square, in whole sites and rows of the library (ours 0.48 x 3.36, the
kit's CoreSite 0.48 x 3.78). Our rows also carry the tap columns (ut_tap every 83 sites),
the kit's cells are tapped inside."""
import json
import math
import re
import shutil
import time
from pathlib import Path

from . import block
from .platform import generate, generate_kit
from .tech import BUILD, ROOT, UtError, template

LIBS = ("utpix", "sg13g2")
OUT = BUILD / "synth"


def platform_of(lib, out):
    """The library's platform, generated into `out` (one per run: runs may overlap)."""
    if lib not in LIBS:
        raise UtError(f"unknown library '{lib}'. Libraries: {', '.join(LIBS)}", code=2)
    if lib == "utpix":
        return generate(out), template()["site"]["height"]
    return generate_kit(out), 3.78


def stat(net):
    """(cell count, cell area um2) from Yosys's `stat -liberty` next to the netlist."""
    text = Path(f"{net}.stat").read_text()
    cells = re.findall(r"Number of cells:\s+(\d+)", text) or re.findall(r"^\s+(\d+)(?:\s+\S+)?\s+cells$", text, re.M)
    area = re.findall(r"Chip area for (?:top )?module .*?:\s+([\d.]+)", text)
    if not cells or not area:
        raise UtError(f"no cell count or area in {net}.stat")
    return int(cells[-1]), float(area[-1])


def core(area, util, row_h, site_w=0.48):
    """(sites, rows) of an about square core holding `area` at utilisation `util`."""
    a = area / util
    rows = max(2, round(math.sqrt(a) / row_h))
    return math.ceil(a / (rows * row_h) / site_w), rows


def power(sta_rpt):
    """Total power (W) from OpenSTA's report_power."""
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", Path(sta_rpt).read_text(), re.M)
    if not m:
        raise UtError(f"no power report in {sta_rpt}")
    return float(m.group(4))


def utilisation(pnr_log):
    m = re.findall(r"Design area ([\d.]+) um?\^2 ([\d.]+)% utilization", Path(pnr_log).read_text())
    if not m:
        raise UtError(f"no design area in {pnr_log}")
    return float(m[-1][0]), float(m[-1][1]) / 100


def run(name, lib, log=print):
    """Synthesis, place and route, STA and power of block `name` with library `lib`."""
    cfg = block.config(name)
    if "utilisation" not in cfg:
        raise UtError(f"blocks/{name}/block.yaml has no utilisation: not a `ut synth` block", code=2)
    if lib not in LIBS:
        raise UtError(f"unknown library '{lib}'. Libraries: {', '.join(LIBS)}", code=2)
    out = OUT / name / lib
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    plat, row_h = platform_of(lib, out / "platform")
    t0 = time.monotonic()
    log(f"{name} / {lib}: synthesis")
    net = block.synth(name, cfg, plat, out)
    cells, area = stat(net)
    sites, rows = core(area, cfg["utilisation"], row_h)
    log(f"{name} / {lib}: {cells} cells, {area:.1f} um2; core {sites} sites x {rows} rows; place and route")
    drt = block.pnr(name, {**cfg, "core_sites": sites, "core_rows": rows}, plat, out, net)
    placed, util = utilisation(out / "pnr.log")
    log(f"{name} / {lib}: STA and power")
    setup, hold = block.sta(name, cfg, plat, out)
    res = {"block": name, "lib": lib, "cells": cells, "cell_area": area, "core_sites": sites, "core_rows": rows,
           "core_area": round(sites * 0.48 * rows * row_h, 3), "placed_area": placed, "utilisation": util,
           "drt_violations": drt, "setup_slack": setup, "hold_slack": hold, "power": power(out / "sta.rpt"),
           "clock": clock(name, cfg), "seconds": round(time.monotonic() - t0, 1),
           "flops": flops(net)}
    (out / "summary.json").write_text(json.dumps(res, indent=1))
    return res


def clock(name, cfg):
    m = re.search(r"-period\s+([\d.]+)", (block.BLOCKS / name / cfg["sdc"]).read_text())
    return float(m.group(1)) if m else None


def flops(net):
    """{flop master: count} in a synthesised netlist (cells whose name says dff/dfr)."""
    out = {}
    for m in re.finditer(r"^\s*(\w*df\w*)\s+\S+\s*\(", Path(net).read_text(), re.M):
        out[m.group(1)] = out.get(m.group(1), 0) + 1
    return out


ROWS = (("cells", "cells (logic, ties, buffers)", "{:d}"), ("flops", "flip-flops", None),
        ("cell_area", "cell area um2", "{:.1f}"), ("core_area", "routed core area um2", "{:.1f}"),
        ("utilisation", "utilisation (cells incl. taps / core)", "{:.1%}"),
        ("drt_violations", "detailed-route violations", "{:d}"),
        ("setup_slack", "worst setup slack ns", "{:.3f}"), ("hold_slack", "worst hold slack ns", "{:.3f}"),
        ("power", "total power uW", None), ("seconds", "flow run time s", "{:.0f}"))


def _cell(key, fmt, r):
    if r is None:
        return "-"
    v = r[key]
    if key == "power":
        return f"{v * 1e6:.2f}"
    if key == "flops":
        return ", ".join(f"{k} {n}" for k, n in v.items()) or "0"
    return fmt.format(v)


def write_report(name):
    res = {lib: json.loads(p.read_text()) if (p := OUT / name / lib / "summary.json").exists() else None
           for lib in LIBS}
    if not any(res.values()):
        raise UtError(f"no `ut synth {name}` result yet")
    clk = next(r["clock"] for r in res.values() if r)
    lines = [f"# {name}: Utpix against sg13g2_stdcell", "",
             f"Generated by `ut synth {name} --lib utpix|sg13g2` (src/utpix/synth.py) from blocks/{name}/: "
             "the same Yosys, OpenROAD and OpenSTA scripts for both libraries (flow/), the same routing "
             "tracks (Metal1 0.42 from 0.21, Metal2 0.48 from 0, which fit both row heights), typ "
             f"Liberty (1.20 V, 25 C), ONE clock target: {clk} ns. Core sized from the synthesised area at "
             "the block's utilisation; parasitics from OpenROAD RCX; power from OpenSTA with its default "
             "activity (inputs 0.1 toggles per clock period). Power reads each library's Liberty: our "
             "internal energies by utpix.char's stated method (VDD energy minus static current and "
             "C_load*VDD^2 of rising outputs, slightly negative where an input ramp returns charge), "
             "the kit's by a method its Liberty does not state, so the power ratio compares "
             "definitions as well as cells.", "",
             "| figure | utpix | sg13g2 | ratio |", "|---|---|---|---|"]
    for key, label, fmt in ROWS:
        a, b = res["utpix"], res["sg13g2"]
        ratio = "-"
        if a and b and key in ("cells", "cell_area", "core_area", "power") and b[key]:
            ratio = f"{a[key] / b[key]:.2f}"
        lines.append(f"| {label} | {_cell(key, fmt, a)} | {_cell(key, fmt, b)} | {ratio} |")
    path = ROOT / "reports" / f"synth_{name}.md"
    path.write_text("\n".join(lines) + "\n")
    return path


def synth_verb(name, lib, log=print):
    res = run(name, lib, log)
    log(f"{name} / {lib}: {res['cells']} cells, core {res['core_area']} um2, setup slack "
        f"{res['setup_slack']:.3f} ns, power {res['power'] * 1e6:.2f} uW, {res['seconds']} s")
    log(f"wrote {write_report(name).relative_to(ROOT)}")
    return 0
