"""The kit's run_lvs.py (deep) on each cell beside a tap, against its hand CDL."""
import pytest

from utpix import faults
from utpix.checks import logic_cells, lvs_all, lvs_one
from utpix.tech import BUILD


@pytest.fixture(scope="module")
def results(built):
    return lvs_all()


@pytest.mark.parametrize("cell", logic_cells())
def test_lvs_matches_hand_cdl(results, cell):
    r = results[cell]
    assert r.match, f"{cell}: see {r.log}"


def test_lvs_catches_removed_gate_contact(built):
    d = faults.no_gate_contact()
    assert not lvs_one("ut_inv_1", BUILD / "faults" / "no_gate_contact" / "lvs", gds_dir=d).match
