# Utpix

Utpix is a dense standard-cell library for the IHP SG13G2 open kit (1.2 V sg13_lv_nmos /
sg13_lv_pmos), aimed at pixel-counter read-out, plus the tools that build and prove it.
Cells sit on an 8-track row: SITE 0.48 x 3.36 um (the kit's rows are 3.78 um), VDD/VSS
rails on Metal1, pins on Metal1 at track points, Metal2 and up left free, tapless cells
and a TAP cell placed at a pitch derived from the latch-up rules. Every template number
lives in `tech/template.yaml`; `reports/cells.md` compares each cell's area with the kit's.

## Set up a fresh machine and run the main job

    make setup     # venvs: .venv (the `ut` command) and .venv-kpex (klayout-pex, Python 3.12)
    make cells     # ut build --all, qa, check (kit DRC + LVS), verify typ + slow, report

## Run the tests

    make test

## The `ut` command (in .venv/bin, or after `. .venv/bin/activate`)

    ut build --all          # every cell into build/gds/CELL.gds (+ its CDL), in parallel
    ut build inv_1          # one cell (ut_inv_1); an unknown name exits 2 and lists the cells
    ut qa                   # the template deck decks/qa.lydrc on every built cell
    ut check                # the kit's run_drc.py and run_lvs.py on every built cell
    ut verify --all --corner typ [--pex magic|kpex]   # extracted cells vs Verilog models
    ut report               # reports/cells.md
    ut char --all --corner typ   # Liberty: views/lib/typ/CELL.lib and views/lib/utpix_typ.lib
    ut lef                  # views/lef/utpix.lef + utpix_tech.lef (SITE) from build/gds, LEF-vs-GDS check
    ut datasheet --all      # reports/datasheets/CELL.md + CELL.png (beside the kit cell)

`ut check` runs the kit's DRC (all rules including LU.a/LU.b, no density) on each cell
between two taps and on an abutment array (every cell beside every other, three rows
mirrored to share rails, taps at the template pitch), and the kit's LVS (deep mode; its
exit code is ignored and its verdict read) on each cell flattened beside a tap, which
ties the tapless cell's NWell and substrate. A cell without transistors (fill, tap)
is compared with an inverter beside it.

`ut verify` extracts each cell beside a tap (Magic 8.3 with the kit's magicrc, or
klayout-pex 2.5D) into build/verify/, drives every input state and every single-input
transition through two ut_inv_1, loads each output with four ut_inv_1, and checks each
settled output against the Verilog model simulated by Icarus and within 5 % of VDD of
its rail (`reports/verify.md`). Corners are the kit's Liberty corners (tech/corners.yaml):
typ mos_tt 1.20 V 25 C, slow mos_ss 1.08 V 125 C, fast mos_ff 1.32 V -40 C.
Extraction is C-only (with coupling); Magic's extresist (R) is not used yet.

klayout-pex needs Python 3.12: `make setup` makes `.venv-kpex` with the machine's
Python 3.12 (pyenv's, or `python3.12`; set `PY312=` to another) and installs it there.

`ut char` extracts each cell (Magic, beside a tap) and simulates every sensitised arc on
a 7x7 grid of ideal input ramps (20-80 % slew 0.01, 0.025, 0.05, 0.1, 0.2, 0.45, 1 ns) and
grounded loads (0.5, 1.5, 4, 8, 15, 30, 60 fF), with the kit's Liberty units, thresholds
and operating conditions; method in src/utpix/char.py and in each Liberty header.
`reports/char_benchmark.md` has its run time.

## Layout of the tree

- `tech/template.yaml`: site, tracks, rails, well edge, tap pitch, layer map, rule values.
- `macros/`: one KLayout Ruby macro per cell family, `macros/lib/utpix.rb` the shared
  drawing library. `klayout -zz -r macros/inv.rb -rd cell=ut_inv_1 -rd out=X.gds`.
  `macros/gen.rb` + `macros/lib/cellgen.rb`: cells placed from their CDL (diffusion-sharing
  chains) and routed on Metal1/GatPoly by a negotiated-congestion router (ut_nand3_1,
  ut_aoi21_1). What the 3.36 um Metal1-only row can and cannot route: `reports/layout_limits.md`.
- Cells with a CDL and a Verilog model but no layout yet (the adder family) are listed at
  the end of `reports/cells.md`; `ut build --all` and the checks cover the laid-out cells.
- `cells/CELL/`: the hand-written CDL and the sizing file the macro reads.
- `decks/qa.lydrc`: the template deck. `views/verilog/`: the Verilog models.
- `src/utpix/`: `ut` and the shared runners (KLayout batch, kit DRC, kit LVS).
- `build/`: everything generated (git-ignored).

## Tools and packages

Uses the machine's KLayout, the kit under `$PDK_ROOT/ihp-sg13g2` (its run_drc.py and
run_lvs.py run with `/opt/eda/bin/python`, or `$PYTHON_EXE`) and Icarus Verilog. All
Python packages named by the project (klayout, numpy, scipy, pytest, liberty-parser,
jinja2, matplotlib, plus pyyaml) are served by PyPI; none was replaced.
