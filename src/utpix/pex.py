"""Parasitic extraction with Magic and the kit's magicrc: each cell flattened beside a
tap (so its NWell and substrate are tied as in a row), GDS in, SPICE out in build/pex/
with X-line sg13_lv devices and every parasitic capacitance, coupling included.
The subckt carries the cell's name; its pin order is read back, never assumed."""
import subprocess
from pathlib import Path

from .layouts import TAP, Composer
from .runners import pmap
from .tech import BUILD, UtError, pdk_root

PEX = BUILD / "pex"

SCRIPT = """gds read {gds}
load {cell}
select top cell
extract path {dir}
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p {dir} -o {out}
quit -noprompt
"""


def pair_gds(cell, out_dir, gds_dir=None):
    """The cell beside a tap, flattened, its top cell named like the cell."""
    comp = Composer(f"{cell}_pair", **({"gds_dir": gds_dir} if gds_dir else {}))
    comp.row([TAP, cell] if cell != TAP else [TAP])
    return comp.write(out_dir / f"{cell}_pair.gds", flat=True, name=cell)


def extract(cell, out_dir=PEX, gds_dir=None):
    """Extract `cell`; returns the path of its SPICE netlist."""
    d = Path(out_dir) / cell
    d.mkdir(parents=True, exist_ok=True)
    gds = pair_gds(cell, d, gds_dir)
    out = d / f"{cell}.spice"
    out.unlink(missing_ok=True)
    tcl = d / "extract.tcl"
    tcl.write_text(SCRIPT.format(gds=gds, cell=cell, dir=d, out=out))
    rc = pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)],
                       capture_output=True, text=True, cwd=d)
    (d / "magic.log").write_text(p.stdout + p.stderr)
    if not out.exists():
        raise UtError(f"magic extraction of {cell} wrote no netlist; see {d / 'magic.log'}")
    return out


def extract_all(cells):
    return dict(zip(cells, pmap(extract, cells)))


def subckt_pins(netlist, cell):
    """Pins of `.subckt cell` in the extracted netlist, in their order there."""
    for line in Path(netlist).read_text().splitlines():
        parts = line.split()
        if len(parts) > 1 and parts[0].lower() == ".subckt" and parts[1] == cell:
            return parts[2:]
    raise UtError(f"{netlist}: no .subckt {cell}")
