* ut_fa_mirror28t_1: S = A ^ B ^ CI, CO = maj(A, B, CI). The classic 28-transistor
* mirror adder (Weste & Harris; "M-CMOS" in Naseri & Timarchi), the static-CMOS reference.
*   con = !CO: pull-down N1 (A) / N2 (B) in series, parallel with N3 (CI) over N4 (A) ||
*   N5 (B); the pull-up is its mirror P1-P5.
*   sn = !S: pull-down N6 (con) over N7 (A) || N8 (B) || N9 (CI), parallel with the
*   series stack N10 (A) / N11 (B) / N12 (CI); pull-up the mirror P6-P12.
*   Output inverters N13/P13 (CO), N14/P14 (S).
* Series stacks reordered for the layout (macros/mirror.rb, one NMOS and one PMOS
* strip): NMOS sn-N11(B)-ns2-N12(CI)-ns3-N10(A)-VSS; PMOS sn-P12(CI)-ps2-P11(B)-ps3-P10(A)-VDD
* (the reference order is sn-A-B-CI-rail in both). The carry stacks keep their order.
* Widths from the layout (sizing.yaml, 19 sites): every NMOS 0.51 (the Metal1 level below
* the NMOS and the one above its contacts bound the strip), every PMOS 0.80 (the gate-pad
* level and the poly band above the PMOS bound it).
* Hand-written.
.SUBCKT ut_fa_mirror28t_1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
MN1 con A nc1 VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MN2 nc1 B VSS VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MN3 con CI nc2 VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MN4 nc2 A VSS VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MN5 nc2 B VSS VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MP1 con A pc1 VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MP2 pc1 B VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MP3 con CI pc2 VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MP4 pc2 A VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MP5 pc2 B VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MN6 sn con ns1 VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MN7 ns1 A VSS VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MN8 ns1 B VSS VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MN9 ns1 CI VSS VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MN10 ns3 A VSS VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MN11 sn B ns2 VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MN12 ns2 CI ns3 VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MP6 sn con ps1 VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MP7 ps1 A VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MP8 ps1 B VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MP9 ps1 CI VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MP10 ps3 A VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MP11 ps2 B ps3 VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MP12 sn CI ps2 VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MN13 CO con VSS VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MP13 CO con VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MN14 S sn VSS VSS sg13_lv_nmos m=1 w=0.51u l=0.13u ng=1
MP14 S sn VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
.ENDS
