* ut_fill_4: filler, 4 site(s): rails, NWell and pSD only. No devices. Hand-written.
.SUBCKT ut_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
