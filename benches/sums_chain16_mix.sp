sums of fixed operations through relay_chain16_mix, read at a fixed time after CLKS
* Written by python -m relay.benches.sums --decks benches (relay/benches/sums.py); edit the generator, not this deck.
*
* Each operation sets A and B while CLK is low, raises CLK, raises CI after it where CI is 1,
* and raises CLKS last. Every sum, CO and Y is read 1 ns after CLKS starts to rise, and CLK and CLKS
* then fall together and stay low for 1.5 ns to precharge the chain. A level is right
* within 10% of its rail, and wrong_bits counts the outputs that are not, over every operation.
*
* In the ripple operation CLKS rises 11.2 ns after CI, 0.7 ns a bit, and late_carries counts
* CO and Y where they are not yet high as CLKS starts to rise. In the others CLKS rises
* 1 ns after CLK, since each carry comes from its own slice. Code operation d sets
* A = B in every bit, so that the carry into bit k is digit d of k and the sum of bit k shows it.
* Any two links between slices then differ in some operation, and a link drawn from the wrong
* net gives a wrong sum.
*
* Operations, in hexadecimal
*   operation   A       B       CI  S       CO
*   no_carry    0xffff  0x0000  0   0xffff  0
*   ripple      0xffff  0x0000  1   0x0000  1
*   code0       0x5555  0x5555  0   0xaaaa  0
*   code1       0x6666  0x6666  0   0xcccc  0
*   code2       0x7878  0x7878  0   0xf0f0  0
*   code3       0x7f80  0x7f80  0   0xff00  0
*   code4       0x8000  0x8000  0   0x0000  1
*
* Edges, in ns from the start
*   operation   inputs  CLK     CI      CLKS    read    CLK and CLKS fall
*   no_carry    0.2     1.45    -       2.45    3.45    3.55
*   ripple      3.8     5.05    5.55    16.75   17.75   17.85
*   code0       18.1    19.35   -       20.35   21.35   21.45
*   code1       21.7    22.95   -       23.95   24.95   25.05
*   code2       25.3    26.55   -       27.55   28.55   28.65
*   code3       28.9    30.15   -       31.15   32.15   32.25
*   code4       32.5    33.75   -       34.75   35.75   35.85

.param ramp = {96.6p / 0.6}

* Keep the rails off the name VDD. From the 100th net of an instance line on, ngspice 45 takes a
* net named like a parameter for that parameter, and cuts the supply of a 32-bit chain
Vsupply supply 0 {vdd}
Vground ground 0 0
Vclock clk 0 pwl(0 0 1.45n 0 {1.45n + ramp} {vdd} 3.55n {vdd} {3.55n + ramp} 0 5.05n 0 {5.05n + ramp} {vdd} 17.85n {vdd} {17.85n + ramp} 0 19.35n 0 {19.35n + ramp} {vdd} 21.45n {vdd} {21.45n + ramp} 0 22.95n 0 {22.95n + ramp} {vdd} 25.05n {vdd} {25.05n + ramp} 0 26.55n 0 {26.55n + ramp} {vdd} 28.65n {vdd} {28.65n + ramp} 0 30.15n 0 {30.15n + ramp} {vdd} 32.25n {vdd} {32.25n + ramp} 0 33.75n 0 {33.75n + ramp} {vdd} 35.85n {vdd} {35.85n + ramp} 0)
Vsum_clock clks 0 pwl(0 0 2.45n 0 {2.45n + ramp} {vdd} 3.55n {vdd} {3.55n + ramp} 0 16.75n 0 {16.75n + ramp} {vdd} 17.85n {vdd} {17.85n + ramp} 0 20.35n 0 {20.35n + ramp} {vdd} 21.45n {vdd} {21.45n + ramp} 0 23.95n 0 {23.95n + ramp} {vdd} 25.05n {vdd} {25.05n + ramp} 0 27.55n 0 {27.55n + ramp} {vdd} 28.65n {vdd} {28.65n + ramp} 0 31.15n 0 {31.15n + ramp} {vdd} 32.25n {vdd} {32.25n + ramp} 0 34.75n 0 {34.75n + ramp} {vdd} 35.85n {vdd} {35.85n + ramp} 0)
Vcarry ci 0 pwl(0 0 5.55n 0 {5.55n + ramp} {vdd} 18.1n {vdd} {18.1n + ramp} 0)
Va0 a0 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 21.7n {vdd} {21.7n + ramp} 0)
Vb0 b0 0 pwl(0 0 18.1n 0 {18.1n + ramp} {vdd} 21.7n {vdd} {21.7n + ramp} 0)
Va1 a1 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 18.1n {vdd} {18.1n + ramp} 0 21.7n 0 {21.7n + ramp} {vdd} 25.3n {vdd} {25.3n + ramp} 0)
Vb1 b1 0 pwl(0 0 21.7n 0 {21.7n + ramp} {vdd} 25.3n {vdd} {25.3n + ramp} 0)
Va2 a2 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 25.3n {vdd} {25.3n + ramp} 0)
Vb2 b2 0 pwl(0 0 18.1n 0 {18.1n + ramp} {vdd} 25.3n {vdd} {25.3n + ramp} 0)
Va3 a3 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 18.1n {vdd} {18.1n + ramp} 0 25.3n 0 {25.3n + ramp} {vdd} 28.9n {vdd} {28.9n + ramp} 0)
Vb3 b3 0 pwl(0 0 25.3n 0 {25.3n + ramp} {vdd} 28.9n {vdd} {28.9n + ramp} 0)
Va4 a4 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 21.7n {vdd} {21.7n + ramp} 0 25.3n 0 {25.3n + ramp} {vdd} 28.9n {vdd} {28.9n + ramp} 0)
Vb4 b4 0 pwl(0 0 18.1n 0 {18.1n + ramp} {vdd} 21.7n {vdd} {21.7n + ramp} 0 25.3n 0 {25.3n + ramp} {vdd} 28.9n {vdd} {28.9n + ramp} 0)
Va5 a5 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 18.1n {vdd} {18.1n + ramp} 0 21.7n 0 {21.7n + ramp} {vdd} 28.9n {vdd} {28.9n + ramp} 0)
Vb5 b5 0 pwl(0 0 21.7n 0 {21.7n + ramp} {vdd} 28.9n {vdd} {28.9n + ramp} 0)
Va6 a6 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 28.9n {vdd} {28.9n + ramp} 0)
Vb6 b6 0 pwl(0 0 18.1n 0 {18.1n + ramp} {vdd} 28.9n {vdd} {28.9n + ramp} 0)
Va7 a7 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 18.1n {vdd} {18.1n + ramp} 0 28.9n 0 {28.9n + ramp} {vdd} 32.5n {vdd} {32.5n + ramp} 0)
Vb7 b7 0 pwl(0 0 28.9n 0 {28.9n + ramp} {vdd} 32.5n {vdd} {32.5n + ramp} 0)
Va8 a8 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 21.7n {vdd} {21.7n + ramp} 0 28.9n 0 {28.9n + ramp} {vdd} 32.5n {vdd} {32.5n + ramp} 0)
Vb8 b8 0 pwl(0 0 18.1n 0 {18.1n + ramp} {vdd} 21.7n {vdd} {21.7n + ramp} 0 28.9n 0 {28.9n + ramp} {vdd} 32.5n {vdd} {32.5n + ramp} 0)
Va9 a9 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 18.1n {vdd} {18.1n + ramp} 0 21.7n 0 {21.7n + ramp} {vdd} 25.3n {vdd} {25.3n + ramp} 0 28.9n 0 {28.9n + ramp} {vdd} 32.5n {vdd} {32.5n + ramp} 0)
Vb9 b9 0 pwl(0 0 21.7n 0 {21.7n + ramp} {vdd} 25.3n {vdd} {25.3n + ramp} 0 28.9n 0 {28.9n + ramp} {vdd} 32.5n {vdd} {32.5n + ramp} 0)
Va10 a10 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 25.3n {vdd} {25.3n + ramp} 0 28.9n 0 {28.9n + ramp} {vdd} 32.5n {vdd} {32.5n + ramp} 0)
Vb10 b10 0 pwl(0 0 18.1n 0 {18.1n + ramp} {vdd} 25.3n {vdd} {25.3n + ramp} 0 28.9n 0 {28.9n + ramp} {vdd} 32.5n {vdd} {32.5n + ramp} 0)
Va11 a11 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 18.1n {vdd} {18.1n + ramp} 0 25.3n 0 {25.3n + ramp} {vdd} 32.5n {vdd} {32.5n + ramp} 0)
Vb11 b11 0 pwl(0 0 25.3n 0 {25.3n + ramp} {vdd} 32.5n {vdd} {32.5n + ramp} 0)
Va12 a12 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 21.7n {vdd} {21.7n + ramp} 0 25.3n 0 {25.3n + ramp} {vdd} 32.5n {vdd} {32.5n + ramp} 0)
Vb12 b12 0 pwl(0 0 18.1n 0 {18.1n + ramp} {vdd} 21.7n {vdd} {21.7n + ramp} 0 25.3n 0 {25.3n + ramp} {vdd} 32.5n {vdd} {32.5n + ramp} 0)
Va13 a13 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 18.1n {vdd} {18.1n + ramp} 0 21.7n 0 {21.7n + ramp} {vdd} 32.5n {vdd} {32.5n + ramp} 0)
Vb13 b13 0 pwl(0 0 21.7n 0 {21.7n + ramp} {vdd} 32.5n {vdd} {32.5n + ramp} 0)
Va14 a14 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 32.5n {vdd} {32.5n + ramp} 0)
Vb14 b14 0 pwl(0 0 18.1n 0 {18.1n + ramp} {vdd} 32.5n {vdd} {32.5n + ramp} 0)
Va15 a15 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 18.1n {vdd} {18.1n + ramp} 0 32.5n 0 {32.5n + ramp} {vdd})
Vb15 b15 0 pwl(0 0 32.5n 0 {32.5n + ramp} {vdd})

Xchain ci a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 clk clks s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 co y supply ground relay_chain16_mix

.control
* Let steps grow to 20 ps between edges
tran 20p 35.8n
let high = 0.9 * v(supply)[0]
let low = 0.1 * v(supply)[0]

* Read the carry of the ripple operation as CLKS starts to rise
meas tran co_at_sum_clock find v(co) at=16.75n
meas tran y_at_sum_clock find v(y) at=16.75n
let late_carries = (co_at_sum_clock lt high) + (y_at_sum_clock lt high)

* Read no_carry
meas tran s0_no_carry find v(s0) at=3.45n
meas tran s1_no_carry find v(s1) at=3.45n
meas tran s2_no_carry find v(s2) at=3.45n
meas tran s3_no_carry find v(s3) at=3.45n
meas tran s4_no_carry find v(s4) at=3.45n
meas tran s5_no_carry find v(s5) at=3.45n
meas tran s6_no_carry find v(s6) at=3.45n
meas tran s7_no_carry find v(s7) at=3.45n
meas tran s8_no_carry find v(s8) at=3.45n
meas tran s9_no_carry find v(s9) at=3.45n
meas tran s10_no_carry find v(s10) at=3.45n
meas tran s11_no_carry find v(s11) at=3.45n
meas tran s12_no_carry find v(s12) at=3.45n
meas tran s13_no_carry find v(s13) at=3.45n
meas tran s14_no_carry find v(s14) at=3.45n
meas tran s15_no_carry find v(s15) at=3.45n
meas tran co_no_carry find v(co) at=3.45n
meas tran y_no_carry find v(y) at=3.45n
let wrong_no_carry = (s0_no_carry lt high) + (s1_no_carry lt high) + (s2_no_carry lt high) + (s3_no_carry lt high) + (s4_no_carry lt high) + (s5_no_carry lt high) + (s6_no_carry lt high) + (s7_no_carry lt high) + (s8_no_carry lt high) + (s9_no_carry lt high) + (s10_no_carry lt high) + (s11_no_carry lt high) + (s12_no_carry lt high) + (s13_no_carry lt high) + (s14_no_carry lt high) + (s15_no_carry lt high) + (co_no_carry gt low) + (y_no_carry gt low)

* Read ripple
meas tran s0_ripple find v(s0) at=17.75n
meas tran s1_ripple find v(s1) at=17.75n
meas tran s2_ripple find v(s2) at=17.75n
meas tran s3_ripple find v(s3) at=17.75n
meas tran s4_ripple find v(s4) at=17.75n
meas tran s5_ripple find v(s5) at=17.75n
meas tran s6_ripple find v(s6) at=17.75n
meas tran s7_ripple find v(s7) at=17.75n
meas tran s8_ripple find v(s8) at=17.75n
meas tran s9_ripple find v(s9) at=17.75n
meas tran s10_ripple find v(s10) at=17.75n
meas tran s11_ripple find v(s11) at=17.75n
meas tran s12_ripple find v(s12) at=17.75n
meas tran s13_ripple find v(s13) at=17.75n
meas tran s14_ripple find v(s14) at=17.75n
meas tran s15_ripple find v(s15) at=17.75n
meas tran co_ripple find v(co) at=17.75n
meas tran y_ripple find v(y) at=17.75n
let wrong_ripple = (s0_ripple gt low) + (s1_ripple gt low) + (s2_ripple gt low) + (s3_ripple gt low) + (s4_ripple gt low) + (s5_ripple gt low) + (s6_ripple gt low) + (s7_ripple gt low) + (s8_ripple gt low) + (s9_ripple gt low) + (s10_ripple gt low) + (s11_ripple gt low) + (s12_ripple gt low) + (s13_ripple gt low) + (s14_ripple gt low) + (s15_ripple gt low) + (co_ripple lt high) + (y_ripple lt high)

* Read code0
meas tran s0_code0 find v(s0) at=21.35n
meas tran s1_code0 find v(s1) at=21.35n
meas tran s2_code0 find v(s2) at=21.35n
meas tran s3_code0 find v(s3) at=21.35n
meas tran s4_code0 find v(s4) at=21.35n
meas tran s5_code0 find v(s5) at=21.35n
meas tran s6_code0 find v(s6) at=21.35n
meas tran s7_code0 find v(s7) at=21.35n
meas tran s8_code0 find v(s8) at=21.35n
meas tran s9_code0 find v(s9) at=21.35n
meas tran s10_code0 find v(s10) at=21.35n
meas tran s11_code0 find v(s11) at=21.35n
meas tran s12_code0 find v(s12) at=21.35n
meas tran s13_code0 find v(s13) at=21.35n
meas tran s14_code0 find v(s14) at=21.35n
meas tran s15_code0 find v(s15) at=21.35n
meas tran co_code0 find v(co) at=21.35n
meas tran y_code0 find v(y) at=21.35n
let wrong_code0 = (s0_code0 gt low) + (s1_code0 lt high) + (s2_code0 gt low) + (s3_code0 lt high) + (s4_code0 gt low) + (s5_code0 lt high) + (s6_code0 gt low) + (s7_code0 lt high) + (s8_code0 gt low) + (s9_code0 lt high) + (s10_code0 gt low) + (s11_code0 lt high) + (s12_code0 gt low) + (s13_code0 lt high) + (s14_code0 gt low) + (s15_code0 lt high) + (co_code0 gt low) + (y_code0 gt low)

* Read code1
meas tran s0_code1 find v(s0) at=24.95n
meas tran s1_code1 find v(s1) at=24.95n
meas tran s2_code1 find v(s2) at=24.95n
meas tran s3_code1 find v(s3) at=24.95n
meas tran s4_code1 find v(s4) at=24.95n
meas tran s5_code1 find v(s5) at=24.95n
meas tran s6_code1 find v(s6) at=24.95n
meas tran s7_code1 find v(s7) at=24.95n
meas tran s8_code1 find v(s8) at=24.95n
meas tran s9_code1 find v(s9) at=24.95n
meas tran s10_code1 find v(s10) at=24.95n
meas tran s11_code1 find v(s11) at=24.95n
meas tran s12_code1 find v(s12) at=24.95n
meas tran s13_code1 find v(s13) at=24.95n
meas tran s14_code1 find v(s14) at=24.95n
meas tran s15_code1 find v(s15) at=24.95n
meas tran co_code1 find v(co) at=24.95n
meas tran y_code1 find v(y) at=24.95n
let wrong_code1 = (s0_code1 gt low) + (s1_code1 gt low) + (s2_code1 lt high) + (s3_code1 lt high) + (s4_code1 gt low) + (s5_code1 gt low) + (s6_code1 lt high) + (s7_code1 lt high) + (s8_code1 gt low) + (s9_code1 gt low) + (s10_code1 lt high) + (s11_code1 lt high) + (s12_code1 gt low) + (s13_code1 gt low) + (s14_code1 lt high) + (s15_code1 lt high) + (co_code1 gt low) + (y_code1 gt low)

* Read code2
meas tran s0_code2 find v(s0) at=28.55n
meas tran s1_code2 find v(s1) at=28.55n
meas tran s2_code2 find v(s2) at=28.55n
meas tran s3_code2 find v(s3) at=28.55n
meas tran s4_code2 find v(s4) at=28.55n
meas tran s5_code2 find v(s5) at=28.55n
meas tran s6_code2 find v(s6) at=28.55n
meas tran s7_code2 find v(s7) at=28.55n
meas tran s8_code2 find v(s8) at=28.55n
meas tran s9_code2 find v(s9) at=28.55n
meas tran s10_code2 find v(s10) at=28.55n
meas tran s11_code2 find v(s11) at=28.55n
meas tran s12_code2 find v(s12) at=28.55n
meas tran s13_code2 find v(s13) at=28.55n
meas tran s14_code2 find v(s14) at=28.55n
meas tran s15_code2 find v(s15) at=28.55n
meas tran co_code2 find v(co) at=28.55n
meas tran y_code2 find v(y) at=28.55n
let wrong_code2 = (s0_code2 gt low) + (s1_code2 gt low) + (s2_code2 gt low) + (s3_code2 gt low) + (s4_code2 lt high) + (s5_code2 lt high) + (s6_code2 lt high) + (s7_code2 lt high) + (s8_code2 gt low) + (s9_code2 gt low) + (s10_code2 gt low) + (s11_code2 gt low) + (s12_code2 lt high) + (s13_code2 lt high) + (s14_code2 lt high) + (s15_code2 lt high) + (co_code2 gt low) + (y_code2 gt low)

* Read code3
meas tran s0_code3 find v(s0) at=32.15n
meas tran s1_code3 find v(s1) at=32.15n
meas tran s2_code3 find v(s2) at=32.15n
meas tran s3_code3 find v(s3) at=32.15n
meas tran s4_code3 find v(s4) at=32.15n
meas tran s5_code3 find v(s5) at=32.15n
meas tran s6_code3 find v(s6) at=32.15n
meas tran s7_code3 find v(s7) at=32.15n
meas tran s8_code3 find v(s8) at=32.15n
meas tran s9_code3 find v(s9) at=32.15n
meas tran s10_code3 find v(s10) at=32.15n
meas tran s11_code3 find v(s11) at=32.15n
meas tran s12_code3 find v(s12) at=32.15n
meas tran s13_code3 find v(s13) at=32.15n
meas tran s14_code3 find v(s14) at=32.15n
meas tran s15_code3 find v(s15) at=32.15n
meas tran co_code3 find v(co) at=32.15n
meas tran y_code3 find v(y) at=32.15n
let wrong_code3 = (s0_code3 gt low) + (s1_code3 gt low) + (s2_code3 gt low) + (s3_code3 gt low) + (s4_code3 gt low) + (s5_code3 gt low) + (s6_code3 gt low) + (s7_code3 gt low) + (s8_code3 lt high) + (s9_code3 lt high) + (s10_code3 lt high) + (s11_code3 lt high) + (s12_code3 lt high) + (s13_code3 lt high) + (s14_code3 lt high) + (s15_code3 lt high) + (co_code3 gt low) + (y_code3 gt low)

* Read code4
meas tran s0_code4 find v(s0) at=35.75n
meas tran s1_code4 find v(s1) at=35.75n
meas tran s2_code4 find v(s2) at=35.75n
meas tran s3_code4 find v(s3) at=35.75n
meas tran s4_code4 find v(s4) at=35.75n
meas tran s5_code4 find v(s5) at=35.75n
meas tran s6_code4 find v(s6) at=35.75n
meas tran s7_code4 find v(s7) at=35.75n
meas tran s8_code4 find v(s8) at=35.75n
meas tran s9_code4 find v(s9) at=35.75n
meas tran s10_code4 find v(s10) at=35.75n
meas tran s11_code4 find v(s11) at=35.75n
meas tran s12_code4 find v(s12) at=35.75n
meas tran s13_code4 find v(s13) at=35.75n
meas tran s14_code4 find v(s14) at=35.75n
meas tran s15_code4 find v(s15) at=35.75n
meas tran co_code4 find v(co) at=35.75n
meas tran y_code4 find v(y) at=35.75n
let wrong_code4 = (s0_code4 gt low) + (s1_code4 gt low) + (s2_code4 gt low) + (s3_code4 gt low) + (s4_code4 gt low) + (s5_code4 gt low) + (s6_code4 gt low) + (s7_code4 gt low) + (s8_code4 gt low) + (s9_code4 gt low) + (s10_code4 gt low) + (s11_code4 gt low) + (s12_code4 gt low) + (s13_code4 gt low) + (s14_code4 gt low) + (s15_code4 gt low) + (co_code4 lt high) + (y_code4 lt high)

* Print the counts
let wrong_bits = wrong_no_carry + wrong_ripple + wrong_code0 + wrong_code1 + wrong_code2 + wrong_code3 + wrong_code4
echo "wrong_bits_no_carry = $&wrong_no_carry"
echo "wrong_bits_ripple = $&wrong_ripple"
echo "wrong_bits_code0 = $&wrong_code0"
echo "wrong_bits_code1 = $&wrong_code1"
echo "wrong_bits_code2 = $&wrong_code2"
echo "wrong_bits_code3 = $&wrong_code3"
echo "wrong_bits_code4 = $&wrong_code4"
echo "wrong_bits = $&wrong_bits"
echo "late_carries = $&late_carries"
.endc
.end
