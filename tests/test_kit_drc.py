"""The kit's run_drc.py (all rules incl. LU.a/LU.b, no density) on every cell."""
from utpix import faults
from utpix.checks import drc_all, drc_layout, drc_pitch
from utpix.runners import kit_drc, pmap
from utpix.tech import template


def test_zero_violations_between_taps_and_in_abutment_array(built):
    vs = drc_all()
    assert vs == [], "\n".join(map(str, vs[:20]))


def test_drc_catches_metal1_below_spacing(built):
    d = faults.m1_space()
    gds, _ = drc_layout(["ut_inv_1"], d / "drc.gds", gds_dir=d)
    assert "M1.b" in {v.rule for v in kit_drc(gds, "utpix_drc", d / "run")}


def test_tap_pitch_is_within_latchup_reach(built):
    tap = template()["tap"]
    pitch = tap["pitch_sites"] * template()["site"]["width"]
    assert pitch <= 2 * tap["lu_reach"] + tap["ntie"][0]
    ok, past, far = pmap(drc_pitch, [tap["pitch_sites"], 85, 89])
    assert not ok & {"LU.a", "LU.b"}, ok
    assert "LU.a" in past            # 85 sites = 40.80 um: first pitch past the bound
    assert {"LU.a", "LU.b"} <= far
