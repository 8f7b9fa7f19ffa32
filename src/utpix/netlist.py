"""Hand-written CDL to a schematic SPICE netlist for ngspice. The kit's sg13_lv_nmos and
sg13_lv_pmos are subcircuits in its ngspice models, so every M line becomes an X line
with the same nets and parameters; .SUBCKT/.ENDS, *.PININFO and comments pass through.
Diffusion areas are left to the model (as = ad = 0: it estimates them, pre_layout)."""
from pathlib import Path

from .tech import UtError

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


def _check_case(path, lines):
    """SPICE folds case: two nets that differ only in case would be shorted."""
    nets = {}
    for line in lines:
        parts = line.split()
        if parts and parts[0][:1].upper() == "M":
            for n in parts[1:5]:
                seen = nets.setdefault(n.lower(), n)
                if seen != n:
                    raise UtError(f"{path}: nets '{seen}' and '{n}' differ only in case")


def cdl_to_spice_text(text, path="<cdl>"):
    lines = text.splitlines()
    _check_case(path, lines)
    out = []
    for line in lines:
        parts = line.split()
        if parts and parts[0][:1].upper() == "M":
            if len(parts) < 6 or parts[5] not in DEVICES:
                raise UtError(f"{path}: cannot convert '{line}' (want M d g s b {'|'.join(DEVICES)} ...)")
            line = "X" + line
        out.append(line)
    return "\n".join(out) + "\n"


def cdl_to_spice(cdl_path, out_path):
    """Write the X-line netlist of `cdl_path` to `out_path`; returns out_path."""
    cdl_path, out_path = Path(cdl_path), Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(cdl_to_spice_text(cdl_path.read_text(), cdl_path))
    return out_path


def subckt_pins(netlist, cell):
    """Pins of `.subckt cell` (any case) in a CDL or SPICE netlist, in their order there."""
    for line in Path(netlist).read_text().splitlines():
        parts = line.split()
        if len(parts) > 1 and parts[0].lower() == ".subckt" and parts[1] == cell:
            return parts[2:]
    raise UtError(f"{netlist}: no .subckt {cell}")
