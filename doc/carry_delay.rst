Carry delay
===========

The carry bench measures how fast a carry ripples through a chain from
``relay tile``. It runs on the extracted chain, the netlist that
``signoff extract`` writes, so the carry wires between the slices and
relay_end's load on the last crossover are in it. Sign-off runs it on the
8-bit chains at tt and ss as the stretch rows ``carry_chain8_mix`` and
``carry_chain8_dom``, and ``relay report carry`` runs the same bench on the
16 and 32-bit chains.

The bench
---------

The bench holds A = 1 and B = 0 in every bit and toggles CI, the thesis's
worst-case pattern, so that the carry runs through every stage. CLK, CLKS and
CI are ideal straight ramps whose 20% to 80% time is the kit's 96.6 ps slew
index. Each cycle precharges with CLK low, raises CLK, raises CI 0.5 ns later
and raises CLKS last. A Domino stage takes a rising carry only in evaluation,
so CI falls once CLK has fallen, and a falling carry reaches the chain through
precharge alone.

The bench runs two cycles and times the second, which follows a precharge
after a full carry. CLKS rises 0.8 ns a bit after CI, about one and a half
times the slower chain's carry at ss. CO and Y are timed only between the CI
and CLKS ramps of the second cycle, so a carry that comes after CLKS, a carry
that rises with CLK before CI, and a chain that did not precharge all fail
their measure, and a failed measure voids the run.

=======================  =======================================================
figure                   meaning
=======================  =======================================================
``carry_co_ps``          first CI to the last adder's CO, 50% to 50%
``carry_y_ps``           first CI to the last relay_swap2's Y, 50% to 50%
``delay_per_bit_ps``     ``carry_co_ps`` over the bit count, the rows' figure
``delay_per_bit_y_ps``   ``carry_y_ps`` over the bit count
``sum_clock_margin_ps``  from Y's arrival to the CLKS rise
=======================  =======================================================

The delay to CO leaves out the last crossover, so you can set one adder stage
beside the kit's adder. The delay to Y holds every crossover of the race track.

Running it
----------

``make extract`` writes the extracted chains into ``build/extracted/``. Then
``signoff sim signoff/relay.toml carry_chain8_mix --corner ss`` prints the
figures of one chain at one corner, and ``signoff run signoff/relay.toml
--only spec`` measures both rows at both corners.

The decks ``benches/carry_chain8_mix.sp`` and ``benches/carry_chain8_dom.sp``
are written by ``python -m relay.benches.carry --decks benches``. Edit the generator
in ``relay/benches/carry.py``, never a deck. A unit test fails when a committed deck
differs from the generator's.

The decks name their rails ``supply`` and ``ground``. From the 100th net of an
instance line on, ngspice 45 reads a net named like a parameter as that
parameter, so a net named ``VDD`` on the 103 ports of a 32-bit chain becomes
``{vdd}`` and leaves the chain unpowered. Keep that in mind in any deck of an
array cell with more than 99 ports.

Checks
------

Two tests in ``tests/models/test_carry_chain.py`` run at tt with ``make
models``, and so in CI. They need the extracted 8 and 16-bit chains.

=========================  =====================================================
test                       what it holds
=========================  =====================================================
second estimate            the 8-bit per-bit delays, to CO and to Y, lie within
                           25% of those of a deck that joins the row cells' own
                           extracted netlists into a chain, without the
                           array's extraction
16 bits over 8             the 16-bit carry delay lies within 15% of twice the
                           8-bit one
=========================  =====================================================

The joined deck has its own sources and measures and times one evaluation
from power-up. It lacks the carry wires between the cells, so the chain is
the slower of the two. The 25% still catches a factor of 2 and a timed edge
of the wrong sense.

Each length has one first stage on the ideal ramp and one last stage on
relay_end, so two lengths differ only by an end effect. The 15% bound holds an
end effect of at least 1.8 stages either way, about twice what a ramp unlike a stage's
own edge can make, and fails a chain whose delay grows faster than its length.

Growth with length
------------------

``relay report carry`` runs the bench on the 8, 16 and 32-bit chains of both
mixes at tt and ss, writes ``doc/carry_growth.csv`` and prints it. Its first
line names the command, the corners and the netlists that made it.
``make carry-growth`` extracts the chains first and then runs it.

================  ==================================================
option            meaning
================  ==================================================
``--corners``     corners, by default ``tt ss``
``--bits``        chain lengths, by default ``8 16 32``; 8 must be
                  among them
``--mixes``       mixes, by default ``mix dom``
``--workers N``   parallel ngspice runs, by default the
                  ``RELAY_WORKERS`` variable or every core that
                  the command may run on
``--out FILE``    the table, by default ``doc/carry_growth.csv``
================  ==================================================

Each row gives a chain at one corner with the figures above, and
``co_over_8_bits``, its carry delay to CO over that of the 8-bit chain of the
same mix at the same corner. The report runs outside CI, since its 32-bit
runs at ss take several minutes each.
