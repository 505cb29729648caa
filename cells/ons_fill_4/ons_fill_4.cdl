* ons_fill_4: 4 sites of rails and wells. No devices.
.SUBCKT ons_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
