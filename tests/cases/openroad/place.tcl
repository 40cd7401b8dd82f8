set here [file dirname [file normalize [info script]]]

read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $::env(SEDGE_LEF)
read_verilog $here/cells.v
link_design sedge_cells

# floorplan
# the core is wider than one tap distance so that tapcell places taps inside the rows,
# not only the endcaps at the row ends
initialize_floorplan -site sedge_core -die_area {0 0 60 20} -core_area {1.92 3.36 58.08 16.8}
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_pitch $::env(SEDGE_X_PITCH) -x_offset $::env(SEDGE_X_OFFSET) \
    -y_pitch $::env(SEDGE_Y_PITCH) -y_offset 0
}
place_pins -hor_layers Metal3 -ver_layers Metal2

# taps
# tapcell puts its first tap one distance in from the row start, so the tap cell also
# goes in as the endcap to cover the row ends
tapcell -tapcell_master sedge_tap_1 -endcap_master sedge_tap_1 -distance $::env(SEDGE_TAP_DISTANCE)

# placement
global_placement
detailed_placement
filler_placement sedge_fill_1
check_placement -verbose

# report
set block [ord::get_db_block]
puts "units [$block getDbUnitsPerMicron]"
foreach row [$block getRows] {
  set box [$row getBBox]
  puts "row [$row getName] [$row getOrient] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}
foreach inst [$block getInsts] {
  set box [$inst getBBox]
  set master [[$inst getMaster] getName]
  set status [$inst getPlacementStatus]
  puts "instance [$inst getName] $master $status [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}
puts "sedge placement finished"
