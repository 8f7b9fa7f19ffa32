* ut_tiehi: Y = 1. A diode-connected NMOS holds node g low; a PMOS with gate g ties Y
* to VDD, so no gate sees a rail directly. Hand-written.
.SUBCKT ut_tiehi Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MN0 g g VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 Y g VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
.ENDS
