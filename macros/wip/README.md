# Work in progress: hand layouts not yet in the library

A macro here is kit-DRC clean and LVS-matches its hand CDL (cells/CELL/), but is not at
`macros/FAMILY.rb`, so `ut build --all` and every check skip it. Check one with the kit's
DRC/LVS by building it into a folder of its own (klayout -zz -r macros/wip/X.rb -rd
cell=CELL -rd out=DIR/CELL.gds, then utpix.checks.drc_layout / lvs_one with gds_dir=DIR).
Promote by moving it to macros/ with `require_relative "lib/utpix"`.
fa20.rb, fa22.rb and fa26.rb share the XOR-XNOR and carry mux in
macros/lib/facore.rb.

| macro | cell | sites | why not promoted yet |
|---|---|---|---|
| fa20.rb | ut_fa_hfa20t_1 | 15 | extracted verify fails at slow on S (the paper's unbuffered sum path) |
| fa17.rb | ut_fa_hfa17t_1 | 16 | extracted verify at slow: S late, one CO state at 1.012 V |
| cntbit.rb | ut_cntbit_1 | 34 | ready in the flows (kit DRC 0 and LVS match in `ut check`, `ut verify` typ/slow pass, tests/test_seq.py counts 16 steps with four extracted bits from this macro); its characterisation failed once on a clock-arc setup margin (fixed: clock edges 1 ns after the data) and the rerun (about 95 constraint searches x 3 corners) did not fit the session |
| fa26.rb | ut_fa_hfanb26t_2 | 21 | ready (kit DRC 0, LVS match, extracted verify typ/slow pass, the extracted 16-stage chain passes; 0.72x area, PDP 0.67x the kit composition in reports/compare_kit.md); only its three-corner characterisation did not fit the session |
| fa22.rb | ut_fa_hfa22t_1 | 17 | ready (extracted verify typ/slow pass, 0.58x area; not for ripple chains, its datasheet note says so); only its characterisation at three corners (about 130 adder decks each) did not fit the session: promote, then `ut char` x3 |

Promoted from here (now in macros/): dffr.rb, tffr.rb, cntbit.rb, hitlatch.rb (sequential
cells, once utpix.seq/seqchar existed), colbuf.rb (utpix.tristate) and mirror.rb.
cntbit.rb was in macros/ for part of the session and came back for its Liberty.
