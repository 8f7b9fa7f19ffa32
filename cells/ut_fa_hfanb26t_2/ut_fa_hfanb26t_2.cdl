* ut_fa_hfanb26t_2: S = A ^ B ^ CI, CO = maj(A, B, CI). Naseri & Timarchi (TVLSI 2018)
* Fig. 6(d), HFA-NB-26T: buffers on the muxes' data inputs instead of the outputs, so
* S and CO are never driven by the input pins. The XOR-XNOR of Fig. 2(e) (N1-N6, P1-P6,
* with an = !A inside), "three additional NOT gates": ab = !an (buffered A, N7/P7),
* cin = !CI (N8/P8), cb = !cin (buffered CI, N9/P9), and two 4T TG muxes; 26 transistors.
*   Sum:   xn = 1 -> cb through N10 (gate xn) / P10 (gate xo);
*          xo = 1 -> cin through N11 (gate xo) / P11 (gate xn).
*   Carry: xn = 1 -> ab through N12 (gate xn) / P12 (gate xo);
*          xo = 1 -> cb through N13 (gate xo) / P13 (gate xn).
* Widths from the layout (sizing.yaml, 21 sites, macros/wip/fa26.rb): one NMOS of 0.50
* everywhere (a Metal1 lane and a poly lane below the strips); the XOR-XNOR's PMOS as in
* ut_fa_hfa22t_1 (0.63, P4/P5 1.00, P2/P3 0.92); right of the core one PMOS height of
* 0.92 for P7..P13 (the lane T1 above it carries cb, the CI pin pad reaches the 2.73
* track). Drive "x2" is the requested name: S and CO come through one TG after a
* 0.50/0.92 inverter, weaker than one ut_inv_1 (see reports/topologies.md). Hand-written.
.SUBCKT ut_fa_hfanb26t_2 A B CI S CO VDD VSS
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
MN7 ab an VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP7 ab an VDD VDD sg13_lv_pmos m=1 w=0.92u l=0.13u ng=1
MN8 cin CI VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP8 cin CI VDD VDD sg13_lv_pmos m=1 w=0.92u l=0.13u ng=1
MN9 cb cin VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP9 cb cin VDD VDD sg13_lv_pmos m=1 w=0.92u l=0.13u ng=1
MN10 S xn cb VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP10 S xo cb VDD sg13_lv_pmos m=1 w=0.92u l=0.13u ng=1
MN11 S xo cin VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP11 S xn cin VDD sg13_lv_pmos m=1 w=0.92u l=0.13u ng=1
MN12 CO xn ab VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP12 CO xo ab VDD sg13_lv_pmos m=1 w=0.92u l=0.13u ng=1
MN13 CO xo cb VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP13 CO xn cb VDD sg13_lv_pmos m=1 w=0.92u l=0.13u ng=1
.ENDS
