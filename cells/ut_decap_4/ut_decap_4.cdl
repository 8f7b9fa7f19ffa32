* ut_decap_4: decoupling capacitance. NMOS gate on VDD over VSS diffusion, PMOS gate on
* VSS over VDD diffusion, L 0.30. Hand-written.
.SUBCKT ut_decap_4 VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.30u ng=1
MP0 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.28u l=0.30u ng=1
.ENDS
