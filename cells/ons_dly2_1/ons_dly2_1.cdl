* ons_dly2_1: delay cell, X = A, four inverters. Hand-written; sg13_lv devices, 1.2 V.
* S1 (A -> n1): small, minimum length: a small input capacitance.
* S2 (n1 -> n2): narrow and long: it charges S3's gates slowly (most of the delay).
* S3 (n2 -> n3): wide and long: S2's load, and an edge fast enough for S4.
* S4 (n3 -> X): the output inverter of ons_inv_1 (N 0.74 / P 1.12 um, minimum length).
* Sizing and the delay of each stage: README.md.
.SUBCKT ons_dly2_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN1 n2 n1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=410.00n ng=1
MP1 n2 n1 VDD VDD sg13_lv_pmos m=1 w=600.00n l=410.00n ng=1
MN2 n3 n2 VSS VSS sg13_lv_nmos m=1 w=1.520u l=410.00n ng=1
MP2 n3 n2 VDD VDD sg13_lv_pmos m=1 w=1.940u l=410.00n ng=1
MN3 X n3 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 X n3 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
