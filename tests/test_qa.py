import pytest

from conftest import ut
from utpix import faults
from utpix.qa import qa
from utpix.tech import known_cells


def test_qa_passes_every_cell(built):
    p = ut("qa")
    assert p.returncode == 0, p.stdout
    assert sum(line.startswith("PASS ") for line in p.stdout.splitlines()) == len(known_cells())
    assert f"qa: {len(known_cells())} passed, 0 failed" in p.stdout


@pytest.mark.parametrize("fault,message", [
    (faults.narrow_rail, "VSS rail not 0.3 wide"),
    (faults.pin_off_track, "pin A covers no track point"),
    (faults.low_nmos, "NMOS gate within 0.33 of the row bottom"),
])
def test_qa_catches_fault(built, fault, message):
    d = fault()
    ok, out = qa([d / "ut_inv_1.gds"])
    assert not ok and message in out, out
