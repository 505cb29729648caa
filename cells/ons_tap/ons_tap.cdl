* ons_tap: substrate (ptap, VSS) and NWell (ntap, VDD) ties. No devices.
.SUBCKT ons_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
