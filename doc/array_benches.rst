Array cell benches
==================

The array cells from ``relay tile``, the arbiter pair relay_arb_pair and the
single chains relay_chain{8,16,32}_{mix,dom}, have no Liberty and no Verilog
model. A chain's Liberty would need an arc from every input to every sum, and
the pair's outputs follow which input rises first, which no Liberty function
holds. Each array cell instead names a bench in its ``[[cell]]`` entry of
``signoff/relay.toml``, with sign-off's ``bench`` and ``reason`` keys, and that
bench carries binding rows on what the cell must do. Sign-off's logic check
then passes the cell only when every binding row of its bench is met at tt and
ss, and its arcs check notes that the bench stands in.

The entries also set ``verilog = ""``, which takes away the library's
``verilog/{cell}.v``. Without it, the logic, liberty and arcs checks look for
that file before they look at the bench, and fail on the missing file.

====================  ========================  ==========================================
array cell            bench                     binding rows
====================  ========================  ==========================================
relay_arb_pair        ``arbiter``               ``arb_pair_sense_r1_first``,
                                                ``arb_pair_sense_r2_first``,
                                                ``arb_pair_resolution_r1_first`` and
                                                ``arb_pair_resolution_r2_first``
relay_chainN_MIX      ``sums_chainN_MIX``       ``sums_chainN_MIX`` and
                                                ``carry_before_clks_chainN_MIX``
====================  ========================  ==========================================

The sums bench
--------------

The sums bench runs a few fixed additions through a chain on its extracted
netlist and reads every sum, CO and Y by its level at a fixed time. Each
operation is clocked as a Domino stage is. With CLK and CLKS low, A and B take
the operation's operands. CLK rises, CI rises 0.5 ns later where the operation
has CI = 1, and CLKS rises last. The outputs are read 1 ns after CLKS starts to
rise, and CLK and CLKS then fall together and stay low for 1.5 ns, the carry
bench's precharge. Edges are straight ramps with the kit's 96.6 ps slew.
The 1 ns read holds for that edge at the pads and at the nominal corners
only. It fails at ss with CLKS from an sg13g2_buf_4 on the 16 and 32-bit
chains, and a mismatch sample at ss has failed it.

Both waits are set by the slow corner. On the 8-bit mixed chain at ss a
carry node and its link came within 10% of the supply up to 1.25 ns after CLK
fell, and a Domino sum about 0.8 ns after CLKS rose. A first deck that
precharged for 0.65 ns and read at 0.5 ns got 11 outputs wrong there, since a
node left short of the supply rises on its weak keeper alone.

===========  =====================  ===  ==============================
operation    A and B                CI   what it shows
===========  =====================  ===  ==============================
no_carry     A all ones, B = 0      0    every sum 1, no carry anywhere
ripple       A all ones, B = 0      1    one carry through every stage,
                                         every sum 0
code d       A = B, bit k holding   0    the carry into bit k is digit
             digit d of k + 1            d of k, and sum k shows it
===========  =====================  ===  ==============================

An 8-bit chain runs four codes, a 16-bit chain five and a 32-bit chain six,
one for each binary digit of the bit count. In a code operation every bit
generates or kills its carry on its own, so CLKS rises 1 ns after CLK. Only the
ripple waits for its carry, 0.7 ns a bit after CI. That is the slowest carry
per bit at ss in the carry growth table with the 20% margin that the clock
pair must give, and a unit test holds it there. For the 8-bit
chains the operations are these, in hexadecimal.

===========  ====  ====  ==  ====  ==
operation    A     B     CI  S     CO
===========  ====  ====  ==  ====  ==
no_carry     0xff  0x00  0   0xff  0
ripple       0xff  0x00  1   0x00  1
code0        0x55  0x55  0   0xaa  0
code1        0x66  0x66  0   0xcc  0
code2        0x78  0x78  0   0xf0  0
code3        0x80  0x80  0   0x00  1
===========  ====  ====  ==  ====  ==

=================  =====================================================
figure             meaning
=================  =====================================================
``wrong_bits``     sums, CO and Y, over every operation, that are more
                   than 10% of the supply off their right rail when read
``late_carries``   CO and Y that are not yet within 10% of the supply as
                   CLKS starts to rise in the ripple operation
=================  =====================================================

Both rows bind at 0 on every chain at tt and ss. The bench also prints
``wrong_bits`` of each operation, so that you can see which one missed.

Why the codes
~~~~~~~~~~~~~

LVS compares a chain with the schematic that the tiler writes from the same
nets, so a link between slices drawn from the wrong net passes it. The
operations are chosen so that such a link fails a sum. Over the operations,
every link takes both levels, and no two links take the same level in all of
them, counting the complemented carry that a Domino stage hands to a TG stage.
A link drawn from another link, from CI or from a rail then gives the stage
after it a wrong carry in at least one operation, and that stage's sum is
wrong. ``sums.check_links_told_apart`` holds this for every chain that the
deck generator writes, and refuses a list of operations that loses it.

Two planted cases show the bench catching such a link.

The fault ``tests/faults/chain_link_wrong_net.patch`` makes the tiler hand bit
2's true CO to its crossover in place of CO_N in every mixed chain, in
schematic and layout alike, so that the TG stage of bit 3 takes its carry in
the wrong sense. Sign-off plants it in a copy, builds it with ``make views``,
and requires the row ``sums_chain8_mix`` to fail. LVS of the planted chain
still passes, since the schematic follows the tiler too: in a copy with the
patch applied and built with ``make views``, sign-off's lvs check matched the
planted 8-bit mixed chain's 259 devices and 31 ports. In the run
``signoff run signoff/relay.toml --only faults -j 3`` on commit f9b9f0b the
row caught it with 12 wrong outputs at tt and 9 at ss.

``tests/models/test_sums_chain.py`` moves the three gates of bit 4's carry in
on the extracted 8-bit all-Domino chain from the link into bit 4 to the link
into bit 3, so that stage 3 is skipped, and runs the bench at tt on the clean
and on the planted netlist. The ripple and no_carry operations cannot see this
link, since every carry is 1 in the one and 0 in the other. Only the codes
catch it. On commit bf129fc the planted netlist gave ``wrong_bits`` = 3, one
in each of code0, code1 and code2, and the clean one 0.

The arbiter bench
-----------------

``benches/arbiter.sp`` races R1 against R2 in copies of the extracted pair, as
the resolution section of relay_arb's datasheet describes. Its copy with R1
ahead by 1 ps and its copy with R2 ahead by 1 ps serve as the pair's binding
rows. Both outputs of each are read 1.5 ns after the later input crosses
mid-rail, and the sense figure is 1 only when the leading side's Q is within
10% of the supply and the other Q within 10% of ground. The resolution time of
each, from the later input's mid-rail crossing to the winning Q's, must be at
most 1.5 ns.

================================  ========================  ==========
row                               figure                    bound
================================  ========================  ==========
``arb_pair_sense_r1_first``       ``sense_r1_first``        at least 1
``arb_pair_sense_r2_first``       ``sense_r2_first``        at least 1
``arb_pair_resolution_r1_first``  ``resolution_1p_ps``      at most
                                                            1500 ps
``arb_pair_resolution_r2_first``  ``resolution_sense_ps``   at most
                                                            1500 ps
================================  ========================  ==========

The tie's two measures time whichever output wins, so one of them, or both
when the tie stays unresolved, never triggers. They are the only measures in
the bench's ``may_fail``.

Running the benches
-------------------

``signoff sim signoff/relay.toml sums_chain16_dom --corner ss`` prints one
bench's figures at one corner, on the netlist that sign-off extracts. ``signoff
run signoff/relay.toml --only spec`` runs every row, and ``--only logic``
judges the array cells through their benches.

``python -m relay.benches.sums --decks benches`` writes the six decks
``benches/sums_chain{8,16,32}_{mix,dom}.sp``. Edit the generator in
``relay/benches/sums.py``, never a deck, since a unit test fails when a
committed deck differs from the generator's. ``python -m relay.benches.sums
--run --workers 3`` runs every deck at tt and ss on the netlists in
``build/extracted/`` (``make extract``), fails on any count that is not 0, and
prints the core-seconds of each run and their total.

The decks let ngspice take steps of up to 20 ps between edges. On the 8-bit
mixed chain at ss the levels read agreed within 2 uV with those of a run with
5 ps steps, and the ripple's carry delay within 0.1 ps, in under a third of
the time.

Results
-------

The sign-off run ``signoff run signoff/relay.toml --only
logic,liberty,arcs,spec -j 3`` on commit f9b9f0b met every row below at tt and
ss. Every output that the sums benches read lay within 0.4% of the supply of
its rail.

====================================  =========  =========
row                                   tt         ss
====================================  =========  =========
``sums_chainN_MIX``, each chain       0 outputs  0 outputs
``carry_before_clks_chainN_MIX``      0 outputs  0 outputs
``arb_pair_sense_r1_first``           1          1
``arb_pair_sense_r2_first``           1          1
``arb_pair_resolution_r1_first``      565.9 ps   979.2 ps
``arb_pair_resolution_r2_first``      565.9 ps   979.2 ps
====================================  =========  =========

In that run the logic check passed an item ``CELL/bench`` for each of the seven
array cells. The liberty check noted them as cells that have no Liberty, and
the arcs check noted that a bench stands in for each.

Cost
----

Each sums bench was timed through ``signoff sim signoff/relay.toml BENCH
--corner tt|ss``, three runs at a time, with the decks of commit f9b9f0b. The
table gives the user CPU seconds of each run, one core each.

=================  =============  ========  ========
bench              simulated ns   tt (s)    ss (s)
=================  =============  ========  ========
sums_chain8_mix    26.6           19.5      18.6
sums_chain8_dom    26.6           18.4      19.3
sums_chain16_mix   35.8           50.5      48.4
sums_chain16_dom   35.8           48.4      47.2
sums_chain32_mix   50.6           130.5     133.1
sums_chain32_dom   50.6           120.6     120.3
arbiter            4              12.7      13.3
=================  =============  ========  ========

The 16 and 32-bit sums benches of both mixes at both corners came to 699
core-seconds, inside the budget of about 1,000 that the architecture's budget
table gives the array cell benches. All six sums benches came to 775, and with the arbiter bench to
801. Sign-off runs each bench once a corner for its logic, arcs and spec
checks together, so these 801 core-seconds come to about 400 s of a 2-core CI
run. On commit bf129fc ``python -m relay.benches.sums --run --workers 3``
printed 737 core-seconds for its twelve runs, the wall seconds of each
single-threaded ngspice, and 675 of them for 16 and 32 bits.

A planted fault aimed at the logic check names its cell, as in ``fails =
"logic:relay_fa_dom"``. Its trial then runs the logic check on that cell
alone. Aimed at the whole check, each such trial ran every array bench again,
and took 743 s of one core in that fault run.
