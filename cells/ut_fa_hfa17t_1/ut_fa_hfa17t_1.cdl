* ut_fa_hfa17t_1: S = A ^ B ^ CI, CO = maj(A, B, CI). Naseri & Timarchi (TVLSI 2018)
* Fig. 6(b), HFA-17T: the XOR of Fig. 2(b) (N1-N4, P1-P3: xo = A^B), a NOT gate making
* xn = !xo (N5/P4, on the critical path, as the paper says), and the two 4T muxes of
* HFA-20T; 17 transistors, no output buffer.
*   Sum:   N6 (gate CI) passes xn, P5 (gate CI) passes xo; TG N7 (gate xn) / P6 (gate xo)
*          passes CI.
*   Carry: N8 (gate xn) passes A, P8 (gate xo) passes B; N9 (gate xo) / P7 (gate xn)
*          pass CI.
* S and CO are driven from the input pins through pass devices (xn alone is restored).
* Widths: NMOS 0.50 (N1 0.30), PMOS 0.63 (P1 0.45): the largest the 16-site hand layout
* (macros/wip/fa17.rb) routes with its Metal1 lanes below the NMOS and two above the PMOS;
* the carry TG N9/P7 (CI -> CO, the ripple path) steps out to 0.74/0.97 and P3 (A -> xo,
* the S-high path with P5) to 0.97 between lane pads.
* Hand-written.
.SUBCKT ut_fa_hfa17t_1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
MN1 an A VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP1 an A VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MN2 xo A nd1 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN3 nd1 B VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN4 xo an B VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP2 xo A B VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MP3 xo B A VDD sg13_lv_pmos m=1 w=0.97u l=0.13u ng=1
MN5 xn xo VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP4 xn xo VDD VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN6 S CI xn VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP5 S CI xo VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN7 S xn CI VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP6 S xo CI VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN8 CO xn A VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP8 CO xo B VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN9 CO xo CI VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP7 CO xn CI VDD sg13_lv_pmos m=1 w=0.97u l=0.13u ng=1
.ENDS
