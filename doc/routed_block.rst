Routed block
============

The routed block proves that the row cells place and route in a real block
with the kit's own cells. It lives in ``flow/block/`` and OpenROAD-flow-scripts
takes it through the kit's ihp-sg13g2 platform, with the relay cells added as
extra LEF, Liberty and GDS. Sign-off's ``routed`` check then runs DRC and LVS
on the result and confirms that the block uses every row cell as it is drawn
now. The block grows with every new row cell.

The design
----------

``relay_block`` holds four bits. Kit flip-flops register A, B and the carry
in, and a chain of four relay_srbit shifts the challenge in, one bit a clock.
Each relay_fa_tg adds its bit, and a relay_swap2 passes either the adder's
carry or, with its challenge bit set, the carry into the bit. A kit inverter turns each crossover's output into the
complemented carry of the next adder. A relay_fa_dom stage then adds bit 0 of
A and B to the last carry, with its carry and sum clocks taken from two
registered ports. A pair of relay_arb, each G wired to the other's GX by the
router, decides whether the last carry of the chain or the Domino stage's CO
rose first, so that the block holds every drawn row cell. A relay_end loads
the last carry as it ends a chain. It drives nothing, so the Verilog marks it
``keep`` for synthesis and ``flow/block/keep_end.tcl`` marks it dont_touch
before the floorplan's dead-logic removal, and the flow stops if the netlist
holds none. The sums, the last carry, the Domino stage's outputs and the
arbiter's outputs are registered again. The router draws this pair as it likes. The mirrored pair that the race
track uses is the array cell relay_arb_pair. OpenROAD's
tapcell places relay_tap.

================  =========  =============================================
port              direction  meaning
================  =========  =============================================
``clk``           input      clock of every register
``rst_n``         input      asynchronous reset, active low
``a``, ``b``      input      the two 4-bit operands
``challenge_in``  input      serial challenge, shifted in on ``clk``
``carry_in``      input      carry into bit 0
``evaluate``      input      carry clock CLK of the Domino stage
``evaluate_sum``  input      sum clock CLKS of the Domino stage
``sum``           output     registered 4-bit sum
``carry_out``     output     registered carry out of bit 3
``domino``        output     registered CO, CO_N and S of the Domino stage
``winner``        output     registered Q of each side of the arbiter pair
================  =========  =============================================

Running it
----------

``make block`` builds the cells and runs the flow into ``build/block/``, and
copies ``6_final.odb`` and ``6_final.gds`` there for sign-off. ``make
density`` then runs the kit's density deck on the block. The block has no
metal fill, so its densities fail. The run is there to show that the deck
takes the die, 140 um square, for the chip's area, which it does because every
relay cell draws its boundary on 189/4.

========================  ====================================================
setting                   value and reason
========================  ====================================================
die and core              140 um and 100 um square, since the kit's power
                          ring wants a core of at least 80 um with room
                          around it
clock                     10 ns, with a fifth of it on every port
taps                      relay_tap every 10 um, so that no point lies more
                          than 20 um from a tie (rule LU.a) in any row
routing tracks            the platform's own ``make_tracks.tcl``, unchanged,
                          with Metal2 every 0.42 um from 0
relay cells               kept out of synthesis and repair with
                          ``DONT_USE_CELLS``
fill                      fill cells alone, since the kit's decap cells
                          break rule M1.b
cores                     ``NUM_CORES``, two unless you set it
========================  ====================================================

The flow reads the typical Liberty through ``ADDITIONAL_TYP_LIBS``. The
platform sets no ``CORNERS``, so the slow list, though set, is read by no
stage, and the library has no fast corner, so the typical file stands in
there.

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
script asked for, and the ``kit`` run fails unless detailed route ends with no
violation. Sign-off judges only the platform run.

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
``flow/block/run.sh platform``           157 s       281 s
``flow/block/run.sh kit``                108 s       155 s
``pin_access.py --tracks platform``      261 s       763 s
``pin_access.py --tracks kit``           36 s        95 s
=======================================  ==========  ==========

These times come from one run of each on a shared machine with eight cores,
and yours will differ. relay_fa_dom takes most of the pin access time, about
13 CPU seconds a placement, against about 7 for relay_swap2 and 4 for
relay_fa_tg.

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
