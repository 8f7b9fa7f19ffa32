* ut_and2_1: X = A & B. NAND2 (NMOS in series, A next to the internal node q)
* driving an inverter. Wn 0.50 / Wp 0.90 throughout, L 0.13.
* Hand-written.
.SUBCKT ut_and2_1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 q A n1 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP0 q A VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MP1 q B VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MN2 X q VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP2 X q VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
.ENDS
