* ut_tielo: Y = 0. A diode-connected PMOS holds node g high; an NMOS with gate g ties Y
* to VSS, so no gate sees a rail directly. Hand-written.
.SUBCKT ut_tielo Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MN0 Y g VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 g g VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
.ENDS
