* ut_cntbit_1: counter bit with enable and asynchronous active-low reset RN (Q = 0 while
* RN = 0). At the rising CLK edge Q toggles when EN and CI are both 1 and holds otherwise;
* CO = Q & EN & CI (carry/enable for the next bit: a ripple chain, CO -> CI, counts).
* Static; 36 transistors: the ut_tffr_1 flip-flop (22) with its master input TG fed from d
* instead of sb, plus three static gates (14):
*   NAND2 N11/N12, P11/P12: TN = !(EN & CI)
*   NOR2 N13/N14, P13/P14 (series z): CO = !(TN | sb) = T & Q (sb = QN inside the slave)
*   AOI21 N15/N16 (series n1, sb at VSS), N17, P15/P16 (parallel, p), P17: d = !(TN & sb | CO)
*     = TN xor sb: T = 1 gives d = sb (toggle), T = 0 gives d = !sb = Q (hold)
*   the rest as ut_tffr_1: clock inverter N0/P0, master input TG N1/P1 (d -> m1, on while
*   CLK = 0), master NAND2 N5/N6/P5/P6 + inverter N7/P7 + feedback TG N2/P2, slave input TG
*   N3/P3, NAND2 N8/N9/P8/P9, inverter N10/P10, feedback TG N4/P4.
* Why this topology (changed from the first schematic, a TG mux d = T ? sb : Q with an
* inverter for T, same 36 T):
*   - The TG mux crosses its two select nets (N gate T over P gate TN and the reverse) between
*     three through columns (sb, d, Q); in the hand layout no Metal1 lane could reach the
*     enclosed select poly, and its hold input Q is at the other end of the slave. The AOI21
*     computes the same next state, TN xor sb, from nets that exist at the right end of the
*     slave (sb) and the new block (TN, CO): no T, no Q, no crossed gates, all static CMOS.
*   - The AOI's OR input is CO itself (CO = NOR(TN, sb) is the "both 0" term of the XOR), so
*     the XOR costs 6 transistors on top of the NOR that CO needs anyway.
*   - d is static (driven by the AOI), a function of sb and TN only: sb is stable while the
*     master is open (CLK = 0), so a late CI (ripple) only has to settle before the edge.
*     The hold input is !sb through the AOI, a static function of the slave, never the
*     master's own f (loading the master with itself fails when T falls while CLK is low).
* Asynchronous reset as ut_tffr_1 (RN forces f = 0 and sb = 1: Q = 0, CO = 0; released
* while CLK is high Q stays 0 to the next edge; released while CLK is low the master loads d).
* Widths as cells/ut_cntbit_1/sizing.yaml: NMOS 0.51 and PMOS 0.63 (the ut_tffr_1 row), the
* flip-flop's inverters' PMOS 1.00, the NOR's series PMOS 1.00 (with 0.63 CO reaches only
* 0.912 V in time at slow, the counter bit's schematic bench, now `ut verify`). Layout: macros/wip/cntbit.rb
* (34 sites). Hand-written.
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
MN13 CO TN VSS VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MN14 CO sb VSS VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MP13 z TN VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP14 CO sb z VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN15 n1 sb VSS VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MN16 d TN n1 VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MN17 d CO VSS VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MP15 d TN p VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MP16 d sb p VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MP17 p CO VDD VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
.ENDS
