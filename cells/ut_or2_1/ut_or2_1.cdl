* ut_or2_1: X = A | B. NOR2 (PMOS in series, A next to the internal node q)
* driving an inverter. Wn 0.74 / Wp 0.90, L 0.13. Hand-written.
.SUBCKT ut_or2_1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MP0 q A p1 VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MP1 p1 B VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MN0 q A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 q B VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 X q VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP2 X q VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
.ENDS
