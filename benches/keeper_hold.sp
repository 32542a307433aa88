keeper hold of relay_fa_dom through a long evaluation with the pull-down networks off

* CLK stays high for 20 ns. The longest evaluation that the chain sees is a race: the sum clock
* rises about 4.5 ns after CLK (relay_clk2's slow-corner estimate for 32 bits) and relay race runs
* 3 ns past the later edge; a ring oscillator's half period is one chain's carry delay, shorter
* still. The bench holds for more than twice those 7.5 ns, and the static currents below show
* whether the keeper holds for any length.

Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vhigh high 0 {vdd}
Vlow low 0 0

* Ramp the clocks with 20% to 80% times of 96.6 ps, as the Liberty's second slew
Vclock clk 0 PWL(0 0 1n 0 {1n+161p} {vdd})
Vsum_clock clks 0 PWL(0 0 5.5n 0 {5.5n+161p} {vdd})

* carry node: A = 1, B = 0, CI = 0 leaves N_CI and N_GEN_B off, each with the footer path on
* below, which leaks most. CO_N and CO carry nothing outside the cell, so that a droop turns the
* keeper off soonest. With A = 1 this copy's sum node falls when CLKS rises, and the gate of
* N_SUM_CON, which is CO_N, then takes its own dip.
Xcarry high low low clk clks co_carry co_n_carry s_carry VDD VSS relay_fa_dom

* sum node: every input low leaves the three N_ANY devices off under the conducting N_SUM_CON
Xsum low low low clk clks co_sum co_n_sum s_sum VDD VSS relay_fa_dom

* Static currents: each held node's source takes the current. The leakage copies hold the node at
* the supply with the keeper off, and the keeper copies hold it 10% below with the keeper on.
Xleak_carry high low low high low co_leak_carry co_n_leak_carry s_leak_carry VDD VSS relay_fa_dom
Vco_leak_carry co_leak_carry 0 {vdd}
Vnode_leak_carry co_n_leak_carry 0 {vdd}
Xkeep_carry high low low high low co_keep_carry co_n_keep_carry s_keep_carry VDD VSS relay_fa_dom
Vco_keep_carry co_keep_carry 0 0
Vnode_keep_carry co_n_keep_carry 0 {0.9*vdd}
Xleak_sum low low low low high co_leak_sum co_n_leak_sum s_leak_sum VDD VSS relay_fa_dom
Vs_leak_sum s_leak_sum 0 {vdd}
Vnode_leak_sum xleak_sum.sum_n 0 {vdd}
Xkeep_sum low low low low high co_keep_sum co_n_keep_sum s_keep_sum VDD VSS relay_fa_dom
Vs_keep_sum s_keep_sum 0 0
Vnode_keep_sum xkeep_sum.sum_n 0 {0.9*vdd}

.control
op
let leakage_carry = -i(Vnode_leak_carry)
let keeper_carry = i(Vnode_keep_carry)
let leakage_sum = -i(Vnode_leak_sum)
let keeper_sum = i(Vnode_keep_sum)
echo "leakage_carry = $&leakage_carry"
echo "keeper_carry = $&keeper_carry"
echo "leakage_sum = $&leakage_sum"
echo "keeper_sum = $&keeper_sum"

tran 2p 21n 0 20p
meas tran lowest_carry min v(co_n_carry) from=1n to=21n
meas tran lowest_sum min v(xsum.sum_n) from=5.5n to=21n
meas tran highest_co max v(co_carry) from=1n to=21n
meas tran highest_s max v(s_sum) from=5.5n to=21n
meas tran supply find v(high) at=20n
let droop_carry = supply - lowest_carry
let droop_sum = supply - lowest_sum
echo "droop_carry = $&droop_carry"
echo "droop_sum = $&droop_sum"
.endc

.end
