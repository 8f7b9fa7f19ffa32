* ut_tap: NWell tie to VDD, substrate tie to VSS. No devices. Hand-written.
.SUBCKT ut_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
