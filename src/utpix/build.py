"""`ut build CELL... | --all`: run each cell's family macro into build/gds/CELL.gds and
copy its hand-written CDL beside it. A cell is written to a temporary name first and
renamed only when the macro succeeded, so a failed build leaves nothing half-written."""
import shutil

from .runners import klayout_batch, pmap
from .tech import GDS, ROOT, UtError, cdl, known_cells, resolve, sizing


def build_one(cell, out_dir=GDS):
    out_dir.mkdir(parents=True, exist_ok=True)
    family = sizing(cell)["family"]
    macro = ROOT / "macros" / f"{family}.rb"
    tmp = out_dir / f".{cell}.tmp.gds"
    p = klayout_batch(macro, {"cell": cell, "out": tmp})
    if p.returncode != 0 or not tmp.exists():
        tmp.unlink(missing_ok=True)
        raise UtError(f"{cell}: macro {macro.name} failed:\n{p.stdout}{p.stderr}")
    tmp.replace(out_dir / f"{cell}.gds")
    shutil.copyfile(cdl(cell), out_dir / f"{cell}.cdl")
    return out_dir / f"{cell}.gds"


def build(names, all_cells=False, out_dir=GDS):
    cells = known_cells() if all_cells else [resolve(n) for n in names]
    if not cells:
        raise UtError("nothing to build: name a cell or give --all", code=2)
    done = pmap(lambda c: build_one(c, out_dir), cells)
    for path in done:
        print(f"built {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return done
