# relay_block tap insertion

# tapcell puts a tap every 2 x distance along an inner row and starts alternate
# rows at distance and at 2 x distance, so a row's first tap can lie
# 2 x distance from its start. Take 10 um, so that no point of any row is more
# than 20 um from a tap in its own row (rule LU.a), and the NWell that two rows
# share has a tap every 10 um.
set tap_distance 10

# Cut the rows at the array cells' edges and no further. Each array cell holds its own
# relay_tap at both ends and its rails lie on the rows' rails, so the rows above and below
# it stay whole, with their followpins along its rails, and the rows beside it run up to
# it. tapcell's default halo of 2 um would take the rows above and below out over the
# cell's whole width, and with them the followpins that array_power.tcl joins.
set halo 0

puts "relay_block: relay_tap at distance $tap_distance um, no end caps, halo $halo um around array cells"
tapcell -tapcell_master relay_tap -distance $tap_distance -halo_width_x $halo -halo_width_y $halo

# Release the relay_end cells that keep_end.tcl protected from dead-logic removal. That step
# is over by now, and the power grid's global connections skip a dont_touch instance, which
# would leave its VDD and VSS pins off the supply nets.
set released 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getName] == "relay_end" } {
    $inst setDoNotTouch 0
    incr released
  }
}
puts "relay_block: $released relay_end released for the power grid's connections"
