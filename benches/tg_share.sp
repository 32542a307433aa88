charge sharing from relay_fa_tg onto relay_fa_dom's held carry node

* relay_fa_dom holds CO_N high on its keeper alone (A = 1, B = 0, CI = 0), and CO_N drives
* relay_fa_tg's CI_N directly, with no crossover or wiring between, which leaves the node at its
* smallest. During evaluation the TG stage's B falls with A = 1, so its propagate rises and opens
* the carry and sum pass gates onto nodes that sat at ground. The chain sets A and B before CLK
* rises, so this is the stage's own margin, not an operating case.
*
*   1 ns  CLK rises
*   2 ns  relay_fa_tg's B falls, over 161 ps from rail to rail

Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vhigh high 0 {vdd}
Vlow low 0 0
Vclock clk 0 PWL(0 0 1n 0 {1n+161p} {vdd})
Vtg_b b_tg 0 PWL(0 {vdd} 2n {vdd} {2n+161p} 0)

Xdomino high low low clk low co co_n s VDD VSS relay_fa_dom
Xtransmission high b_tg co_n co_tg s_tg VDD VSS relay_fa_tg

* TG outputs at the Liberty's second load index
Cco_tg co_tg 0 23.4f
Cs_tg s_tg 0 23.4f

.tran 1p 6n 0 10p
.meas tran supply find v(high) at=0.5n
.meas tran lowest_co_n min v(co_n) from=1.5n to=6n
.meas tran peak_co max v(co) from=1.5n to=6n
.meas tran settled_co_n find v(co_n) at=6n
.meas tran droop_co_n param='supply-lowest_co_n'

.end
