"""Parasitic extraction of each cell flattened beside a tap (so its NWell and substrate
are tied as in a row), GDS in, SPICE out with X-line sg13_lv devices and every parasitic
capacitance, coupling included. Three engines: Magic with the kit's magicrc (default, C),
Magic with extresist (magic-rc: R and C) and klayout-pex (kpex 2.5D, C, in its own
Python 3.12 venv, .venv-kpex, made by `make setup`).
The subckt carries the cell's name; its pin order is read back, never assumed."""
import os
import subprocess
import threading
from pathlib import Path

from .layouts import TAP, Composer
from .runners import pmap
from .tech import BUILD, GDS, ROOT, UtError, pdk_root

PEX = BUILD / "pex"
ENGINES = ("magic", "magic-rc", "kpex")
KPEX = Path(os.environ.get("UTPIX_KPEX", ROOT / ".venv-kpex" / "bin" / "kpex"))

SCRIPT = """gds read {gds}
load {cell}
select top cell
extract path {dir}
{resist_pre}extract all
{resist}ext2spice lvs
ext2spice cthresh 0
ext2spice -p {dir} -o {out}
quit -noprompt
"""
RESIST_PRE = "extract do resistance\n"
RESIST = "ext2sim labels on\next2sim -p {dir}\nextresist tolerance 10\nextresist all\next2spice extresist on\n"


def pair_gds(cell, out_dir, gds_dir=None):
    """The cell beside a tap, flattened, its top cell named like the cell."""
    comp = Composer(f"{cell}_pair", **({"gds_dir": gds_dir} if gds_dir else {}))
    comp.row([TAP, cell] if cell != TAP else [TAP])
    return comp.write(out_dir / f"{cell}_pair.gds", flat=True, name=cell)


_locks = {}
_locks_lock = threading.Lock()
_done = set()       # (folder, source GDS, its mtime, engine) extracted by this process


def _lock(d):
    """One lock per extraction folder: parallel threads (a cell at two corners) take turns,
    and the second one reuses the first one's netlist instead of rewriting it under it."""
    with _locks_lock:
        return _locks.setdefault(str(d), threading.Lock())


def extract(cell, out_dir=PEX, gds_dir=None, engine="magic"):
    """Extract `cell` with `engine`; returns the path of its SPICE netlist."""
    if engine not in ENGINES:
        raise UtError(f"unknown extraction engine '{engine}'. Engines: {', '.join(ENGINES)}", code=2)
    d = Path(out_dir).resolve() / cell
    src = Path(gds_dir or GDS) / f"{cell}.gds"
    key = (str(d), str(src), src.stat().st_mtime_ns if src.exists() else 0, engine)
    with _lock(d):
        out = d / f"{cell}.spice"
        if key in _done and out.exists():   # this process extracted it already: one netlist
            return out
        out = _extract(cell, d, gds_dir, engine)
        _done.add(key)
        return out


def _extract(cell, d, gds_dir, engine):
    d.mkdir(parents=True, exist_ok=True)
    gds = pair_gds(cell, d, gds_dir)
    out = d / f"{cell}.spice"
    out.unlink(missing_ok=True)
    if engine == "kpex":
        _kpex(cell, gds, d, out)
    else:
        _magic(cell, gds, d, out, rc=engine == "magic-rc")
    if not out.exists():
        raise UtError(f"{engine} extraction of {cell} wrote no netlist; see {d / ('kpex.log' if engine == 'kpex' else 'magic.log')}")
    return out


def _magic(cell, gds, d, out, rc=False):
    tcl = d / "extract.tcl"
    tcl.write_text(SCRIPT.format(gds=gds, cell=cell, dir=d, out=out, resist_pre=RESIST_PRE if rc else "",
                                 resist=RESIST.format(dir=d) if rc else ""))
    rc = pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)],
                       capture_output=True, text=True, cwd=d)
    (d / "magic.log").write_text(p.stdout + p.stderr)


def _kpex(cell, gds, d, out):
    if not KPEX.exists():
        raise UtError(f"kpex not installed at {KPEX} (make setup installs it)")
    env = dict(os.environ, PDK_ROOT=str(pdk_root().parent), PDK="ihp-sg13g2")
    p = subprocess.run([str(KPEX), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--cell", cell,
                        "--2.5D", "--threads", "1", "--out-dir", str(d / "kpex"), "-o", str(out)],
                       capture_output=True, text=True, cwd=d, env=env)
    (d / "kpex.log").write_text(p.stdout + p.stderr)


def extract_all(cells):
    return dict(zip(cells, pmap(extract, cells)))
