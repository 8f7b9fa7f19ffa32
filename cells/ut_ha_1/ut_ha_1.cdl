* ut_ha_1: S = A ^ B, CO = A & B. Own topology, 13 transistors: the full-swing XOR of
* Naseri & Timarchi Fig. 2(b) for S (N1-N4, P1-P3, as ut_xor2_1: no NOT gate on the
* sum path) and a static NAND2 + inverter for CO (N5/N6 in series, P5 || P6 -> cn;
* N7/P7 -> CO). Why: the carry of a half adder feeds carry logic or a counter, so it is
* restored and buffered by static CMOS, and it loads A and B only with gates; the sum
* takes the 7-device pass XOR (the static 12-device XOR would double its size). S is
* driven from the B pin through P2/N4 (not buffered). Widths from the layout
* (sizing.yaml, 11 sites): the XOR as ut_xor2_1 (NMOS 0.50 for the AN lane below it,
* PMOS 0.60 for two Metal1 lanes above it); N5/N6 share the XOR NMOS strip (0.50);
* P5/P6/P7 share one 0.90 strip under the B poly lane; N7 0.74 on its own strip.
* Hand-written.
.SUBCKT ut_ha_1 A B S CO VDD VSS
*.PININFO A:I B:I S:O CO:O VDD:B VSS:B
MN1 an A VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP1 an A VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MN2 S A nd1 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN3 nd1 B VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN4 S an B VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP2 S A B VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MP3 S B A VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MN5 cn A nd2 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN6 nd2 B VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP5 cn A VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MP6 cn B VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MN7 CO cn VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP7 CO cn VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
.ENDS
