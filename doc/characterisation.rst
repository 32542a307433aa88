Characterisation
================

``relay characterise`` writes the Liberty of every built cell at the typical
and the slow corner. It simulates the netlist that ``signoff extract`` writes
for each cell, which is the netlist that sign-off itself simulates again when
it judges the Liberty, so the two agree to within the arcs check's 5% or 2 ps.

Running it
----------

``make characterise`` extracts every built cell and runs the characteriser on
all cores into ``build/lib/``. ``make liberty`` then copies the two libraries
over the committed ones in ``lib/`` and measures the driven-path rows of every
pass-gate input against them into ``doc/driven_path.csv``, which the
datasheets read. Sign-off compares the committed libraries with the rebuilt
ones, figure by figure, within 1% or 0.5 ps.

================================  ==============================================
option                            meaning
================================  ==============================================
``--cells NAME ...``              cells to characterise, by default every built
                                  cell
``--corners tt ss``               corners, by default both
``--workers N``                   parallel ngspice runs, by default the
                                  ``RELAY_WORKERS`` variable or every core
                                  that the command may run on
``--out FOLDER``                  where the libraries go, by default
                                  ``build/lib``
================================  ==============================================

============  =========  ======  ===========  ==============================
corner        process    VDD     temperature  library
============  =========  ======  ===========  ==============================
tt            tt         1.20 V  25 C         ``relay_typ_1p20V_25C.lib``
ss            ss         1.08 V  125 C        ``relay_slow_1p08V_125C.lib``
============  =========  ======  ===========  ==============================

What a run measures
-------------------

The characteriser finds each cell's arcs from the cell's ``behaviour``
function. An arc joins an input to an output, and lists every side state, that
is every level of the other inputs, in which the input moves the output.

One ngspice run measures one arc at one input slew over all seven loads of the
kit's index. In each transient the related input rises and then falls as a
straight ramp whose 20% to 80% time is the slew, with every output loaded
alike. Delays run from 50% of the input to 50% of the output, and slews from
20% to 80% of the output, as in the kit's Liberty. Each run has its own folder
under ``build/characterise/`` and runs single-threaded.

At each table point the Liberty delay is that of the slowest side state. The
fastest and the slowest slews run every side state. The slews between run only
the side states that were slowest at some load at either end.

The largest time step of a transient is an eighth of the fastest output edge
that its load allows, taken as 20 ps plus 3.5 ns/pF, rounded down to a whole
0.5 ps and kept between 2.5 ps and 40 ps. It does not follow the input's slew.
A cell with gain switches its output in about 20 ps into a light load while a
slow input is still ramping, and a step taken from the input's ramp read such
an output transition up to twice too long. ``tests/models/test_time_step.py``
runs relay_arb's R to Q arc at the slowest slew with this step and with a
quarter of it, and holds delays within 1% and transitions within 2%.

The arc, setup, hold and pulse decks change their sources and loads between
transients with ngspice's ``alter``, not ``alterparam``, because the ``reset``
that ``alterparam`` needs parses the kit's model library again, which costs
about 0.1 s a transient. The leakage and capacitance decks, with a few
operating points or transients each, still use ``alterparam``.

============================  ==================================================
Liberty entry                 how it is found
============================  ==================================================
cell_rise, cell_fall          50% to 50% delay of the slowest side state
rise_transition,              20% to 80% time of the output, from that same run
fall_transition
rise_power, fall_power        energy from the supplies beyond leakage, less the
                              C V\ :sup:`2` of each output that rises, shared
                              among the outputs that switch; through a pass gate
                              the inputs' energy is counted too
capacitance                   charge over swing of the input at the fastest slew
                              and lightest load, over its arcs
leakage_power                 standing power from every source, at every input
                              state, from an operating point
============================  ==================================================

The indices are read from the kit's 7 by 7 delay template. The Verilog models
then take one path delay an arc from the committed typical Liberty, at the
second slew and the second load.

Domino cells
------------

A Domino cell only works when its inputs are low as evaluation starts and can
only rise during it, so its arcs can't be found from ``behaviour`` alone. Such
a cell states its runs in ``CHARACTERISATION_ARCS``: for each related input,
the levels held through the run, the inputs raised after precharge and before
the related edge, the related edges timed and the outputs swept. Every
transient settles in precharge with the side inputs set, raises the stated
inputs, waits 1.5 ns, and then moves the related input. The side states are the
levels of the remaining inputs in which the related input moves the output.

relay_fa_dom has these arcs.

===========  ============  =========================  =========================
related      outputs       edges timed                Liberty timing_type
===========  ============  =========================  =========================
CLK          CO, CO_N      rise (evaluation with a    combinational
                           true carry) and fall
                           (precharge)
CI, A, B     CO, CO_N      rise in evaluation, after  combinational_rise (CO),
                           CLK                        combinational_fall (CO_N)
CLKS         S             rise in evaluation, after  combinational
                           CLK, and fall (precharge
                           of the sum)
===========  ============  =========================  =========================

An input that can only rise gives its output one edge, so those arcs carry the
tables of that edge alone. S is timed from CLKS only, as the design review's
finding R3 asks. The cell is ``dont_use`` in the Liberty, because only the
tiler places it.

The chain sets A and B before CLK rises, so a cell lists them in
``PRECHARGE_INPUTS`` and one more run takes their capacitance in precharge,
with every other input low. Each pin rises and falls at the fastest slew, and
its capacitance is the mean charge of the two edges over the swing. Taken from
the arc runs instead, where CO_N falls under the rising gate, it would hold the
charge that the falling node couples back, which the driver of A never sees in
the chain.

Side loads
~~~~~~~~~~

A cell that states ``SIDE_LOADS`` gives each output that is not being swept its
own load, the one it sees in the race slice, instead of the swept load. The
loads are listed in the header comment of each library. The energy tables then
take off the C V\ :sup:`2` of each rising output at its own load.

======  ===================================================  ========
output  side load                                            total
======  ===================================================  ========
CO_N    one relay_swap2 A pin (5.32 fF), one relay_fa_tg     19.65 fF
        CI_N pin (10.33 fF) and a wiring allowance (4 fF)
CO      one relay_fa_dom CI pin (5.39 fF)                    5.39 fF
S       the kit's lightest index load                        1.00 fF
======  ===================================================  ========

The pin capacitances are those of the committed typical Liberty, and a unit
test compares the stated loads with it.

Sign-off's arcs check does not use these loads. It runs each arc with every
output loaded alike, runs it again with the other outputs at 0 and at 1 fF,
and accepts a table that lies within the span of the two. At swept loads above
the side loads the span holds the side-loaded figure. At the 1 fF point of an
arc to CO, CO_N's 19.65 fF lies above the span, so a table there would fail if
sign-off chose that point.

Late carry before the sum clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sum section reads CO_N when CLKS rises. A CI that arrives too late leaves
the sum node discharged, and a Domino node can't recover. The characteriser
finds the latest CI rise before the CLKS rise at which S is still right, and
writes it as a ``setup_rising`` arc of CI related to CLKS, over the kit's 4 by
4 constraint index of CI slew (rows) and CLKS slew (columns).

The search covers the side states in which a late CI leaves S high where it
must stay low (A = 1 and B = 0, or A = 0 and B = 1). Each probe is one
transient whose S level is read 1.5 ns after the CLKS ramp ends, and the probe
is right when S lies within 10% of the supply of ground. A measure that did
not trigger never decides a probe. The search first probes both ends of its
bracket and then halves it six times, or until it is 2 ps wide. The Liberty
takes the safe end of the last bracket. A bracket whose two ends agree stops
the characteriser with an error.

All the probes of one table point run in one ngspice process, as a loop in its
control block. The first point's bracket runs from 0.3 ns after CLKS to 0.5 ns
before it. The first column then grows from the point above, and every other
point from the point to its left, with a bracket of 40 ps plus a quarter of the
difference in ramp time on each side. The points run in waves, one diagonal of
the table at a time.

Flip-flops
----------

A cell that states ``SEQUENTIAL`` is a positive-edge flip-flop, relay_srbit so
far. Its Liberty has an ``ff`` group, its clock is marked ``clock : true``,
and its outputs carry ``rising_edge`` arcs from the clock.

Clock arcs
~~~~~~~~~~

Each clock arc runs at every slew of the index at once, since it has only the
data's two levels as side states. In each transient a fast clock pulse first
stores the complement of the data level, the data then moves to its level at
the fastest slew, and the clock rises at the table's slew 1.5 ns later. Both
outputs carry the swept load, as sign-off loads them.

Setup and hold
~~~~~~~~~~~~~~

Setup is the data's 50% time before the clock's, and hold its 50% time after
the clock's, each for a rising and a falling data edge. Each table point is
one ngspice process that searches both data edges.

- A fast clock pulse first stores the level that a wrong probe leaves, so that
  a right probe is always a change at Q.
- A reference capture with the data far outside the bracket gives the clean
  clock-to-Q delay.
- A probe is right when Q has passed its midpoint at the clean delay plus 10%
  after the clock's midpoint. The tables therefore bound a push-out of 10%,
  and a capture that is later still counts as a failure.
- The search probes both ends of its bracket and then halves it six times, or
  until it is 2 ps wide, and the Liberty takes the safe end.
- A bracket whose two ends agree, or a reference capture that comes before
  the clock, stops the characteriser with an error.

The first point's bracket runs from 0.2 ns late to 0.5 ns early for setup and
from 0.4 ns early to 0.3 ns late for hold. Every other point grows from a
neighbour, as the Domino setup does, and the first wave runs beside the first
arcs, since it needs no neighbour.

Pulse widths
~~~~~~~~~~~~

The narrowest high pulse must let the slave take the data that the master
holds, and the narrowest low pulse, from a clock that rests high, must let the
master take new data before the rising edge passes it on. One run at each
clock slew of the constraint index searches both pulses at both data levels,
and the Liberty takes the wider level of each as ``min_pulse_width`` on the
clock. A pulse narrower than its ramp is drawn as a triangle that still crosses
the midpoint twice, the width apart. A probe is right when Q has passed its
midpoint at the clean delay plus 10% after the clock's rising midpoint and is
still there at the end.

Cells without outputs
---------------------

A cell with no outputs has no arcs. relay_tap has no signal pins either, so
its Liberty holds only its area and leakage, with the footprint ``tap``,
``dont_touch`` and ``dont_use``.

relay_end has the input A and no output. One run raises and lowers A at the
fastest slew with nothing but the supplies around it, as the run for a Domino
cell's precharge inputs does, and A's capacitance is the mean charge of the
two edges over the swing. The Liberty gives pin A with that capacitance and no
timing, and marks the cell ``dont_use``, without the tap's footprint.

Sign-off's logic and arcs checks note a cell with no output and simulate
nothing of it, so they judge neither A's capacitance nor the cell's leakage.
relay_end stands in for relay_fa_dom's CI at the end of a chain, so a test in
``tests/models`` measures A again on the extracted netlist at tt and ss and
requires it to lie within 10% of CI's capacitance in the committed Liberty.

Behind a real driver
--------------------

Each table assumes an ideal source on the related input. That holds for an
input that only reaches gates. An input that reaches a pass gate's source or
drain also feeds, through the open gate, whatever that gate drives, and the
Liberty pin capacitance can't show this to the cell that drives the pin. The
arcs of such inputs are listed below.

============  ==========  ===========================================
cell          inputs      arcs
============  ==========  ===========================================
relay_swap2   A, X        A to Y, X to Y
relay_fa_tg   A, B, CI_N  A, B and CI_N to CO and to S
relay_fa_dom  none        its inputs reach gates only
relay_arb     GX          GX to G and to Q, through the filter's PMOS
relay_srbit   none        its inputs reach gates only
============  ==========  ===========================================

``make driven-path`` measures these arcs behind the kit's ``sg13g2_inv_1`` at
tt and ss. The inverter's input is a straight ramp of 96.6 ps, and the cell's
swept output carries 23.4 fF or 100 fF, with every other output loaded as in
characterisation. ngspice gives the delay from the inverter's input to the
cell's output, and the slowest side state and pin edge of each output edge is
kept. The Liberty path is computed in Python the way OpenSTA sums it: the
inverter's arc from the kit's Liberty at the relay pin's capacitance, and then
the relay arc at the inverter's output slew. One point is checked against
OpenSTA itself in ``tests/models``. Each row of the table in
``doc/driven_path.csv`` gives the error as the Liberty path over ngspice, less
one, so a negative error means that timing from the Liberty is optimistic.

The figures below are from the run of ``python -m relay.characterise.driven``
that wrote the committed table, against the committed Liberty.

============  ======  ====================  ====================
cell          corner  error at 23.4 fF      error at 100 fF
============  ======  ====================  ====================
relay_swap2   tt      -18.4% to -26.5%      -30.7% to -36.4%
relay_swap2   ss      -17.8% to -26.5%      -30.5% to -36.4%
relay_fa_tg   tt      -6.8% to +4.5%        -4.4% to +3.0%
relay_fa_tg   ss      -6.8% to +4.0%        -4.2% to +2.6%
relay_arb     tt      -1.4% to +5.0%        -0.7% to +2.1%
relay_arb     ss      -1.2% to +5.3%        -0.8% to +1.8%
============  ======  ====================  ====================

For relay_swap2, timing from the Liberty behind a kit inverter is 18 to 27%
short of ngspice at 23.4 fF and 31 to 37% short at 100 fF, at both corners,
because the driver charges Y through the pass gate. For relay_fa_tg, every
arc's path lies within 7% of ngspice at both corners, because its pass gates
feed internal nodes whose charge the pin capacitance already holds. The worst
fa_tg arc is A to S falling, at -6.8%. relay_arb's GX feeds only the filter's
node f through its PMOS, so its arcs lie within 5.3% of ngspice, and the
Liberty errs on the slow side where it errs most.

Most of relay_swap2's error lies after the pin's 50% point. The inverter
reaches half the swing almost on time, and then the load behind the pass gate
drags the rest of the edge into a long tail. At 100 fF and tt the pin's rising
slew is 207 ps in ngspice against the 45 ps that the kit's Liberty predicts.

The kit's own Liberty of ``sg13g2_inv_1`` is 2 to 7% slower than its
schematic netlist in ngspice into 108 fF, and up to 14% slower into 23.4 fF.
That share of each error belongs to the kit, and it makes the driver's stage
pessimistic.

What was tried
~~~~~~~~~~~~~~

Two changes can move the Liberty towards the driven path without failing
sign-off's arcs check. Neither is in the characteriser, because neither
helped enough to be worth its cost. The figures are relay_swap2 at tt.

A larger pin capacitance
  The arcs check accepts a capacitance within a factor of 1.35 of the charge
  that it measures at its lightest load, which allows about 1.8 fF more on A
  and X. That brings the error at 23.4 fF to -13.6% to -22.1% and leaves it at
  -29.4% to -35.3% at 100 fF. A capacitance that counts the load behind the
  gate would have to grow with that load. About 10 fF more would serve at
  23.4 fF, but even 23.4 fF more leaves -13% to -22% at 100 fF, and no single
  pin capacitance can follow the load.

The driver's waveform
  A ``[models] waveform`` of the inverter's own edge into the pin's
  capacitance lengthens the A to Y delay by at most 1.5 ps, under one point
  of the error. A waveform with the long tail that the pin shows under a
  23.4 fF load brings A to Y to -1% to -11% at 23.4 fF and to -21% to -28% at
  100 fF, but it applies to every input of the library. It slows
  relay_fa_tg's CI_N to CO arc by 38 to 93 ps, which would turn that arc's
  error of at most 4% into 15 to 23% of pessimism, and it moves every other
  table too.

The figures for these changes come from ngspice decks of one arc at the
inverter's Liberty slew, not from a full characterisation, and no rebuilt
Liberty was judged by sign-off. They were taken with the characteriser's
earlier time step, which followed the input's ramp, and were not run again
with the present one.

Limits and failures
-------------------

Each cell states how many ngspice runs it may take at one corner, as
``CHARACTERISATION_RUNS`` in its generator. A run is the leakage deck, one arc
at one slew, the capacitance of the inputs set in precharge, of a flip-flop's
inputs or of the inputs of a cell with no outputs, one point of a setup or
hold table, or the pulse widths at one clock slew. The characteriser refuses a cell
that needs more. It prints the runs and the core-seconds of every cell when it
ends, in all and at each corner, and then the run's total beside the
architecture's budget of 45 core-minutes for the library at two corners. It
never stops on time, because the machines are shared and their speed varies.

============  ================================================  ======
cell          runs a corner                                     stated
============  ================================================  ======
relay_tap     leakage                                           1
relay_swap2   leakage and 3 arcs at 7 slews                     22
relay_fa_tg   leakage and 6 arcs at 7 slews                     43
relay_fa_dom  leakage, 9 arcs at 7 slews, the capacitance of A   81
              and B, and a 4 by 4 setup table
relay_arb     leakage and 4 arcs at 7 slews                     29
relay_srbit   leakage, 2 clock arcs at 7 slews, the             52
              capacitance of D and CLK, 4 by 4 setup and hold
              tables, and the pulse widths at 4 clock slews
relay_end     leakage and the capacitance of A                  2
============  ================================================  ======

A run fails loudly. An ngspice error line, a non-zero exit, a measure that did
not trigger, a missing extracted netlist or a figure missing from the output
stops the characteriser with an error. No figure is ever taken as zero.

Not in the Liberty yet
----------------------

The libraries hold no internal power on input pins, so the energy of an input
that switches no output is not modelled. This includes the clock of
relay_srbit while its data stays, which charges the clock pair and the pass
gates on every edge.
