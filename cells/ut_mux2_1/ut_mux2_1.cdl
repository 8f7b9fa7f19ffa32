* ut_mux2_1: X = S ? A1 : A0. The four-transistor transmission-gate 2:1 MUX of
* Naseri & Timarchi (TVLSI 2018) Fig. 8(a) plus an internal select inverter (6 devices).
* Decision: the select's complement SN is made inside (N0/P0), not a pin. A cell with S
* and SN pins has illegal states (S = SN) in which both gates conduct and A0 fights A1;
* neither the verify flow (every input state) nor a placer/router would keep them out.
* Pins A0 A1 S as the kit's sg13g2_mux2_1. The select needs both polarities (S and the
* internal SN drive each gate); the data inputs are NOT buffered: X is driven from the
* A0/A1 pins through one transmission gate, so the driver of A0/A1 drives X's load.
*   TG0: N1 (gate SN) + P1 (gate S) pass A0;  TG1: N2 (gate S) + P2 (gate SN) pass A1.
* Hand-written.
.SUBCKT ut_mux2_1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MN0 SN S VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP0 SN S VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MN1 X SN A0 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 X S A0 VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MN2 X S A1 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP2 X SN A1 VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
.ENDS
