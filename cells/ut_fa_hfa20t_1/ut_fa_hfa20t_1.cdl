* ut_fa_hfa20t_1: S = A ^ B ^ CI, CO = maj(A, B, CI). Naseri & Timarchi (TVLSI 2018)
* Fig. 6(a), HFA-20T: the XOR-XNOR of Fig. 2(e) (N1-N6, P1-P6; xo = A^B, xn = its
* complement) and two 4T multiplexers, 20 transistors, no output buffer.
*   Sum (no CI complement, "only XOR, XNOR and C are used"): S = CI ? xn : xo, made
*   full-swing as a transmission function: N7 (gate CI) passes xn, P7 (gate CI) passes
*   xo, and the TG N8 (gate xn) / P8 (gate xo) passes CI when A = B. With xo = 1 the
*   pair N7/P7 is an inverter of CI with rails xn (0) and xo (1).
*   Carry: TG mux on xo/xn: when A = B, N9 (gate xn) passes A and P10 (gate xn-bar = xo)
*   passes B (the paper puts A on N9 and B on P10 to even the input load); when A != B,
*   N10 (gate xo) / P9 (gate xn) pass CI.
* Every state has a full-swing path to S and CO, but both are driven from the input pins
* through pass devices (no restoring stage): CO follows CI through one TG per stage.
* Widths from the layout (sizing.yaml, 15 sites): one NMOS strip of 0.50 (a Metal1 lane
* and a poly lane below it), PMOS strips of 0.63 (lanes T1 and T2 above them), taller
* under the XNOR stack P4/P5 (1.00), the xo pass devices P2/P3 (0.92) and the carry PMOS
* P9 (0.97, CI -> CO). Hand-written.
.SUBCKT ut_fa_hfa20t_1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
MN1 an A VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 an A VDD VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN2 xo A nd1 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN3 nd1 B VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN4 xo an B VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP2 xo A B VDD sg13_lv_pmos m=1 w=0.92u l=0.13u ng=1
MP3 xo B A VDD sg13_lv_pmos m=1 w=0.92u l=0.13u ng=1
MP4 pu1 B VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP5 xn A pu1 VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN5 xn A B VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN6 xn B A VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP6 xn an B VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN7 S CI xn VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP7 S CI xo VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN8 S xn CI VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP8 S xo CI VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN9 CO xn A VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP10 CO xo B VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN10 CO xo CI VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP9 CO xn CI VDD sg13_lv_pmos m=1 w=0.97u l=0.13u ng=1
.ENDS
