"""The kit's run_drc.py (all rules incl. LU.a/LU.b, no density) on every cell."""
from utpix import faults
from utpix.checks import drc_all, drc_layout, drc_pitch
from utpix.layouts import H, Composer
from utpix.runners import kit_drc, pmap
from utpix.tech import BUILD, template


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


def test_taps_of_rows_sharing_a_rail_must_stand_in_one_column(built):
    """Aligned taps across a shared rail merge their ties; one site apart they break the
    kit rules (why the platform places taps in columns)."""
    def rows(shift):
        comp = Composer(f"taps_{shift}")
        comp.row(["ut_tap", "ut_inv_1", "ut_tap"])
        comp.row(["ut_fill_1"] * shift + ["ut_tap", "ut_inv_1", "ut_tap"], 0.0, 2 * H, mirror=True)
        return comp.write(BUILD / "taps" / f"taps_{shift}.gds")
    aligned, shifted = pmap(lambda k: {v.rule for v in kit_drc(rows(k), f"taps_{k}", BUILD / "taps" / f"run_{k}")}, [0, 1])
    assert aligned == set()
    assert shifted & {"Act.b", "Cnt.b", "pSD.a", "pSD.b"}, shifted


def test_abutment_array_rows_keep_their_taps_in_columns(built):
    """The mirrored row of the abutment array reverses the cells between taps, never the taps'
    places: with the whole row reversed, tap columns drift apart (Act.b/pSD.b, as above)."""
    from utpix.checks import logic_cells, reversed_between_taps
    from utpix.layouts import TAP, pair_sequence, split_at_pitch
    comp = Composer("taps_of_array")
    seq = split_at_pitch(comp, pair_sequence(logic_cells()))
    def taps(row):
        xs, x = [], 0.0
        for c in row:
            if c == TAP:
                xs.append(round(x, 3))
            x += comp.width(c)
        return xs
    mirrored = reversed_between_taps(seq)
    assert taps(mirrored) == taps(seq) and sorted(mirrored) == sorted(seq)
