"""KLayout XOR of our cells against every cell of the kit's sg13g2_stdcell.gds: proof
that no kit cell was copied, renamed or traced. Activ, GatPoly and Metal1 are compared
with both cells at the origin, as drawn and mirrored (about x and y)."""
import klayout.db as db

from .tech import layer, pdk_root

LAYERS = ("Activ", "GatPoly", "Metal1")


def kit_gds():
    return pdk_root() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def signatures(gds):
    """{cell: (boundary box, {layer: merged Region})} for every top-level cell of a GDS."""
    ly = db.Layout()
    ly.read(str(gds))
    bnd = ly.layer(*layer("prBoundary"))
    out = {}
    for cell in ly.each_cell():
        regs = {n: db.Region(cell.begin_shapes_rec(ly.layer(*layer(n)))).merged() for n in LAYERS}
        box = cell.bbox_per_layer(bnd)
        out[cell.name] = (box if not box.empty() else cell.bbox(), regs)
    return out


def orientations(box):
    """Transformations that keep a cell's box at the origin: R0, mirror in x, mirror in y."""
    return {"R0": db.Trans(),
            "MX": db.Trans(db.Trans.M0, 0, box.top + box.bottom),
            "MY": db.Trans(db.Trans.M90, box.left + box.right, 0)}


def equal_cells(ours, kit=None):
    """[(our cell, kit cell, orientation)] for every pair whose three layers XOR empty."""
    kit = kit or signatures(kit_gds())
    hits = []
    for name, (box, regs) in ours.items():
        for kname, (kbox, kregs) in kit.items():
            for oname, t in orientations(box).items():
                if all((regs[n].transformed(t) ^ kregs[n]).is_empty() for n in LAYERS):
                    hits.append((name, kname, oname))
    return hits
