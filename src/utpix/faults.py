"""Damaged copies of built cells, for the tests that prove each check can fail.
Each fault copies every built GDS into build/faults/NAME/ and damages one cell there."""
import shutil
from pathlib import Path

import klayout.db as db

from .tech import BUILD, GDS, layer, template

PIN_LAYERS = ("Metal1", "Metal1.pin")


def _copy(name):
    d = BUILD / "faults" / name
    shutil.rmtree(d, ignore_errors=True)
    shutil.copytree(GDS, d)
    return d


def _edit(d, cell, fn):
    ly = db.Layout()
    ly.read(str(d / f"{cell}.gds"))
    fn(ly, ly.cell(cell))
    ly.write(str(d / f"{cell}.gds"))
    return d


def _shapes_at(ly, cell, name, pt):
    """Shapes of layer `name` whose box holds the point pt (um)."""
    p = pt if isinstance(pt, db.DPoint) else db.DPoint(*pt)
    return [s for s in cell.shapes(ly.layer(*layer(name))).each() if s.dbox.contains(p)]


def _gate_pad(ly, cell):
    gy = template()["rows"]["gap_y"]
    return [s for s in cell.shapes(ly.layer(*layer("Metal1.pin"))).each()
            if s.dbox.contains(db.DPoint(s.dbox.center().x, gy)) and s.dbox.height() < 0.5][0].dbox


def m1_space(cell="ut_inv_1", gap=0.17):
    """Move the input pad (Metal1 and pin) right to `gap` from the output strip (M1.b 0.18)."""
    def fn(ly, c):
        pad = _gate_pad(ly, c)
        right = min(s.dbox.left for s in c.shapes(ly.layer(*layer("Metal1"))).each()
                    if s.dbox.left > pad.right and s.dbox.bottom < pad.top and s.dbox.top > pad.bottom)
        dx = right - gap - pad.right
        for n in PIN_LAYERS:
            for s in _shapes_at(ly, c, n, pad.center()):
                s.transform(db.DTrans(dx, 0))
    return _edit(_copy("m1_space"), cell, fn)


def no_gate_contact(cell="ut_inv_1"):
    """Delete the only contact of the input node (the gate contact under the pad)."""
    def fn(ly, c):
        for s in _shapes_at(ly, c, "Cont", _gate_pad(ly, c).center()):
            s.delete()
    return _edit(_copy("no_gate_contact"), cell, fn)


def narrow_rail(cell="ut_inv_1", width=0.24):
    """Draw the VSS rail (Metal1 and pin) `width` wide instead of the template's."""
    def fn(ly, c):
        for n in PIN_LAYERS:
            for s in _shapes_at(ly, c, n, (0.01, 0.0)) + _shapes_at(ly, c, n, (0.01, 0.01)):
                b = s.dbox
                if b.width() >= c.dbbox().width() - 0.001:
                    s.box = db.DBox(b.left, max(b.bottom, -width / 2), b.right, width / 2)
    return _edit(_copy("narrow_rail"), cell, fn)


def pin_off_track(cell="ut_inv_1", dx=0.2):
    """Shift the input pin (Metal1, pin and label) off every track point."""
    def fn(ly, c):
        pad = _gate_pad(ly, c)
        for n in PIN_LAYERS + ("Metal1.text",):
            for s in c.shapes(ly.layer(*layer(n))).each():
                if pad.contains(s.dbbox().center()):
                    s.transform(db.DTrans(dx, 0))
    return _edit(_copy("pin_off_track"), cell, fn)


def swap_labels(cell="ut_buf_2", a="A", b="X"):
    """Exchange two pin labels: the layout's input becomes its output and back."""
    def fn(ly, c):
        for s in c.shapes(ly.layer(*layer("Metal1.text"))).each():
            t = s.text
            if t.string in (a, b):
                t.string = b if t.string == a else a
                s.text = t
    return _edit(_copy(f"swap_{a}_{b}"), cell, fn)


def cut_inner(cell="ut_buf_2"):
    """Delete the gap-band Metal1 link that carries the inner node to the second stage."""
    def fn(ly, c):
        gy = template()["rows"]["gap_y"]
        pins = db.Region(c.shapes(ly.layer(*layer("Metal1.pin"))))
        for s in list(c.shapes(ly.layer(*layer("Metal1"))).each()):
            b = s.dbox
            if abs(b.center().y - gy) < 1e-6 and abs(b.height() - 0.16) < 1e-6 and \
                    pins.interacting(db.Region(s.box)).is_empty():
                s.delete()
    return _edit(_copy("cut_inner"), cell, fn)


def low_nmos(cell="ut_inv_1", y0=0.25):
    """Extend the NMOS Activ down to y0, closer to the row bottom than ngate_keep."""
    def fn(ly, c):
        for s in c.shapes(ly.layer(*layer("Activ"))).each():
            b = s.dbox
            if b.top < template()["well"]["edge_y"]:
                s.box = db.DBox(b.left, y0, b.right, b.top)
    return _edit(_copy("low_nmos"), cell, fn)


def device_off(net, out, model, ends, rail):
    """A copy of an extracted netlist with the one `model` device whose drain/source are the
    nets `ends` (either order) held off: its gate tied to `rail`. Returns the copy's path.
    Magic names internal nets itself, so the device is found by its terminals, not its name."""
    lines, hits = [], 0
    for line in Path(net).read_text().splitlines():
        w = line.split()
        if len(w) > 5 and w[0][:1] in "XM" and w[5] == model and {w[1], w[3]} == set(ends):
            w[2] = rail
            line, hits = " ".join(w), hits + 1
        lines.append(line)
    if hits != 1:
        raise ValueError(f"{net}: {hits} {model} devices between {ends}, expected 1")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)


def cut_wire(cell="ut_dffr_1"):
    """Delete the longest Metal1 wire that is neither a rail nor under a pin: an inner
    node of the cell loses its route."""
    def fn(ly, c):
        pins = db.Region(c.shapes(ly.layer(*layer("Metal1.pin"))))
        inner = [s for s in c.shapes(ly.layer(*layer("Metal1"))).each()
                 if pins.interacting(db.Region(s.polygon)).is_empty()]
        max(inner, key=lambda s: s.dbbox().width() + s.dbbox().height()).delete()
    return _edit(_copy(f"cut_wire_{cell}"), cell, fn)
