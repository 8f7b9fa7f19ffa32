# ut size ut_nand3_1

`ut size ut_nand3_1 --pso --corner typ --particles 20 --iters 5 --seed 0`: typ (mos_tt, 1.2 V, 25 C), magic extraction.

Method: the paper's PSO sizing (Naseri and Timarchi, Section IV-B, Eq. 7; `src/utpix/size/pso.py`: inertia 0.9 -> 0.4 linear, c1 = 2.0, c2 = 2.0, |v| <= 0.2 of the box, positions on the 0.005 um grid, the sizing file's widths as particle 1). Cost of a particle: the cell rebuilt by its family macro with those widths, the template deck and the kit DRC (between taps and in a mirrored abutment array), Magic extraction beside a tap, then ngspice over every input transition of `verify.tour` (outputs checked against the Icarus model), FO4 of ut_inv_1 on their own supply, inputs through two ut_inv_1 with the cell's power taken as in the paper's Fig. 8(b)/(c). PDP = worst 50 %-50 % delay x average power. Infeasible widths cost infinity.

Box: wn 0.300-0.810 um, wp 0.300-1.330 um. 48 of 100 particle evaluations feasible; 119 width vectors evaluated (duplicates within an iteration merged), 11 of them answered from the cache; wall time 5.1 min on 8 processes.

## Table II (the paper's form)

| point | widths (um) | power (uW) | delay (ps) | PDP (aJ) | EDP (e-29 Js) |
|---|---|---|---|---|---|
| minimum power | wn 0.670, wp 0.670 | 7.37 | 156.2 | 1151.1 | 17982 |
| sizing file (start) | wn 0.740, wp 0.900 | 8.17 | 151.5 | 1237.2 | 18747 |
| minimum PDP (PSO) | wn 0.810, wp 0.675 | 7.78 | 133.9 | 1041.2 | 13940 |

Minimum power point: all W = W_min = 0.300 um is infeasible (macro: ERROR: RuntimeError: ut_nand3_1: no placement routed (60 tried; last: gate B at slot 5: no place for a contact)); the smallest common width that is feasible is 0.670 um.

PDP of the PSO point vs the sizing file: +15.8 % saved; vs the minimum power point: +9.5 % saved.

![convergence](ut_nand3_1.png)

## Iterations

| iteration | best PDP (aJ) | best widths |
|---|---|---|
| 1 | 1061.7 | wn 0.775, wp 0.670 |
| 2 | 1050.7 | wn 0.795, wp 0.675 |
| 3 | 1050.7 | wn 0.795, wp 0.675 |
| 4 | 1050.7 | wn 0.795, wp 0.675 |
| 5 | 1041.2 | wn 0.810, wp 0.675 |

## Why particles were infeasible (one example per kind)

- macro: ERROR: RuntimeError: ut_nand3_1: no placement routed (60 tried; last: gate B at slot 5: no place for a contact)
- kit DRC: 9 violations, first pSD.i
