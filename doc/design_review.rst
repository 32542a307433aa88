Design review
=============

The table below follows the findings of the review of the architecture, R1 to
R9, and of a second review of the architecture, cases 1 to 4. The second
review worked from the plan alone and simulated nothing. Each row names the
test or run that covers the finding, or the step of the architecture's order
of work in which that test or run arrives.

What runs now
-------------

relay_tap, relay_swap2, relay_fa_tg, relay_fa_dom, relay_arb, relay_srbit and
relay_end are drawn and characterised at tt and ss. The array cell
relay_arb_pair holds two relay_arb as the arbiter latch, and the chains
relay_chain8, 16 and 32 of both mixes tile the adders, crossovers and taps
into single race tracks. CI runs the unit tests, builds the cells, extracts
and characterises them, runs the benches that read the extracted netlists,
places and routes the block, and then runs ``signoff run``. It prints the wall
time of each stage.

==========  ==================================================================
run         what it covers now
==========  ==================================================================
unit tests  the template's numbers, the outline, boundary, tracks, pin bars,
            carry pins and port lists of the cells, each Verilog model
            against the cell's function table in Icarus, every model and
            chain netlist in Icarus and Yosys, the sizing rules, the
            characteriser's parsing, limits, arcs, tables and setup search,
            its measures against an RC hand calculation, the mobility bench
            against a hand calculation and a second simulation, the
            relay_fa_dom benches on its schematic, the views' pin layers and
            antenna areas, the array cells' pads, tracks and recorded
            layouts, the sums and carry decks, the command's errors, the
            layers' imports, the array cells' power recipe in OpenROAD, and
            a Yosys run beside the kit's library that must pick no relay cell
pin access  every row cell and array cell at every site and row offset and
            flip on the platform's and the kit tech LEF's tracks, each pin
            reached by OpenROAD
models      the CI_N to CO rise of relay_fa_tg and the CI to CO rise of
            relay_fa_dom in the typical Liberty against decks written apart
            from the characteriser, the keeper fight, keeper hold,
            precharge and charge-sharing benches on the extracted netlists,
            the driven-path errors behind a kit inverter, the carry and sums
            benches of the chains and the arbiter pair's loads
drc         every row cell and array cell
abutment    the row cells side by side in rows, and with the kit's cells
lvs         every row cell and array cell, devices and ports
pex         the wiring of every row cell and array cell
lef         pins, size and metal cover of the LEF abstracts
original    every cell with devices against the kit's cells
logic       relay_swap2, relay_fa_tg, relay_arb and relay_srbit against their
            Verilog models and Liberty at tt and ss, relay_fa_dom through its
            own vectors, and each array cell through its bench's binding rows
liberty     both libraries read by OpenSTA and Yosys, against the other views
arcs        delays, slews, capacitance, leakage and energy of both libraries
            against fresh ngspice runs
spec        the sums of each chain and the sense of the arbiter pair,
            binding, and the mobility ratio, the keeper shares, the pair's
            tau and the 8-bit chains' carry delay, recorded
routed      the block in ``flow/block/`` with relay_chain8_mix and
            relay_arb_pair as macros, placed and routed by OpenROAD on the
            platform's tracks, and again to detailed route on the kit tech
            LEF's tracks
density     the kit's density deck on the routed block, which must take the
            die's area for the chip
rebuilt     the committed views, datasheets and libraries against the
            rebuilt ones
faults      select and data of relay_swap2 swapped in the layout only, which
            lvs catches, and in schematic and layout alike, which logic
            catches; the sum clock of relay_fa_dom tied to its carry clock,
            which logic catches, and its keeper's drain contact removed,
            which lvs catches; a wrong carry link in the mixed chains, which
            the sums row catches
==========  ==================================================================

There is no twin and no skew bench yet, and no ``relay race`` command.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 31 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R1
     - The crossover tracks are exchanged in every slice. Under the
       all-crossed challenge each edge keeps to one track, so a small load
       difference per slice adds up over the chain. At 16 bits, 0.1 fF per
       slice already breaks the 5% skew row.
     - high
     - The two crossing wires of a pair are mirror images of each other,
       the tracks run shield, wire1, challenge, wire2, shield, and the tiler
       never exchanges tracks between slices. ``relay.template`` fixes the
       track order, and relay_swap2 draws the shields and the challenge
       track.
     - Unit tests now check the track order, that the tracks are mirror
       images about the challenge track, and that relay_swap2 draws its
       tracks where the template puts them. The skew rows on the extracted
       twins run under all straight, all crossed, both alternating patterns,
       and 0x5A3C and 0xA5C3 at 16 bits, at tt and ss. They come with
       ``relay tile`` in step 5 and are listed in signoff/pending.
   * - R2
     - The chain is timed from the first Cin to the last sum with A = 1 and
       B = 0. Each sum is then the complement of its carry in, so an
       all-Domino sum moves only with CLKS. The figure times relay_clk2 or
       never triggers, and the EDP comparison is off by about 17%.
     - high
     - Every chain is compared on its carry delay, from the first CI to the
       last CO. Sum delay, clock pair delay and adder delay are reported as
       separate figures.
     - A test that 16 bits take about twice the carry delay of 8, with the
       chain comparisons in step 6. A test that one more relay_clk2 stage
       moves the all-Domino carry delay by less than 1 ps, once relay_clk2
       arrives in step 7. The carry rows are listed in signoff/pending.
   * - R3
     - With ``precharge = "!CLK"`` alone, the logic check may raise CI after
       CLKS. A correct relay_fa_dom then shows S at 1.2 V where 0 V is
       right, and the fault that ties the sum clock to the carry clock can
       pass unseen.
     - high
     - relay_fa_dom declares ``vectors``. CLK rises first, CI rises after a
       pause, and CLKS rises last. The S arcs are taken from CLKS only.
     - signoff logic and arcs pass the clean relay_fa_dom at tt and ss
       through its vectors, and the planted fault that ties its sum clock
       to the carry clock in schematic and layout fails logic.
   * - R4
     - The boundary sits on 189/0. The kit's density deck takes that layer
       for the chip's area, so a 60 um block of four cells counted as
       72.6 um2 of chip and failed AFil.g1.
     - medium
     - The boundary of every cell is on 189/4, as in the kit's cells.
       ``relay.template`` sets ``BOUNDARY_LAYER``, and the LEF writer
       refuses a layout without a boundary on that layer.
     - drc, abutment and lef of every drawn cell run with the boundary on
       189/4, and a unit test checks that no cell draws on 189/0. The routed
       block in ``flow/block/`` passes sign-off's DRC and LVS with the cells
       on 189/4. ``make density`` runs the kit's density-only DRC on the
       routed block and fails unless the deck takes the die's 19,600 um2
       for the chip, as it did when make density ran here.
   * - R5
     - Both edges reach the arbiter at the same moment. A plain NAND pair
       then took 2.4 ns to resolve at ss and always chose the same side by
       netlist order. Its tau was about 81 ps at ss and 43 ps at tt. The race
       command had no stop time and no tie result. An arbiter drawn in one
       row gave one input a row-crossing wire of about 0.3 fF, a bias of
       1.6 ps.
     - medium
     - relay_arb is one mirrored side of the latch with a metastability
       filter, used as a pair like relay_swap2. An arbiter resolution bench
       at ss gives tau and the window. ``relay race`` stops 3 ns after the
       later edge and prints "unresolved" when the arbiter has not decided.
     - The arbiter bench (``benches/arbiter.sp``) runs on the extracted
       relay_arb_pair at tt and ss for arrival differences of 0, 1 fs, 1 ps,
       10 ps and 100 ps, and for 1 ps with the other side leading. A tie
       prints whether it resolved within 3 ns, and the sign-off run that
       measured the row gave tau as 62.0 ps at tt and 117.6 ps at ss.
       ``tests/models/test_arbiter_bench.py`` takes tau from the 1 fs and
       1 ps points and compares it with the fitted one. The two sides of
       the pair are turned about its centre, so their crossing wires are
       images of each other, which ``tests/models/test_arbiter_pair.py``
       checks. The tie run of ``relay race``, which must print
       "unresolved", comes in step 5.
   * - R6
     - Counting every measure that does not trigger as an error breaks each
       search. A setup probe of the kit's flip-flop at 100 ps reports a
       failed measure, and so do the losing arbiter output and a glitch flag
       that stays clean.
     - medium
     - A probe is judged by its output level at a fixed time after the
       clock. Each bench declares the measures that may fail to trigger,
       and a bracket whose two ends agree is the error.
     - The setup search of relay_fa_dom's CI on CLKS judges each probe by
       S's level 1.5 ns after CLKS, and relay_srbit's setup, hold and pulse
       width searches judge Q's level at the clean clock-to-Q delay plus
       10%. Unit tests raise an error on a bracket whose two ends agree, on
       made-up levels and on a real ngspice run right at both ends, and
       check on the schematic that Q is right at each relay_srbit bound
       and wrong just past it. The arbiter bench declares the tie's
       measures as ones that may fail.
   * - R7
     - Characterisation overruns its budget. At 7 slews, with setup and hold
       tables of 7 by 7 and 10 bisection steps, the runs came to 39 to 69
       minutes on 2 cores where 10 had been planned.
     - high
     - Constraint tables are 4 by 4. Bisection starts from the neighbouring
       table point and ends after six steps or at 2 ps. All probes of one
       point share one ngspice process. Characterisation has a budget of 45
       core-minutes, and every cell states its count of ngspice runs.
     - The characteriser prints the runs and core-seconds of each cell and
       refuses a cell that needs more runs than it states, and a unit test
       takes a count one past the limit. The characterisation of relay_tap,
       relay_swap2 and relay_fa_tg at both corners took 132 runs and about
       32 core-minutes on this machine, ``make characterise`` with 8 workers.
       Most of that is relay_fa_tg, whose sum arcs have four side states.
       Constraint tables come with relay_srbit in step 4.
   * - R8
     - The comparison benches run inside CI. 100 operations of a 32-bit
       chain took 686 s at tt and 757 s at ss without parasitics, and the
       comparisons, ring spread and study together came to about 150
       minutes on 2 cores.
     - high
     - CI keeps the binding rows, the carry delay at 8, 16 and 32 bits and
       the 8-bit energy at tt. Energy growth, ring spread and the full study
       move to ``relay report``, which names its run. Energy runs as
       independent segments.
     - CI prints the wall time of each stage now. A 2-core CI run must end
       within 60 minutes once the chain comparisons and ``relay report``
       arrive in step 6. The carry and energy rows are listed in
       signoff/pending.
   * - R9
     - A twin that meets the 5% skew row still carries a systematic bias.
       With a delay difference of about 10.9 ps sigma over 24 mismatch
       samples of a 16-stage proxy, 3.8 ps of skew moves uniformity to
       about 64%.
     - medium
     - The study fits the bias term of the additive delay model and reports
       uniformity with and without it. A stretch row holds the skew to 1%.
     - On the CI sample, the uniformity estimated from bias over sigma must
       match the measured one, with the PUF study in step 8. The 1% stretch
       rows come with the skew benches in step 5 and are listed in
       signoff/pending.
   * - case 1
     - Every challenge in the skew list crosses an even number of slices,
       so a mismatch between the two crossing wires cancels out. A
       challenge with an odd count, such as 0x0001, would show it.
     - high
     - Not built yet. The fixed challenge list of the skew bench will add
       0x01, 0x80, 0x7F and 0xFE at 8 bits, and 0x0001, 0x8000, 0x7FFF and
       0xFFFE at 16 bits.
     - The skew rows under those challenges on the extracted twins, with
       ``relay tile`` in step 5. The case and the skew rows are listed in
       signoff/pending.
   * - case 2
     - Two crossing wires that each change Metal2 track through a Metal3
       jog short to their mirror images, whatever the height of the jog.
     - high
     - Fixed in the slice template. relay_swap2 brings A out on a Metal1
       bar above the PMOS and X on a bar below the NMOS, each spanning both
       wire tracks. In a twin each crossing wire then keeps its own Metal2
       track through both rows, and only the position of its Via1 differs
       between the rows.
     - A unit test checks that the A and X bars each reach under both wire
       tracks and are of equal size, and drc and lvs of relay_swap2 cover
       the bars as drawn. relay_arb draws its G and GX bars the same way,
       and in relay_arb_pair the two extracted crossing wires carry
       2.50577 fF each, equal to the printed digit. The crossover pairs'
       match within 0.05 fF is measured when the twins are tiled in step
       5, and the skew rows are listed in signoff/pending.
   * - case 3
     - The die hangs relay_roen and relay_glitch on each chain's CO outside
       the twin. Unmatched wire there unbalances the race after the skew
       has been signed off.
     - medium
     - Not built yet. The twin array cell will hold a mirrored pair of
       those loads, or of isolating buffers, beside relay_arb, and the skew
       rows are measured with them connected.
     - The skew rows on the twin array cell with those loads or buffers
       connected. The twins come in step 5 and relay_roen and relay_glitch
       in step 7. The case and those cells are listed in signoff/pending.
   * - case 4
     - relay_clk2's delay covers only the carry delay and not a CI that
       rises after CLK, so the last sum section can evaluate on a carry
       node that has not yet settled.
     - high
     - Not built yet. relay_clk2 will cover the latest CI arrival plus the
       carry delay with the 20% margin. Its datasheet and Liberty will state
       this as a CI-to-CLKS setup constraint.
     - The CI-to-CLKS setup constraint in relay_clk2's datasheet and
       Liberty, with relay_clk2 in step 7. The case and relay_clk2 are
       listed in signoff/pending.

Cases for relay_fa_dom
----------------------

A review of the landed cells raised five cases that bear on relay_fa_dom. It
worked on a stand-in Domino stage, since the cell did not exist then. D1 and
D2 are findings L1 and L2 of the architecture's design review. Each case below
was run again on the drawn cell, and the figures name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 31 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - D1
     - The keeper rule took mu_n over mu_p from W = L = 1 um devices in the
       linear region, 4.135 at tt. At the cells' own length and with the
       node at mid-rail the ratio is 2.034, so the keeper drew 36% of the
       pull-down current where the rule means 16%.
     - medium
     - Fixed. The mobility bench measures the ratio at L = 0.13 um with the
       drains at mid-rail, and keeps the 1 um figure beside it. Sized from
       that ratio by W over L alone, the keepers of the drawn cell still drew
       0.205 (carry) and 0.217 (sum) of the pull-down current at tt, because
       a long keeper is less velocity-saturated than W/L scaling assumes and
       a series path carries more than its series width suggests. The rule
       now takes each device's current per square at its own width and
       length, and each path's measured current (``relay.sizing``'s
       ``NMOS_WIDTH_GAIN``, ``PMOS_GAIN`` and ``STACK_GAIN``). The keepers
       grew from 0.68 to 0.90 um and from 1.60 to 2.20 um long, and the cell
       from 38 to 40 sites.
     - The keeper fight bench on the extracted cell gives shares of 0.160
       and 0.160 at tt and 0.164 and 0.167 at ss (``make models``, which
       holds tt within 5% of 0.16). Unit tests hold the sizing tables to the
       mobility and fight benches within 0.1% and 0.5%, and the 0.13 um ratio
       to a second simulation within 2%.
   * - D2
     - Every output carried the same load in the characteriser. Loading
       CO_N like CO made the stand-in's CI to CO delay up to four times too
       slow.
     - medium
     - Fixed. Each output that is not being timed carries the side load it
       sees in the race slice, 19.65 fF on CO_N, 5.39 fF on CO and 1 fF on
       S. The Liberty header and the datasheet state them. Sign-off's arcs
       check loads the other outputs alike and then at 0 and 1 fF, and
       passes a table that lies between, so it passes these tables but does
       not test the side loads themselves.
     - A unit test that the side loads reach the deck, the arcs check at tt
       and ss, and the separate CI to CO deck in ``tests/models``, which
       carries the same side load.
   * - D3
     - The keeper rule does not cover charge sharing from the TG stage. With
       CO_N high and held only by its keeper, the next relay_fa_tg's pass
       gates pull it down when its B falls during evaluation.
     - medium
     - Already handled by the node's own capacitance, and now measured on
       the drawn pair. The chain's rule is that A and B are set before CLK
       rises, which the datasheet states with the droop.
     - The charge-sharing bench on both extracted cells (``make models``)
       gives a CO_N droop of 0.307 V at ss and 0.415 V at ff and 125 C,
       with CO peaking at 3.9 mV and 41 mV against a limit of 10% of the
       supply.
   * - D4
     - The sum section reads CO_N when CLKS rises, so a carry that arrives
       later gives a wrong sum, and the cell's vectors always raise CLKS
       last.
     - high
     - Fixed. The characteriser finds the latest CI rise before CLKS at
       which S is still right, by bisection over probes judged by S's
       level, and writes it as a setup arc of CI on CLKS. OpenSTA and
       sign-off's liberty check read it, and the datasheet gives it.
       relay_clk2 will be sized from it.
     - A unit test on the schematic that a CI just past the limit gives the
       wrong sum, and unit tests that a bracket whose two ends agree is an
       error (finding R6). Sign-off does not simulate constraints of a cell
       with vectors.
   * - D5
     - CO_N drives most of the race slice's load, about 25 fF in a forecast,
       so the evaluation path sets the mixed chain's delay.
     - medium
     - The cell is sized by the thesis's rules, and the evaluation width W1
       is a parameter of the generator, from 0.30 um to 0.52 um, the widest
       whose footer fits one finger. The datasheet gives the load that CO_N
       drives in each chain.
     - Unit tests that the generator draws the cell at both ends of the
       range and refuses a width just outside it. A wider W1, as the
       forecast's doubling wants, needs a folded footer and is listed in
       signoff/pending.

Repairs for library users
-------------------------

The landed cells were also tried as a new user meets them: in an OpenROAD
block on the kit platform's own tracks, beside the kit's library in Yosys,
behind a kit gate in ngspice, and sliced from another folder. U1 to U7 are
what that showed, and U8 and U9 what the array cells showed as macros in the block. U1 and U5 are findings L4 and L5 of the architecture's
design review.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 31 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - U1
     - relay_swap2's A and X took a Via1 only near x 1.98 and 2.82 um, so
       on the platform's own Metal2 tracks the router found no access point
       on most sites, and the block passed only on tracks moved to suit the
       cell.
     - high
     - Fixed. Each of relay_swap2's A and X bars carries a Metal1 tab 0.16 um
       wide under each wire track, out to the rail spacing, so that the
       router reaches the pin off its tracks at both wire positions. Both
       bars carry the same tabs, so the two crossing wires stay mirror
       images. The routed block uses the platform's own tracks, and
       ``flow/block/make_tracks.tcl`` is gone. The datasheets count the
       vertical Metal2 tracks that can cross each cell.
     - ``make pin-access`` places every row cell at every site and row
       offset of a track period in all four flips on both track sets, and
       finds an access point for every pin; on the untabbed relay_swap2
       only 1 of 8 platform placements and none on the kit's tracks passed.
       ``make block`` routes the block on the platform's tracks for
       sign-off's ``routed`` check, and ``make block-kit`` routes it on the
       kit tech LEF's tracks to detailed route with no violation. One run
       does not cover the other, since the two track sets meet a pin at
       different x.
   * - U2
     - Yosys, given the kit's and the relay libraries together, mapped every
       mux of a small design to relay_swap2, whose output is a bare
       transmission gate.
     - medium
     - Fixed. relay_swap2, relay_fa_tg and relay_fa_dom are ``dont_use`` in
       the Liberty, and each datasheet says that only the tiler places them.
     - ``tests/test_mapping.py`` maps a mux and an adder beside the kit's
       library and must pick no relay cell, and the same run on a copy of
       the Liberty without ``dont_use`` picks relay_swap2.
   * - U3
     - Behind a kit sg13g2_inv_1 the Liberty path into relay_swap2 was 18 to
       37% shorter than ngspice, because the inverter also charges the
       output through the pass gate.
     - medium
     - Measured and stated, not fixed. An input waveform of the inverter's
       shape moved A to Y by at most 1.5 ps, one with the pin's long tail
       made relay_fa_tg's tables 15 to 23% pessimistic, and a larger pin
       capacitance only used up the arcs check's factor of 1.35. No NLDM
       table can show a driver that charges the output through the cell.
       Each datasheet gives the error of every such arc.
     - ``make driven-path`` writes ``doc/driven_path.csv``, and
       ``tests/models/test_driven_path.py`` runs it again in CI, checks one
       point against OpenSTA and the driver alone against the kit's Liberty.
       relay_swap2 is 18 to 27% short at 23.4 fF and 31 to 37% at 100 fF,
       and relay_fa_tg within 7%, at tt and ss.
   * - U4
     - ``relay slice`` from another folder wrote Verilog with no delays and
       a datasheet with no figures, because it read the Liberty by a path
       relative to the working folder.
     - medium
     - Fixed. It reads the Liberty and the driven-path table beside the
       package, and stops in one line where they are missing.
     - Command-line tests slice from a temporary folder, and with the
       Liberty moved away.
   * - U5
     - Datasheets gave every pin as Metal1 where the LEF and the layout
       have Metal2.
     - low
     - Fixed. The datasheet takes each pin's layers from the drawn pin
       shapes.
     - A unit test compares each datasheet's layer column with the LEF.
   * - U6
     - A folder that can't be made, a file where the build folder should
       be, PDK_ROOT unset or wrong, and RELAY_WORKERS=abc each ended in a
       Python traceback.
     - low
     - Fixed. Each prints one line naming the problem and exits non-zero.
       The README names Python 3.11, and ``make clean`` says how to drop a
       stale ``.venv``.
     - A command-line test for each case, with RELAY_WORKERS just past its
       limit at 0.
   * - U7
     - relay_tap's LEF class was ``CORE``, the LEFs had no antenna areas,
       the Verilog models had no ``celldefine``, and no datasheet said that
       the cell needs a tap.
     - low
     - Fixed. relay_tap is ``CORE WELLTAP``, every signal pin has its gate
       and diffusion areas traced through the layout, the models are cell
       definitions, and each datasheet says how far its tap may be.
     - Unit tests, one of which checks relay_swap2's C gate area and A
       diffusion area against a count from the device sizes and offsets.
   * - U8
     - In a routed block the router reached relay_chain8_mix's Y, a Metal1
       pin boxed in by the chain's own Metal2, with a Via1 whose Metal2 pad
       overlapped the CO wire, and the routed GDS merged Y and CO. Every
       port of an array cell was labelled on a row cell's inner pin, and
       the LEF made all metal touching it part of the pin.
     - high
     - Fixed. Every signal port of relay_arb_pair and the chains is a
       1.16 um pad on Metal4, joined to its net by a via stack, and the
       abstract gives only the pads and the Metal1 rails as pins, with one
       obstruction over each of Metal1 to Metal3. CO's and Y's pads lie
       right over their carry links, and R2's and Q2's are the images of
       R1's and Q1's under the pair's turn. The slice template document
       describes the pads.
     - The tiler refuses a pad that fewer than two Metal4 or Metal5 tracks
       of either track set cross at some placement, with a unit test just
       past that limit. ``make pin-access`` places every array cell as a
       macro at every site and row offset of a track period in all four
       orientations on both track sets and requires an access point on the
       tracks for every pad. Unit tests hold each signal pin to its pad
       alone and all other metal under obstruction, and
       ``tests/models/test_arbiter_pair.py`` holds R1 against R2 and Q1
       against Q2 within 0.05 fF in the extracted pair.
   * - U9
     - With relay_chain8_mix placed as a macro, the platform's power grid
       stopped its Metal1 followpins short of the chain and left its rails
       unconnected (PSM-0069 on VDD), and tapcell's default 2 um halo took
       the rows above and below the chain out over its whole width.
     - high
     - Fixed in the routed block, which places relay_chain8_mix and
       relay_arb_pair on the rows in the rows' flips, runs tapcell with no
       halo, and after ``pdngen`` joins the followpin pieces on either side
       of each rail with Metal1 of the rail's net. ``pdngen`` itself cannot
       do it, since it takes a fixed block's rails as an obstruction and
       refuses a block that is not fixed. The routed block guide gives the
       recipe and the settings of a ``config.mk``.
     - ``make block`` runs OpenROAD's ``check_power_grid`` on VDD and VSS
       after the power grid and stops the run on a supply pin that does not
       reach it, and stops earlier on a rail with no followpin of its own
       net on its line. ``tests/test_block_arrays.py`` runs the recipe on
       the two array cells alone, requires PSM-0069 for both without the
       join, with the block's taps and with the default halo, and a stop for
       the chain flipped against its row and for the pair on an MX row.
   * - U10
     - Every generated chain netlist named its end cap ``end``, a Verilog
       keyword, so Icarus, Yosys and Verilator stopped at that line.
       relay_srbit's model gave its clock paths a polarity (``+:`` and
       ``-:``), which Yosys's parser refuses.
     - medium
     - Fixed. The end cap is ``end_cap``, and the flip-flop's clock paths
       carry no polarity, which the function already gives.
     - ``tests/test_array_verilog.py`` reads every cell model in Icarus and
       in Yosys with and without ``-specify``, reads every chain netlist of
       2, 3, 8, 16 and 32 bits of both mixes with the models in both tools,
       and adds fixed operands through four of them in Icarus. A netlist
       with one link moved must give a wrong sum there.
   * - U11
     - The array cells' logic, liberty and arcs rows stood on the pending
       list with no way to close, since a chain or the latch has no
       function that a Liberty holds.
     - medium
     - Fixed. Each array cell names a bench with sign-off's ``bench`` and
       ``reason`` keys and no Verilog model. Each chain has a sums bench of
       fixed operations, read by level after CLKS, with binding rows on
       the wrong outputs and on carries later than CLKS, and the pair's
       arbiter bench has binding rows on the sense and the time of both
       1 ps races. The array bench guide gives the operations, rows and
       costs.
     - Sign-off's logic check runs every bench at tt and ss in CI. The
       fault ``tests/faults/chain_link_wrong_net.patch`` hands bit 2's CO
       in place of CO_N to the crossover of every mixed chain, which lvs
       passes, and must fail the 8-bit sums row, and
       ``tests/models/test_sums_chain.py`` moves one carry-in on the
       extracted all-Domino chain and requires a wrong sum.
   * - U12
     - The array cells had no committed datasheets, and the chains' said
       "A 8-bit".
     - low
     - Fixed. ``relay tile`` writes a datasheet of each array cell with
       its ports and their pin layers, the inputs tied inside, its pads,
       the rule for routing over it, the carry delay or resolution that a
       run measured with that run named, its sign-off rows, and the recipe
       for placing and powering it in a block. The 8-bit chains quote
       sign-off's own rows, copied by ``make spec-table`` into
       ``doc/signoff_spec.csv``, and the longer chains quote
       ``relay report carry``.
     - Sign-off's ``rebuilt`` check compares the committed datasheets in
       ``doc/cells/`` with the rebuilt ones. ``tests/test_figures.py``
       holds the tables' readers to a garbled, short and missing table,
       and the article to 8, 11, 18 and 80 bits against 2, 7, 16 and 32.
   * - U13
     - House rules: OpenSTA runs in three tests had time-outs in seconds,
       ``tests/models`` could not share a pytest session with
       ``tests``, ``views.py`` and ``relay_arb.py`` imported higher layers,
       a new pass-gate cell's driven-path rows needed a command run apart,
       and the pending list's step numbers predated the order of work.
     - low
     - Fixed. No test has a time-out, ``tests`` and ``tests/models`` are
       packages, ``relay slice`` hands the pass-gate inputs and the
       resolution table down to the datasheet writer, ``make liberty``
       writes the driven-path rows, and every pending reason names the
       step of the order of work as numbered now.
     - ``tests/test_layers.py`` reads every import of the drawing modules
       and cell generators and fails on one of a higher layer.
       ``pytest tests --collect-only`` collects both folders. A test
       requires every built cell with a pass-gate input to be among those
       that the driven-path bench measures.
   * - U14
     - ``relay/tile.py`` held the pair, the chains and their writers in
       684 lines, and the twins would double it.
     - low
     - Fixed by moving code only. The tiler is the package ``relay/tile/``
       with ``pair.py``, ``chains.py`` and ``writers.py``, and the bench
       runners are together in ``relay/benches/``. Every array GDS stayed
       byte for byte the same, and the text views changed only in the
       generator path that they name.
     - ``make views`` records the SHA-256 of every array GDS in
       ``tests/cases/array_layouts.sha256``, and a unit test rebuilds every
       array cell and compares. The digests written before the split
       matched the GDS built from the code before it.
   * - U15
     - The README did not tell a block designer to set
       ``ADDITIONAL_TYP_LIBS`` beside ``ADDITIONAL_LIBS``, that GDS is
       built by ``make`` and never committed, or which commands are not
       built yet.
     - low
     - Fixed. The README has a section on using the cells in a block, row
       cells through the flow variables and array cells as macros, and
       lists the commands that are not built yet.
     - None beyond reading it. The routed block in CI sets both variables.
   * - U16
     - The chain datasheets gave the 1 ns sum read without the CLKS edge
       at the pads that it needs.
     - low
     - Fixed. The datasheets and the array bench guide name the edge.
     - None. The change is to documents alone.

Changes to the plan
-------------------

The architecture asks for all wiring inside a cell on Metal1, with pins on
Metal1. relay_fa_tg departs from it. Its two selectors, for the carry and for the
sum, each need the propagate signal on the NMOS of one pass gate and on the PMOS
of the other, and its complement the other way round. Together with the
straps that join each pass gate's NMOS and PMOS terminals, these controls could
not be wired in Metal1 and poly within one row. relay_fa_tg therefore wires its
internal nets on horizontal Metal2 tracks inside the cell, and its signal pins
are segments of those tracks. The slice template section on strip cells gives
the tracks, and lists the carry input and output tracks where the tiler reaches
the adder. relay_swap2 keeps to Metal1 inside, since its single selector needs
only one crossing, which a poly Z makes.

The routed block showed two faults of relay_swap2 that the checks of single
cells and side-by-side rows had passed. OpenROAD found no access point for Y,
because the LEF gave only Y's bar as the pin and its straps as obstruction.
The LEF writer now puts all the metal of a layer that touches a pin shape into
the pin. The shields' Metal2 and their Via1 reached 0.145 um below the cell on
the VSS rail, where they came within 0.04 um of the shields of a relay_swap2 in
the next row. The shields now end 0.11 um inside the cell and reach VSS through
a Metal2 jog out to a Via1 beside the rail, and a unit test holds all Metal2 at
least 0.105 um inside the top and bottom edges of every cell. The block's
Metal2 tracks run on the site pitch, so that a track passes over relay_swap2's
wire tracks wherever the cell is placed, since the crossover's A and X bars
can only be reached there.
