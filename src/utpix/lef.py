"""`ut lef`: views/lef/utpix.lef (a MACRO per cell) and views/lef/utpix_tech.lef (the
SITE) from the built GDS (build/gds), with klayout.db; and check_lef, an independent
LEF-vs-GDS check that reads a LEF file back and compares it with the GDS layers.

Per macro: CLASS from the cell's family (CORE WELLTAP for the tap, CORE SPACER for fills
and decaps - as the kit's sg13g2_decap_* - CORE TIEHIGH/TIELOW for tie cells, CORE
otherwise), FOREIGN and ORIGIN 0 0, SIZE = prBoundary, SITE utpix_site, SYMMETRY X Y.
Signal pins: all the Metal1 connected to their pin shapes (8/2, named by the labels
8/25 inside them): a router takes OBS as foreign metal, so a port cut to the pin shape
alone leaves its own strips as obstructions around it. Direction from the Verilog model. VDD/VSS: USE POWER/GROUND, SHAPE ABUTMENT, port = the
Metal1 rail (the rail band around the row edge, half of it outside the cell as drawn).
OBS: every other Metal1, cut into rectangles."""
import re
from pathlib import Path

import klayout.db as db

from .liberty import atomic_write
from .tech import GDS, ROOT, UtError, known_cells, layer, sizing, template
from .verify import ports

VIEWS = ROOT / "views" / "lef"
POWER = {"VDD": "POWER", "VSS": "GROUND"}
DBU = 0.001


def _um(v):
    s = f"{v * DBU:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def lef_class(cell):
    s = sizing(cell)
    fam = s.get("family")
    if fam == "tap":
        return "CORE WELLTAP", None
    if fam == "fill":
        return "CORE SPACER", None
    if fam == "decap":
        return "CORE SPACER", "decap: CORE SPACER as the kit's sg13g2_decap_* (LEF has no decap class)"
    if fam == "tie":
        return ("CORE TIEHIGH" if s.get("tie") == "hi" else "CORE TIELOW"), None
    return "CORE", None


def _read(cell, gds_dir):
    path = Path(gds_dir) / f"{cell}.gds"
    if not path.exists():
        raise UtError(f"no layout {path}: run `ut build --all` first")
    ly = db.Layout()
    ly.read(str(path))
    if ly.dbu != DBU:
        raise UtError(f"{path}: database unit {ly.dbu}, expected {DBU}")
    top = ly.cell(cell)
    if top is None:
        raise UtError(f"{path}: no cell {cell}")
    return ly, top


def _region(ly, top, name):
    return db.Region(top.begin_shapes_rec(ly.layer(*layer(name)))).merged()


def _labels(ly, top):
    """[(text, Point)] of the Metal1 labels (8/25)."""
    out = []
    it = top.begin_shapes_rec(ly.layer(*layer("Metal1.text")))
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            out.append((t.string, db.Point(t.x, t.y)))
        it.next()
    return out


def _boundary(ly, top):
    box = _region(ly, top, "prBoundary").bbox()
    if box.empty():
        raise UtError(f"{top.name}: no prBoundary")
    return box


def geometry(cell, gds_dir=GDS):
    """{size, pins: {name: Region}, obs: Region} of a built cell."""
    ly, top = _read(cell, gds_dir)
    box = _boundary(ly, top)
    m1 = _region(ly, top, "Metal1")
    pin_shapes = _region(ly, top, "Metal1.pin")
    labels = _labels(ly, top)
    pins = {}
    for poly in pin_shapes.each():
        names = {n for n, p in labels if poly.inside(p)}
        if len(names) != 1:
            raise UtError(f"{cell}: pin shape {poly} carries labels {sorted(names) or 'none'}")
        n = names.pop()
        pins.setdefault(n, db.Region()).insert(poly)
    half = int(round(template()["rail"]["width"] / 2 / DBU))
    for n, y in (("VSS", box.bottom), ("VDD", box.top)):
        if n in pins:
            band = db.Region(db.Box(box.left, y - half, box.right, y + half))
            pins[n] = ((m1 & band) | pins[n]).merged()
    for n in pins:
        if n not in POWER:
            pins[n] = m1.interacting(pins[n]).merged()
    inputs, outputs = ports(cell)
    want = set(inputs + outputs) | set(POWER)
    if set(pins) != want:
        raise UtError(f"{cell}: pin shapes for {sorted(pins)}, the model and rails want {sorted(want)}")
    allpins = db.Region()
    for r in pins.values():
        allpins += r
    obs = (m1 - allpins).merged()
    return {"box": box, "pins": pins, "obs": obs, "inputs": inputs, "outputs": outputs}


def _rects(region):
    """Rectangles covering a merged Manhattan region, sorted; POLYGON points otherwise."""
    out = []
    for poly in region.merged().each():
        for p in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if p.is_box():
                b = p.bbox()
                out.append(("RECT", (b.left, b.bottom, b.right, b.top)))
            else:
                out.append(("POLYGON", tuple(c for pt in p.each_point() for c in (pt.x, pt.y))))
    return sorted(out, key=lambda r: (r[1][1], r[1][0], r[1]))


def _geom_lines(region, indent):
    lines = []
    for kind, coords in _rects(region):
        lines.append(f"{indent}{kind} {' '.join(_um(c) for c in coords)} ;")
    return lines


def macro(cell, gds_dir=GDS):
    g = geometry(cell, gds_dir)
    box = g["box"]
    cls, note = lef_class(cell)
    site = template()["site"]["name"]
    out = [f"MACRO {cell}"]
    if note:
        out.append(f"  # {note}")
    out += [f"  CLASS {cls} ;", f"  FOREIGN {cell} 0 0 ;", "  ORIGIN 0 0 ;",
            f"  SIZE {_um(box.width())} BY {_um(box.height())} ;", "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    order = g["inputs"] + g["outputs"] + ["VDD", "VSS"]
    for n in order:
        if n in POWER:
            head = ["    DIRECTION INOUT ;", f"    USE {POWER[n]} ;", "    SHAPE ABUTMENT ;"]
        else:
            head = [f"    DIRECTION {'INPUT' if n in g['inputs'] else 'OUTPUT'} ;", "    USE SIGNAL ;"]
        out += [f"  PIN {n}", *head, "    PORT", "      LAYER Metal1 ;",
                *_geom_lines(g["pins"][n], "        "), "    END", f"  END {n}"]
    if not g["obs"].is_empty():
        out += ["  OBS", "    LAYER Metal1 ;", *_geom_lines(g["obs"], "      "), "  END"]
    out.append(f"END {cell}")
    return "\n".join(out) + "\n"


HEADER = """# {what}: generated by `ut lef` from build/gds; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
"""


def tech_text():
    s = template()["site"]
    return (HEADER.format(what="Utpix site (read after the kit's sg13g2_tech.lef)")
            + f"\nSITE {s['name']}\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE {s['width']:g} BY {s['height']:g} ;\n"
            f"END {s['name']}\n\nEND LIBRARY\n")


def cells_text(cells=None, gds_dir=GDS):
    cells = cells or known_cells()
    body = "\n".join(macro(c, gds_dir) for c in cells)
    return HEADER.format(what="Utpix cells") + "\n" + body + "\nEND LIBRARY\n"


def write(out_dir=VIEWS, gds_dir=GDS, cells=None):
    cells_lef = cells_text(cells, gds_dir)  # everything built before anything is written
    return [atomic_write(Path(out_dir) / "utpix_tech.lef", tech_text()),
            atomic_write(Path(out_dir) / "utpix.lef", cells_lef)]


def lef_verb():
    for p in write():
        print(f"wrote {p.relative_to(ROOT)}")
    errors = check_lef(VIEWS / "utpix.lef")
    for e in errors:
        print(f"  LEF-vs-GDS: {e}")
    print(f"LEF-vs-GDS: {len(errors)} errors")
    return 0 if not errors else 1


# --- reading a LEF back and checking it against the GDS ------------------------------------

def parse_lef(text):
    """{macro: {class, foreign, origin, size, site, symmetry, pins: {name: {direction, use,
    shapes: [(layer, kind, coords)]}}, obs: [(layer, kind, coords)]}} of the subset of LEF
    that `ut lef` writes (enough to read it back strictly)."""
    macros, cur, pin, where, lay = {}, None, None, None, None
    for raw in text.splitlines():
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        w = line.rstrip(";").split()
        if w[0] == "MACRO":
            cur = macros[w[1]] = {"pins": {}, "obs": []}
        elif cur is None:
            continue
        elif w[0] == "END" and len(w) > 1 and w[1] in macros:
            cur = None
        elif w[0] == "PIN":
            pin = cur["pins"][w[1]] = {"shapes": []}
            where = pin["shapes"]
        elif w[0] == "OBS":
            where, pin = cur["obs"], None
        elif w[0] == "LAYER":
            lay = w[1]
        elif w[0] in ("RECT", "POLYGON"):
            where.append((lay, w[0], tuple(int(round(float(x) / DBU)) for x in w[1:])))
        elif w[0] in ("DIRECTION", "USE") and pin is not None:
            pin[w[0].lower()] = w[1]
        elif w[0] in ("CLASS", "FOREIGN", "ORIGIN", "SIZE", "SITE", "SYMMETRY") and pin is None and where is None:
            cur[w[0].lower()] = " ".join(w[1:])
        elif w[0] == "END":
            if pin is not None and len(w) > 1 and w[1] in cur["pins"]:
                pin, where = None, None
            elif where is cur["obs"]:
                where = None
    return macros


def _shape_region(shapes):
    r = db.Region()
    for _, kind, c in shapes:
        if kind == "RECT":
            r.insert(db.Box(*c))
        else:
            r.insert(db.Polygon([db.Point(c[i], c[i + 1]) for i in range(0, len(c), 2)]))
    return r.merged()


def check_lef(lef_path, gds_dir=GDS, cells=None):
    """Errors of a LEF against the GDS: every known cell a macro; SIZE = prBoundary; each
    pin on Metal1 only, over its label, covering every pin shape (8/2) of its net, signal
    pins within the Metal1 connected to those shapes; direction as the model; OBS on Metal1 and off the pins;
    every Metal1 shape in a pin or OBS."""
    macros = parse_lef(Path(lef_path).read_text())
    cells = cells or known_cells()
    errors = [f"{c}: no MACRO" for c in cells if c not in macros]
    errors += [f"{m}: MACRO of no library cell" for m in macros if m not in cells]
    for c in cells:
        if c not in macros:
            continue
        m = macros[c]
        ly, top = _read(c, gds_dir)
        box = _boundary(ly, top)
        size = f"{_um(box.width())} BY {_um(box.height())}"
        if m.get("size") != size:
            errors.append(f"{c}: SIZE {m.get('size')}, prBoundary {size}")
        if m.get("origin") != "0 0" or m.get("foreign") != f"{c} 0 0":
            errors.append(f"{c}: ORIGIN/FOREIGN not at 0 0")
        if m.get("class") != lef_class(c)[0]:
            errors.append(f"{c}: CLASS {m.get('class')}, expected {lef_class(c)[0]}")
        m1 = _region(ly, top, "Metal1")
        pinl = _region(ly, top, "Metal1.pin")
        labels = _labels(ly, top)
        inputs, outputs = ports(c)
        want = set(inputs + outputs) | set(POWER)
        if set(m["pins"]) != want:
            errors.append(f"{c}: pins {sorted(m['pins'])}, expected {sorted(want)}")
        covered = db.Region()
        for n, p in m["pins"].items():
            if any(s[0] != "Metal1" for s in p["shapes"]):
                errors.append(f"{c}.{n}: a port shape not on Metal1")
            r = _shape_region(p["shapes"])
            covered += r
            if r.is_empty():
                errors.append(f"{c}.{n}: no port shape")
                continue
            off = r - m1
            if not off.is_empty():
                errors.append(f"{c}.{n}: port off Metal1 at {off.bbox()}")
            mine = db.Region()
            for poly in pinl.each():
                if any(t == n and poly.inside(pt) for t, pt in labels):
                    mine.insert(poly)
            if mine.is_empty():
                errors.append(f"{c}.{n}: no labelled pin shape in the GDS")
            elif not (mine - r).is_empty():
                errors.append(f"{c}.{n}: GDS pin shape {(mine - r).bbox()} not covered by the port")
            if n not in POWER and not (r - m1.interacting(mine)).is_empty():
                errors.append(f"{c}.{n}: port {(r - m1.interacting(mine)).bbox()} off the Metal1 of its pin shapes")
            if not any(r.interacting(db.Region(db.Box(pt, pt).enlarged(1, 1))).count() for t, pt in labels if t == n):
                errors.append(f"{c}.{n}: port not over its label")
            exp_dir = "INPUT" if n in inputs else "OUTPUT" if n in outputs else "INOUT"
            if p.get("direction") != exp_dir:
                errors.append(f"{c}.{n}: DIRECTION {p.get('direction')}, expected {exp_dir}")
            exp_use = POWER.get(n, "SIGNAL")
            if p.get("use") != exp_use:
                errors.append(f"{c}.{n}: USE {p.get('use')}, expected {exp_use}")
        obs = _shape_region(m["obs"])
        if any(s[0] != "Metal1" for s in m["obs"]):
            errors.append(f"{c}: OBS shape not on Metal1")
        if not (obs - m1).is_empty():
            errors.append(f"{c}: OBS off Metal1 at {(obs - m1).bbox()}")
        if not (obs & covered).is_empty():
            errors.append(f"{c}: OBS over a pin at {(obs & covered).bbox()}")
        left = m1 - covered - obs
        if not left.is_empty():
            errors.append(f"{c}: Metal1 in neither a pin nor OBS at {left.bbox()}")
    return errors


def move_pin(lef_text, cell, pin, dx_um):
    """A copy of LEF text with every port shape of cell.pin moved by dx_um (for the fault test)."""
    out, cur, inpin = [], None, False
    for line in lef_text.splitlines(keepends=True):
        w = line.split()
        if w[:1] == ["MACRO"]:
            cur = w[1]
        if cur == cell and w[:2] == ["PIN", pin]:
            inpin = True
        elif inpin and w[:2] == ["END", pin]:
            inpin = False
        if inpin and w[:1] == ["RECT"]:
            x0, y0, x1, y1 = (float(v) for v in w[1:5])
            line = re.sub(r"RECT .* ;", f"RECT {x0 + dx_um:.3f} {y0:.3f} {x1 + dx_um:.3f} {y1:.3f} ;", line)
        out.append(line)
    return "".join(out)
