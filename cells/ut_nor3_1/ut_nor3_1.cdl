* ut_nor3_1: Y = !(A | B | C). PMOS in series (A next to Y), NMOS in parallel,
* Wn 0.50 / Wp 1.12, L 0.13. Hand-written.
.SUBCKT ut_nor3_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MP0 Y A p1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 p1 B p2 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2 p2 C VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2 Y C VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
.ENDS
