* ut_fa_hfa22t_1: S = A ^ B ^ CI, CO = maj(A, B, CI). Naseri & Timarchi (TVLSI 2018)
* Fig. 6(e), HFA-22T: HFA-20T with CI and its complement as the Sum mux's data, so xo/xn
* only drive select gates ("XOR and XNOR ... only connected to the data select lines"):
* the XOR-XNOR of Fig. 2(e) (N1-N6, P1-P6), NOT(CI) -> cin (N7/P7), two 4T TG muxes;
* 22 transistors, no output buffer.
*   Sum:   xn = 1 -> CI through N8 (gate xn) / P8 (gate xo);
*          xo = 1 -> cin through N9 (gate xo) / P9 (gate xn).
*   Carry: xn = 1 -> A through N10 (gate xn) and B through P11 (gate xo) (A = B then);
*          xo = 1 -> CI through N11 (gate xo) / P10 (gate xn).
* S and CO are driven from the input pins (or the CI inverter) through one TG: no
* restoring output stage.
* Widths from the layout (sizing.yaml, 17 sites, macros/wip/fa22.rb): one NMOS strip of
* 0.50 (a Metal1 lane and a poly lane below it), PMOS strips of 0.63 (lanes T1 and T2
* above them), taller under the XNOR stack P4/P5 (1.00), the xo pass devices P2/P3 (0.92)
* the carry PMOS P10 (0.97, CI -> CO) and P9/P7 (0.97, VDD -> cin -> S). Hand-written.
.SUBCKT ut_fa_hfa22t_1 A B CI S CO VDD VSS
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
MN7 cin CI VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP7 cin CI VDD VDD sg13_lv_pmos m=1 w=0.97u l=0.13u ng=1
MN8 S xn CI VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP8 S xo CI VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN9 S xo cin VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP9 S xn cin VDD sg13_lv_pmos m=1 w=0.97u l=0.13u ng=1
MN10 CO xn A VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP11 CO xo B VDD sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN11 CO xo CI VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP10 CO xn CI VDD sg13_lv_pmos m=1 w=0.97u l=0.13u ng=1
.ENDS
