Routed block
============

The routed block proves that the row cells and the array cells place and route
in a real block with the kit's own cells. It lives in ``flow/block/`` and
OpenROAD-flow-scripts takes it through the kit's ihp-sg13g2 platform, with the
relay cells added as extra LEF, Liberty and GDS and the array cells as extra
LEF and GDS. Sign-off's ``routed`` check then runs DRC and LVS on the result
and confirms that the block uses every row cell as it is drawn now. The block
grows with every new row cell.

The design
----------

``relay_block`` holds four bits of row cells and an 8-bit array chain. Kit
flip-flops register A, B and the carry in, and a chain of four relay_srbit
shifts the challenge in, one bit a clock. Each relay_fa_tg adds its bit of A
and B, and a relay_swap2 passes either the adder's carry or, with its challenge
bit set, the carry into the bit. A kit inverter turns each crossover's output
into the complemented carry of the next adder. A relay_fa_dom stage then adds
bit 0 of A and B to the last carry, with its carry and sum clocks taken from
two registered ports. A pair of relay_arb, each G wired to the other's GX by
the router, decides whether the last carry of the chain or the Domino stage's
CO rose first, so that the block holds every drawn row cell. The router draws
this pair as it likes. A relay_end loads the last carry as it ends a chain. It
drives nothing, so the Verilog marks it ``keep`` for synthesis and
``flow/block/keep_end.tcl`` marks it dont_touch before the floorplan's
dead-logic removal, and the flow stops if the netlist holds none. OpenROAD's
tapcell places relay_tap.

Beside them sit two array cells as macros. A relay_chain8_mix adds all eight
bits of A and B to the same carry in, on the same two clocks as the Domino
stage, and a relay_arb_pair, the mirrored pair that the race track uses,
decides whether the array chain's Y or the row cells' last carry rose first.
Every signal pin of both is wired. The sums, the carries, the Domino stage's
outputs and the outputs of both arbiters are registered again.

================  =========  =============================================
port              direction  meaning
================  =========  =============================================
``clk``           input      clock of every register
``rst_n``         input      asynchronous reset, active low
``a``, ``b``      input      the two 8-bit operands; the row cells add
                             bits 0 to 3
``challenge_in``  input      serial challenge, shifted in on ``clk``
``carry_in``      input      carry into bit 0 of both chains
``evaluate``      input      carry clock CLK of the Domino stage and the
                             array chain
``evaluate_sum``  input      sum clock CLKS of the Domino stage and the
                             array chain
``sum``           output     registered 4-bit sum of the row cells
``carry_out``     output     registered carry out of bit 3
``domino``        output     registered CO, CO_N and S of the Domino stage
``winner``        output     registered Q of each side of the relay_arb pair
``chain_sum``     output     registered S0 to S7 of the array chain
``chain_carry``   output     registered CO (bit 0) and Y (bit 1) of the
                             array chain
``array_winner``  output     registered Q1 and Q2 of relay_arb_pair
================  =========  =============================================

Running it
----------

``make block`` builds the cells and runs the flow into ``build/block/``, and
copies ``6_final.odb`` and ``6_final.gds`` there for sign-off. The run stops
without them if detailed route leaves a violation. It prints the flow's wall
time. ``make density`` then runs the kit's density deck on the block. The
block has no metal fill, so its densities fail. The run is there to show that
the deck takes the die, 280 by 110 um, for the chip's area, which it does
because every relay cell draws its boundary on 189/4.

========================  ====================================================
setting                   value and reason
========================  ====================================================
die and core              280 by 110 um and 240 by 70 um, which the floorplan
                          trims to 239.52 by 64.26 um on the sites and rows.
                          The core holds the 210.72 um chain, and its height
                          leaves room for the platform's TopMetal2 stripes,
                          which need 53.6 um, and 20 um around it for the
                          kit's power ring
clock                     10 ns, with a fifth of it on every port
taps                      relay_tap every 10 um, so that no point lies more
                          than 20 um from a tie (rule LU.a) in any row, and
                          no halo around the array cells
routing tracks            the platform's own ``make_tracks.tcl``, unchanged,
                          with Metal2 every 0.42 um from 0
relay cells               kept out of synthesis and repair with
                          ``DONT_USE_CELLS``
array cells               black boxes, placed by ``place_arrays.tcl`` and
                          powered by ``array_power.tcl``, as the next section
                          tells
fill                      fill cells alone, since the kit's decap cells
                          break rule M1.b
cores                     ``NUM_CORES``, two unless you set it
========================  ====================================================

The flow reads the typical Liberty through ``ADDITIONAL_TYP_LIBS``. The
platform sets no ``CORNERS``, so the slow list, though set, is read by no
stage, and the library has no fast corner, so the typical file stands in
there.

These runs of the block, one of each at commit 257d602 with ``NUM_CORES=2``
on a shared machine with eight cores, each into an empty folder, took the
times below. The CPU time is the user time of the run and all it started.
Yours will differ.

=================================================  ==========  ==========
run                                                wall time   CPU time
=================================================  ==========  ==========
``flow/block/run.sh platform``                     213 s       334 s
``flow/block/run.sh kit``                          114 s       155 s
``signoff run signoff/relay.toml --only routed``   39 s        72 s
``flow/block/density.sh``                          6 s         6 s
=================================================  ==========  ==========

Array cells as macros
---------------------

The array cells are LEF ``CLASS BLOCK`` macros on ``SITE CoreSite``, one row
(relay_chain8_mix, 3.78 um tall and 210.72 um wide) or two rows
(relay_arb_pair, 7.56 um tall, VSS at both edges and VDD in the middle) high.
Their only supply pins are Metal1 rails at their edges, drawn as a row cell's
rails are, and each holds its own relay_tap at both ends. To use one in your
block, you place it on the rows so that its rails lie on the rows' rails, keep
the rows beside it whole, and join the platform's followpins across it.

Synthesis and timing
~~~~~~~~~~~~~~~~~~~~

The array cells have no Liberty, since sign-off judges them by benches.
``flow/block/array_cells.v`` declares each one as an empty module marked
``(* blackbox *)``, with the ports of its LEF, and the block lists it in
``VERILOG_FILES``. Yosys then keeps each instance as it stands, and OpenROAD
takes the cell from its LEF alone, with a warning (ORD-2011) that it has no
Liberty cell. No timing is invented: paths into an array cell end
unconstrained, and paths out of it start unconstrained. A Liberty that the
block wrote for itself would need capacitances and arcs that nothing measures.

Placement
~~~~~~~~~

``flow/block/place_arrays.tcl``, the block's ``MACRO_PLACEMENT_TCL``, places
each array cell with ``place_macro -exact`` at a row and a site, in the row's
own flip. Every array cell is drawn with VSS at its foot, as the row cells
are, so a one-row cell then fits any row, and a two-row cell, with VSS at both
edges, fits only on an R0 row, whose foot is VSS. The block puts the chain on
the R0 row nearest the middle, centred, and the pair two rows above it, over
the chain's Y pin. ``place_macro`` fixes each cell. The macro placer that the
flow runs next finds every macro fixed and skips its work, but it still
checks that the platform's 40 um halo fits around each one, so the block sets
``MACRO_PLACE_HALO`` to 0.

Taps and halo
~~~~~~~~~~~~~

``flow/block/tapcell.tcl`` runs ``tapcell`` with a halo of 0 on both axes.
tapcell cuts the rows under every block. With its default halo of 2 um it
also takes the rows above and below the cell out over the cell's whole width,
and with them the followpins along the cell's rails. With no halo the rows
above and below stay whole, the rows beside the cell run up to its edges, and
tapcell puts taps in each piece of row beside the cell as in any other row.

Power grid
~~~~~~~~~~

The platform's ``pdn.tcl`` draws Metal1 followpins on the rows and TopMetal1
and TopMetal2 stripes above them. ``pdngen`` takes all the metal of a fixed
block as an obstruction, its rails included, and so stops each followpin
short of an array cell, which leaves the cell's rails unconnected (PSM-0069).
It refuses a block that is not fixed (PDN-0235). A macro grid does not serve
either. It can only reach the rails through via stacks from TopMetal1 down to
Metal1, which the chain's own inner metal blocks at some crossings (PDN-0007)
and which reach the 6.72 um wide pair on one supply at most, since the
platform's TopMetal1 stripes of VDD and VSS lie 37.8 um apart. Stacks over a
cell would also take the room above it that the router needs to reach its
pins.

``flow/block/array_power.tcl``, the block's ``POST_PDN_TCL``, therefore joins
the followpins itself after ``pdngen``. For each Metal1 rail of an array cell
that runs the cell's whole width, it finds the followpin pieces of the rail's
own net on the rail's line and draws a Metal1 followpin of the rail's width
from the piece on the left to the piece on the right. The rows' rails then run
on across the cell as one wire, and no via lands on the cell's inner metal.
The script stops the run when a rail has no followpin of its own net on its
line, which is what happens when a cell sits in the wrong flip or on a row of
the wrong orientation, and then runs OpenROAD's ``check_power_grid`` on VDD
and VSS, which stops the run with PSM-0069 when any supply pin, an array
cell's included, does not reach the grid. The platform's own IR drop analysis
at the end of the flow sees no current in the array cells, since they have no
Liberty.

The unit tests in ``tests/test_block_arrays.py`` take the two array cells
alone through the same placement, taps and power steps on the block's
floorplan. They require the recipe to pass the check, and the run to stop
when the chain is flipped against its row and when the pair stands on an MX
row. Without the join, with the block's taps or with tapcell's default halo,
``check_power_grid`` must report PSM-0069 for both array cells.

Routing
~~~~~~~

Each signal pin of an array cell is a Metal4 pad on a via stack, and the
abstract covers the cell's inner Metal1 to Metal3 with obstructions, so the
router reaches every pad from above and crosses the cell on Metal4 and higher
only.
In the block, detailed route ends with no violation on both track sets, and
sign-off's ``routed`` check finds no DRC violation and matches every device of
the block, the chain's and the pair's included, against the block's netlist
over the cells' schematics.

Settings
~~~~~~~~

To use the recipe in your own block, copy the three scripts and set these in
its ``config.mk``.

=======================  =====================================================
variable                 value
=======================  =====================================================
``VERILOG_FILES``        your design and ``array_cells.v``
``ADDITIONAL_LEFS``      ``lef/NAME.lef`` of each array cell, with the row
                         cells' LEFs
``ADDITIONAL_GDS``       ``build/NAME/NAME.gds`` of each array cell, which
                         ``make cells`` builds
``MACRO_PLACEMENT_TCL``  ``place_arrays.tcl``, with your own rows and sites
``MACRO_PLACE_HALO``     ``0 0``
``TAPCELL_TCL``          ``tapcell.tcl``, with ``-halo_width_x 0
                         -halo_width_y 0``
``POST_PDN_TCL``         ``array_power.tcl``
=======================  =====================================================

Leave the array cells out of ``ADDITIONAL_LIBS`` and ``DONT_USE_CELLS``, since
they have no Liberty.

Routing on either track set
---------------------------

A user's block may route on the platform's tracks or on the kit tech LEF's,
so every pin of every row cell and every pad of every array cell must take a
via on both, at any site and in any flip. The two track sets differ on the
lower layers. Each lays its pitch both ways on a layer, and the direction is
the one the tech LEF prefers.

======  ==========  ===========================  ================
layer   direction   platform's ``make_tracks``   kit tech LEF
======  ==========  ===========================  ================
Metal1  horizontal  0.48 um                      0.42 um
Metal2  vertical    0.42 um                      0.48 um
Metal3  horizontal  0.48 um                      0.42 um
Metal4  vertical    0.42 um                      0.48 um
Metal5  horizontal  0.48 um                      0.42 um
======  ==========  ===========================  ================

Every track set starts at 0. The platform's Metal2 tracks meet the 0.48 um
sites in the same place only every seven sites, and its Metal1 and Metal3
tracks meet the 3.78 um rows in the same place only every eight rows. The kit
tech LEF's tracks meet every site and every row alike.

``flow/block/run.sh`` takes the track set as its argument. ``platform``, the
default and what ``make block`` runs, takes the flow to the final GDS in
``build/block/`` for sign-off. ``kit`` runs the same block on the kit tech
LEF's tracks through ``flow/block/kit_tracks.tcl`` into ``build/block_kit/``
and stops after detailed route. The flow looks for every pin's access points
at the start of global route and stops there on a pin it cannot reach, so a
run that gets through detailed route has reached every pin of the block. Both
runs check from the floorplan log that the flow made its tracks with the
script asked for, and both fail unless detailed route ends with no violation.
A pin can be reached and still be routed into a short with a cell's inner
metal, which only that count shows. Sign-off judges only the platform run.

The block places each relay cell at a few sites only, so
``flow/block/pin_access.py`` checks the cells alone. It places each row cell
and the kit's sg13g2_inv_1, as a control, in the four flips N, FS, FN and S,
at every site offset and every row offset of one track period, runs
OpenROAD's ``pin_access`` as global route does, and prints a table of the
placements where each pin was reached. OpenROAD stops a cell at its first pin
without access, so the script runs again on the cells that stopped, with the
pins found so far left out, until every pin is either reached or listed. It
exits with 1 when a pin is missed and with 2 when the check cannot run.
relay_tap has only its rails, so the table has no line for it.

The script places the array cells, relay_arb_pair and the chains, the same
way, as macros in the four orientations. Their signal pins are Metal4 pads.
The router keeps one set of access points for all the placements of an array
cell that share an offset, so for each placement the script reports a pad as
reached only when one of those points lies there on a Metal4 track and on a
Metal5 track. A pad that the router reaches only off the tracks is listed as
missed. The slice template document describes the pads.

.. code-block:: console

   $ python3 flow/block/pin_access.py --tracks platform
   $ python3 flow/block/pin_access.py --tracks kit

By default it reads the committed LEFs in ``lef/``, which are the ones the
block reads. ``--lef`` and ``--cells`` check others, and ``--flips`` checks
fewer flips. OpenROAD takes ``NUM_CORES`` threads, three unless you set it.

=======================================  ==========  ==========
run, with ``NUM_CORES=3``                wall time   CPU time
=======================================  ==========  ==========
``pin_access.py --tracks platform``      261 s       763 s
``pin_access.py --tracks kit``           36 s        95 s
=======================================  ==========  ==========

These times come from one run of each on a shared machine with eight cores,
before the array cells were added, and yours will differ. relay_fa_dom takes
most of the pin access time, about 13 CPU seconds a placement, against about 7
for relay_swap2 and 4 for relay_fa_tg.

With the seven array cells added, one run of each with ``NUM_CORES=2`` on the
same shared machine took 485 s of wall time and 928 s of CPU time on the
platform's tracks, where it placed 12,736 pins, and 51 s and 101 s on the kit
tech LEF's, where it placed 1,592. Every pin was reached. The array cells'
obstructions are whole boxes for this reason too: with one rectangle for each
piece of metal, OpenROAD took about 5 CPU seconds for one placement of
relay_chain8_mix, and with the boxes about half a second.

Before relay_swap2 had its Via1 tabs, the check found its A and X pins reached
on one placement in eight on the platform's tracks, the one where a Metal2
track passed within 0.01 um of a wire track, and on none on the kit tech
LEF's. The unit tests keep that LEF in ``tests/cases/`` and require the check
to fail on it. The slice template document explains the tabs.
