"""Liberty views: render (jinja2, src/utpix/templates/), write atomically, merge, read back
(liberty-parser) and interpolate tables as an STA tool does (bilinear, extrapolating)."""
import os
import re
import tempfile
from pathlib import Path

import jinja2
import numpy as np

from .char import HI, LO, LOADS, REF, SLEWS
from .seqchar import CSLEWS
from .spice import corner as corner_of
from .tech import ROOT, known_cells

VIEWS = ROOT / "views" / "lib"
TEMPLATES = Path(__file__).parent / "templates"


def lib_name(corner_name):
    c = corner_of(corner_name)
    v = f"{c['vdd']:.2f}".replace(".", "p")
    t = f"{c['temp']}".replace("-", "m")
    return f"utpix_{corner_name}_{v}V_{t}C"


def _env():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def fmt(x):
    """Numbers as Liberty text: 6 significant digits, no exponent for ordinary values."""
    if isinstance(x, (list, tuple)):
        return [fmt(v) for v in x]
    if isinstance(x, dict):
        return {k: fmt(v) for k, v in x.items()}
    if isinstance(x, float):
        s = f"{x:.6g}"
        return "0" if s == "-0" else s
    return x


def _index(xs):
    return ", ".join(fmt(float(x)) for x in xs)


def render_cell(data):
    name = "seq_cell.lib.j2" if data.get("kind") in ("sequential", "tristate") else "cell.lib.j2"
    return _env().get_template(name).render(c=fmt(data), slews=_index(SLEWS), loads=_index(LOADS),
                                            cslews=_index(CSLEWS))


def render_library(corner_name, cell_texts):
    return _env().get_template("library.lib.j2").render(
        name=lib_name(corner_name), corner=corner_of(corner_name), cells=cell_texts,
        lo=round(LO * 100), hi=round(HI * 100), slews=_index(SLEWS), loads=_index(LOADS), cslews=_index(CSLEWS),
        max_slew=fmt(SLEWS[-1]), max_load=fmt(LOADS[-1]), default_cap=fmt(0.004),
        ref_slew=fmt(SLEWS[REF[0]]), ref_load=fmt(LOADS[REF[1]]))


def atomic_write(path, text):
    """Write through a temporary file in the same folder and rename: never half-written."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return path


def cell_path(corner_name, cell, views=VIEWS):
    return Path(views) / corner_name / f"{cell}.lib"


def merged_path(corner_name, views=VIEWS):
    return Path(views) / f"utpix_{corner_name}.lib"


def cell_block(text):
    """The `cell (...) { ... }` group of a per-cell library file, as rendered."""
    start = text.index("\n  cell (") + 1
    return text[start:text.rindex("}")]


def cell_texts(data, corner_name):
    """{cell: per-cell library text} for characterised data; no file written."""
    return {c: render_library(corner_name, [render_cell(d)]) for c, d in data.items()}


def merged_text(corner_name, views=VIEWS, cells=None):
    """The merged library from the per-cell files of the library's cells that exist.
    Returns (text, cells missing a per-cell file)."""
    cells = cells or known_cells()
    have = [c for c in cells if cell_path(corner_name, c, views).exists()]
    blocks = [cell_block(cell_path(corner_name, c, views).read_text()) for c in have]
    return render_library(corner_name, blocks), [c for c in cells if c not in have]


def write(data, corner_name, views=VIEWS):
    """Per-cell files for `data`, then the merged library; all via temp files + rename.
    Returns (written paths, cells the merged library lacks)."""
    texts = cell_texts(data, corner_name)  # render everything before writing anything
    paths = [atomic_write(cell_path(corner_name, c, views), t) for c, t in texts.items()]
    merged, missing = merged_text(corner_name, views)
    paths.append(atomic_write(merged_path(corner_name, views), merged))
    return paths, missing


# --- reading back -------------------------------------------------------------------------

def parse(path_or_text):
    from liberty.parser import parse_liberty
    text = Path(path_or_text).read_text() if isinstance(path_or_text, Path) else path_or_text
    return parse_liberty(text)


def cell_group(lib, cell):
    for g in lib.get_groups("cell"):
        if str(g.args[0]).strip('"') == cell:
            return g
    raise KeyError(cell)


def _arg(g):
    return str(g.args[0]).strip('"') if g.args else ""


def _str(v):
    return str(v).strip('"') if v is not None else None


def timing_groups(cell_g, out, pin):
    """Timing groups of output `out` related to `pin`: [(when or '', group)]."""
    outs = [p for p in cell_g.get_groups("pin") if _arg(p) == out]
    if not outs:
        raise KeyError(f"pin {out}")
    return [(_str(t.get("when")) or "", t) for t in outs[0].get_groups("timing")
            if _str(t.get("related_pin")) == pin]


def table(group, kind, template_index=None):
    """(index_1, index_2, values) of a table group like cell_rise in a timing group."""
    t = group.get_group(kind)
    i1 = t.get_array("index_1")[0] if "index_1" in t else template_index[0]
    i2 = t.get_array("index_2")[0] if "index_2" in t else template_index[1]
    return np.asarray(i1, float), np.asarray(i2, float), np.asarray(t.get_array("values"), float)


def interp(i1, i2, values, x1, x2):
    """Bilinear interpolation in the cell of the index grid that holds (x1, x2), extrapolating
    linearly from the edge cell outside the grid, as OpenSTA does."""
    def cell(idx, x):
        if len(idx) == 1:
            return 0, 0, 0.0
        j = int(np.clip(np.searchsorted(idx, x) - 1, 0, len(idx) - 2))
        return j, j + 1, (x - idx[j]) / (idx[j + 1] - idx[j])
    a0, a1, u = cell(i1, x1)
    b0, b1, v = cell(i2, x2)
    return ((1 - u) * (1 - v) * values[a0, b0] + u * (1 - v) * values[a1, b0]
            + (1 - u) * v * values[a0, b1] + u * v * values[a1, b1])


def pin_caps(cell_g):
    """{input pin: (rise_capacitance, fall_capacitance)} in pF."""
    out = {}
    for p in cell_g.get_groups("pin"):
        if _str(p.get("direction")) == "input":
            out[_arg(p)] = (float(p.get("rise_capacitance", p.get("capacitance"))),
                            float(p.get("fall_capacitance", p.get("capacitance"))))
    return out


def kit_cell(kit_lib_text, cell):
    """One cell group cut out of the kit's (large) Liberty text and parsed on its own."""
    m = re.search(rf"\n(\s*)cell \(\"?{re.escape(cell)}\"?\) {{", kit_lib_text)
    if not m:
        raise KeyError(cell)
    i, depth = m.end(), 1
    while depth:
        ch = kit_lib_text[i]
        depth += (ch == "{") - (ch == "}")
        i += 1
    return cell_group(parse("library (kit) {\n" + kit_lib_text[m.start():i] + "\n}\n"), cell)
