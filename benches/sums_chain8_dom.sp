sums of fixed operations through relay_chain8_dom, read at a fixed time after CLKS
* Written by python -m relay.benches.sums --decks benches (relay/benches/sums.py); edit the generator, not this deck.
*
* Each operation sets A and B while CLK is low, raises CLK, raises CI after it where CI is 1,
* and raises CLKS last. Every sum, CO and Y is read 1 ns after CLKS starts to rise, and CLK and CLKS
* then fall together and stay low for 1.5 ns to precharge the chain. A level is right
* within 10% of its rail, and wrong_bits counts the outputs that are not, over every operation.
*
* In the ripple operation CLKS rises 5.6 ns after CI, 0.7 ns a bit, and late_carries counts
* CO and Y where they are not yet high as CLKS starts to rise. In the others CLKS rises
* 1 ns after CLK, since each carry comes from its own slice. Code operation d sets
* A = B in every bit, so that the carry into bit k is digit d of k and the sum of bit k shows it.
* Any two links between slices then differ in some operation, and a link drawn from the wrong
* net gives a wrong sum.
*
* Operations, in hexadecimal
*   operation   A     B     CI  S     CO
*   no_carry    0xff  0x00  0   0xff  0
*   ripple      0xff  0x00  1   0x00  1
*   code0       0x55  0x55  0   0xaa  0
*   code1       0x66  0x66  0   0xcc  0
*   code2       0x78  0x78  0   0xf0  0
*   code3       0x80  0x80  0   0x00  1
*
* Edges, in ns from the start
*   operation   inputs  CLK     CI      CLKS    read    CLK and CLKS fall
*   no_carry    0.2     1.45    -       2.45    3.45    3.55
*   ripple      3.8     5.05    5.55    11.15   12.15   12.25
*   code0       12.5    13.75   -       14.75   15.75   15.85
*   code1       16.1    17.35   -       18.35   19.35   19.45
*   code2       19.7    20.95   -       21.95   22.95   23.05
*   code3       23.3    24.55   -       25.55   26.55   26.65

.param ramp = {96.6p / 0.6}

* Keep the rails off the name VDD. From the 100th net of an instance line on, ngspice 45 takes a
* net named like a parameter for that parameter, and cuts the supply of a 32-bit chain
Vsupply supply 0 {vdd}
Vground ground 0 0
Vclock clk 0 pwl(0 0 1.45n 0 {1.45n + ramp} {vdd} 3.55n {vdd} {3.55n + ramp} 0 5.05n 0 {5.05n + ramp} {vdd} 12.25n {vdd} {12.25n + ramp} 0 13.75n 0 {13.75n + ramp} {vdd} 15.85n {vdd} {15.85n + ramp} 0 17.35n 0 {17.35n + ramp} {vdd} 19.45n {vdd} {19.45n + ramp} 0 20.95n 0 {20.95n + ramp} {vdd} 23.05n {vdd} {23.05n + ramp} 0 24.55n 0 {24.55n + ramp} {vdd} 26.65n {vdd} {26.65n + ramp} 0)
Vsum_clock clks 0 pwl(0 0 2.45n 0 {2.45n + ramp} {vdd} 3.55n {vdd} {3.55n + ramp} 0 11.15n 0 {11.15n + ramp} {vdd} 12.25n {vdd} {12.25n + ramp} 0 14.75n 0 {14.75n + ramp} {vdd} 15.85n {vdd} {15.85n + ramp} 0 18.35n 0 {18.35n + ramp} {vdd} 19.45n {vdd} {19.45n + ramp} 0 21.95n 0 {21.95n + ramp} {vdd} 23.05n {vdd} {23.05n + ramp} 0 25.55n 0 {25.55n + ramp} {vdd} 26.65n {vdd} {26.65n + ramp} 0)
Vcarry ci 0 pwl(0 0 5.55n 0 {5.55n + ramp} {vdd} 12.5n {vdd} {12.5n + ramp} 0)
Va0 a0 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 16.1n {vdd} {16.1n + ramp} 0)
Vb0 b0 0 pwl(0 0 12.5n 0 {12.5n + ramp} {vdd} 16.1n {vdd} {16.1n + ramp} 0)
Va1 a1 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 12.5n {vdd} {12.5n + ramp} 0 16.1n 0 {16.1n + ramp} {vdd} 19.7n {vdd} {19.7n + ramp} 0)
Vb1 b1 0 pwl(0 0 16.1n 0 {16.1n + ramp} {vdd} 19.7n {vdd} {19.7n + ramp} 0)
Va2 a2 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 19.7n {vdd} {19.7n + ramp} 0)
Vb2 b2 0 pwl(0 0 12.5n 0 {12.5n + ramp} {vdd} 19.7n {vdd} {19.7n + ramp} 0)
Va3 a3 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 12.5n {vdd} {12.5n + ramp} 0 19.7n 0 {19.7n + ramp} {vdd} 23.3n {vdd} {23.3n + ramp} 0)
Vb3 b3 0 pwl(0 0 19.7n 0 {19.7n + ramp} {vdd} 23.3n {vdd} {23.3n + ramp} 0)
Va4 a4 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 16.1n {vdd} {16.1n + ramp} 0 19.7n 0 {19.7n + ramp} {vdd} 23.3n {vdd} {23.3n + ramp} 0)
Vb4 b4 0 pwl(0 0 12.5n 0 {12.5n + ramp} {vdd} 16.1n {vdd} {16.1n + ramp} 0 19.7n 0 {19.7n + ramp} {vdd} 23.3n {vdd} {23.3n + ramp} 0)
Va5 a5 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 12.5n {vdd} {12.5n + ramp} 0 16.1n 0 {16.1n + ramp} {vdd} 23.3n {vdd} {23.3n + ramp} 0)
Vb5 b5 0 pwl(0 0 16.1n 0 {16.1n + ramp} {vdd} 23.3n {vdd} {23.3n + ramp} 0)
Va6 a6 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 23.3n {vdd} {23.3n + ramp} 0)
Vb6 b6 0 pwl(0 0 12.5n 0 {12.5n + ramp} {vdd} 23.3n {vdd} {23.3n + ramp} 0)
Va7 a7 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 12.5n {vdd} {12.5n + ramp} 0 23.3n 0 {23.3n + ramp} {vdd})
Vb7 b7 0 pwl(0 0 23.3n 0 {23.3n + ramp} {vdd})

Xchain ci a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 clk clks s0 s1 s2 s3 s4 s5 s6 s7 co y supply ground relay_chain8_dom

.control
* Let steps grow to 20 ps between edges
tran 20p 26.6n
let high = 0.9 * v(supply)[0]
let low = 0.1 * v(supply)[0]

* Read the carry of the ripple operation as CLKS starts to rise
meas tran co_at_sum_clock find v(co) at=11.15n
meas tran y_at_sum_clock find v(y) at=11.15n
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
meas tran co_no_carry find v(co) at=3.45n
meas tran y_no_carry find v(y) at=3.45n
let wrong_no_carry = (s0_no_carry lt high) + (s1_no_carry lt high) + (s2_no_carry lt high) + (s3_no_carry lt high) + (s4_no_carry lt high) + (s5_no_carry lt high) + (s6_no_carry lt high) + (s7_no_carry lt high) + (co_no_carry gt low) + (y_no_carry gt low)

* Read ripple
meas tran s0_ripple find v(s0) at=12.15n
meas tran s1_ripple find v(s1) at=12.15n
meas tran s2_ripple find v(s2) at=12.15n
meas tran s3_ripple find v(s3) at=12.15n
meas tran s4_ripple find v(s4) at=12.15n
meas tran s5_ripple find v(s5) at=12.15n
meas tran s6_ripple find v(s6) at=12.15n
meas tran s7_ripple find v(s7) at=12.15n
meas tran co_ripple find v(co) at=12.15n
meas tran y_ripple find v(y) at=12.15n
let wrong_ripple = (s0_ripple gt low) + (s1_ripple gt low) + (s2_ripple gt low) + (s3_ripple gt low) + (s4_ripple gt low) + (s5_ripple gt low) + (s6_ripple gt low) + (s7_ripple gt low) + (co_ripple lt high) + (y_ripple lt high)

* Read code0
meas tran s0_code0 find v(s0) at=15.75n
meas tran s1_code0 find v(s1) at=15.75n
meas tran s2_code0 find v(s2) at=15.75n
meas tran s3_code0 find v(s3) at=15.75n
meas tran s4_code0 find v(s4) at=15.75n
meas tran s5_code0 find v(s5) at=15.75n
meas tran s6_code0 find v(s6) at=15.75n
meas tran s7_code0 find v(s7) at=15.75n
meas tran co_code0 find v(co) at=15.75n
meas tran y_code0 find v(y) at=15.75n
let wrong_code0 = (s0_code0 gt low) + (s1_code0 lt high) + (s2_code0 gt low) + (s3_code0 lt high) + (s4_code0 gt low) + (s5_code0 lt high) + (s6_code0 gt low) + (s7_code0 lt high) + (co_code0 gt low) + (y_code0 gt low)

* Read code1
meas tran s0_code1 find v(s0) at=19.35n
meas tran s1_code1 find v(s1) at=19.35n
meas tran s2_code1 find v(s2) at=19.35n
meas tran s3_code1 find v(s3) at=19.35n
meas tran s4_code1 find v(s4) at=19.35n
meas tran s5_code1 find v(s5) at=19.35n
meas tran s6_code1 find v(s6) at=19.35n
meas tran s7_code1 find v(s7) at=19.35n
meas tran co_code1 find v(co) at=19.35n
meas tran y_code1 find v(y) at=19.35n
let wrong_code1 = (s0_code1 gt low) + (s1_code1 gt low) + (s2_code1 lt high) + (s3_code1 lt high) + (s4_code1 gt low) + (s5_code1 gt low) + (s6_code1 lt high) + (s7_code1 lt high) + (co_code1 gt low) + (y_code1 gt low)

* Read code2
meas tran s0_code2 find v(s0) at=22.95n
meas tran s1_code2 find v(s1) at=22.95n
meas tran s2_code2 find v(s2) at=22.95n
meas tran s3_code2 find v(s3) at=22.95n
meas tran s4_code2 find v(s4) at=22.95n
meas tran s5_code2 find v(s5) at=22.95n
meas tran s6_code2 find v(s6) at=22.95n
meas tran s7_code2 find v(s7) at=22.95n
meas tran co_code2 find v(co) at=22.95n
meas tran y_code2 find v(y) at=22.95n
let wrong_code2 = (s0_code2 gt low) + (s1_code2 gt low) + (s2_code2 gt low) + (s3_code2 gt low) + (s4_code2 lt high) + (s5_code2 lt high) + (s6_code2 lt high) + (s7_code2 lt high) + (co_code2 gt low) + (y_code2 gt low)

* Read code3
meas tran s0_code3 find v(s0) at=26.55n
meas tran s1_code3 find v(s1) at=26.55n
meas tran s2_code3 find v(s2) at=26.55n
meas tran s3_code3 find v(s3) at=26.55n
meas tran s4_code3 find v(s4) at=26.55n
meas tran s5_code3 find v(s5) at=26.55n
meas tran s6_code3 find v(s6) at=26.55n
meas tran s7_code3 find v(s7) at=26.55n
meas tran co_code3 find v(co) at=26.55n
meas tran y_code3 find v(y) at=26.55n
let wrong_code3 = (s0_code3 gt low) + (s1_code3 gt low) + (s2_code3 gt low) + (s3_code3 gt low) + (s4_code3 gt low) + (s5_code3 gt low) + (s6_code3 gt low) + (s7_code3 gt low) + (co_code3 lt high) + (y_code3 lt high)

* Print the counts
let wrong_bits = wrong_no_carry + wrong_ripple + wrong_code0 + wrong_code1 + wrong_code2 + wrong_code3
echo "wrong_bits_no_carry = $&wrong_no_carry"
echo "wrong_bits_ripple = $&wrong_ripple"
echo "wrong_bits_code0 = $&wrong_code0"
echo "wrong_bits_code1 = $&wrong_code1"
echo "wrong_bits_code2 = $&wrong_code2"
echo "wrong_bits_code3 = $&wrong_code3"
echo "wrong_bits = $&wrong_bits"
echo "late_carries = $&late_carries"
.endc
.end
