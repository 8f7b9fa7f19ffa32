# ut char benchmark

`ut char --all --corner C` run on this machine (nproc = 8, one ngspice thread per process,
8 parallel processes via utpix.runners.pmap), for the 16 library cells:
ut_aoi21_1, ut_buf_2/4, ut_decap_4, ut_fill_1/2/4, ut_inv_1/2/4, ut_nand2_1, ut_nand3_1,
ut_nor2_1, ut_tap, ut_tiehi, ut_tielo. Each run: Magic extraction of every cell, then
135 ngspice decks (one per arc and slew index, seven loads in each; one leakage deck per cell).

| corner | cells | decks | wall s | CPU (user) s |
|---|---|---|---|---|
| typ (mos_tt, 1.20 V, 25 C) | 16 | 135 | 143.0 | 532.0 |
| slow (mos_ss, 1.08 V, 125 C) | 16 | 135 | 115.9 | 510.9 |
| fast (mos_ff, 1.32 V, -40 C) | 16 | 135 | 112.1 | 500.8 |

Measured with `/usr/bin/time` while another user's single-threaded KLayout job shared the
machine (one core busy), so the wall times are an upper bound; CPU time does not depend on
that load (about 66 s of wall time per corner on 8 idle cores). Cost grows with the number of
arcs: 7 decks per sensitised (input, output, side-state) arc, e.g. inv 1 arc, nand2 2,
aoi21 5 (B1 has three side states), a full adder 18. Before ut_aoi21_1 and ut_nand3_1
existed (14 cells, 77 decks) the same runs took 85 s (typ), 72 s (slow), 101 s (fast) wall
under heavier load.

Time step: `.tran 1p` with a 1 ps maximum step. Against 0.1 ps the tables differ by at
most 0.15 % (delays) and 0.3 % (power) for ut_inv_1 and ut_buf_4 at slow; a 5 ps maximum
step is 4x faster but 4.6 % off, so it is not used.

The test file tests/test_char_views.py characterises only ut_inv_1, ut_nand2_1, ut_tiehi
and ut_decap_4 at typ (23 decks) plus three off-grid points of one arc per logic cell;
it runs in about 30 s.
