* ut_cntbit_1: counter bit with enable and asynchronous active-low reset RN (Q = 0 while
* RN = 0). At the rising CLK edge Q toggles when EN and CI are both 1 and holds otherwise;
* CO = Q & EN & CI (carry/enable for the next bit: a ripple chain, CO -> CI, counts).
* Static; 36 transistors: the ut_tffr_1 flip-flop (22) with its master input TG fed from a
* TG mux d instead of sb, plus the enable and carry gates:
*   NAND2 N11/N12, P11/P12: TN = !(EN & CI);  inverter N13/P13: T = !TN
*   mux TGs N14/P14 (sb -> d while T = 1: N gate T, P gate TN) and N15/P15 (Q -> d while
*   T = 0: N gate TN, P gate T); master input TG N1/P1 (d -> m1, on while CLK = 0)
*   NOR2 N16/N17, P16/P17: CO = !(sb | TN) = Q & T (sb = QN inside the slave)
*   the rest as ut_tffr_1: clock inverter N0/P0, master NAND2 N5/N6/P5/P6 + inverter N7/P7
*   + feedback TG N2/P2, slave input TG N3/P3, NAND2 N8/N9/P8/P9, inverter N10/P10, feedback
*   TG N4/P4.
* Why this topology (the cheapest correct one found):
*   - d = T ? sb : Q is the next state (toggle or hold) as a 4-transistor TG mux on the
*     master input, using the slave's own complementary outputs: no XOR gate, no extra
*     inverter for QN (sb is QN already).
*   - The hold input must be Q, a static slave output. Taking the master's own f instead
*     (loading the master with itself when T = 0) fails: if T falls while CLK is low the
*     master has already loaded sb and the bit toggles (seen in tests/cases/cntbit_sim.py).
*     Gating the master TGs with T (series/parallel devices) fails the same way and costs
*     as much; gating the slave needs T stable through the high phase, which a ripple chain
*     breaks (CI changes just after the edge).
*   - CO as NOR(sb, TN): 4 transistors from two nets that exist anyway (an AND2 of Q and T
*     would be 6). Its series PMOS are 1.00 so CO rises fast enough into the next bit's NAND
*     at the slow corner.
*   - T and TN both needed (mux gates); the NAND2 + inverter is the cheapest AND.
* Asynchronous reset as ut_tffr_1 (RN forces f = 0 and sb = 1: Q = 0, CO = 0; released
* while CLK is high Q stays 0 to the next edge; released while CLK is low the master loads d).
* Widths as cells/ut_cntbit_1/sizing.yaml: NMOS 0.51 and PMOS 0.63 (the ut_tffr_1 row),
* inverters' PMOS 1.00, NOR PMOS 1.00. Not laid out yet (see the session report). Hand-written.
.SUBCKT ut_cntbit_1 CLK EN CI RN Q CO VDD VSS
*.PININFO CLK:I EN:I CI:I RN:I Q:O CO:O VDD:B VSS:B
MN0 cn CLK VSS VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MP0 cn CLK VDD VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN1 m1 cn d VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MP1 m1 CLK d VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN2 m1 CLK f VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MP2 m1 cn f VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN3 s1 CLK f VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MP3 s1 cn f VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN4 s1 cn Q VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MP4 s1 CLK Q VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN5 m2 m1 x VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MN6 x RN VSS VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MP5 m2 m1 VDD VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MP6 m2 RN VDD VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN7 f m2 VSS VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MP7 f m2 VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN8 sb RN y VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MN9 y s1 VSS VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MP8 sb s1 VDD VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MP9 sb RN VDD VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN10 Q sb VSS VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MP10 Q sb VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN11 TN EN x2 VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MN12 x2 CI VSS VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MP11 TN EN VDD VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MP12 TN CI VDD VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN13 T TN VSS VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MP13 T TN VDD VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN14 d T sb VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MP14 d TN sb VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN15 d TN Q VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MP15 d T Q VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN16 CO sb VSS VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MN17 CO TN VSS VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MP16 CO sb z VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP17 z TN VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
.ENDS
