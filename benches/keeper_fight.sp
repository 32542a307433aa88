keeper fight of relay_fa_dom with each dynamic node held at mid-rail

* Four copies of the cell each show one side of one fight. A stiff source holds the dynamic node
* at mid-rail and takes the current, and the keeper is switched by forcing its gate, the output
* CO or S, over the cell's own inverter. The sum node has no port, so its source connects to the
* copy's inner net sum_n by its flattened name, which both the schematic and the extracted netlist
* carry; a copy without that net leaves the source on a floating node and a keeper current of zero.

Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vhigh high 0 {vdd}
Vlow low 0 0

* carry keeper alone, CO low, CI low so that no path conducts
Xcarry_keeper high low low high low co_keeper co_n_keeper s_keeper VDD VSS relay_fa_dom
Vco_keeper co_keeper 0 0
Vnode_carry_keeper co_n_keeper 0 {vdd/2}

* carry pull-down alone, CO high, A = 1, B = 0, CI = 1 through N_CI, N_PROP_A and the footer
Xcarry_pdn high low high high low co_pdn co_n_pdn s_pdn VDD VSS relay_fa_dom
Vco_pdn co_pdn 0 {vdd}
Vnode_carry_pdn co_n_pdn 0 {vdd/2}

* sum keeper alone, S low, every input low so that no sum path conducts, carry precharged
Xsum_keeper low low low low high co_sum_keeper co_n_sum_keeper s_sum_keeper VDD VSS relay_fa_dom
Vs_keeper s_sum_keeper 0 0
Vnode_sum_keeper xsum_keeper.sum_n 0 {vdd/2}

* sum pull-down alone, S high, A = B = CI = 1 through the three-stack and its footer, with CO_N
* held low so that the carry-node path stays off
Xsum_pdn high high high high high co_sum_pdn co_n_sum_pdn s_sum_pdn VDD VSS relay_fa_dom
Vs_pdn s_sum_pdn 0 {vdd}
Vcon_sum_pdn co_n_sum_pdn 0 0
Vnode_sum_pdn xsum_pdn.sum_n 0 {vdd/2}

* reference nmos, 1 um wide at L = 0.13 um and mid-rail, the device behind the mobility ratio,
* against which the sizing rule reads each pull-down path's current
Vreference reference 0 {vdd/2}
Xreference reference high VSS VSS sg13_lv_nmos w=1u l=0.13u

.control
op

* Take a keeper's current as it flows into its node's source, and a pull-down's as it flows out
let keeper_current_carry = i(Vnode_carry_keeper)
let pdn_current_carry = -i(Vnode_carry_pdn)
let keeper_current_sum = i(Vnode_sum_keeper)
let pdn_current_sum = -i(Vnode_sum_pdn)
let keeper_share_carry = keeper_current_carry / pdn_current_carry
let keeper_share_sum = keeper_current_sum / pdn_current_sum
let keeper_share_rule = 0.16
echo "keeper_current_carry = $&keeper_current_carry"
echo "pdn_current_carry = $&pdn_current_carry"
echo "keeper_share_carry = $&keeper_share_carry"
echo "keeper_current_sum = $&keeper_current_sum"
echo "pdn_current_sum = $&pdn_current_sum"
echo "keeper_share_sum = $&keeper_share_sum"
echo "keeper_share_rule = $&keeper_share_rule"
let reference_current = -i(Vreference)
echo "reference_current = $&reference_current"
.endc

.end
