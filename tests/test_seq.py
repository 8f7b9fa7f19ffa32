"""Sequential cells: the committed Liberty constraints and pulse widths separate a working
capture from a failing one on the extracted flop, the clocked Liberty reads in OpenSTA as a
flip-flop, and a cell without its state machine is refused."""
import pytest

from utpix import liberty as lib
from utpix.pex import extract
from utpix.seq import seq_of
from utpix.seqchar import CSLEWS, judge, search_deck
from utpix.spice import corner, run
from utpix.tech import BUILD, UtError, known_cells
from utpix.verify import ports

CELL = "ut_dffr_1"
MARGIN = 0.010   # ns either side of the committed value
WORK = BUILD / "test_seq"


def _committed(pin, kind, edge, rs, cs):
    """The committed typ table value at (related slew rs, constrained slew cs) on the grid."""
    g = lib.cell_group(lib.parse(lib.cell_path("typ", CELL)), CELL)
    p = next(p for p in g.get_groups("pin") if lib._arg(p) == pin)
    t = next(t for t in p.get_groups("timing") if lib._str(t.get("timing_type")) == f"{kind}_rising")
    i1, i2, v = lib.table(t, f"{edge}_constraint")
    return float(lib.interp(i1, i2, v, rs, cs))


def _mpw(pin, level):
    g = lib.cell_group(lib.parse(lib.cell_path("typ", CELL)), CELL)
    p = next(p for p in g.get_groups("pin") if lib._arg(p) == pin)
    return float(p.get(f"min_pulse_width_{level}"))


SPECS = [("setup", "D", "rise"), ("setup", "D", "fall"), ("hold", "D", "rise"), ("hold", "D", "fall"),
         ("recovery", "RN", "rise"), ("removal", "RN", "rise")]


@pytest.mark.skipif(CELL not in known_cells(), reason="no flip-flop in the library")
@pytest.mark.parametrize("kind,pin,edge", SPECS + [("mpw", "CLK", "high"), ("mpw", "CLK", "low"),
                                                     ("mpw", "RN", "active")])
def test_committed_constraint_separates_pass_from_fail(built, kind, pin, edge):
    """One deck: the copy MARGIN looser than the committed value captures as it should,
    the copy MARGIN tighter does not (the judge of the bisection that made the table)."""
    c = corner("typ")
    q = seq_of(CELL, *ports(CELL))
    net = extract(CELL, WORK / "pex")
    if kind == "mpw":
        rs = cs = None
        value = _mpw(pin, edge if edge != "active" else "low")
    else:
        rs = cs = CSLEWS[1]
        value = _committed(pin, kind, edge, rs, cs)
    text, wants = search_deck(q, c, net, (kind, pin, edge, rs, cs), [value - MARGIN, value + MARGIN])
    tight, loose = judge(c, run(WORK / f"{kind}_{pin}_{edge}" / "deck.sp", text), wants)
    assert loose and not tight, (value, tight, loose)


def test_opensta_sees_the_flop_as_a_register(tmp_path):
    import subprocess
    if CELL not in known_cells():
        pytest.skip("no flip-flop in the library")
    (tmp_path / "top.v").write_text(
        "module top (input clk, input d, input rn, output q);\n"
        f"  {CELL} u (.CLK(clk), .D(d), .RN(rn), .Q(q));\nendmodule\n")
    (tmp_path / "run.tcl").write_text(
        f"read_liberty {lib.merged_path('typ')}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
        "create_clock -name clk -period 2 [get_ports clk]\n"
        "puts \"REGS [llength [all_registers]]\"\n"
        "set_input_delay 0.5 -clock clk [get_ports {d rn}]\nreport_checks -path_delay max\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "run.tcl")],
                       capture_output=True, text=True)
    assert "REGS 1" in p.stdout, p.stdout + p.stderr
    assert "library setup time" in p.stdout, p.stdout


def test_a_sequential_cell_without_its_state_machine_is_refused(monkeypatch):
    import utpix.seq as seq
    monkeypatch.setattr(seq, "sizing", lambda cell: {"family": "x"})
    with pytest.raises(UtError, match="seq"):
        seq_of(CELL, ["CLK", "D", "RN"], ["Q"])
