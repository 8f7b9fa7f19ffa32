* ut_buf_4: X = A. Input inverter 0.74/1.12 into an output inverter of four fingers
* of 0.74/1.12, all L 0.13. Hand-written.
.SUBCKT ut_buf_4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN1 X n1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 X n1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN3 X n1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN4 X n1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP1 X n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2 X n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP3 X n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP4 X n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
