* ut_tffr_1: positive-edge T flip-flop (toggles on every rising CLK edge) with asynchronous
* active-low reset RN (Q = 0 while RN = 0). Static; 22 transistors, the ut_dffr_1 latch pair
* with its master fed from the slave's NAND output sb (= QN) instead of a D pin:
*   clock inverter     N0/P0: cn = !CLK
*   master latch       input TG N1/P1 (sb -> m1, on while CLK = 0: N gate cn, P gate CLK)
*                      NAND2 N5/N6, P5/P6: m2 = !(m1 & RN); inverter N7/P7: f = !m2
*                      feedback TG N2/P2 (f -> m1, on while CLK = 1: N gate CLK, P gate cn)
*   slave latch        input TG N3/P3 (f -> s1, on while CLK = 1: N gate CLK, P gate cn)
*                      NAND2 N8/N9, P8/P9: sb = !(s1 & RN); inverter N10/P10: Q = !sb
*                      feedback TG N4/P4 (Q -> s1, on while CLK = 0: N gate cn, P gate CLK)
* Why: a T flip-flop is a D flip-flop with D = QN, and sb is QN already inside the slave
* (sb = !s1 = !Q while RN = 1), so the toggle costs no gate: no XOR, no extra inverter,
* the same 22 transistors as ut_dffr_1. Reset is dffr's: RN = 0 forces m2 = 1 (f = 0) and
* sb = 1 (Q = 0); released while CLK = 1 the slave holds s1 = f = 0 (Q stays 0 until the
* next rising edge); while CLK = 0 the master loads sb = 1, so the first edge after reset
* gives Q = 1. No node is ever driven by two sources at once.
* Layout (macros/tffr.rb, 24 sites = 38.7 um2, against 52.6 um2 for the kit's
* sg13g2_dfrbp_1, which needs its Q_N wired back to D): dffr's row with the master TG strip
* reversed (f | m1 | sb), so that sb reaches its column from the gap beside the clock
* inverter; two sites more than ut_dffr_1 for the breaks where the sb, f and RN wires change
* levels. The clocks run on poly: CLK on PB (N2, clock inverter, N3) and PT0 (P1), cn on PT
* (P2, P3) with jogs to N1 and N4.
* Widths as cells/ut_tffr_1/sizing.yaml: NMOS 0.51 and PMOS 0.63 in the row (the heights
* that leave three gap lanes across a rails column), the inverters' PMOS 1.00. Hand-written.
.SUBCKT ut_tffr_1 CLK RN Q VDD VSS
*.PININFO CLK:I RN:I Q:O VDD:B VSS:B
MN0 cn CLK VSS VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MP0 cn CLK VDD VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN1 m1 cn sb VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MP1 m1 CLK sb VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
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
.ENDS
