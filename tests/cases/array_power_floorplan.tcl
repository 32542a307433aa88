# Floorplan of the array cells alone, taken through the block's placement, taps and power

# Read the platform's views and the array cells
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set root $::env(ARRAY_POWER_ROOT)
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
foreach cell {relay_tap relay_chain8_mix relay_arb_pair} {
  read_lef $root/lef/$cell.lef
}
read_liberty $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $root/tests/cases/array_power_block.v
link_design array_power_block

# Make the block's floorplan
initialize_floorplan -die_area {0 0 280 110} -core_area {20 20 260 90} -site CoreSite
source $root/flow/block/place_arrays.tcl

# Apply the case's change to the recipe. place_macro refuses to move a cell onto
# ground that it covers itself, so move it in the database
set case $::env(ARRAY_POWER_CASE)
puts "array_power: case $case"
proc move_array {name orient x y} {
  set inst [[ord::get_db_block] findInst $name]
  $inst setPlacementStatus PLACED
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus LOCKED
  puts "array_power: moved $name to $orient at $x $y"
}
if {$case eq "chain_flipped"} {
  lassign [[[ord::get_db_block] findInst chain] getLocation] x y
  move_array chain MX $x $y
}
if {$case eq "pair_on_mx_row"} {
  lassign [[[ord::get_db_block] findInst race] getLocation] x y
  move_array race MX $x [expr {$y - 3780}]
}
if {$case eq "row_past_floorplan"} {
  place_array race 17 434
}
if {$case eq "halo_without_join"} {
  tapcell -tapcell_master relay_tap -distance 10
} else {
  source $root/flow/block/tapcell.tcl
}

# Build the platform's grid, then join and check as the flow does
source $platform/pdn.tcl
pdngen
if {$case eq "halo_without_join" || $case eq "without_join"} {
  foreach net {VDD VSS} {
    check_power_grid -net $net
  }
} else {
  source $root/flow/block/array_power.tcl
}
puts "array_power: done"
