# place and route of one design on the detrak rows
# openroad -exit block/flow.tcl, from the project's root, with DESIGN, NETLIST, OUT and CELLS set

set design $::env(DESIGN)
set netlist $::env(NETLIST)
set out $::env(OUT)
set utilisation [expr {[info exists ::env(UTILISATION)] ? $::env(UTILISATION) : 70}]
set seed [expr {[info exists ::env(SEED)] ? $::env(SEED) : 1}]
set route_iterations [expr {[info exists ::env(ROUTE_ITERATIONS)] ? $::env(ROUTE_ITERATIONS) : 64}]
source $out/rules.tcl
source block/utilisation.tcl

# views
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef build/lef/$site.lef
foreach cell $::env(CELLS) {
  read_lef build/lef/$cell.lef
}
read_liberty build/lib/detrak__tt_025C_0v60.lib
read_verilog $netlist
link_design $design

# floorplan on whole sites and tracks, so that the cells' pins meet the grid
set margin_x [expr {8 * $site_width}]
set margin_y [expr {2 * $row_height}]
initialize_floorplan -utilization $utilisation -aspect_ratio 1.0 -site $site \
  -core_space "$margin_y $margin_y $margin_x $margin_x"
detrak_tracks
place_pins -hor_layers met3 -ver_layers met2

# taps and power: met1 followpins joined by vertical straps
tapcell -distance $tap_distance -tapcell_master detrak__tap_1
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins $strap_layer
add_pdn_stripe -grid core -layer met1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer $strap_layer -width $strap_width -spacing $strap_width \
  -pitch $strap_pitch -offset [expr {$strap_pitch / 4}]
add_pdn_connect -grid core -layers "met1 $strap_layer"
pdngen
check_power_grid -net VPWR
check_power_grid -net VGND

# placement
set_routing_layers -signal met1-met5
global_placement -density [expr {$utilisation / 100.0 + 0.05}]
detailed_placement
check_placement -verbose
detrak_utilisation $out/utilisation.txt
filler_placement detrak__fill_1
check_placement -verbose

# routing, bounded by iteration counts
global_route -congestion_iterations 50
tee -file $out/5_route.log \
  "detailed_route -droute_end_iter $route_iterations -output_drc $out/5_route_drc.rpt -verbose 1"

write_db $out/6_final.odb
write_def $out/6_final.def
write_verilog $out/6_final.v
