* ons_fill_1: one site of rails and wells. No devices.
.SUBCKT ons_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
