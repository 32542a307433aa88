Slice template
==============

Every relay-carry cell is a single-height row cell drawn on one template. This
guide gives you its numbers and the reasons behind the few that are not
obvious. The numbers live in the module ``relay.template``, which every cell
generator draws with, and the tables below follow it. The values that the kit
fixes are given in the architecture's slice template section. The project
chose the others once, before the first layout.

All lengths are in um. The origin of a cell is its bottom left corner, so
``y = 0 um`` is the centre line of the VSS rail and ``y = 3.78 um`` the centre
line of the VDD rail.

The slice
---------

A slice is one bit of a chain. It is one full adder, one relay_swap2 and one
relay_tap, abutted in a row on the kit's ``CoreSite``. The full adder computes
the bit, relay_swap2 is one side of the challenge-driven crossover in front of
it, and relay_tap ties the NWell and the substrate. A chain also has one
relay_tap at each end.

Because the slice sits on the kit's own site and rails, you can abut any relay
cell with the kit's cells and place it with OpenROAD.

Site and row
------------

==============  ==========  ==================================================
name            value (um)  meaning
==============  ==========  ==================================================
``SITE_WIDTH``  0.48        width of one ``CoreSite``
``ROW_HEIGHT``  3.78        height of the row and of every cell
``GRID``        0.005       grid on which every shape edge is placed
==============  ==========  ==================================================

Every cell width is a whole number of sites. ``relay.template.on_site_grid``
tells you whether a width is, and the drawing canvas refuses a cell whose width
is not.

Rails
-----

==============  ==========  ==================================================
name            value (um)  meaning
==============  ==========  ==================================================
``RAIL_WIDTH``  0.44        width of the Metal1 rails
==============  ==========  ==================================================

The VSS rail is centred on the cell's bottom edge and runs from
``y = -0.22 um`` to ``y = 0.22 um``. The VDD rail is centred on the top edge
and runs from ``y = 3.56 um`` to ``y = 4.00 um``. Both span the full cell
width and are the cell's VSS and VDD pins, as in the kit's cells.

Wells and implants
------------------

===================  ==========  =============================================
name                 value (um)  meaning
===================  ==========  =============================================
``NWELL_BOTTOM``     1.75        bottom edge of the NWell
``NWELL_TOP``        4.17        top edge of the NWell
``NWELL_OVERHANG``   0.24        NWell beyond the left and right cell edges
``PSD_PMOS_BOTTOM``  1.76        bottom edge of the pSD band over the PMOS
``PSD_PMOS_TOP``     3.60        top edge of the pSD band over the PMOS
``PSD_TIE_BOTTOM``   -0.18       bottom edge of the pSD band under VSS
``PSD_TIE_TOP``      0.18        top edge of the pSD band under VSS
``PSD_OVERHANG``     0.07        pSD beyond the left and right cell edges
===================  ==========  =============================================

The NWell matches the kit's cells, so a relay cell abuts a kit cell cleanly.

Every cell draws the pSD band under VSS, including cells that have no substrate
tie. The band then runs unbroken along a row, as it does in the kit's cells.

Tie diffusions
--------------

==================  ==========  ==============================================
name                value (um)  meaning
==================  ==========  ==============================================
``TIE_VSS_BOTTOM``  -0.15       bottom edge of the substrate tie under VSS
``TIE_VSS_TOP``     0.15        top edge of the substrate tie under VSS
``TIE_VDD_BOTTOM``  3.63        bottom edge of the NWell tie under VDD
``TIE_VDD_TOP``     3.93        top edge of the NWell tie under VDD
==================  ==========  ==============================================

relay_tap is 0.96 um wide and draws both ties across its whole width, so that
they merge with a neighbour's. It contacts each tie once a site, at the centre of
the site on the rail's centre line.

Device rows and gap poly
------------------------

===============  ==========  =================================================
name             value (um)  meaning
===============  ==========  =================================================
``NMOS_TOP``     1.16        top edge of the NMOS row, which grows downwards
``PMOS_BOTTOM``  2.44        bottom edge of the PMOS row, which grows upwards
``GATE_LENGTH``  0.13        drawn gate length of every transistor
``MIN_WIDTH``    0.30        smallest transistor width
``POLY_LOWER``   1.38        centre line of the lower poly level in the gap
``POLY_MIDDLE``  1.80        centre line of the middle poly level in the gap
``POLY_UPPER``   2.22        centre line of the upper poly level in the gap
===============  ==========  =================================================

Each transistor hangs from its row edge, so a wider NMOS reaches further down
and a wider PMOS further up. The gap between the rows is 1.28 um tall. Gate
poly that has to run sideways uses one of the three levels in it. relay_swap2,
for example, carries its challenge C from one pass gate to the other along the
middle level.

Metal1 pin bars
---------------

==============  ==========  ==================================================
name            value (um)  meaning
==============  ==========  ==================================================
``BAR_TOP``     3.24        centre line of the pin bar above the PMOS contacts
``BAR_BOTTOM``  0.54        centre line of the pin bar below the NMOS contacts
``BAR_WIDTH``   0.20        height of each pin bar
==============  ==========  ==================================================

relay_swap2 brings its input A out as a Metal1 bar on ``BAR_TOP``, above the
PMOS, and its input X as a bar on ``BAR_BOTTOM``, below the NMOS. Each bar is
long enough to reach under both wire tracks of the crossover.

Each bar also carries a Metal1 tab under each wire track, at x = 1.98 um and
x = 2.82 um. The tabs of A rise to 3.38 um and those of X drop to 0.40 um, so
that they keep 0.18 um from the rail (rule M1.b).

================  ==========  ================================================
name              value (um)  meaning
================  ==========  ================================================
``TAB_WIDTH``     0.16        width of each tab, centred on its wire track
``RAIL_SPACING``  0.18        tab to rail
================  ==========  ================================================

The tabs are there for routers. Between a shield and the challenge track, a
Via1's Metal2 pad fits only within 0.01 um of a wire track, so a bar can take a
via only there. The platform's Metal2 tracks (0.42 um from 0) pass there on one
site in seven, and the kit tech LEF's (0.48 um from 0) on none. OpenROAD also
tries the centre of each pin shape, off its tracks, and the tabs put such a
centre on each wire track at every site and in every flip. Without them the
router found no access point for A and X, and a block that uses relay_swap2
needed Metal2 tracks moved to suit it. The two numbers live in
``relay/cells/relay_swap2.py``, beside the drawing code.

This matters in a twin, where the two relay_swap2 of a pair sit in rows
mirrored about the shared VDD rail. A crossing wire reaches the A bar of one
row and the X bar of the other at the same x, so it stays on its own Metal2
track through both rows. Only the position of its Via1 differs between the
rows. Two wires that changed track and jogged across the mirror axis would
short to their mirror images, which is case 2 of the second review of the
architecture. The bars remove that case.

Both bars carry the same tabs at the same x, so they stay mirror images of
each other, and a crossing wire meets the same Metal1 under its track in both
rows.

Metal2 crossover tracks
-----------------------

=================  =================================  ========================
name               value                              meaning
=================  =================================  ========================
``TRACK_ORDER``    shield, wire1, challenge, wire2,   tracks from left to
                   shield                             right
``TRACK_PITCH``    0.42 um                            centre to centre, the
                                                      platform's Metal2
                                                      track pitch
``TRACK_WIDTH``    0.20 um                            width of each track
``TRACK_BOTTOM``   0.50 um                            lower end of the
                                                      challenge and wire
                                                      tracks
``TRACK_TOP``      3.28 um                            upper end of every
                                                      track
``SHIELD_BOTTOM``  -0.10 um                           lower end of the
                                                      shields, on the VSS
                                                      rail
=================  =================================  ========================

``relay.template.tracks`` returns the five tracks around a challenge track. In
relay_swap2 the challenge track lies on the cell's centre line.

==========  ==========================  =====================  ===============
track       offset from challenge (um)  x in relay_swap2 (um)  drawn by
==========  ==========================  =====================  ===============
shield      -0.84                       1.56                   relay_swap2
wire1       -0.42                       1.98                   the tiler
challenge   0                           2.40                   relay_swap2
wire2       0.42                        2.82                   the tiler
shield      0.84                        3.24                   relay_swap2
==========  ==========================  =====================  ===============

The challenge track is the Metal2 pin C of relay_swap2. The shields belong to
VSS. Each runs down onto the VSS rail and is tied to it by a Via1 at
``y = 0 um``. Both crossing wires therefore have the same neighbours, a shield
on one side and the challenge on the other.

relay_swap2 leaves the wire1 and wire2 tracks empty. The tiler, ``relay tile``,
draws the crossing wires on them. It comes in step 5 of the architecture's
order of work.

The challenge and wire tracks stop 0.28 um short of both rails, at
``TRACK_BOTTOM`` and ``TRACK_TOP``. When the kit's power grid drops its via
stacks onto the rails, those stacks cannot touch a track. Only the shields
reach down onto the VSS rail, since they are VSS themselves.

Strip cells and their Metal2 tracks
-----------------------------------

The full adders are strip cells. Their transistors stand in one row of columns,
each column a contacted terminal or a gate, with diffusion breaks between groups.
Terminals whose NMOS and PMOS carry one net are joined by a Metal1 strap, and
every other connection climbs or drops on a short Metal1 stub to one of seven
horizontal Metal2 tracks, where a Via1 joins it to the track.

This departs from the architecture's rule that all wiring inside a cell is
Metal1. A transmission-gate selector needs its control on the NMOS of one pass
gate and on the PMOS of the other, and its complement the other way round, so
its controls cross. relay_swap2 crosses them once with a poly Z and gives each
pass gate its own inverter of C. The full adder has two such selectors driven by
one propagate signal, and its nets could not all be wired in Metal1 and poly
within one row, so its internal nets and signal pins use the Metal2 tracks.

=====================  ====================================  =====================
name                   value (um)                            meaning
=====================  ====================================  =====================
``STRIP_TRACKS``       0.62, 1.04, 1.46, 1.88, 2.30, 2.72,   centre lines of the
                       3.14                                  Metal2 tracks
``CARRY_IN_TRACK``     1.88                                  track of the carry
                                                             input pin
``CARRY_OUT_TRACK``    3.14                                  track of the carry
                                                             output pin
``COLUMN_PITCH``       0.37                                  gate to terminal,
                                                             centre to centre
``BREAK_PITCH``        0.52                                  terminal to terminal
                                                             across a break
``EDGE_MARGIN``        0.30                                  cell edge to the
                                                             first and last column
``GATE_LOWER``         1.40                                  contact of an NMOS
                                                             half gate
``GATE_MIDDLE``        1.80                                  contact of a whole
                                                             gate
``GATE_UPPER``         2.20                                  contact of a PMOS
                                                             half gate
=====================  ====================================  =====================

The column pitch is wider than the contacted minimum so that a Via1 pad on one
column keeps 0.18 um of Metal1 spacing from a stub on the next. The tracks keep
0.21 um from the rails' edges, like the crossover tracks. A full adder offers
its carry input and output as segments of ``CARRY_IN_TRACK`` and
``CARRY_OUT_TRACK``, where the tiler reaches them from Metal3 through a Via2.

The tracks live in ``relay.template``. The column pitches, the edge margin and
the gate contact heights live in ``relay.layout``, beside the drawing code that
uses them.

Metal3
------

No row cell draws Metal3. Thanks to the pin bars described above, a crossing
wire needs no Metal3 jog to pass from one row of a twin to the other. Metal3 is
left to the tiler.

The architecture reserves Metal3 for the jogs of the crossing wires. A single
chain uses it for its carry links and clock buses as well, because a
horizontal Metal2 wire cannot cross relay_swap2. Its shields, challenge track
and wire tracks fill the Metal2 between 1.46 um and 3.34 um of the cell from
the VSS rail nearly to the VDD rail, and relay_swap2's Y is closed in by A's
and X's straps in Metal1. The next section gives the runs. Since the jogs are
no longer needed, the only other Metal3 in a row is the landing bars of the
array cells' pin pads, which the section on array pins describes.

Chains
------

``relay tile --bits N --mix dom,tg`` abuts N slices between two relay_tap
cells. Each slice holds its adder at its left edge, then relay_swap2, then
relay_tap. relay_fa_tg is padded to relay_fa_dom's 19.20 um by six relay_tap
cells after it, which keeps the row's wells, implants and ties continuous, so
every chain has the bit pitch of 24.96 um. relay_end follows the last slice
and gives its relay_swap2 the load of one more stage.

Each slice is wired in the tiler's own top cell, on these heights.

=========================  ===========  ==========================================
run                        y (um)       layers
=========================  ===========  ==========================================
CLK bus                    0.62         Metal3, a Via2 on every relay_fa_dom's CLK
CLKS bus                   1.04         Metal3, a Via2 on every relay_fa_dom's CLKS
Y to the next carry in     1.88         Metal3 along ``CARRY_IN_TRACK``
CO_N to relay_swap2        2.72         Metal3, from relay_fa_dom's CO_N
CO to relay_swap2          3.14         Metal3 along ``CARRY_OUT_TRACK``
=========================  ===========  ==========================================

The carry out rises from the end of the adder's pin nearer relay_swap2 through
a Via2 and comes down on wire1 to a Via1 on A's tab. wire2 joins X's tab to
A's, so that the carry sees both pass-gate terminals as it will in a twin. Y
leaves through a Via1 and Via2 stack on wire1 below A's stub and runs to the
near end of the next adder's carry-in pin, or of relay_end's A, which lies on
the same track. The stack sits 0.01 um left of
wire1, so that its Metal1 pad keeps 0.18 um from the pad of C's Via1 (rule
M1.b). A short Metal2 bridge at the foot of the challenge track ties C to the
left shield, and so to VSS. Each Via1 on a tab has a Metal1 pad as wide as the
via's end enclosure and as tall as the tab's bar and end, which already lie at
spacing from the rails.

Array pins
----------

An array cell, a chain or relay_arb_pair, offers every signal port as one
square pad on Metal4, a layer that no row cell draws. A router reaches a pad
on Metal4 or through a Via4 from Metal5, far above the cell's own wiring. The
platform's power grid uses only the Metal1 followpins and the TopMetal1 and
TopMetal2 stripes, so Metal4 and Metal5 are free over an array cell. VDD and
VSS stay the Metal1 rails, which span the array cell, so that the followpins
meet them. ``relay.tile.writers`` holds the numbers.

==================  ==========  ============================================
name                value (um)  meaning
==================  ==========  ============================================
``PAD``             1.16        side of every pad, two of the widest track
                                pitches (0.48 um) and a 0.20 um wire
``PAD_MARGIN``      0.12        least distance from a pad to the outline,
                                half of Metal4's wide spacing
``LANDING``         0.75        length of the Metal2 or Metal3 bar under and
                                over each via of a stack, 0.20 um wide
==================  ==========  ============================================

Metal4 runs vertical and Metal5 horizontal. Their tracks lie every 0.42 um and
0.48 um on the platform's ``make_tracks`` and every 0.48 um and 0.42 um in the
kit tech LEF, all from 0. A wire on a track crosses a pad when the whole
0.20 um of it lies over the pad, so a pad as wide as two pitches and a wire
holds two wires wherever the tracks fall. The tiler checks every pad with
``relay.tile.writers.least_tracks``, which counts the tracks that cross it
with the cell at every site of one track period, on every row of one period
and in either flip, on both track sets, and refuses a pad that fewer than two
Metal4 or two Metal5 tracks cross.

A via stack joins each pad to its port's net: Via1, Via2 and Via3 from a
Metal1 pin, Via2 and Via3 from a Metal2 pin, or Via3 alone from a Metal3 bus
or link, with a landing bar on each metal between. In a chain, CO's and Y's
pads lie right over their Metal3 links, and CI's over its own pin, so that
the carry nets stay short. The other pads lie clear of the carry links, which
keeps their coupling off the carry nodes. relay_fa_tg's B lies under the
carry-in link and each S under or beside a carry-out link, so each first goes
down a Metal2 stub to ``STRIP_TRACKS[2]``, at 1.46 um, and rises from there.
In relay_arb_pair the pads of R2 and Q2 are the images of R1's and Q1's
under the pair's turn, so that both racing inputs and both outputs carry equal
loads.

The abstract of an array cell holds only the pads and the rails as pins. Each
of Metal1, Metal2 and Metal3 is one obstruction, the box around all the cell's
metal on that layer less the rails, so that a router meets no inner net and
no wire of its own runs between the cell's wires. ``views.write_lef`` writes
it so when the array writers pass ``as_labelled``.

Boundary
--------

==================  =========  ===============================================
name                value      meaning
==================  =========  ===============================================
``BOUNDARY_LAYER``  189/4      prBoundary, from the origin to the cell's width
                               and ``ROW_HEIGHT``
==================  =========  ===============================================

The boundary is drawn on 189/4, as in the kit's cells. The kit's density deck
reads 189/0 as the chip's area. A cell outline on 189/0 would make a block or
a die count its cells as chip area and fail global density. The LEF writer
refuses a layout that has no boundary on 189/4.

Bit pitch and latch-up
----------------------

====================  ==========  ============================================
name                  value (um)  meaning
====================  ==========  ============================================
``FULL_ADDER_WIDTH``  13.44       width of relay_fa_tg, 28 sites
relay_fa_dom          19.20       width of relay_fa_dom, 40 sites
``SWAP2_WIDTH``       4.80        width of relay_swap2, 10 sites
``TAP_WIDTH``         0.96        width of relay_tap, 2 sites
bit pitch             24.96       the wider full adder plus relay_swap2 plus
                                  relay_tap, 52 sites
``LATCHUP_DISTANCE``  20.0        farthest that P+ Activ in NWell may lie from
                                  an NWell tie (rule LU.a)
``PITCH_LIMIT``       40.0        largest slice pitch that meets rule LU.a
====================  ==========  ============================================

``relay.template.bit_pitch`` adds the three widths. relay_fa_dom came out wider
than the 13.44 um target, because its long keepers and its two clocked sections
need 43 columns, so the bit pitch follows it. Both full adders are padded to
the one width in a chain, so that mixed and all-Domino chains of equal length
have one bit pitch. The tiler pads relay_fa_tg with six relay_tap cells, as the
chains section above says. The carry wires are not of equal length, since the
adders bring out their carry pins at different places.

Rule LU.a allows no P+ Activ in NWell farther than 20 um from an NWell tie.
With a relay_tap in every slice, no point of a chain is more than half a pitch
from a tap, so the pitch may grow to 40 um before the rule is at risk.
``relay.template.check_pitch`` refuses a pitch that is not positive or that
exceeds 40 um.
