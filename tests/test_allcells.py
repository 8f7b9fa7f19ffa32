"""The allcells block (blocks/allcells) through the Utpix platform: placed, routed,
merged with our cell GDS, and checked by the kit's DRC and LVS and by OpenSTA. Plus the
two faults the flow must catch before a bad block is made: a LEF pin off its Metal1
(the LEF-vs-GDS check stops the flow before placement) and a pin whose only access is
blocked by the cell's Metal1 (the router's pin access fails)."""
import math

import pytest

from utpix import block
from utpix.platform import roles
from utpix.tech import BUILD, UtError, known_cells, template

T = BUILD / "blocks" / "test_allcells"


@pytest.fixture(scope="module")
def routed(built):
    return block.run_block("allcells", out=T / "out", platform=T / "platform")


def test_allcells_is_drc_clean(routed):
    assert routed.drt_violations == 0
    assert routed.drc == [], "\n".join(f"{r}: {w}" for r, w in routed.drc[:20])


def test_allcells_matches_its_netlist(routed):
    assert routed.lvs_match, routed.lvs_log


def test_allcells_has_finite_worst_slack(routed):
    assert math.isfinite(routed.worst_setup_slack) and math.isfinite(routed.worst_hold_slack)
    assert routed.worst_setup_slack > 0


def test_allcells_uses_every_cell_taps_at_pitch_and_only_spacer_fill(routed):
    r = roles()
    assert set(known_cells()) - set(r["decap"]) <= set(routed.cells)
    assert not set(r["decap"]) & set(routed.cells)
    pitch = template()["tap"]["pitch_sites"] * template()["site"]["width"]
    assert routed.tap_rows and all(len(xs) >= 2 for xs in routed.tap_rows)
    assert 0 < routed.tap_max_gap <= pitch + 1e-6


def test_tap_check_catches_a_missing_tap(routed, tmp_path):
    text = (T / "out" / "allcells.def").read_text()
    bad = tmp_path / "bad.def"
    # Drop the middle tap of the first row: the row's gap becomes twice the pitch.
    bad.write_text(text.replace("- TAP_ROW_0_1 ut_tap", "- TAP_ROW_0_1 ut_fill_2", 1))
    errors, _, _ = block.check_taps(bad)
    assert any("> pitch" in e for e in errors), errors


def test_lef_pin_off_its_metal1_is_caught_before_routing(built):
    lef = block.moved_pin_lef("ut_inv_1", "A", 0.5)
    out = BUILD / "blocks" / "faults" / "moved_pin" / "out"
    with pytest.raises(UtError) as e:
        block.run_block("allcells", lef=lef, out=out, platform=out.parent / "platform")
    assert "LEF-vs-GDS" in str(e.value) and "ut_inv_1.A" in str(e.value)
    assert not list(out.glob("*.def")) and not list(out.glob("*.syn.v"))


def test_pin_blocked_by_cell_metal1_is_caught_by_the_router(built):
    gds, lef = block.blocked_pin_copy("ut_buf_2", "X")
    out = gds.parent / "out"
    with pytest.raises(UtError) as e:
        block.run_block("allcells", lef=lef, gds_dir=gds, out=out, platform=gds.parent / "platform")
    msg = str(e.value)
    assert "DRT-0073" in msg and "u_buf2/X" in msg, msg


def test_block_lvs_catches_a_wrong_connection(routed, tmp_path):
    """The same flat layout against a CDL with one input of u_nand2 moved to another net."""
    from utpix.runners import kit_lvs
    cdl = (T / "out" / "allcells_lvs.cdl").read_text()
    assert "Xu_nand2 c d nand2 VDD VSS ut_nand2_1" in cdl
    bad = tmp_path / "bad.cdl"
    bad.write_text(cdl.replace("Xu_nand2 c d nand2", "Xu_nand2 c e nand2"))
    r = kit_lvs(T / "out" / "allcells_flat.gds", bad, "allcells", tmp_path / "lvs")
    assert not r.match
