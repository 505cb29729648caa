# Onslew test block: place and route a hand netlist on the ons12t site with plain OpenROAD.
# Everything comes from the environment (onslew/pipeline/block.py sets it):
#   ONS_TECH_LEF ONS_LEF ONS_LIB ONS_VERILOG ONS_TOP ONS_OUT ONS_RCX_RULES
#   ONS_SITE ONS_CORE (core side, um) ONS_MARGIN (die margin, um)
#   ONS_TRACKS ONS_RAIL_W ONS_TAP_DIST ONS_THREADS ONS_STRAP_PITCH ONS_SIGNAL_LAYERS ONS_DRT_END_ITER (the last two
#   only to test that a bad route is reported)
#   ONS_TAP_CELL (the library's tap cell), ONS_FILL_CELLS (its filler cells, a Tcl list),
#   ONS_CTS_BUFS (its clock-tree buffers, a Tcl list, the first the root): the cells of
#   cells/*/cell.yaml with role tap and filler and with a `balance`; this script names no cell
#   ONS_SDC: the block's constraints (the clock CTS builds the tree of)
# Writes $ONS_OUT/$ONS_TOP.routed.{def,v,sim.v,odb} (sim.v: without supply pins, for simulation) and prints "ONS_DRT_VIOLATIONS <n>"; the
# parasitics of each corner come after, from flow/rcx.tcl on the odb.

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
set spitch   [env_or ONS_STRAP_PITCH 30]
set layers   [env_or ONS_SIGNAL_LAYERS Metal2-Metal5]
set enditer  [env_or ONS_DRT_END_ITER 64]
set tapcell  $::env(ONS_TAP_CELL)
set fillers  $::env(ONS_FILL_CELLS)

set_thread_count $threads

read_lef $::env(ONS_TECH_LEF)
read_lef $::env(ONS_LEF)
read_liberty $::env(ONS_LIB)
read_verilog $::env(ONS_VERILOG)
link_design $top
read_sdc $::env(ONS_SDC)

# ---- floorplan ---------------------------------------------------------------
set die [expr {$core + 2 * $margin}]
initialize_floorplan -site $site \
  -die_area  [list 0 0 $die $die] \
  -core_area [list $margin $margin [expr {$margin + $core}] [expr {$margin + $core}]]

# Tracks: signal metal on the site centres (x) and the Metal1 pitch (y); KIT-FACTS.
# ONS_TRACKS: "layer x_offset x_pitch y_offset y_pitch ..." from onslew/pipeline/block.py (template and
# the kit's tech LEF).
foreach {m xo xp yo yp} $::env(ONS_TRACKS) {
  make_tracks $m -x_offset $xo -x_pitch $xp -y_offset $yo -y_pitch $yp
}

# ---- taps (latch-up: LU.a / LU.b) ---------------------------------------------
# The tap cell every tapdist um (KIT-FACTS: 18 or less keeps every point within 20 um). tapcell
# staggers the rows and puts taps of the top and bottom rows a site off their neighbours';
# our tap has its contacts on the site centres, so such neighbours share contact squares.
tapcell -distance $tapdist -tapcell_master $tapcell
set ntap 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getName] eq $tapcell} { incr ntap }
}
puts "ONS_TAPS $ntap"

# ---- power -------------------------------------------------------------------
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins {TopMetal2}
add_pdn_stripe -grid grid -layer Metal1 -width $::env(ONS_RAIL_W) -followpins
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

# ---- clock tree --------------------------------------------------------------
# TritonCTS from the library's clock-tree buffers; wire RC for its estimates from the tech LEF.
set_wire_rc -signal -layer Metal2
set_wire_rc -clock -layer Metal3
clock_tree_synthesis -root_buf [lindex $::env(ONS_CTS_BUFS) 0] -buf_list $::env(ONS_CTS_BUFS) \
  -sink_clustering_enable
set_propagated_clock [all_clocks]
set ncts 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[lsearch -exact $::env(ONS_CTS_BUFS) [[$inst getMaster] getName]] >= 0} { incr ncts }
}
puts "ONS_CTS_BUFFERS $ncts"
detailed_placement
check_placement -verbose
filler_placement $fillers
global_connect
check_placement -verbose

# ---- routing -----------------------------------------------------------------
set_routing_layers -signal $layers
set t0 [clock milliseconds]
global_route
detailed_route -output_drc $out/$top.drt.rpt -verbose 0 -droute_end_iter $enditer
set n [detailed_route_num_drvs]
puts "ONS_ROUTE_SECONDS [expr {([clock milliseconds] - $t0) / 1000.0}]"
puts "ONS_DRT_VIOLATIONS $n"

write_def $out/$top.routed.def
write_verilog -include_pwr_gnd $out/$top.routed.v
write_verilog $out/$top.routed.sim.v
write_db $out/$top.routed.odb

exit
