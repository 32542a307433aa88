# Pin access of row cells and array cells on one track set

# Read the settings that pin_access.py passes
foreach name {PIN_ACCESS_TECH PIN_ACCESS_LEFS PIN_ACCESS_CELLS PIN_ACCESS_FLIPS PIN_ACCESS_TRACKS
    PIN_ACCESS_SKIP PIN_ACCESS_ONLY} {
  if {![info exists ::env($name)]} {
    puts "pin_access: $name is not set"
    exit 2
  }
}
set threads [expr {[info exists ::env(NUM_CORES)] ? $::env(NUM_CORES) : 3}]

# Read the placements to check and the pins to leave out, one name a line; no placements
# named means every placement
proc read_names {path} {
  if {![file readable $path]} {
    puts "pin_access: cannot read $path"
    exit 2
  }
  set file [open $path]
  set names [dict create]
  foreach name [split [read $file] "\n"] {
    if {$name ne ""} {
      dict set names $name 1
    }
  }
  close $file
  return $names
}
set only [read_names $::env(PIN_ACCESS_ONLY)]
set skip [read_names $::env(PIN_ACCESS_SKIP)]

# Read the tech LEF and the cell LEFs
foreach lef [concat [list $::env(PIN_ACCESS_TECH)] $::env(PIN_ACCESS_LEFS)] {
  if {![file readable $lef]} {
    puts "pin_access: cannot read $lef"
    exit 2
  }
  read_lef $lef
}
set db [ord::get_db]
set tech [$db getTech]
set micron [$tech getDbUnitsPerMicron]

# Find the masters and the row site
set masters {}
foreach cell $::env(PIN_ACCESS_CELLS) {
  set master [$db findMaster $cell]
  if {$master eq "NULL"} {
    puts "pin_access: no LEF macro $cell"
    exit 2
  }
  lappend masters $master
}
set site [[lindex $masters 0] getSite]
if {$site eq "NULL"} {
  puts "pin_access: [[lindex $masters 0] getName] names no site"
  exit 2
}
set site_width [$site getWidth]
set row_height [$site getHeight]

# Make an empty block on a die at the origin, with the track set under test
set chip [odb::dbChip_create $db $tech]
set block [odb::dbBlock_create $chip pin_access]
set die_width [expr {2000 * $micron}]
proc make_die {block width height} {
  foreach grid [$block getTrackGrids] {
    odb::dbTrackGrid_destroy $grid
  }
  $block setDieArea [odb::new_Rect 0 0 $width $height]
  if {$::env(PIN_ACCESS_TRACKS) eq ""} {
    make_tracks
  } else {
    source $::env(PIN_ACCESS_TRACKS)
  }
}
make_die $block $die_width $die_width

# Find how many sites and rows pass before the tracks repeat. The router sorts cells into
# classes by their offset from the preferred tracks of the pin layers and two layers above,
# which is Metal1 to Metal4 for the row cells and Metal4 to Metal5 for the array cells' pads
# here, so every class is one of these offsets and a flip
proc gcd {a b} {
  while {$b} {
    lassign [list $b [expr {$a % $b}]] a b
  }
  return $a
}
proc lcm {a b} {
  return [expr {$a / [gcd $a $b] * $b}]
}
set x_period $site_width
set y_period $row_height
foreach name {Metal1 Metal2 Metal3 Metal4 Metal5} {
  set layer [$tech findLayer $name]
  set grid [$block findTrackGrid $layer]
  if {$grid eq "NULL"} {
    puts "pin_access: the track set makes no $name tracks"
    exit 2
  }
  if {[$layer getDirection] eq "VERTICAL"} {
    lassign [$grid getGridPatternX 0] origin count step
    set x_period [lcm $x_period $step]
  } else {
    lassign [$grid getGridPatternY 0] origin count step
    set y_period [lcm $y_period $step]
  }
  puts [format "pin_access: %s %s tracks every %.3f um from %.3f um" $name [string tolower [$layer getDirection]] \
    [expr {double($step) / $micron}] [expr {double($origin % $step) / $micron}]]
}
set sites [expr {$x_period / $site_width}]
set rows [expr {$y_period / $row_height}]
set steps [expr {max($sites, $rows)}]
puts "pin_access: $sites site offsets and $rows row offsets, checked in $steps steps per flip"

# Place each cell in every flip at every offset, each instance in a slot of its own, with as
# many slots in a row of slots as fit in the die's width. Step k takes site k and row k, so that
# every site offset and every row offset occurs
set gap [expr {4 * $micron}]
set orients $::env(PIN_ACCESS_FLIPS)
set placements [expr {[llength $orients] * $steps}]
set layouts {}
set die_height 0
foreach master $masters {
  set slot_x [expr {(([$master getWidth] + $gap + $x_period - 1) / $x_period) * $x_period}]
  set slot_y [expr {(([$master getHeight] + $gap + $y_period - 1) / $y_period) * $y_period}]
  set across [expr {max(1, $die_width / $slot_x)}]
  lappend layouts [list $slot_x $slot_y $across $die_height]
  incr die_height [expr {(($placements + $across - 1) / $across) * $slot_y}]
  set die_width [expr {max($die_width, $slot_x)}]
}
make_die $block $die_width $die_height
puts [format "pin_access: a die of %.2f by %.2f um" [expr {double($die_width) / $micron}] \
  [expr {double($die_height) / $micron}]]

set vdd [odb::dbNet_create $block VDD]
$vdd setSpecial
$vdd setSigType POWER
set vss [odb::dbNet_create $block VSS]
$vss setSpecial
$vss setSigType GROUND
set checked 0
foreach master $masters layout $layouts {
  lassign $layout slot_x slot_y across base
  set cell [$master getName]
  foreach orient $orients orient_index [lsearch -all $orients *] {
    for {set step 0} {$step < $steps} {incr step} {
      set name "${cell}:${orient}:[expr {$step % $sites}]:[expr {$step % $rows}]"
      if {[dict size $only] && ![dict exists $only $name]} {
        continue
      }
      set slot [expr {$orient_index * $steps + $step}]
      set x [expr {($slot % $across) * $slot_x + ($step % $sites) * $site_width}]
      set y [expr {$base + ($slot / $across) * $slot_y + ($step % $rows) * $row_height}]
      set inst [odb::dbInst_create $block $master $name]
      $inst setOrient $orient
      $inst setLocation $x $y
      $inst setPlacementStatus PLACED

      # Connect each signal pin to a net of its own, and leave out the pins already missed
      foreach iterm [$inst getITerms] {
        set pin [[$iterm getMTerm] getName]
        set type [[$iterm getMTerm] getSigType]
        if {$type eq "POWER"} {
          $iterm connect $vdd
        } elseif {$type eq "GROUND"} {
          $iterm connect $vss
        } elseif {![dict exists $skip "$name/$pin"]} {
          $iterm connect [odb::dbNet_create $block "$name/$pin"]
          incr checked
        }
      }
    }
  }
}
puts "pin_access: [llength [$block getInsts]] placements, $checked pins"

# Find access points as the flow's global route step does
set_routing_layers -signal Metal2-Metal5
set_thread_count $threads
if {[catch {pin_access} error]} {
  puts "pin_access: stopped: $error"
  exit 1
}

# Gather the access points that the router keeps for each pin of an array cell. They lie in
# the frame of the placed cell, from its lower left corner, and serve every placement of the
# cell in that orientation, so the report below takes, for each placement, one that falls on
# the tracks there
set block_points [dict create]
foreach point [$block getAccessPoints] {
  set mpin [$point getMPin]
  if {$mpin ne "NULL"} {
    dict lappend block_points $mpin $point
  }
}

# Tell whether a coordinate lies on a layer's tracks in its preferred direction
proc on_tracks {block layer value vertical} {
  set grid [$block findTrackGrid $layer]
  if {$grid eq "NULL"} {
    return 0
  }
  if {$vertical} {
    lassign [$grid getGridPatternX 0] origin count step
  } else {
    lassign [$grid getGridPatternY 0] origin count step
  }
  return [expr {($value - $origin) % $step == 0}]
}

# Tell whether a point of the placed cell's frame lies on one of a pin's shapes there
proc on_pin {inst mpin x y} {
  set width [[$inst getMaster] getWidth]
  set height [[$inst getMaster] getHeight]
  set orient [$inst getOrient]
  foreach box [$mpin getGeometry] {
    lassign [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]] left bottom right top
    if {$orient in {MY R180}} {
      lassign [list [expr {$width - $right}] [expr {$width - $left}]] left right
    }
    if {$orient in {MX R180}} {
      lassign [list [expr {$height - $top}] [expr {$height - $bottom}]] bottom top
    }
    if {$x >= $left && $x <= $right && $y >= $bottom && $y <= $top} {
      return 1
    }
  }
  return 0
}

# Find an access point of an array cell's pin that lies on the pin in this orientation and,
# at this placement, on its layer's tracks and on the tracks of the routing layer above
proc track_point {tech block inst iterm block_points} {
  foreach mpin [[$iterm getMTerm] getMPins] {
    if {![dict exists $block_points $mpin]} {
      continue
    }
    foreach point [dict get $block_points $mpin] {
      set layer [$point getLayer]
      set above [$tech findRoutingLayer [expr {[$layer getRoutingLevel] + 1}]]
      if {$above eq "NULL"} {
        continue
      }
      lassign [$point getPoint] x y
      if {![on_pin $inst $mpin $x $y]} {
        continue
      }
      lassign [$inst getLocation] left bottom
      set die_x [expr {$left + $x}]
      set die_y [expr {$bottom + $y}]
      set vertical [expr {[$layer getDirection] eq "VERTICAL"}]
      set along [expr {$vertical ? $die_x : $die_y}]
      set across [expr {$vertical ? $die_y : $die_x}]
      if {[on_tracks $block $layer $along $vertical] && [on_tracks $block $above $across [expr {!$vertical}]]} {
        return $point
      }
    }
  }
  return ""
}

# Report the router's preferred access point of every pin of a row cell, and an access point
# on the tracks of every pin of an array cell, from the placed cell's lower left corner
foreach inst [$block getInsts] {
  set array [expr {[[$inst getMaster] getType] eq "BLOCK"}]
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net eq "NULL" || [$net isSpecial]} {
      continue
    }
    set pin "[$inst getName]/[[$iterm getMTerm] getName]"
    if {$array} {
      set point [track_point $tech $block $inst $iterm $block_points]
      if {$point eq ""} {
        puts "pin_access: off the tracks $pin"
        continue
      }
    } else {
      set points [$iterm getPrefAccessPoints]
      if {[llength $points] == 0} {
        puts "pin_access: none $pin"
        continue
      }
      set point [lindex $points 0]
    }
    lassign [$point getPoint] x y
    puts [format "pin_access: reached %s at %.3f %.3f um in the cell on %s" $pin [expr {double($x) / $micron}] \
      [expr {double($y) / $micron}] [[$point getLayer] getName]]
  }
}
puts "pin_access: done"
