* ut_fill_2: filler, 2 site(s): rails, NWell and pSD only. No devices. Hand-written.
.SUBCKT ut_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
