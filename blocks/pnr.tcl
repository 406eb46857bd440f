# Place and route one block (blocks/<block>/config.tcl): floorplan, taps, PDN, placement,
# fillers, routing, parasitics on the ovgate_site rows. A synthesised block (its config sets
# cts_buffer) also gets port buffers, design repair and clock-tree synthesis; a block whose config
# sets hold_margin gets hold repair.
# Plain openroad Tcl; inputs and outputs come from the environment (set by python -m ovgate block).
source $::env(BLOCK_DIR)/config.tcl
require_env pnr.tcl {TECH_LEF CELL_LEF LIBERTY NETLIST OUT TAP_CELL_NAME FILL_CELLS PHYSICAL_CELLS RCX_RULES}
set platform [file dirname [info script]]/../platform/ovgate   ;# the ORFS platform's tracks, taps and PDN
set out $::env(OUT)

read_lef $::env(TECH_LEF)
read_lef $::env(CELL_LEF)
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $design

initialize_floorplan -site ovgate_site -utilization $core_utilization -aspect_ratio 1 \
  -core_space $core_margin
source $platform/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2
source $platform/tapcell.tcl
source $platform/pdn.tcl
pdngen

set_routing_layers -signal met1-met5   ;# li1 pins are reached by mcon drops from met1
global_placement -density $place_density
if {[info exists hold_margin]} {          ;# timing-driven steps: the block's constraints at 0.5 V
  set corner 0v50                        ;# the corner of $LIBERTY
  source $env(BLOCK_DIR)/$design.sdc
  source $platform/setRC.tcl
  estimate_parasitics -placement
}
if {[info exists cts_buffer]} {
  buffer_ports -inputs -buffer_cell [lindex $port_buffers 0]
  buffer_ports -outputs -buffer_cell [lindex $port_buffers 1]
  repair_design
  detailed_placement
  clock_tree_synthesis -buf_list $cts_buffer -root_buf $cts_buffer -clk_nets $cts_nets -sink_clustering_enable
  set_propagated_clock [all_clocks]
  detailed_placement
  estimate_parasitics -placement
}
if {[info exists hold_margin]} { repair_timing -hold -hold_margin $hold_margin }
if {[info exists cts_buffer]} {
  report_cts
  puts "CTS_DONE"
}
detailed_placement
optimize_mirroring
check_placement -verbose
filler_placement $::env(FILL_CELLS)
global_connect                          ;# again after the fillers, so they get their rail pins
check_placement -verbose

set_global_routing_layer_adjustment met1-met5 0.2
global_route -allow_congestion
detailed_route -output_drc $out/drt_drc.rpt -verbose 1   ;# prints each iteration: flow.EFFORT counts them
set drc_count 0
if {[file exists $out/drt_drc.rpt]} {
  set f [open $out/drt_drc.rpt]
  set drc_count [regexp -all -line {^violation type} [read $f]]
  close $f
}
puts "DRT_VIOLATIONS $drc_count"
check_antennas

extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $out/$design.spef
write_def $out/$design.def
write_verilog -remove_cells $::env(PHYSICAL_CELLS) $out/$design.v   ;# for STA: no taps/fillers
write_verilog -include_pwr_gnd $out/${design}_pg.v
report_design_area
puts "CORE_AREA [ord::get_core_area]"
puts "PNR_DONE"
