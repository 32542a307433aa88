# relay_block array cell placement

# Place an array cell at a row and a site of the floorplan, counted from the bottom left,
# in the row's own flip. Every array cell is drawn with VSS at its foot, as the row cells
# are, so its rails then lie on the rows' rails: a one-row cell fits any row, and a cell
# of two rows, with VSS at both edges, needs an R0 row at its foot. array_power.tcl stops
# the run on a rail that lands on the other supply.
proc place_array {name row_index site_index} {
  set block [ord::get_db_block]
  set inst [$block findInst $name]
  if {$inst eq "NULL"} {
    error "relay_block: the netlist holds no array cell $name"
  }
  set rows [lsort -integer -index 0 [lmap row [$block getRows] {list [lindex [$row getOrigin] 1] $row}]]
  if {$row_index < 0 || $row_index >= [llength $rows]} {
    error "relay_block: no row $row_index for $name, the floorplan has [llength $rows]"
  }
  set row [lindex $rows $row_index 1]
  if {$site_index < 0 || $site_index >= [$row getSiteCount]} {
    error "relay_block: no site $site_index in row $row_index for $name"
  }
  lassign [$row getOrigin] x y
  set x [expr {$x + $site_index * [[$row getSite] getWidth]}]
  set orient [$row getOrient]
  place_macro -macro_name $name -location [list [ord::dbu_to_microns $x] [ord::dbu_to_microns $y]] \
    -orientation $orient -exact
  puts [format "relay_block: %s %s on row %d, site %d, at %.2f %.2f um" [[$inst getMaster] getName] \
    $orient $row_index $site_index [ord::dbu_to_microns $x] [ord::dbu_to_microns $y]]
}

# Put the chain on the R0 row nearest the middle, centred, and the pair two rows above
# it, over the chain's Y pin, which drives the pair's R1
proc place_block_arrays {} {
  set block [ord::get_db_block]
  set rows [lsort -integer -index 0 [lmap row [$block getRows] {list [lindex [$row getOrigin] 1] $row}]]
  set middle [expr {[llength $rows] / 2}]
  if {[[lindex $rows $middle 1] getOrient] ne "R0"} {
    incr middle -1
  }
  set row [lindex $rows $middle 1]
  set site_width [[$row getSite] getWidth]
  set chain_sites [expr {[[[$block findInst chain] getMaster] getWidth] / $site_width}]
  place_array chain $middle [expr {([$row getSiteCount] - $chain_sites) / 2}]

  set y_pin [[[$block findInst chain] findITerm Y] getBBox]
  set pair_sites [expr {[[[$block findInst race] getMaster] getWidth] / $site_width}]
  set pair_site [expr {([$y_pin xCenter] - [lindex [$row getOrigin] 0]) / $site_width - $pair_sites / 2}]
  place_array race [expr {$middle + 2}] $pair_site
}
place_block_arrays
