# Pin access of row cells on one track set

# Read the settings that pin_access.py passes
foreach name {PIN_ACCESS_TECH PIN_ACCESS_LEFS PIN_ACCESS_CELLS PIN_ACCESS_FLIPS PIN_ACCESS_TRACKS
    PIN_ACCESS_SKIP PIN_ACCESS_ONLY} {
  if {![info exists ::env($name)]} {
    puts "pin_access: $name is not set"
    exit 2
  }
}
set threads [expr {[info exists ::env(NUM_CORES)] ? $::env(NUM_CORES) : 3}]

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
set die_size [expr {2000 * $micron}]
$block setDieArea [odb::new_Rect 0 0 $die_size $die_size]
if {$::env(PIN_ACCESS_TRACKS) eq ""} {
  make_tracks
} else {
  source $::env(PIN_ACCESS_TRACKS)
}

# Find how many sites and rows pass before the tracks repeat. The router sorts cells into
# classes by their offset from the preferred tracks of the pin layers and two layers above,
# which is Metal1 to Metal4 here, so every class is one of these offsets and a flip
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
foreach name {Metal1 Metal2 Metal3 Metal4} {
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

# Place each cell in every flip at every offset, each instance in a slot of its own.
# Step k takes site k and row k, so that every site offset and every row offset occurs
set widest 0
foreach master $masters {
  set widest [expr {max($widest, [$master getWidth])}]
}
set gap [expr {4 * $micron}]
set slot_x [expr {(($widest + $gap + $x_period - 1) / $x_period) * $x_period}]
set slot_y [expr {(($row_height + $gap + $y_period - 1) / $y_period) * $y_period}]
set orients $::env(PIN_ACCESS_FLIPS)
if {[llength $masters] * $slot_y > $die_size || [llength $orients] * $steps * $slot_x > $die_size} {
  puts "pin_access: the cases do not fit on the die"
  exit 2
}
set vdd [odb::dbNet_create $block VDD]
$vdd setSpecial
$vdd setSigType POWER
set vss [odb::dbNet_create $block VSS]
$vss setSpecial
$vss setSigType GROUND
set checked 0
foreach master $masters cell_index [lsearch -all $masters *] {
  set cell [$master getName]
  foreach orient $orients orient_index [lsearch -all $orients *] {
    for {set step 0} {$step < $steps} {incr step} {
      set name "${cell}:${orient}:[expr {$step % $sites}]:[expr {$step % $rows}]"
      if {$::env(PIN_ACCESS_ONLY) ne "" && [lsearch -exact $::env(PIN_ACCESS_ONLY) $name] < 0} {
        continue
      }
      set x [expr {($orient_index * $steps + $step) * $slot_x + ($step % $sites) * $site_width}]
      set y [expr {$cell_index * $slot_y + ($step % $rows) * $row_height}]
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
        } elseif {[lsearch -exact $::env(PIN_ACCESS_SKIP) "$name/$pin"] < 0} {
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

# Report the router's preferred access point of every pin, from the placed cell's lower left corner
foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net eq "NULL" || [$net isSpecial]} {
      continue
    }
    set points [$iterm getPrefAccessPoints]
    if {[llength $points] == 0} {
      puts "pin_access: none [$inst getName]/[[$iterm getMTerm] getName]"
      continue
    }
    lassign [[lindex $points 0] getPoint] x y
    puts [format "pin_access: reached %s/%s at %.3f %.3f um in the cell on %s" [$inst getName] \
      [[$iterm getMTerm] getName] [expr {double($x) / $micron}] [expr {double($y) / $micron}] \
      [[[lindex $points 0] getLayer] getName]]
  }
}
puts "pin_access: done"
