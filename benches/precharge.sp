precharge and evaluation delays of relay_fa_dom's carry node in a mixed slice

* A = 1 and B = 0 throughout, so that CI alone decides the carry. CO_N carries 20 fF, one
* relay_swap2 A pin and one relay_fa_tg CI_N pin of the typical Liberty (15.7 fF) with wiring,
* and CO drives only the keeper, as in a mixed slice. Edges ramp with 20% to 80% times of 96.6 ps.
*
*   1 ns  CLK rises with CI high: evaluation from the clock
*   3 ns  CLK falls with CI still high: precharge of CO_N and of the path below it
*   4 ns  CI falls during precharge
*   5 ns  CLK rises with CI low: nothing moves
*   6 ns  CI rises: evaluation from the carry

Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vhigh high 0 {vdd}
Vlow low 0 0
Vclock clk 0 PWL(0 0 1n 0 {1n+161p} {vdd} 3n {vdd} {3n+161p} 0 5n 0 {5n+161p} {vdd})
Vcarry ci 0 PWL(0 {vdd} 4n {vdd} {4n+161p} 0 6n 0 {6n+161p} {vdd})

Xadder high low ci clk low co co_n s VDD VSS relay_fa_dom
Cco_n co_n 0 20f

.tran 1p 8n 0 10p
.meas tran supply find v(high) at=0.5n
.meas tran evaluation_clock trig v(clk) val={vdd/2} rise=1 targ v(co_n) val={vdd/2} fall=1
.meas tran precharge trig v(clk) val={vdd/2} fall=1 targ v(co_n) val={vdd/2} rise=1
.meas tran evaluation_carry trig v(ci) val={vdd/2} rise=1 targ v(co_n) val={vdd/2} fall=2
.meas tran held find v(co_n) at=5.9n

.end
