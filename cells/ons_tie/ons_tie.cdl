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
