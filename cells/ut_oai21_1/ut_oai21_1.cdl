* ut_oai21_1: Y = !((A1 | A2) & B1). NMOS A1 || A2 in series with B1 (B1 next to Y);
* PMOS A1-A2 in series beside B1. Wn 0.74 / Wp 0.90, L 0.13. Hand-written.
.SUBCKT ut_oai21_1 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN0 n1 A1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 n1 A2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 Y B1 n1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 Y A1 p1 VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MP1 p1 A2 VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MP2 Y B1 VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
.ENDS
