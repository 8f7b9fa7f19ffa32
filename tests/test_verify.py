"""ut verify: extracted netlists against the Verilog models, at typ and slow."""
import itertools

import pytest

from utpix import faults
from utpix.runners import pmap
from utpix.spice import SpiceError, run
from utpix.tech import BUILD, known_cells
from utpix.verify import SWING, tour, verify_cell

CORNERS = ("typ", "slow")


@pytest.fixture(scope="module")
def results(built):
    jobs = list(itertools.product(known_cells(), CORNERS))
    return dict(zip(jobs, pmap(lambda j: verify_cell(*j), jobs)))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", known_cells())
def test_extracted_cell_matches_its_verilog_model(results, cell, corner):
    r = results[(cell, corner)]
    assert r.ok, r.errors
    assert r.vectors >= 1


def test_logic_outputs_reach_the_rails_within_swing(results):
    from utpix.spice import corner as corner_of
    for (cell, corner), r in results.items():
        vdd = corner_of(corner)["vdd"]
        if r.worst_high is not None:
            assert r.worst_high >= (1 - SWING) * vdd, (cell, corner)
        if r.worst_low is not None:
            assert r.worst_low <= SWING * vdd, (cell, corner)


def test_inverter_delay_is_measured_and_slow_is_slower(results):
    typ, slow = results[("ut_inv_1", "typ")], results[("ut_inv_1", "slow")]
    assert 5e-12 < typ.worst_delay < slow.worst_delay < 500e-12


def test_decap_has_capacitance_and_fill_does_not_short(results):
    assert results[("ut_decap_4", "typ")].cap > 3e-15
    assert results[("ut_fill_4", "typ")].leakage < 1e-12


# The other extraction engines at typ, and how far their worst delay may stray from
# Magic's C-only figure: kpex is a different field solver; extresist adds the wires' R
# (a few ps) and regroups the capacitance.
OTHER_ENGINES = {"kpex": 0.10, "magic-rc": 0.15}


@pytest.fixture(scope="module")
def engine_results(built):
    jobs = list(itertools.product(OTHER_ENGINES, known_cells()))
    return dict(zip(jobs, pmap(lambda j: verify_cell(j[1], "typ", engine=j[0]), jobs)))


@pytest.mark.parametrize("cell", known_cells())
@pytest.mark.parametrize("engine", OTHER_ENGINES)
def test_other_extraction_matches_the_verilog_model(engine_results, engine, cell):
    r = engine_results[(engine, cell)]
    assert r.ok, r.errors


@pytest.mark.parametrize("engine", OTHER_ENGINES)
def test_other_extraction_delays_agree_with_magic(results, engine_results, engine):
    for cell in known_cells():
        m, r = results[(cell, "typ")], engine_results[(engine, cell)]
        if m.worst_delay is not None:
            assert abs(r.worst_delay - m.worst_delay) < OTHER_ENGINES[engine] * m.worst_delay, cell


@pytest.mark.parametrize("k", [1, 2, 3])
def test_tour_walks_every_single_input_transition_once(k):
    states = tour(k)
    edges = list(zip(states, states[1:]))
    assert all(bin(a ^ b).count("1") == 1 for a, b in edges)
    assert len(edges) == len(set(edges)) == k * 2 ** k


@pytest.mark.parametrize("k", [1, 2, 3])
def test_multi_tour_walks_every_ordered_pair_of_states(k):
    states = tour(k, multi=True)
    edges = list(zip(states, states[1:]))
    n = 2 ** k
    assert len(edges) == len(set(edges)) == n * (n - 1)


@pytest.mark.parametrize("fault", [faults.swap_labels, faults.cut_inner])
def test_verify_catches_fault(built, fault):
    d = fault()
    r = verify_cell("ut_buf_2", "typ", gds_dir=d, out=d / "verify")
    assert not r.ok


@pytest.mark.parametrize("fault", [lambda: faults.swap_labels("ut_dffr_1", "CLK", "D"),
                                   lambda: faults.cut_wire("ut_dffr_1")], ids=["clk_d_swapped", "inner_wire_cut"])
def test_clocked_verify_catches_flop_fault(built, fault):
    d = fault()
    r = verify_cell("ut_dffr_1", "typ", gds_dir=d, out=d / "verify")
    assert not r.ok


def test_clocked_sequence_covers_reset_in_both_clock_phases_and_every_data_value():
    from utpix.seq import seq_of, stimulus
    from utpix.verify import ports
    q = seq_of("ut_dffr_1", *ports("ut_dffr_1"))
    events, checks = stimulus(q)
    clk = sorted(t for t, p, v in events if p == "CLK")
    high = [(a, b) for a, b in zip(clk[1::2], clk[2::2])]  # (rise, fall) pairs after t = 0
    resets = [t for t, p, v in events if p == "RN" and v == 0 and t > 0]
    assert any(any(a < t < b for a, b in high) for t in resets)          # while CLK is high
    assert any(all(not a < t < b for a, b in high) for t in resets)      # while CLK is low
    assert {v for t, p, v in events if p == "D"} == {0, 1}
    assert len(checks) >= 4 * 24


def test_ngspice_error_names_the_deck(tmp_path):
    with pytest.raises(SpiceError, match="bad.sp"):
        run(tmp_path / "bad.sp", "* bad\nX1 a b nosuchsubckt\n.tran 1p 1n\n.end\n")
