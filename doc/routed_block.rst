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

``relay_block`` holds four bits. Kit flip-flops register A, B, a challenge bit
for each bit and the carry in. Each relay_fa_tg adds its bit, and a
relay_swap2 passes either the adder's carry or, with the challenge bit set,
the carry into the bit. A kit inverter turns each crossover's output into the
complemented carry of the next adder. A relay_fa_dom stage then adds bit 0 of
A and B to the last carry, with its carry and sum clocks taken from two
registered ports, so that the block holds every drawn row cell. The sums, the
last carry and the Domino stage's outputs are registered again. OpenROAD's
tapcell places relay_tap.

================  =========  =============================================
port              direction  meaning
================  =========  =============================================
``clk``           input      clock of every register
``rst_n``         input      asynchronous reset, active low
``a``, ``b``      input      the two 4-bit operands
``challenge``     input      one crossover select a bit
``carry_in``      input      carry into bit 0
``evaluate``      input      carry clock CLK of the Domino stage
``evaluate_sum``  input      sum clock CLKS of the Domino stage
``sum``           output     registered 4-bit sum
``carry_out``     output     registered carry out of bit 3
``domino``        output     registered CO, CO_N and S of the Domino stage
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
Metal2 tracks             on the 0.48 um site pitch, offset so that a track
                          passes over relay_swap2's wire tracks wherever the
                          cell is placed, since its A and X bars can only be
                          reached there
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
