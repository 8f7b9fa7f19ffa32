* ut_dffr_1: positive-edge D flip-flop with asynchronous active-low reset RN (Q = 0 while
* RN = 0). Static; 22 transistors. Own topology:
*   clock inverter     N0/P0: cn = !CLK (the cell's only clock pin is CLK)
*   master latch       input TG  N1/P1 (D -> m1, on while CLK = 0: N gate cn, P gate CLK)
*                      NAND2     N5/N6, P5/P6: m2 = !(m1 & RN)
*                      inverter  N7/P7: f = !m2 (= m1 while RN = 1)
*                      feedback TG N2/P2 (f -> m1, on while CLK = 1: N gate CLK, P gate cn)
*   slave latch        input TG  N3/P3 (f -> s1, on while CLK = 1: N gate CLK, P gate cn)
*                      NAND2     N8/N9, P8/P9: sb = !(s1 & RN) (RN next to sb)
*                      inverter  N10/P10: Q = !sb (= s1 while RN = 1)
*                      feedback TG N4/P4 (Q -> s1, on while CLK = 0: N gate cn, P gate CLK)
* Why this topology: the master feedback TG and the slave input TG share the restored
* master output f, so the four TGs form two diffusion strips D | m1 | f and f | s1 | Q, one
* on each side of the clock inverter. CLK and cn then reach all eight clocked gates by poly
* (a bar under the NMOS, a lane above the PMOS, a lane below the NMOS and two jogs
* through the gap; cn enters its lane by one short Metal1 run), which leaves the Metal1
* lanes of the 3.36 um row to the data nets.
* Q is the end column of the slave strip and the output inverter's drain (shared).
* Reset: RN = 0 forces m2 = 1 (f = 0) and sb = 1 (Q = 0) through static gates: while CLK
* = 1 the master holds m1 = f = 0 and the slave passes f = 0 to s1; while CLK = 0 the
* slave feedback passes Q = 0 to s1. No node is ever driven by two sources at once.
* Active low (RESET_B of the kit's sg13g2_dfrbpq_1): the NAND2 forces its output high,
* which is the polarity this chain needs at m2 and sb, so no reset inverter is needed.
* D is not buffered (it drives m1 through N1/P1 while CLK = 0, as in a TG latch); Q is
* the slave loop's inverter output (it also drives the slave feedback TG). QN is not a
* pin (sb = QN exists inside, but a pin on the loop would add its load to it).
* Widths as cells/ut_dffr_1/sizing.yaml (layout macros/dffr.rb, 22 sites): NMOS 0.50 and
* PMOS 0.60 in the row, the two inverters wider (P7 1.00; N10 0.74 / P10 1.00). The slave
* NAND2's series order (RN next to sb) is the layout's. Hand-written.
.SUBCKT ut_dffr_1 CLK D RN Q VDD VSS
*.PININFO CLK:I D:I RN:I Q:O VDD:B VSS:B
MN0 cn CLK VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP0 cn CLK VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MN1 m1 cn D VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 m1 CLK D VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MN2 m1 CLK f VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP2 m1 cn f VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MN3 s1 CLK f VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP3 s1 cn f VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MN4 s1 cn Q VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP4 s1 CLK Q VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MN5 m2 m1 x VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN6 x RN VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP5 m2 m1 VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MP6 m2 RN VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MN7 f m2 VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP7 f m2 VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN8 sb RN y VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN9 y s1 VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP8 sb s1 VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MP9 sb RN VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MN10 Q sb VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP10 Q sb VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
.ENDS
