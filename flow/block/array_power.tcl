# relay_block supply of the array cells

# pdngen takes all the metal of a fixed block as an obstruction, its rails too, so it
# stops every followpin about 0.44 um short of an array cell and leaves the cell's rails
# unconnected. An array cell sits on the rows with its Metal1 rails on the rows' rails, so
# join the followpin pieces on either side of each rail with Metal1 of the rail's net and
# width. A rail with no followpin of its own net on its line lies on the wrong supply or
# off the rows, and stops the run.
proc join_array_rails {} {
  set block [ord::get_db_block]
  set metal1 [[$block getTech] findLayer Metal1]
  set joined 0
  set arrays 0

  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "BLOCK"} {
      continue
    }
    incr arrays

    foreach iterm [$inst getITerms] {
      set mterm [$iterm getMTerm]
      if {[lsearch -exact {POWER GROUND} [$mterm getSigType]] < 0} {
        continue
      }
      set net [$iterm getNet]
      if {$net eq "NULL"} {
        error "relay_block: [$inst getName]/[$mterm getName] is on no net"
      }
      set swires [$net getSWires]
      if {[llength $swires] == 0} {
        error "relay_block: [$net getName] has no power grid for [$inst getName]"
      }

      # Find the rails, the Metal1 pin shapes that run the cell's whole width
      set rails 0
      foreach geometry [$iterm getGeometries] {
        lassign $geometry layer rail
        if {$layer ne $metal1 || [$rail dx] != [[$inst getBBox] getDX]} {
          continue
        }
        incr rails
        set left ""
        set right ""
        set crossed 0

        # Collect the followpin pieces of the rail's net on the rail's line
        foreach swire $swires {
          foreach piece [$swire getWires] {
            if {[$piece isVia] || [$piece getTechLayer] ne $metal1} {
              continue
            }
            if {[$piece yMin] != [$rail yMin] || [$piece yMax] != [$rail yMax]} {
              continue
            }
            if {[$piece xMin] <= [$rail xMin]} {
              if {[$piece xMax] >= [$rail xMax]} {
                set crossed 1
              } elseif {$left eq "" || [$piece xMax] > $left} {
                set left [$piece xMax]
              }
            } elseif {[$piece xMax] >= [$rail xMax]} {
              if {$right eq "" || [$piece xMin] < $right} {
                set right [$piece xMin]
              }
            }
          }
        }
        set where [format "%s/%s at y %.3f um" [$inst getName] [$mterm getName] \
          [ord::dbu_to_microns [expr {([$rail yMin] + [$rail yMax]) / 2}]]]
        if {$crossed} {
          continue
        }
        if {$left eq "" && $right eq ""} {
          error "relay_block: no followpin of [$net getName] on the rail of $where"
        }

        # Join the pieces across the cell, or reach the one piece from the cell's far edge
        set start [expr {$left eq "" ? [$rail xMin] : $left}]
        set end [expr {$right eq "" ? [$rail xMax] : $right}]
        odb::dbSBox_create [lindex $swires 0] $metal1 $start [$rail yMin] $end [$rail yMax] FOLLOWPIN
        incr joined
      }
      if {$rails == 0} {
        error "relay_block: [$inst getName]/[$mterm getName] has no Metal1 rail as wide as the cell"
      }
    }
  }
  puts "relay_block: joined $joined followpins across $arrays array cells"
}
join_array_rails

# Prove with OpenROAD's own check that every supply pin reaches the grid; it stops the run
# with PSM-0069 on a pin that does not
foreach net {VDD VSS} {
  check_power_grid -net $net
}
