* onslew.cdl: the hand-written CDL of every Onslew cell (cells/<cell>/<cell>.cdl),
* gathered by `python3 -m onslew.views.netlists`; devices sg13_lv_nmos / sg13_lv_pmos.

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

* ons_dly4_1: delay cell, X = A, four inverters. Hand-written; sg13_lv devices, 1.2 V.
* S1 (A -> n1): small, minimum length: a small input capacitance.
* S2 (n1 -> n2): narrow and long: it charges S3's gates slowly (most of the delay).
* S3 (n2 -> n3): wide and long: S2's load, and an edge fast enough for S4.
* S4 (n3 -> X): the output inverter of ons_inv_1 (N 0.74 / P 1.12 um, minimum length).
* Sizing and the delay of each stage: README.md.
.SUBCKT ons_dly4_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN1 n2 n1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=900.00n ng=1
MP1 n2 n1 VDD VDD sg13_lv_pmos m=1 w=800.00n l=900.00n ng=1
MN2 n3 n2 VSS VSS sg13_lv_nmos m=1 w=1.520u l=820.00n ng=1
MP2 n3 n2 VDD VDD sg13_lv_pmos m=1 w=1.940u l=820.00n ng=1
MN3 X n3 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 X n3 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS

* ons_dly4_2: delay cell, X = A, four inverters, twice the output drive of ons_dly4_1.
* Hand-written; sg13_lv devices, 1.2 V. S1..S3 as in ons_dly4_1:
* S1 (A -> n1): small, minimum length: a small input capacitance.
* S2 (n1 -> n2): narrow and long: it charges S3's gates slowly (most of the delay).
* S3 (n2 -> n3): wide and long: S2's load, and an edge fast enough for S4.
* S4 (n3 -> X): two fingers of ons_inv_1's inverter (N 2 x 0.74 = 1.48 / P 2 x 1.12 = 2.24 um,
* minimum length; one M line per finger, LVS merges them).
* Sizing and the delay of each stage: README.md.
.SUBCKT ons_dly4_2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN1 n2 n1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=900.00n ng=1
MP1 n2 n1 VDD VDD sg13_lv_pmos m=1 w=800.00n l=900.00n ng=1
MN2 n3 n2 VSS VSS sg13_lv_nmos m=1 w=1.520u l=820.00n ng=1
MP2 n3 n2 VDD VDD sg13_lv_pmos m=1 w=1.940u l=820.00n ng=1
MN3A X n3 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3B X n3 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3A X n3 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3B X n3 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS

* ons_inv_1: inverter, Y = !A. Hand-written; sg13_lv devices, 1.2 V.
.SUBCKT ons_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS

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

* ons_tap: substrate (ptap, VSS) and NWell (ntap, VDD) ties. No devices.
.SUBCKT ons_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* ons_fill_1: one site of rails and wells. No devices.
.SUBCKT ons_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* ons_fill_2: 2 sites of rails and wells. No devices.
.SUBCKT ons_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* ons_fill_4: 4 sites of rails and wells. No devices.
.SUBCKT ons_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* ons_sdff_1: semidynamic flip-flop (Klass et al. 1999, Fig. 3), conditional shutoff S = NAND(CKD, X).
* Q_N = !D sampled at the rising CLK edge. Hand-written; sg13_lv devices, 1.2 V, 23 devices.
* Stages (device names and nets as the layout draws them; sizing reasons in README.md):
*   pulse generator  INV1 MN1/MP1 CLK->CKB, INV2 MN2/MP2 CKB->CKD, NAND MN3A/MN3B/MP3A/MP3B (CKD, X)->S
*   first stage      MPPRE precharges X; MNEVD (D) - MNEVC (CLK) - MNEVS (S) discharge it
*   keeper on X      INV3 MNK3/MPK3 X->XB, INV4 MNK4/MPK4 XB->X (weak, long L)
*   second stage     MPY (X) pulls Y up; MNYX (X) - MNYC (CLK) pull it down
*   latch and output INV5 MNO/MPO Y->Q_N drives the pin, INV6 MNFB/MPFB Q_N->Y (weak, long L)
.SUBCKT ons_sdff_1 CLK D Q_N VDD VSS
*.PININFO CLK:I D:I Q_N:O VDD:B VSS:B
MN1 CKB CLK VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP1 CKB CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN2 CKD CKB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP2 CKD CKB VDD VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MN3A S CKD ns VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN3B ns X VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP3A S CKD VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP3B S X VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPPRE X CLK VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MNEVD X D n1 VSS sg13_lv_nmos m=1 w=1.20u l=130.00n ng=1
MNEVC n1 CLK n2 VSS sg13_lv_nmos m=1 w=1.20u l=130.00n ng=1
MNEVS n2 S VSS VSS sg13_lv_nmos m=1 w=1.20u l=130.00n ng=1
MNK3 XB X VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPK3 XB X VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNK4 X XB VSS VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MPK4 X XB VDD VDD sg13_lv_pmos m=1 w=300.00n l=500.00n ng=1
MPY Y X VDD VDD sg13_lv_pmos m=1 w=1.50u l=130.00n ng=1
MNYX Y X n3 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNYC n3 CLK VSS VSS sg13_lv_nmos m=1 w=1.20u l=130.00n ng=1
MNO Q_N Y VSS VSS sg13_lv_nmos m=1 w=1.20u l=130.00n ng=1
MPO Q_N Y VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MNFB Y Q_N VSS VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MPFB Y Q_N VDD VDD sg13_lv_pmos m=1 w=300.00n l=300.00n ng=1
.ENDS

* ons_sdff_u_1: semidynamic flip-flop (Klass et al. 1999, Fig. 3) with unconditional shutoff: the
* NAND of ons_sdff_1 replaced by an inverter, S = !CKD. Q_N = !D sampled at the rising CLK edge.
* Hand-written; sg13_lv devices, 1.2 V, 21 devices. Same devices and sizes as ons_sdff_1 except the
* pulse generator (MN1/MP1, MN2/MP2, MN3/MP3), sized for a window about one gate delay longer
* (README.md in ../ons_sdff_1).
.SUBCKT ons_sdff_u_1 CLK D Q_N VDD VSS
*.PININFO CLK:I D:I Q_N:O VDD:B VSS:B
MN1 CKB CLK VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP1 CKB CLK VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MN2 CKD CKB VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP2 CKD CKB VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN3 S CKD VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP3 S CKD VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MPPRE X CLK VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MNEVD X D n1 VSS sg13_lv_nmos m=1 w=1.20u l=130.00n ng=1
MNEVC n1 CLK n2 VSS sg13_lv_nmos m=1 w=1.20u l=130.00n ng=1
MNEVS n2 S VSS VSS sg13_lv_nmos m=1 w=1.20u l=130.00n ng=1
MNK3 XB X VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPK3 XB X VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNK4 X XB VSS VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MPK4 X XB VDD VDD sg13_lv_pmos m=1 w=300.00n l=500.00n ng=1
MPY Y X VDD VDD sg13_lv_pmos m=1 w=1.50u l=130.00n ng=1
MNYX Y X n3 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNYC n3 CLK VSS VSS sg13_lv_nmos m=1 w=1.20u l=130.00n ng=1
MNO Q_N Y VSS VSS sg13_lv_nmos m=1 w=1.20u l=130.00n ng=1
MPO Q_N Y VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MNFB Y Q_N VSS VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MPFB Y Q_N VDD VDD sg13_lv_pmos m=1 w=300.00n l=300.00n ng=1
.ENDS

* ons_tie: tie-high and tie-low, HI = 1, LO = 0. Hand-written; sg13_lv devices, 1.2 V.
* No gate on a supply net. An inner cross-coupled pair, loaded by gates only, holds X at VSS and
* Y at VDD (MNX, MPY); the outputs come through MP (HI from VDD, gate X) and MN (LO to VSS,
* gate Y), whose gates are not outputs: a load on HI or LO cannot turn either driver off.
.SUBCKT ons_tie HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
MP HI X VDD VDD sg13_lv_pmos m=1 w=1.94u l=130.00n ng=1
MPY Y X VDD VDD sg13_lv_pmos m=1 w=1.94u l=130.00n ng=1
MNX X Y VSS VSS sg13_lv_nmos m=1 w=1.22u l=130.00n ng=1
MN LO Y VSS VSS sg13_lv_nmos m=1 w=1.22u l=130.00n ng=1
.ENDS
