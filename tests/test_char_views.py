"""Liberty (ut char), LEF (ut lef) and datasheets (ut datasheet): the committed views are
read by OpenSTA and liberty-parser, equal what the tools regenerate, agree with fresh
simulation off the index grid, and the checks catch a moved LEF pin and a halved delay."""
import json
import re
import shutil
import subprocess

import pytest

from utpix import char, lef
from utpix import liberty as lib
from utpix.logic import Arc, model
from utpix.pex import extract
from utpix.runners import pmap
from utpix.spice import corners
from utpix.tech import BUILD, ROOT, known_cells

from conftest import ut

TEST = BUILD / "char" / "test"
CORNERS = [c for c in corners() if lib.merged_path(c).exists()]
# Regenerated and compared with the committed files: one cell of each kind (and a
# two-input gate when the library has one); the rest of the library is a benchmark.
REGEN = [c for c in ("ut_inv_1", "ut_nand2_1", "ut_tiehi", "ut_decap_4") if c in known_cells()]
# Off the index grid: inside the second, fourth and sixth cells of the 7x7 grid.
OFFGRID = ((0.035, 0.0025), (0.07, 0.0057), (0.3, 0.022))
RESIM_TOL = 0.10
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _logic_cells():
    return [c for c in known_cells() if model(c).kind == "combinational"]


def test_typ_and_slow_libraries_are_committed():
    assert {"typ", "slow"} <= set(CORNERS)


@pytest.mark.parametrize("corner", CORNERS)
def test_merged_library_holds_every_cell_and_equals_its_per_cell_files(corner):
    text = lib.merged_path(corner).read_text()
    assert re.findall(r"^  cell \((\w+)\)", text, re.M) == known_cells()
    merged, missing = lib.merged_text(corner)
    assert not missing and merged == text


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_parser_reads_every_file(corner):
    files = [lib.merged_path(corner)] + sorted((lib.VIEWS / corner).glob("*.lib"))
    for f in files:
        g = lib.parse(f)
        assert g.group_name == "library", f
        assert float(g.get("nom_voltage")) == corners()[corner]["vdd"]
        assert float(g.get("nom_temperature")) == corners()[corner]["temp"]
    merged = lib.parse(lib.merged_path(corner))
    assert [lib._arg(c) for c in merged.get_groups("cell")] == known_cells()


def _netlist(cells):
    """A Verilog top that instantiates every cell once, every pin on a net."""
    from utpix.verify import ports
    ins, outs, body = [], [], []
    for i, c in enumerate(cells):
        a, y = ports(c)
        conn = [f".{p}(i{i}_{p})" for p in a] + [f".{p}(o{i}_{p})" for p in y]
        ins += [f"i{i}_{p}" for p in a]
        outs += [f"o{i}_{p}" for p in y]
        body.append(f"  {c} u{i} ({', '.join(conn)});")
    decl = [f"input {n}" for n in ins] + [f"output {n}" for n in outs]
    return f"module top ({', '.join(decl)});\n" + "\n".join(body) + "\nendmodule\n"


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_the_library_and_a_netlist_of_every_cell_without_warning(corner, tmp_path):
    (tmp_path / "top.v").write_text(_netlist(known_cells()))
    (tmp_path / "run.tcl").write_text(
        f"read_liberty {lib.merged_path(corner)}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
        "set_input_transition 0.05 [all_inputs]\nset_load 0.004 [all_outputs]\n"
        "report_checks -unconstrained -group_path_count 100\nreport_power\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(tmp_path / "run.tcl")], capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert not re.search(r"warning|error", out, re.I), out
    assert "data arrival time" in out and "Total" in out


# --- non-unate arcs (XOR): both senses and when conditions, rendered and read by STA -------

def _fake_tables(scale):
    t = [[scale * (0.01 + s + 5 * c) for c in char.LOADS] for s in char.SLEWS]
    return {k: t for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}


def test_non_unate_arcs_carry_both_senses_when_conditions_and_a_default(tmp_path):
    m = model("ut_xor2_1") if (ROOT / "views/verilog/ut_xor2_1.v").exists() else None
    if m is None:
        pytest.skip("no XOR model")
    arcs = m.arcs()
    assert {(a.pin, a.when, a.sense) for a in arcs} == {
        ("A", "!B", "positive_unate"), ("A", "B", "negative_unate"),
        ("B", "!A", "positive_unate"), ("B", "A", "negative_unate")}
    tabs = {a: _fake_tables(1 + i) for i, a in enumerate(arcs)}
    groups = char.timing_groups(m, "X", tabs)
    data = {"name": "ut_xor2_1", "kind": "combinational", "area": 1.0, "footprint": "xor2", "family": "x",
            "leakage": 1.0, "leakage_states": [],
            "pins": [{"name": "X", "direction": "output", "function": m.functions["X"], "max_capacitance": 0.06,
                      "timing": groups}] +
                    [{"name": p, "direction": "input", "max_transition": 1.0, "capacitance": 0.003,
                      "rise_capacitance": 0.003, "fall_capacitance": 0.003, "rise_range": (0.003, 0.003),
                      "fall_range": (0.003, 0.003)} for p in m.inputs]}
    text = lib.render_library("typ", [lib.render_cell(data)])
    g = lib.cell_group(lib.parse(text), "ut_xor2_1")
    ta = lib.timing_groups(g, "X", "A")
    assert sorted(w for w, _ in ta) == ["", "!B", "B"]
    default = dict(ta)[""]
    assert str(default.get("timing_sense")) == "non_unate"
    assert {str(t.get("timing_sense")) for w, t in ta if w} == {"positive_unate", "negative_unate"}
    # the default arc is the worst of the conditional ones
    i1, i2, v = lib.table(default, "cell_rise")
    assert v.max() == pytest.approx(max(max(max(r) for r in tabs[a]["cell_rise"]) for a in arcs if a.pin == "A"),
                                    rel=1e-5)
    f = tmp_path / "xor.lib"
    f.write_text(text)
    (tmp_path / "top.v").write_text("module top (input a, input b, output x);\n"
                                    "  ut_xor2_1 u (.A(a), .B(b), .X(x));\nendmodule\n")
    (tmp_path / "run.tcl").write_text(f"read_liberty {f}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
                                      "report_checks -unconstrained\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(tmp_path / "run.tcl")], capture_output=True, text=True)
    assert p.returncode == 0 and not re.search(r"warning|error", p.stdout + p.stderr, re.I), p.stdout + p.stderr


@pytest.mark.parametrize("verilog, inputs, want", [
    ("A & B ^ C", "ABC", "(A&B)^C"),          # Verilog: & binds tighter than ^
    ("~(A | B)", "AB", "!(A|B)"),
    ("S ? A1 : A0", ["A0", "A1", "S"], "(S&A1)|(!S&A0)"),
    ("A ~^ B", "AB", "!(A^B)"),
])
def test_verilog_assign_becomes_an_equivalent_liberty_function(verilog, inputs, want):
    from utpix.logic import _eval, _parse, _tokens, function
    inputs = list(inputs)
    e = _parse(_tokens(verilog))
    col = [_eval(e, {n: (r >> i) & 1 for i, n in enumerate(inputs)}) for r in range(1 << len(inputs))]
    assert function(f"assign Y = {verilog};", "Y", inputs, col) == want


# --- regenerated views equal the committed ones -------------------------------------------

@pytest.fixture(scope="module")
def regen(built):
    shutil.rmtree(TEST, ignore_errors=True)
    return char.characterise(REGEN, "typ", out=TEST, log=lambda *a: None)


@pytest.mark.parametrize("cell", REGEN)
def test_regenerated_liberty_is_bit_identical_to_the_committed(regen, cell):
    """ngspice on this machine is bit-reproducible (same deck, one thread): exact equality."""
    text = lib.cell_texts({cell: regen[cell]}, "typ")[cell]
    assert text == lib.cell_path("typ", cell).read_text()


def test_regenerated_lef_equals_the_committed(built):
    out = BUILD / "lef" / "test"
    lef.write(out)
    for name in ("utpix.lef", "utpix_tech.lef"):
        assert (out / name).read_text() == (lef.VIEWS / name).read_text(), name


def test_committed_lef_passes_the_lef_vs_gds_check(built):
    assert lef.check_lef(lef.VIEWS / "utpix.lef") == []


@pytest.mark.parametrize("cell, pin, dx", [("ut_inv_1", "A", 0.5), ("ut_inv_1", "Y", 0.02), ("ut_buf_2", "VDD", 0.1)])
def test_lef_vs_gds_check_catches_a_pin_moved_off_its_metal1(built, tmp_path, cell, pin, dx):
    bad = tmp_path / "utpix.lef"
    bad.write_text(lef.move_pin((lef.VIEWS / "utpix.lef").read_text(), cell, pin, dx))
    errors = lef.check_lef(bad)
    assert errors and all(e.startswith(cell) for e in errors), errors
    assert any(f"{cell}.{pin}" in e for e in errors)


def test_openroad_reads_the_lef_after_the_kit_tech_lef(tmp_path):
    exe = shutil.which("openroad")
    if not exe:
        pytest.skip("openroad not installed")
    from utpix.tech import pdk_root
    tech = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    (tmp_path / "r.tcl").write_text(f"read_lef {tech}\nread_lef {lef.VIEWS / 'utpix_tech.lef'}\n"
                                    f"read_lef {lef.VIEWS / 'utpix.lef'}\nexit\n")
    p = subprocess.run([exe, "-no_init", "-exit", str(tmp_path / "r.tcl")], capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and f"created {len(known_cells())} library cells" in out, out
    assert not re.search(r"\[(WARNING|ERROR)", out), out


# --- re-simulation off the index grid -------------------------------------------------------

def _table_value(lib_text, cell, arc, kind, slew, load, conditional):
    g = lib.cell_group(lib.parse(lib_text), cell)
    groups = dict(lib.timing_groups(g, arc.out, arc.pin))
    i1, i2, v = lib.table(groups[arc.when if conditional else ""], kind)
    return float(lib.interp(i1, i2, v, slew, load))


def offgrid_errors(lib_text, sims, tol=RESIM_TOL):
    """[(cell, arc, point, table, simulated, table value, relative error)] and the failures."""
    rows = []
    for s in sims:
        for kind in TABLES:
            edge = "rise" if "rise" in kind else "fall"
            e = next(x for x in s["edges"] if x["out"] == edge)
            sim = e["delay"] if kind.startswith("cell") else e["trans"]
            val = _table_value(lib_text[s["cell"]], s["cell"], s["arc"], kind, s["slew"], s["load"], s["conditional"])
            rows.append((s["cell"], s["arc"].key, (s["slew"], s["load"]), kind, sim, val, abs(val - sim) / abs(sim)))
    return rows, [r for r in rows if r[-1] > tol]


@pytest.fixture(scope="module")
def resim(built):
    cells = [c for c in _logic_cells() if lib.cell_path("typ", c).exists()]
    work = TEST / "offgrid"
    nets = dict(zip(cells, pmap(lambda c: extract(c, work / "pex"), cells)))
    jobs, models = [], {c: model(c, work / "model" / c) for c in cells}
    for c in cells:
        arcs = models[c].arcs()
        a = arcs[0]
        cond = sum(1 for x in arcs if (x.pin, x.out) == (a.pin, a.out)) > 1
        jobs += [(c, a, cond, s, l) for s, l in OFFGRID]

    def one(j):
        c, a, cond, s, l = j
        edges = char.simulate_point(c, a, "typ", s, l, nets[c], work / c, models[c])
        return {"cell": c, "arc": a, "conditional": cond, "slew": s, "load": l, "edges": edges}
    return pmap(one, jobs)


def test_one_arc_per_cell_resimulated_off_grid_matches_the_table(resim):
    texts = {s["cell"]: lib.cell_path("typ", s["cell"]).read_text() for s in resim}
    rows, bad = offgrid_errors(texts, resim)
    worst = max(rows, key=lambda r: r[-1])
    TEST.mkdir(parents=True, exist_ok=True)
    (TEST / "offgrid.json").write_text(json.dumps(
        {"tolerance": RESIM_TOL, "worst": [worst[0], worst[1], worst[2], worst[3], worst[-1]],
         "rows": [[r[0], r[1], r[2], r[3], r[4], r[5], r[6]] for r in rows]}, indent=1))
    print(f"\noff-grid worst error {worst[-1]:.2%}: {worst[0]} {worst[1]} {worst[3]} at {worst[2]}")
    assert not bad, bad
    assert len({r[0] for r in rows}) == len(_logic_cells())


def _halve(text, kind="cell_rise"):
    """The first `kind` table of the text with every value halved."""
    i = text.index(f"{kind} (")
    j = text.index("values (", i)
    k = text.index(");", j)
    vals = re.sub(r"-?\d+\.?\d*(?:e-?\d+)?", lambda m: f"{float(m.group()) / 2:.6g}", text[j + 8:k])
    return text[:j + 8] + vals + text[k:]


def test_resimulation_catches_a_halved_delay(resim):
    cell = resim[0]["cell"]
    good = lib.cell_path("typ", cell).read_text()
    texts = {s["cell"]: lib.cell_path("typ", s["cell"]).read_text() for s in resim}
    texts[cell] = _halve(good)
    assert texts[cell] != good
    _, bad = offgrid_errors(texts, resim)
    assert bad and all(r[0] == cell and r[3] == "cell_rise" for r in bad), bad


# --- the verbs' errors ----------------------------------------------------------------------

def _snapshot():
    return {p: p.stat().st_mtime_ns for p in (ROOT / "views" / "lib").rglob("*")}


@pytest.mark.parametrize("args", [["char", "ut_nosuch", "--corner", "typ"], ["char", "inv_1", "--corner", "hot"],
                                  ["char", "--corner", "typ"]])
def test_char_refuses_unknown_cell_or_corner_with_exit_2_and_writes_nothing(args):
    before = _snapshot()
    p = ut(*args)
    assert p.returncode == 2, p.stdout + p.stderr
    assert "ut: error:" in p.stderr
    assert _snapshot() == before
    assert not list((ROOT / "views" / "lib").rglob(".*.tmp"))


def test_every_cell_has_a_datasheet_with_its_picture():
    for c in known_cells():
        md = ROOT / "reports" / "datasheets" / f"{c}.md"
        assert md.exists(), c
        assert (ROOT / "reports" / "datasheets" / f"{c}.png").exists(), c
        assert f"]({c}.png)" in md.read_text()


def test_datasheet_markdown_is_current(built):
    from utpix.datasheet import gather, markdown
    for c in known_cells():
        md = ROOT / "reports" / "datasheets" / f"{c}.md"
        assert markdown(c, gather(c), md.with_suffix(".png")) == md.read_text(), c


def test_arc_key_is_stable():
    assert Arc("A", "X", (("B", 1),), "negative_unate").key == "A_X_B1"
