"""`ut datasheet`: reports/datasheets/CELL.md and CELL.png for each cell, from the Liberty
views (views/lib/CORNER/CELL.lib, every corner characterised so far), the built GDS and
the hand CDL, beside the nearest kit cell (cells/CELL/sizing.yaml "kit:") read from the
kit's Liberty at the same corner. The PNG shows the layout (drawn with matplotlib from the
GDS) and delay against load for every arc, ours solid and the kit's dashed."""
from pathlib import Path

import klayout.db as db
import numpy as np

from . import liberty as lib
from .char import LOADS
from .checks import device_count
from .logic import model
from .spice import corners
from .tech import BUILD, GDS, ROOT, UtError, known_cells, layer, pdk_root, resolve, sizing, template

OUT = ROOT / "reports" / "datasheets"
POINTS = ((0.05, 0.004), (0.2, 0.015))      # (slew ns, load pF) reported in the tables
PLOT_SLEW = 0.05
DRAW = (("NWell", "#d8d8f0", 0.5), ("Activ", "#4caf50", 0.55), ("GatPoly", "#e53935", 0.6),
        ("Cont", "#212121", 0.9), ("Metal1", "#1e88e5", 0.35), ("Metal1.pin", "#0d47a1", 0.35))
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
_kit_text = {}


def kit_lib_text(corner_name):
    if corner_name not in _kit_text:
        name = corners()[corner_name]["kit_lib"]
        _kit_text[corner_name] = (pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"{name}.lib").read_text()
    return _kit_text[corner_name]


def ours(cell, corner_name):
    p = lib.cell_path(corner_name, cell)
    return lib.cell_group(lib.parse(p), cell) if p.exists() else None


def kit(cell, corner_name):
    k = sizing(cell).get("kit")
    if not k:
        return None, None
    try:
        return k, lib.kit_cell(kit_lib_text(corner_name), k)
    except KeyError:
        return k, None


def _pins(g, direction):
    return [lib._arg(p) for p in g.get_groups("pin") if lib._str(p.get("direction")) == direction]


def pin_map(ours_g, kit_g):
    """Our pin name -> the kit cell's, same name first, else by position among its kind."""
    out = {}
    for d in ("input", "output"):
        a, b = _pins(ours_g, d), _pins(kit_g, d)
        for i, n in enumerate(a):
            out[n] = n if n in b else (b[i] if i < len(b) else None)
    return out


def _default_timing(g, out, pin):
    groups = lib.timing_groups(g, out, pin)
    for w, t in groups:
        if not w:
            return t
    return groups[0][1] if groups else None


def _power_group(g, out, pin):
    outs = [p for p in g.get_groups("pin") if lib._arg(p) == out]
    for ip in outs[0].get_groups("internal_power") if outs else []:
        if lib._str(ip.get("related_pin")) == pin:
            return ip
    return None


def _at(group, kind, x1, x2):
    if group is None:
        return None
    try:
        i1, i2, v = lib.table(group, kind)
    except (AssertionError, KeyError, TypeError):   # no such table, or no index of its own
        return None
    return float(lib.interp(i1, i2, v, x1, x2))


def _ratio(a, b):
    return f"{a / b:.2f}" if a is not None and b not in (None, 0) else "-"


def _v(x, scale=1.0, digits=1):
    return "-" if x is None else f"{x * scale:.{digits}f}"


def arcs_of(g):
    """[(out, pin)] of a parsed cell's output pins, in file order, each once."""
    out = []
    for p in g.get_groups("pin"):
        if lib._str(p.get("direction")) != "output":
            continue
        for t in p.get_groups("timing"):
            a = (lib._arg(p), lib._str(t.get("related_pin")))
            if a not in out:
                out.append(a)
    return out


def _layout_axes(ax, cell, gds_dir=GDS):
    ly = db.Layout()
    ly.read(str(Path(gds_dir) / f"{cell}.gds"))
    top = ly.cell(cell)
    from matplotlib.patches import Polygon as MPoly
    for name, color, alpha in DRAW:
        reg = db.Region(top.begin_shapes_rec(ly.layer(*layer(name)))).merged()
        for poly in reg.each():
            pts = [(p.x * ly.dbu, p.y * ly.dbu) for p in poly.each_point_hull()]
            ax.add_patch(MPoly(pts, closed=True, facecolor=color, edgecolor=color, alpha=alpha, lw=0.5))
    bnd = db.Region(top.begin_shapes_rec(ly.layer(*layer("prBoundary")))).bbox()
    w, h = bnd.width() * ly.dbu, bnd.height() * ly.dbu
    ax.add_patch(MPoly([(0, 0), (w, 0), (w, h), (0, h)], closed=True, fill=False, edgecolor="k", lw=1, ls="--"))
    it = top.begin_shapes_rec(ly.layer(*layer("Metal1.text")))
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            ax.text(t.x * ly.dbu, t.y * ly.dbu, t.string, ha="center", va="center", fontsize=8, weight="bold")
        it.next()
    ax.set_xlim(-0.2, w + 0.2)
    ax.set_ylim(-0.45, h + 0.45)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title(f"{cell} layout ({w:.2f} x {h:.2f} um)", fontsize=9)


def plot(cell, data, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    arcs = sorted({a for d in data.values() for a in d["arcs"]})
    ncols = 1 + max(1, len(arcs))
    w = sizing(cell)["sites"] * template()["site"]["width"]
    fig, axes = plt.subplots(1, ncols, figsize=(2.2 + 1.1 * w + 4.2 * (ncols - 1), 4.6),
                             gridspec_kw={"width_ratios": [max(1.2, 0.6 * w)] + [3] * (ncols - 1)})
    _layout_axes(axes[0], cell)
    colors = {"typ": "tab:green", "slow": "tab:blue", "fast": "tab:red"}
    for ax, arc in zip(axes[1:], arcs or [None]):
        if arc is None:
            ax.text(0.5, 0.5, "no timing arcs", ha="center", va="center")
            ax.set_axis_off()
            continue
        out, pin = arc
        for cn, d in data.items():
            t = _default_timing(d["ours"], out, pin)
            kt = _default_timing(d["kit"], d["map"].get(out), d["map"].get(pin)) if d["kit"] is not None else None
            for kind, ls in (("cell_rise", "-"), ("cell_fall", ":")):
                ys = [_at(t, kind, PLOT_SLEW, c) for c in LOADS]
                if None in ys:      # a clear arc has no cell_rise
                    continue
                ax.plot([c * 1e3 for c in LOADS], [y * 1e3 for y in ys], ls, marker="o", ms=3, color=colors.get(cn),
                        label=f"{cn} {kind}")
                if kt is not None:
                    ks = [c for c in LOADS if c >= 0.001]
                    ky = [_at(kt, kind, PLOT_SLEW, c) for c in ks]
                    if None in ky:
                        continue
                    ax.plot([c * 1e3 for c in ks], [y * 1e3 for y in ky], "--" if ls == "-" else "-.", lw=1,
                            color=colors.get(cn), alpha=0.6, label=f"kit {cn} {kind}")
        ax.set_xlabel("load fF")
        ax.set_ylabel("delay ps")
        ax.set_title(f"{pin} -> {out}, input slew {PLOT_SLEW * 1e3:g} ps (kit dashed)", fontsize=9)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=6)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110, metadata={"Software": None})
    plt.close(fig)


def gather(cell):
    data = {}
    for cn in corners():
        g = ours(cell, cn)
        if g is None:
            continue
        kname, kg = kit(cell, cn)
        data[cn] = {"ours": g, "kit": kg, "kit_name": kname, "arcs": arcs_of(g),
                    "map": pin_map(g, kg) if kg is not None else {}}
    return data


def markdown(cell, data, png):
    m = model(cell, BUILD / "char" / "model" / cell)
    s = sizing(cell)
    t = template()
    area = s["sites"] * t["site"]["width"] * t["site"]["height"]
    kname = s.get("kit")
    any_d = next(iter(data.values()), None)
    karea = float(any_d["kit"].get("area")) if any_d and any_d["kit"] is not None else None
    fn = ", ".join(f"{o} = {m.functions[o]}" for o in m.outputs) if m.functions else "none (physical cell)"
    if m.kind == "sequential":
        q = sizing(cell)["seq"]
        fn = (", ".join(f"{o} = {f}" for o, f in q["outputs"].items()) + "; IQ <= " + q.get("next_state", "-")
              + (f" on the rising edge of {q['clock']}" if q.get("clock") else "")
              + "".join(f"; {k} when {q[k]}" for k in ("clear", "preset") if q.get(k)))
    fn = fn.replace("|", "\\|")  # inside a Markdown table
    lines = [f"# {cell}", "",
             f"Generated by `ut datasheet` from views/lib/CORNER/{cell}.lib (corners: "
             f"{', '.join(data) or 'none characterised'}), build/gds/{cell}.gds and cells/{cell}/{cell}.cdl. "
             f"Kit figures: {kname or 'no kit counterpart'} from the kit's Liberty at the same corner, "
             "interpolated at the same points (bilinear, as STA). Ratios are ours / kit.", "",
             f"![{cell}: layout and delay against load]({png.name})", "",
             "| | Utpix | kit | ratio |", "|---|---|---|---|",
             f"| cell | {cell} | {kname or '-'} | |",
             f"| kind | {m.kind} | | |",
             f"| function | {fn} | | |",
             f"| area um2 | {area:.3f} ({s['sites']} sites of {t['site']['width']} x {t['site']['height']}) | "
             f"{_v(karea, 1, 3)} | {_ratio(area, karea)} |",
             f"| transistors | {device_count(cell)} | | |", ""]
    if s.get("note"):
        lines += [f"**Use.** {' '.join(s['note'].split())}", ""]
    for cn, d in data.items():
        c = corners()[cn]
        g, kg, mp = d["ours"], d["kit"], d["map"]
        lines += [f"## {cn}: {c['lib']}, {c['vdd']} V, {c['temp']} C (kit {c['kit_lib']})", ""]
        leak = float(g.get("cell_leakage_power"))
        kleak = float(kg.get("cell_leakage_power")) if kg is not None else None
        lines += ["| figure | Utpix | kit | ratio |", "|---|---|---|---|",
                  f"| leakage pW (mean over states) | {leak:.2f} | {_v(kleak, 1, 2)} | {_ratio(leak, kleak)} |"]
        kc = lib.pin_caps(kg) if kg is not None else {}
        for p, (r, f) in lib.pin_caps(g).items():
            kr, kf = kc.get(mp.get(p), (None, None))
            lines.append(f"| pin {p} capacitance rise / fall fF | {r * 1e3:.3f} / {f * 1e3:.3f} | "
                         f"{_v(kr, 1e3, 3)} / {_v(kf, 1e3, 3)} | {_ratio(r, kr)} / {_ratio(f, kf)} |")
        lines.append("")
        if m.kind == "sequential":
            lines += constraint_lines(g, kg, mp)
        if d["arcs"]:
            lines += ["| arc | slew ps | load fF | table | Utpix ps | kit ps | ratio |", "|---|---|---|---|---|---|---|"]
            for out, pin in d["arcs"]:
                t = _default_timing(g, out, pin)
                kt = _default_timing(kg, mp.get(out), mp.get(pin)) if kg is not None else None
                for sl, ld in POINTS:
                    for kind in TABLES:
                        a, b = _at(t, kind, sl, ld), _at(kt, kind, sl, ld)
                        lines.append(f"| {pin} -> {out} | {sl * 1e3:g} | {ld * 1e3:g} | {kind} | {_v(a, 1e3)} | "
                                     f"{_v(b, 1e3)} | {_ratio(a, b)} |")
            lines += ["", "| arc | slew ps | load fF | internal energy | Utpix fJ | kit fJ | ratio |",
                      "|---|---|---|---|---|---|---|"]
            for out, pin in d["arcs"]:
                pg = _power_group(g, out, pin)
                kp = _power_group(kg, mp.get(out), mp.get(pin)) if kg is not None else None
                for sl, ld in POINTS:
                    for kind in ("rise_power", "fall_power"):
                        a, b = _at(pg, kind, sl, ld), _at(kp, kind, sl, ld)
                        lines.append(f"| {pin} -> {out} | {sl * 1e3:g} | {ld * 1e3:g} | {kind} | {_v(a, 1e3, 2)} | "
                                     f"{_v(b, 1e3, 2)} | {_ratio(a, b)} |")
                    a = [_at(pg, k, sl, ld) for k in ("rise_power", "fall_power")]
                    b = [_at(kp, k, sl, ld) for k in ("rise_power", "fall_power")]
                    a = None if None in a else sum(a)
                    b = None if None in b else sum(b)
                    lines.append(f"| {pin} -> {out} | {sl * 1e3:g} | {ld * 1e3:g} | rise + fall (a cycle) | "
                                 f"{_v(a, 1e3, 2)} | {_v(b, 1e3, 2)} | {_ratio(a, b)} |")
            lines.append("")
    lines += ["Notes: our pin capacitance is the input charge during the input ramp / VDD (Miller "
              "charge of that time included); our internal energy subtracts C_load*VDD^2 on rising outputs and the static "
              "current, and can be slightly negative for a falling output where the input ramp pushes "
              "charge back into VDD. The kit's methods are not published with its Liberty, so ratios of "
              "those two figures compare definitions as well as cells.", ""]
    return "\n".join(lines)


CONSTRAINT_AT = (0.1, 0.1)   # (related slew, constrained slew) ns of the constraint rows


def _constraints(g):
    """{(pin, timing_type, rise|fall): group} and {(pin, high|low): mpw ns} of a parsed cell.
    min_pulse_width groups (the kit's) count as pulse widths: rise_constraint = high."""
    cons, mpw = {}, {}
    for p in g.get_groups("pin"):
        if lib._str(p.get("direction")) != "input":
            continue
        name = lib._arg(p)
        for lv in ("high", "low"):
            if p.get(f"min_pulse_width_{lv}") is not None:
                mpw[(name, lv)] = float(p.get(f"min_pulse_width_{lv}"))
        for t in p.get_groups("timing"):
            tt = lib._str(t.get("timing_type"))
            for e in ("rise", "fall"):
                if tt == "min_pulse_width":
                    try:
                        c = t.get_group(f"{e}_constraint")
                        i1, v = np.asarray(c.get_array("index_1")[0], float), np.asarray(c.get_array("values"), float)
                    except (AssertionError, KeyError, TypeError):
                        continue
                    mpw[(name, "high" if e == "rise" else "low")] = float(np.interp(CONSTRAINT_AT[0], i1, v.ravel()))
                elif tt and _at_c(t, e, CONSTRAINT_AT) is not None:
                    cons[(name, tt, e)] = t
    return cons, mpw


def constraint_lines(g, kg, mp):
    """Setup, hold, recovery, removal and minimum pulse widths beside the kit's."""
    cons, mpw = _constraints(g)
    kcons, kmpw = _constraints(kg) if kg is not None else ({}, {})
    sl = CONSTRAINT_AT
    lines = [f"| constraint (related / constrained slew {sl[0] * 1e3:g} / {sl[1] * 1e3:g} ps) | Utpix ps | kit ps | ratio |",
             "|---|---|---|---|"]
    for (pin, tt, e), t in cons.items():
        a = _at_c(t, e, sl)
        b = _at_c(kcons.get((mp.get(pin), tt, e)), e, sl)
        lines.append(f"| {pin} {tt} ({e} of {pin}) | {_v(a, 1e3)} | {_v(b, 1e3)} | {_ratio(a, b)} |")
    for (pin, lv), a in mpw.items():
        b = kmpw.get((mp.get(pin), lv))
        lines.append(f"| {pin} minimum pulse width {lv} | {_v(a, 1e3)} | {_v(b, 1e3)} | {_ratio(a, b)} |")
    return lines + [""]


def _at_c(group, edge, sl):
    if group is None:
        return None
    try:
        i1, i2, v = lib.table(group, f"{edge}_constraint")
    except (AssertionError, KeyError, TypeError):   # no such table, or no index of its own
        return None
    return float(lib.interp(i1, i2, v, *sl))


def write(cell, out=OUT):
    data = gather(cell)
    png = Path(out) / f"{cell}.png"
    plot(cell, data, png)
    md = Path(out) / f"{cell}.md"
    lib.atomic_write(md, markdown(cell, data, png))
    return md, png


def datasheet_verb(names, all_cells):
    cells = known_cells() if all_cells else [resolve(n) for n in names]
    if not cells:
        raise UtError("nothing to do: name a cell or give --all", code=2)
    missing = [c for c in cells if not (GDS / f"{c}.gds").exists()]
    if missing:
        raise UtError(f"no layout for {', '.join(missing)}: run `ut build --all` first")
    for c in cells:
        md, png = write(c)
        print(f"wrote {md.relative_to(ROOT)} and {png.name}")
