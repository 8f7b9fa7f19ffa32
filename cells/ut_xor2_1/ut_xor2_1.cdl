* ut_xor2_1: X = A ^ B. Naseri & Timarchi (TVLSI 2018) Fig. 2(b), proposed full-swing XOR,
* 7 transistors (Fig. 1(b) has 6). Read from the text, Table I (N1 P1 N2 P2 N3 P3 N4) and
* eqs. (1)-(4): N1/P1 = NOT(A) -> AN (off the critical path); N2 (gate A) over N3 (gate B)
* in series from X to VSS through node nd1 (AB=11 -> strong 0; at AB=10 N2 charges nd1 to
* VDD-Vtn, Fig. 2(c)); P2 (gate A) passes B and P3 (gate B) passes A (the 4T XOR of
* Fig. 2(a), weak 0 at AB=00); N4 (gate AN) passes B, the one added device that makes
* AB=00 a strong 0. Every state has a full-swing path; X is driven from the B pin through
* P2/N4 (the inputs are not buffered). A is on the NOT gate and the smaller N2, as the
* paper advises. Hand-written.
.SUBCKT ut_xor2_1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN1 AN A VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP1 AN A VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MN2 X A nd1 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN3 nd1 B VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN4 X AN B VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP2 X A B VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MP3 X B A VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
.ENDS
