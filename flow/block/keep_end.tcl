# relay_block end caps

# relay_end drives nothing, so eliminate_dead_logic would remove it as dead logic before the
# floorplan. Mark every relay_end dont_touch first, and stop if synthesis left none.
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getName] == "relay_end" } {
    $inst setDoNotTouch 1
    incr kept
  }
}
if { $kept == 0 } {
  error "relay_block: the netlist holds no relay_end"
}
puts "relay_block: $kept relay_end kept from dead-logic removal"
