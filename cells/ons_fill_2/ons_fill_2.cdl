* ons_fill_2: 2 sites of rails and wells. No devices.
.SUBCKT ons_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
