carry delay of relay_chain8_dom, first CI to the last adder's CO and to the last relay_swap2's Y
* Written by python -m relay.benches.carry --decks benches (relay/benches/carry.py); edit the generator, not this deck.
*
* A = 1 and B = 0 in every bit, so that the carry runs through every stage, and CI toggles.
* CLK, CLKS and CI are ideal straight ramps whose 20% to 80% time is the kit's 96.6 ps slew
* index. Each cycle precharges with CLK low, raises CLK, raises CI after it, and raises CLKS
* last. CI falls only once CLK has fallen, since a falling carry reaches a Domino stage only
* through precharge. The second evaluation is timed, after a precharge that follows a full carry.
*
* CLKS rises 6.4 ns after CI, 0.8 ns a bit, late enough for the slowest
* chain at ss. CO and Y are timed only between the CI and CLKS ramps, so a carry that comes after
* CLKS, or one that rises with CLK before CI, fails its measure and voids the run.
*
* Edges, in ns from the start
*        1  CLK rises
*      1.5  CI rises
*      7.9  CLKS rises
*      8.9  CLK and CLKS fall
*     9.15  CI falls
*     10.4  CLK rises
*     10.9  CI rises, timed
*     17.3  CLKS rises, end of the timed window
*     17.8  end of the run

.param ramp = {96.6p / 0.6}

* Keep the rails off the name VDD. From the 100th net of an instance line on, ngspice 45 takes a
* net named like a parameter for that parameter, and cuts the supply of a 32-bit chain
Vsupply supply 0 {vdd}
Vground ground 0 0
Vhigh high 0 {vdd}
Vlow low 0 0
Vclock clk 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 8.9n {vdd} {8.9n + ramp} 0 10.4n 0 {10.4n + ramp} {vdd})
Vsum_clock clks 0 pwl(0 0 7.9n 0 {7.9n + ramp} {vdd} 8.9n {vdd} {8.9n + ramp} 0 17.3n 0 {17.3n + ramp} {vdd})
Vcarry ci 0 pwl(0 0 1.5n 0 {1.5n + ramp} {vdd} 9.15n {vdd} {9.15n + ramp} 0 10.9n 0 {10.9n + ramp} {vdd})

Xchain ci high high high high high high high high low low low low low low low low clk clks s0 s1 s2 s3 s4 s5 s6 s7 co y supply ground relay_chain8_dom

.control
tran 5p 17.8n
let half = v(supply)[0] / 2

* Time the second evaluation inside its window
meas tran carry_in when v(ci)=$&half rise=2
meas tran carry_out when v(co)=$&half rise=1 from=10.9n to=17.3n
meas tran crossover_out when v(y)=$&half rise=1 from=10.9n to=17.3n
meas tran sum_clock when v(clks)=$&half rise=2

* Print the figures in ps
let carry_co_ps = (carry_out - carry_in) * 1e12
let carry_y_ps = (crossover_out - carry_in) * 1e12
let delay_per_bit_ps = carry_co_ps / 8
let delay_per_bit_y_ps = carry_y_ps / 8
let sum_clock_margin_ps = (sum_clock - crossover_out) * 1e12
echo "carry_co_ps = $&carry_co_ps"
echo "carry_y_ps = $&carry_y_ps"
echo "delay_per_bit_ps = $&delay_per_bit_ps"
echo "delay_per_bit_y_ps = $&delay_per_bit_y_ps"
echo "sum_clock_margin_ps = $&sum_clock_margin_ps"
.endc
.end
