* ut_xnor2_1: Y = !(A ^ B). Naseri & Timarchi (TVLSI 2018) Fig. 2(b), proposed full-swing
* XNOR, 7 transistors (Table I: N1 P1 N2 P2 N3 P3 P4), the dual of ut_xor2_1:
* N1/P1 = NOT(A) -> AN; P3 (gate B) over P2 (gate A) in series from VDD to Y through
* node pu1 (AB=00 -> strong 1; A next to the output as N2 in ut_xor2_1, the paper's
* advice for the input on the NOT gate); N2 (gate A) passes B and N3 (gate B) passes A
* (strong 0 at AB=10/01, weak 1 at AB=11); P4 (gate AN) passes B, the added device that
* makes AB=11 a strong 1. Output pin Y as the kit's sg13g2_xnor2_1. Y is driven from
* the input pins through N2/N3/P4 (inputs not buffered). Widths from the layout
* (sizing.yaml): the AN and B lanes above the PMOS strip keep it at 0.90. Hand-written.
.SUBCKT ut_xnor2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 AN A VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP1 AN A VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MP3 pu1 B VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MP2 Y A pu1 VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MN2 Y A B VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN3 Y B A VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP4 Y AN B VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
.ENDS
