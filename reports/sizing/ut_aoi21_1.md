# ut size ut_aoi21_1

`ut size ut_aoi21_1 --pso --corner typ --particles 20 --iters 5 --seed 0`: typ (mos_tt, 1.2 V, 25 C), magic extraction.

Method: the paper's PSO sizing (Naseri and Timarchi, Section IV-B, Eq. 7; `src/utpix/size/pso.py`: inertia 0.9 -> 0.4 linear, c1 = 2.0, c2 = 2.0, |v| <= 0.2 of the box, positions on the 0.005 um grid, the sizing file's widths as particle 1). Cost of a particle: the cell rebuilt by its family macro with those widths, the template deck and the kit DRC (between taps and in a mirrored abutment array), Magic extraction beside a tap, then ngspice over every input transition of `verify.tour` (outputs checked against the Icarus model), FO4 of ut_inv_1 on their own supply, inputs through two ut_inv_1 with the cell's power taken as in the paper's Fig. 8(b)/(c). PDP = worst 50 %-50 % delay x average power. Infeasible widths cost infinity.

Box: wn 0.300-0.810 um, wp 0.300-1.330 um. 60 of 100 particle evaluations feasible; 119 width vectors evaluated (duplicates within an iteration merged), 5 of them answered from the cache; wall time 9.8 min on 8 processes.

## Table II (the paper's form)

| point | widths (um) | power (uW) | delay (ps) | PDP (aJ) | EDP (e-29 Js) |
|---|---|---|---|---|---|
| minimum power | wn 0.670, wp 0.670 | 11.65 | 199.3 | 2322.6 | 46295 |
| sizing file (start) | wn 0.740, wp 0.900 | 12.58 | 159.7 | 2009.4 | 32095 |
| minimum PDP (PSO) | wn 0.695, wp 1.270 | 13.48 | 123.7 | 1668.2 | 20642 |

Minimum power point: all W = W_min = 0.300 um is infeasible (macro: ERROR: RuntimeError: ut_aoi21_1: no placement routed (60 tried; last: ut_aoi21_1: net A2 cannot reach its terminals)); the smallest common width that is feasible is 0.670 um.

PDP of the PSO point vs the sizing file: +17.0 % saved; vs the minimum power point: +28.2 % saved.

![convergence](ut_aoi21_1.png)

## Iterations

| iteration | best PDP (aJ) | best widths |
|---|---|---|
| 1 | 1699.0 | wn 0.715, wp 1.240 |
| 2 | 1699.0 | wn 0.715, wp 1.240 |
| 3 | 1668.2 | wn 0.695, wp 1.270 |
| 4 | 1668.2 | wn 0.695, wp 1.270 |
| 5 | 1668.2 | wn 0.695, wp 1.270 |

## Why particles were infeasible (one example per kind)

- macro: ERROR: RuntimeError: ut_aoi21_1: no placement routed (60 tried; last: ut_aoi21_1: net A2 cannot reach its terminals)
- kit DRC: 9 violations, first pSD.i
