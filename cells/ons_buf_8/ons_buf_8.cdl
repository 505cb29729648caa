* ons_buf_8: non-inverting buffer, X = A, two stages. Hand-written; sg13_lv devices, 1.2 V.
* One M line per finger (LVS merges parallel fingers).
* Stage 1 (A -> net1): MN0, MN1 2 x 1.100 = 2.200 um, MP0, MP1 2 x 1.940 = 3.880 um.
* Stage 2 (net1 -> X): MN2..MN6 5 x 1.050 = 5.250 um, MP2..MP6 5 x 1.940 = 9.700 um.
* Sizing and the rise/fall balance: README.md.
.SUBCKT ons_buf_8 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos m=1 w=1.100u l=130.00n ng=1
MN1 net1 A VSS VSS sg13_lv_nmos m=1 w=1.100u l=130.00n ng=1
MP0 net1 A VDD VDD sg13_lv_pmos m=1 w=1.940u l=130.00n ng=1
MP1 net1 A VDD VDD sg13_lv_pmos m=1 w=1.940u l=130.00n ng=1
MN2 X net1 VSS VSS sg13_lv_nmos m=1 w=1.050u l=130.00n ng=1
MN3 X net1 VSS VSS sg13_lv_nmos m=1 w=1.050u l=130.00n ng=1
MN4 X net1 VSS VSS sg13_lv_nmos m=1 w=1.050u l=130.00n ng=1
MN5 X net1 VSS VSS sg13_lv_nmos m=1 w=1.050u l=130.00n ng=1
MN6 X net1 VSS VSS sg13_lv_nmos m=1 w=1.050u l=130.00n ng=1
MP2 X net1 VDD VDD sg13_lv_pmos m=1 w=1.940u l=130.00n ng=1
MP3 X net1 VDD VDD sg13_lv_pmos m=1 w=1.940u l=130.00n ng=1
MP4 X net1 VDD VDD sg13_lv_pmos m=1 w=1.940u l=130.00n ng=1
MP5 X net1 VDD VDD sg13_lv_pmos m=1 w=1.940u l=130.00n ng=1
MP6 X net1 VDD VDD sg13_lv_pmos m=1 w=1.940u l=130.00n ng=1
.ENDS
