"""`ut synth`: a library-neutral block through both libraries with the same flow, and the
side-by-side report (reports/synth_BLOCK.md). CI runs the small block acc16; pixcount16 is
the full run anyone can start (`ut synth pixcount16`)."""
import json

import pytest

from utpix.synth import OUT, core
from utpix.tech import ROOT

from conftest import ut

BLOCK = "acc16"


@pytest.fixture(scope="module")
def both(built):
    p = ut("synth", BLOCK)
    assert p.returncode == 0, p.stdout + p.stderr
    return {lib: json.loads((OUT / BLOCK / lib / "summary.json").read_text()) for lib in ("utpix", "sg13g2")}


def test_both_libraries_route_cleanly_and_meet_the_clock(both):
    for lib, r in both.items():
        assert r["drt_violations"] == 0, lib
        assert r["setup_slack"] > 0 and r["hold_slack"] > 0, (lib, r)
        assert r["clock"] == 5.0


def test_flops_map_onto_each_librarys_own_flip_flop(both):
    assert both["utpix"]["flops"] == {"ut_dffr_1": 16}
    assert both["sg13g2"]["flops"] == {"sg13g2_dfrbpq_1": 16}


def test_report_has_both_libraries_side_by_side(both):
    text = (ROOT / "reports" / f"synth_{BLOCK}.md").read_text()
    assert "| figure | utpix | sg13g2 | ratio |" in text
    area = next(l for l in text.splitlines() if l.startswith("| routed core area"))
    cols = [c.strip() for c in area.split("|")[1:-1]]
    assert float(cols[1]) == pytest.approx(both["utpix"]["core_area"], abs=0.1)
    assert float(cols[2]) == pytest.approx(both["sg13g2"]["core_area"], abs=0.1)


def test_core_is_sized_in_whole_rows_and_sites_for_the_utilisation():
    sites, rows = core(1000.0, 0.5, 3.36)
    assert sites * 0.48 * rows * 3.36 >= 2000.0
    assert sites * 0.48 * (rows * 3.36) < 2000.0 + rows * 3.36 * 0.48


@pytest.mark.parametrize("args", [["synth", BLOCK, "--lib", "nosuchlib"], ["synth", "nosuchblock", "--lib", "utpix"]])
def test_bad_library_or_block_exits_2(args):
    p = ut(*args)
    assert p.returncode == 2, p.stdout + p.stderr
