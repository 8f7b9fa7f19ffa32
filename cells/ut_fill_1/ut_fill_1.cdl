* ut_fill_1: filler, 1 site(s): rails, NWell and pSD only. No devices. Hand-written.
.SUBCKT ut_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
