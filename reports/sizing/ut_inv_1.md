# ut size ut_inv_1

`ut size ut_inv_1 --pso --corner typ --particles 20 --iters 5 --seed 0`: typ (mos_tt, 1.2 V, 25 C), magic extraction.

Method: the paper's PSO sizing (Naseri and Timarchi, Section IV-B, Eq. 7; `src/utpix/size/pso.py`: inertia 0.9 -> 0.4 linear, c1 = 2.0, c2 = 2.0, |v| <= 0.2 of the box, positions on the 0.005 um grid, the sizing file's widths as particle 1). Cost of a particle: the cell rebuilt by its family macro with those widths, the template deck and the kit DRC (between taps and in a mirrored abutment array), Magic extraction beside a tap, then ngspice over every input transition of `verify.tour` (outputs checked against the Icarus model), FO4 of ut_inv_1 on their own supply, inputs through two ut_inv_1 with the cell's power taken as in the paper's Fig. 8(b)/(c). PDP = worst 50 %-50 % delay x average power. Infeasible widths cost infinity.

Box: wn 0.300-0.810 um, wp 0.300-1.330 um. 90 of 100 particle evaluations feasible; 103 width vectors evaluated (duplicates within an iteration merged), 3 of them answered from the cache; wall time 8.4 min on 8 processes.

## Table II (the paper's form)

| point | widths (um) | power (uW) | delay (ps) | PDP (aJ) | EDP (e-29 Js) |
|---|---|---|---|---|---|
| minimum power | wn 0.300, wp 0.300 | 9.37 | 154.0 | 1443.7 | 22240 |
| sizing file (start) | wn 0.740, wp 1.120 | 11.59 | 56.5 | 655.3 | 3704 |
| minimum PDP (PSO) | wn 0.700, wp 1.195 | 11.64 | 54.1 | 629.6 | 3406 |

Minimum power point: all W = W_min = 0.300 um.

PDP of the PSO point vs the sizing file: +3.9 % saved; vs the minimum power point: +56.4 % saved.

![convergence](ut_inv_1.png)

## Iterations

| iteration | best PDP (aJ) | best widths |
|---|---|---|
| 1 | 650.3 | wn 0.610, wp 1.050 |
| 2 | 650.3 | wn 0.610, wp 1.050 |
| 3 | 647.7 | wn 0.655, wp 1.090 |
| 4 | 636.3 | wn 0.675, wp 1.160 |
| 5 | 629.6 | wn 0.700, wp 1.195 |

## Why particles were infeasible (one example per kind)

- kit DRC: 32 violations, first CntB.h1
- kit DRC: 3 violations, first pSD.i
- kit DRC: 16 violations, first CntB.h1
- kit DRC: 12 violations, first CntB.h1
