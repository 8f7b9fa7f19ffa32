"""No cell equals a kit cell (KLayout XOR of Activ, GatPoly, Metal1)."""
import klayout.db as db
import pytest

from utpix.tech import known_cells, layer
from utpix.xor import equal_cells, kit_gds, signatures


@pytest.fixture(scope="module")
def kit():
    return signatures(kit_gds())


def test_no_cell_equals_a_kit_cell(built, kit):
    ours = {}
    for c in known_cells():
        ours.update(signatures(built / f"{c}.gds"))
    assert equal_cells(ours, kit) == []


@pytest.mark.parametrize("mirror", [False, True])
def test_xor_finds_a_renamed_kit_cell(tmp_path, kit, mirror):
    src = db.Layout()
    src.read(str(kit_gds()))
    cell = src.cell("sg13g2_nand2_1")
    out = db.Layout()
    copy = out.create_cell("ut_nand2_1")
    copy.copy_tree(cell)
    if mirror:
        box = copy.bbox_per_layer(out.layer(*layer("prBoundary")))
        copy.transform(db.Trans(db.Trans.M90, box.left + box.right, 0))
    out.write(str(tmp_path / "copy.gds"))
    hits = equal_cells(signatures(tmp_path / "copy.gds"), kit)
    assert ("ut_nand2_1", "sg13g2_nand2_1", "MY" if mirror else "R0") in hits
