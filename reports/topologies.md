# Topologies: the Naseri and Timarchi hybrid full-adder family (schematic level)

Source: H. Naseri, S. Timarchi, "Low-Power and Fast Full Adder by Exploring New XOR and
XNOR Gates", IEEE TVLSI 2018 (`/work/shared/refs/000_dbc63933e4010391.txt`). Its figures
are not in the text. Each circuit below comes from the paper's prose, transistor names,
transistor counts, Table I and eqs. (1)-(4). Hand-written CDLs are in `cells/CELL/CELL.cdl`,
models in `views/verilog/`. The proof is `tests/test_topologies.py`.

**Stale figures.** The tables below were measured with the first schematic widths. The
widths of ut_fa_hfa20t_1, ut_fa_hfa22t_1, ut_fa_hfanb26t_2 and ut_fa_mirror28t_1 changed
for their layouts (each CDL header gives them and why); tests/test_topologies.py runs the
current widths, on the extracted netlist for every adder in the library (mirror28t,
hfa22t, hfanb26t), and reports/compare_kit.md has their measured figures against the kit.

**Method.** Each CDL becomes X lines (`utpix.netlist.cdl_to_spice`). Diffusion areas are
estimated by the model; there are no wires. The netlist is then checked by
`utpix.verify.verify_logic`:
- every ordered pair of input states (57 vectors for 3 inputs, 13 for 2);
- 1 ns per state;
- inputs driven through two extracted `ut_inv_1`, and each output loaded by four;
- each settled output, sampled at 0.95 ns, must match Icarus and lie within 5 % of VDD of its rail.

The test then runs the 16-stage ripple chain (`utpix.chain`) on the Magic extraction of each adder that has a layout (beside a tap, as `ut verify`) and on the schematic of the others:
- CO goes straight to the next CI, with no buffers;
- all stages are in propagate (A != B), CI toggles, and this is done for both A=1/B=0 and A=0/B=1;
- 10 ns per state, which is 100 MHz, the n-CFA frequency of the paper's Table III;
- each S and the last CO are loaded by FO4.

Delay per stage is the CI -> CO(16) 50 % delay divided by 16. "Settle" is the time until
the output stays within 5 % of its rail.

## Reading of each figure

| cell | T | figure | reading (nets) |
|---|---|---|---|
| ut_xor2_1 | 7 | Fig. 2(b) XOR | N1/P1: an=!A. N2(A) over N3(B): X to VSS. P2(A) passes B, P3(B) passes A (the 4T XOR of Fig. 2(a), weak 0 at AB=00). N4(an) passes B, which gives a strong 0 at AB=00. |
| ut_xnor2_1 | 7 | Fig. 2(b) XNOR | The dual of the XOR. P3(B) over P2(A): VDD to Y, A next to the output as N2 in the XOR (the layout's stack order). N2(A) passes B, N3(B) passes A. P4(an) passes B, which gives a strong 1 at AB=11. Output Y, as the kit names it. |
| ut_xorxnor2_1 | 12 | Fig. 2(e) | The XOR and XNOR above sharing N1/P1 (7+7-2 = 12, 6N+6P as in Table I). The XNOR stack is reversed (B next to VDD) to even out the A/B load. No feedback pair. Outputs X, XN. |
| ut_mux2_1 | 6 | Fig. 8(a) + select inverter | The TG mux: N1(SN)/P1(S) pass A0, N2(S)/P2(SN) pass A1. SN comes from an internal inverter N0/P0. The pins are A0 A1 S -> X, as in the kit. |
| ut_fa_hfa20t_1 | 20 | Fig. 6(a) | Fig. 2(e) gives xo/xn. Sum = CI ? xn : xo as a transmission function: N7(CI) passes xn, P7(CI) passes xo, and the TG N8(xn)/P8(xo) passes CI. Carry: N9(xn) passes A, P10(xo) passes B, and the TG N10(xo)/P9(xn) passes CI. |
| ut_fa_hfa17t_1 | 17 | Fig. 6(b) | The Fig. 2(b) XOR, then NOT N5/P4 makes xn from xo. The Sum and carry muxes are those of HFA-20T. |
| ut_fa_hfa22t_1 | 22 | Fig. 6(e) | Fig. 2(e), plus NOT(CI) -> cin (N7/P7). Sum: a TG mux selected by xo/xn with data CI/cin. Carry as in HFA-20T. |
| ut_fa_hfanb26t_2 | 26 | Fig. 6(d) | Fig. 2(e), plus ab=!an, cin=!CI and cb=!cin ("three additional NOT gates"). Sum: TG mux xn->cb, xo->cin. Carry: TG mux xn->ab, xo->cb. |
| ut_fa_mirror28t_1 | 28 | mirror adder | con = !maj by a 5+5 mirror. sn = !S by a 7+7 mirror (con gated). Two output inverters. |
| ut_ha_1 | 13 | own | S: the Fig. 2(b) XOR (7T). CO: a static NAND2 plus inverter (6T), so the carry is restored and loads A and B only with gates. |

Ambiguities and how they were decided:
- **Fig. 2(b) XOR.** The net list follows from eqs. (1)-(4):
  - C_out = N4 + P2 + P3 + N2 and C_X = N2 + N3, so X is the node between N2 and N3.
  - The gates of N3 and P3 switch with B, and so do the diffusions of P2 and N4.
  - "A to the NOT gate and N2; B to an nMOS diffusion".
  - Fig. 2(c) has N2 charging X to VDD-Vtn at AB=10.

  This reading is full-swing in every state. It is confirmed by simulation.
- **Fig. 2(e) has no feedback pair.** The brief mentions one, but the paper's text rules it
  out: the paper faults output feedback in Fig. 1(c)-(f) and says its own XOR-XNOR and
  its conclusion have none. The transistor count (12 = two Fig. 2(b) gates sharing one
  NOT) and Table I (N1-N6, P1-P6) leave no room for a pair either. The A/B "connected as
  shown in Fig. 2(e)" cannot be seen. The only free choice is the series-stack order, and
  it was used to even out the input load.
- **HFA-20T/17T Sum.** "Only XOR, XNOR and C are used" and there is no C̅. The only
  full-swing 4T reading is therefore the transmission function above. When xo=1, N7/P7
  act as an inverter of CI whose rails are xn and xo.
- **Table I.** The scraped Table I is garbled, and the paper is 65 nm. Widths are my own,
  0.30-0.74 um for NMOS and 0.45-1.12 um for PMOS (`sizing.yaml`).
- **Mux select.** The mux's select complement is made inside the cell. An SN pin would
  allow the illegal states S = SN, where A0 fights A1. Neither verify nor a router can
  exclude those states.

## Schematic-level results (`verify_logic`, FO4, every ordered state pair)

| cell | typ worst delay | typ verdict | slow worst delay | slow verdict |
|---|---|---|---|---|
| ut_xor2_1 | 116 ps | pass | 177 ps | pass |
| ut_xnor2_1 | 119 ps | pass | 182 ps | pass |
| ut_xorxnor2_1 | 151 ps | pass | 232 ps | pass |
| ut_mux2_1 | 104 ps | pass | 163 ps | pass |
| ut_ha_1 | 128 ps | pass | 202 ps | pass |
| ut_fa_hfa20t_1 | 298 ps | pass (worst high 1.191 V) | 460 ps | **FAIL**: S high 0.909-1.014 V at 0.95 ns |
| ut_fa_hfa17t_1 | 313 ps | pass (worst high 1.190 V) | 481 ps | **FAIL**: S high 0.913-1.025 V at 0.95 ns |
| ut_fa_hfa22t_1 | 223 ps | pass | 348 ps | pass (worst high 1.049 V) |
| ut_fa_hfanb26t_2 | 210 ps | pass | 333 ps | pass |
| ut_fa_mirror28t_1 | 283 ps | pass | 445 ps | pass |

The HFA-20T/17T failures at slow are a matter of speed, not logic. They happen in the
states with CI=0 and A != B, where S = 1 must come from xo. That path runs from the ut_inv_1
driver through P2/P3 and then P7 (or P5): three PMOS in series into FO4. At mos_ss,
1.08 V and 125 C, S crosses 50 % at about 0.5-0.6 ns and 95 % only at 1.03-1.14 ns. It is
at the rail by 1.5 ns (checked with a 3 ns state period: every state then passes). Even
the driver's output is only at 1.02-1.05 V at 0.95 ns, because it sees the load through
the pass devices.

Narrowing the carry-mux and Sum-TG devices to take load off xo and xn leaves S failing
(5 errors). Narrowing them further adds CO failures (9 errors). Every
reading of a 20T/17T Sum has this path, because without C̅ the "1 when CI=0" must come
from xo. HFA-22T avoids it: its Sum data come from CI and the cin inverter. The tolerance
was not touched. The test asserts that these two fail on S alone, then marks them xfail with the measured
reason. If they ever pass, the test fails until the list is updated.

## 16-stage ripple chain (10 ns per state)

| cell | typ per stage | typ last CO (50 %) | typ verdict | slow per stage | slow last CO | slow verdict |
|---|---|---|---|---|---|---|
| ut_fa_hfa20t_1 | 345 ps | 5.52 ns | **FAIL**: stages 5-15 not within 5 % at 9.5 ns | 559 ps | 8.94 ns | **FAIL**: stages 1-15 |
| ut_fa_hfa17t_1 | 340 ps | 5.44 ns | **FAIL**: stages 5-15 | 551 ps | 8.82 ns | **FAIL**: stages 1-15 |
| ut_fa_hfa22t_1 | 281 ps | 4.50 ns | **FAIL**: stages 10-15 (last settles at 9.82 ns) | 460 ps | 7.35 ns | **FAIL**: stages 2-15 |
| ut_fa_hfanb26t_2 | 167 ps | 2.67 ns | pass, settled 2.89 ns | 270 ps | 4.32 ns | pass, settled 4.65 ns |
| ut_fa_mirror28t_1 | 165 ps | 2.64 ns | pass, settled 2.82 ns | 257 ps | 4.11 ns | pass, settled 4.40 ns |

Why the three unbuffered hybrids fail:
- Their CO is CI passed through one TG per stage, so a 16-stage chain is one RC line of
  16 TGs hanging off the first CI driver, with every S mux and the FO4 loads on it.
- The 50 % edge reaches stage 16 inside the period (4.5-8.9 ns). The line's tail does not:
  while the far end is still charging, current through the upstream TGs holds even stage
  1-2 a few percent off the rail.
- With 20 ns per state at slow, all three settle correctly at every stage (see
  `test_unbuffered_chains_settle_given_time`).
- This matches the paper's Table III, where HFA-20T/17T and HFA-22T "Failed" from 16 and
  32 stages at 100 MHz.

HFA-NB-26T and the mirror adder restore the carry at every stage. Their per-stage delay
is constant, at about 165 ps typ and 260-270 ps slow.

## Notes

- **Drive of ut_fa_hfanb26t_2.** "x2" is the requested name, not its drive. Its CO at
  VDD/2 sinks 142 uA and sources 99 uA (typ, schematic). ut_inv_1 gives 253 and 193 uA.
  CO passes through a TG after a 0.74/1.12 inverter, and the per-transistor width limits
  of the 3.36 um row allow no more within 26 devices. As drawn it is roughly a x0.5 cell.
- **Unbuffered outputs.** The XOR/XNOR/XOR-XNOR, the mux data path, the HA sum and the
  S/CO of HFA-20T/17T/22T are driven from the input pins through pass devices. Liberty
  timing must model them as such, and the datasheet should say so.
- All numbers here are schematic level. Layout parasitics will slow every path.
