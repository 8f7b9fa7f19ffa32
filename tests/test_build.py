import klayout.db as db

from conftest import ut
from utpix.tech import GDS, cdl, known_cells, sizing, template


def test_build_all_writes_each_cell_and_its_cdl(built):
    for c in known_cells():
        ly = db.Layout()
        ly.read(str(built / f"{c}.gds"))
        assert [x.name for x in ly.top_cells()] == [c]
        assert (built / f"{c}.cdl").read_text() == cdl(c).read_text()


def test_cell_widths_follow_sizing_and_inv_1_is_three_sites(built):
    bnd = template()["layers"]["prBoundary"]
    for c in known_cells():
        ly = db.Layout()
        ly.read(str(built / f"{c}.gds"))
        w = ly.top_cell().dbbox_per_layer(ly.layer(*bnd)).width()
        assert abs(w - sizing(c)["sites"] * 0.48) < 1e-6, c
    assert sizing("ut_inv_1")["sites"] == 3


def test_unknown_cell_exits_2_lists_cells_and_writes_nothing(built):
    before = sorted(p.name for p in GDS.iterdir())
    p = ut("build", "inv_1", "no_such_cell")
    assert p.returncode == 2
    assert "unknown cell 'no_such_cell'" in p.stderr and "ut_inv_1" in p.stderr
    assert sorted(p.name for p in GDS.iterdir()) == before


def test_short_name_builds(built):
    p = ut("build", "inv_1")
    assert p.returncode == 0 and "ut_inv_1.gds" in p.stdout


def test_missing_pdk_is_a_clear_error(tmp_path):
    import os
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    p = ut("report", env=env)
    assert p.returncode == 1 and "IHP SG13G2 kit not found" in p.stderr
