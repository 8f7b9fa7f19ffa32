* ut_xorxnor2_1: X = A ^ B, XN = !(A ^ B) at once. Naseri & Timarchi (TVLSI 2018)
* Fig. 2(e), proposed XOR-XNOR, 12 transistors (Table I: N1..N6, P1..P6): the XOR and
* the XNOR of Fig. 2(b) sharing one NOT(A) (7 + 7 - 2). No feedback pair: the paper
* names output feedback as the fault of Fig. 1(c)-(f) and says Fig. 2(e) has none; each
* output has its own full-swing path in every state.
*   NOT:  N1/P1  AN = !A
*   XOR:  N2 (A) over N3 (B) from X to VSS (node nd1); N4 (AN) passes B; P2 (A) passes B;
*         P3 (B) passes A.
*   XNOR: P4 (B) over P5 (A) from VDD to XN (node pu1: stack order swapped, B nearer the
*         rail, to even the A/B input load as the paper does for Fig. 2(e); it is also
*         the order that puts the whole PMOS on one diffusion strip with the gate order
*         of the NMOS); N5 (A) passes B; N6 (B) passes A; P6 (AN) passes B.
* Inputs are not buffered: both outputs are driven from the A/B pins through pass
* devices. Output names X (XOR) and XN (its complement). Widths from the layout
* (sizing.yaml): one NMOS strip of 0.50 (a Metal1 lane and a poly lane below it), one
* PMOS strip of 0.63 (two Metal1 lanes and a poly lane above it), 1.00 under the series
* pull-up P4/P5 (only a poly lane above it there; 0.63 leaves XN short of the rail at
* slow after AB 01/10 -> 00). Hand-written.
.SUBCKT ut_xorxnor2_1 A B X XN VDD VSS
*.PININFO A:I B:I X:O XN:O VDD:B VSS:B
MN1 AN A VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 AN A VDD VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN2 X A nd1 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN3 nd1 B VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN4 X AN B VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP2 X A B VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MP3 X B A VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MP4 pu1 B VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP5 XN A pu1 VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN5 XN A B VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN6 XN B A VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP6 XN AN B VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
.ENDS
