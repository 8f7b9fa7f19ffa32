# Work in progress: hand layouts not yet in the library

A macro here is kit-DRC clean and LVS-matches its hand CDL (cells/CELL/), but is not at
`macros/FAMILY.rb`, so `ut build --all` and every check skip it. Check one with the kit's
DRC/LVS by building it into a folder of its own (klayout -zz -r macros/wip/X.rb -rd
cell=CELL -rd out=DIR/CELL.gds, then utpix.checks.drc_layout / lvs_one with gds_dir=DIR).
Promote by moving it to macros/ with `require_relative "lib/utpix"`.
fa20.rb and fa22.rb share the XOR-XNOR and carry mux in macros/lib/facore.rb.

| macro | cell | sites | why not promoted yet |
|---|---|---|---|
| dffr.rb | ut_dffr_1 | 22 | ut verify / ut char have no sequential benches |
| fa20.rb | ut_fa_hfa20t_1 | 15 | extracted verify fails at slow on S (the paper's unbuffered sum path) |
| mirror.rb | ut_fa_mirror28t_1 | 19 | ready: needs char, LEF, datasheet, allcells, then CI |
| fa17.rb | ut_fa_hfa17t_1 | 16 | extracted verify at slow: S late, one CO state at 1.012 V |
| hitlatch.rb | ut_hitlatch_1 | 6 | ut verify / ut char have no sequential benches (tests/cases/hitlatch_sim.py proves it) |
| colbuf.rb | ut_colbuf_2 | 11 | tri-state output: ut verify / ut char have no high-Z benches (proof: tests/cases/colbuf_sim.py, schematic and Magic extraction, typ and slow) |
| fa22.rb | ut_fa_hfa22t_1 | 17 | extracted verify passes typ and slow (slow CO high 1.028 V, 2 mV above the 95 % limit); the 16-stage ripple chain fails (unbuffered carry); needs char, LEF, datasheet |
| tffr.rb | ut_tffr_1 | 24 | ut verify / ut char have no sequential benches (tests/cases/tffr_sim.py passes, schematic and Magic extraction, typ and slow) |
| fa26.rb | ut_fa_hfanb26t_2 | 21 | extracted verify passes typ and slow (slow worst high 1.044 V, limit 1.026 V); needs char, LEF, datasheet; a subclass of FaCore (facore.rb unchanged) |
| cntbit.rb | ut_cntbit_1 | 34 | ut verify / ut char have no sequential benches (tests/cases/cntbit_sim.py passes, schematic and Magic extraction, typ and slow) |
