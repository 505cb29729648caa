* The bench driver: the stage whose output waveform every characterisation bench drives its
* inputs with (onslew/sim/driver.py). Hand-written; an inverter of sg13_lv devices, the size of a
* unit inverter of the row. Its output under a step, loaded by the wave.py load, is normalised
* and time-scaled to each table transition.
.SUBCKT onslew_bench_driver A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
