* relay_fa_dom carry in rises, carry out rises, A = 1 and B = 0
* Written apart from the characteriser: one transient, its own sources and measures.
* The netlist and the corner lines are put in front by the test.
Xadder A B CI CLK CLKS CO CO_N S VDD VSS relay_fa_dom
Vsupply VDD 0 1.2
Vground VSS 0 0
Va A 0 1.2
Vb B 0 0
Vsum_clock CLKS 0 0
* CLK rises first and CI after it, as the cell's vectors order them
Vclock CLK 0 PWL(0 0 1n 0 1.161n 1.2)
* A straight ramp whose 20% to 80% time is 96.6 ps lasts 161 ps from rail to rail
Vcarry CI 0 PWL(0 0 2n 0 2.161n 1.2)
Cco CO 0 23.4f
* CO_N carries the mixed slice's side load, one relay_swap2 A pin and one relay_fa_tg CI_N pin with wiring
Cco_n CO_N 0 19.65f
.tran 1p 5n
.meas tran carry_rise trig v(CI) val=0.6 rise=1 targ v(CO) val=0.6 rise=1
.end
