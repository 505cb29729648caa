* ons_inv_4: inverter, Y = !A, 4x the drive of ons_inv_1. Hand-written; sg13_lv devices, 1.2 V.
* Three fingers per device (one M line each; LVS merges the parallel fingers):
* NMOS 3 x 0.985 = 2.955 um, PMOS 3 x 1.495 = 4.485 um (4 x 0.74 / 4 x 1.12 to the 5 nm grid).
.SUBCKT ons_inv_4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=985.00n l=130.00n ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=985.00n l=130.00n ng=1
MN2 Y A VSS VSS sg13_lv_nmos m=1 w=985.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.495u l=130.00n ng=1
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.495u l=130.00n ng=1
MP2 Y A VDD VDD sg13_lv_pmos m=1 w=1.495u l=130.00n ng=1
.ENDS
