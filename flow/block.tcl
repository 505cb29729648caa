# Onslew test block: place and route a hand netlist on the ons12t site with plain OpenROAD.
# Everything comes from the environment (onslew/block.py sets it):
#   ONS_TECH_LEF ONS_LEF ONS_LIB ONS_VERILOG ONS_TOP ONS_OUT
#   ONS_SITE ONS_CORE (core side, um) ONS_MARGIN (die margin, um)
#   ONS_TAP_DIST ONS_THREADS ONS_SEED ONS_STRAP_PITCH
# Writes $ONS_OUT/$ONS_TOP.{def,v,odb} and prints "ONS_DRT_VIOLATIONS <n>".

proc env_or {name default} {
  if {[info exists ::env($name)]} { return $::env($name) }
  return $default
}

set top      $::env(ONS_TOP)
set out      $::env(ONS_OUT)
set site     [env_or ONS_SITE ons12t]
set core     [env_or ONS_CORE 60.48]
set margin   [env_or ONS_MARGIN 10.08]
set tapdist  [env_or ONS_TAP_DIST 18]
set threads  [env_or ONS_THREADS 2]
set seed     [env_or ONS_SEED 42]
set spitch   [env_or ONS_STRAP_PITCH 30]

set_thread_count $threads

read_lef $::env(ONS_TECH_LEF)
read_lef $::env(ONS_LEF)
read_liberty $::env(ONS_LIB)
read_verilog $::env(ONS_VERILOG)
link_design $top

# ---- floorplan ---------------------------------------------------------------
set die [expr {$core + 2 * $margin}]
initialize_floorplan -site $site \
  -die_area  [list 0 0 $die $die] \
  -core_area [list $margin $margin [expr {$margin + $core}] [expr {$margin + $core}]]

# Tracks: signal metal on the site centres (x) and the Metal1 pitch (y); KIT-FACTS.
foreach m {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $m -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0

# ---- taps (latch-up: LU.a / LU.b) ---------------------------------------------
tapcell -distance $tapdist -tapcell_master ons_tap

# ---- power -------------------------------------------------------------------
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins {TopMetal2}
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer TopMetal1 -width 2.2 -pitch $spitch -offset [expr {$spitch / 4.0}]
add_pdn_stripe -grid grid -layer TopMetal2 -width 2.2 -pitch $spitch -offset [expr {$spitch / 4.0}]
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
add_pdn_connect -grid grid -layers {TopMetal1 TopMetal2}
pdngen

# ---- pins, placement ---------------------------------------------------------
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.7
detailed_placement
check_placement -verbose
filler_placement ons_fill_1
check_placement -verbose

# ---- routing -----------------------------------------------------------------
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc $out/$top.drt.rpt -verbose 0
set n [detailed_route_num_drvs]
puts "ONS_DRT_VIOLATIONS $n"

write_def $out/$top.def
write_verilog -include_pwr_gnd $out/$top.v
write_db $out/$top.odb
exit
