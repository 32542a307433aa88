arbiter resolution of the relay_arb pair against the arrival difference

* Each copy of the pair races R1 against R2 with one arrival difference. Both inputs are
* straight ramps whose 20% to 80% time is the kit's 96.6 ps slew index, and the later one
* crosses mid-rail at 1 ns in every copy, so that one transient to 3 ns past it serves all.
* The resolution time runs from the later input's mid-rail crossing to the winning Q's.

.param ramp = {96.6p / 0.6}
.param later = 1n

Vsupply VDD 0 {vdd}
Vground VSS 0 0

* tie, R1 leading by 1 fs, 10 fs, 100 fs, 1 ps, 10 ps and 100 ps, and R2 leading by 1 ps
Xtie r1_tie r2_tie q1_tie q2_tie VDD VSS relay_arb_pair
Vr1_tie r1_tie 0 pwl(0 0 {later - ramp/2} 0 {later + ramp/2} {vdd})
Vr2_tie r2_tie 0 pwl(0 0 {later - ramp/2} 0 {later + ramp/2} {vdd})
Xlead_1f r1_1f r2_1f q1_1f q2_1f VDD VSS relay_arb_pair
Vr1_1f r1_1f 0 pwl(0 0 {later - 1f - ramp/2} 0 {later - 1f + ramp/2} {vdd})
Vr2_1f r2_1f 0 pwl(0 0 {later - ramp/2} 0 {later + ramp/2} {vdd})
Xlead_10f r1_10f r2_10f q1_10f q2_10f VDD VSS relay_arb_pair
Vr1_10f r1_10f 0 pwl(0 0 {later - 10f - ramp/2} 0 {later - 10f + ramp/2} {vdd})
Vr2_10f r2_10f 0 pwl(0 0 {later - ramp/2} 0 {later + ramp/2} {vdd})
Xlead_100f r1_100f r2_100f q1_100f q2_100f VDD VSS relay_arb_pair
Vr1_100f r1_100f 0 pwl(0 0 {later - 100f - ramp/2} 0 {later - 100f + ramp/2} {vdd})
Vr2_100f r2_100f 0 pwl(0 0 {later - ramp/2} 0 {later + ramp/2} {vdd})
Xlead_1p r1_1p r2_1p q1_1p q2_1p VDD VSS relay_arb_pair
Vr1_1p r1_1p 0 pwl(0 0 {later - 1p - ramp/2} 0 {later - 1p + ramp/2} {vdd})
Vr2_1p r2_1p 0 pwl(0 0 {later - ramp/2} 0 {later + ramp/2} {vdd})
Xlead_10p r1_10p r2_10p q1_10p q2_10p VDD VSS relay_arb_pair
Vr1_10p r1_10p 0 pwl(0 0 {later - 10p - ramp/2} 0 {later - 10p + ramp/2} {vdd})
Vr2_10p r2_10p 0 pwl(0 0 {later - ramp/2} 0 {later + ramp/2} {vdd})
Xlead_100p r1_100p r2_100p q1_100p q2_100p VDD VSS relay_arb_pair
Vr1_100p r1_100p 0 pwl(0 0 {later - 100p - ramp/2} 0 {later - 100p + ramp/2} {vdd})
Vr2_100p r2_100p 0 pwl(0 0 {later - ramp/2} 0 {later + ramp/2} {vdd})
Xsense r1_sense r2_sense q1_sense q2_sense VDD VSS relay_arb_pair
Vr1_sense r1_sense 0 pwl(0 0 {later - ramp/2} 0 {later + ramp/2} {vdd})
Vr2_sense r2_sense 0 pwl(0 0 {later - 1p - ramp/2} 0 {later - 1p + ramp/2} {vdd})

* output loads, the kit's 23.4 fF load index on every Q
Cq1_tie q1_tie 0 23.4f
Cq2_tie q2_tie 0 23.4f
Cq1_1f q1_1f 0 23.4f
Cq2_1f q2_1f 0 23.4f
Cq1_10f q1_10f 0 23.4f
Cq2_10f q2_10f 0 23.4f
Cq1_100f q1_100f 0 23.4f
Cq2_100f q2_100f 0 23.4f
Cq1_1p q1_1p 0 23.4f
Cq2_1p q2_1p 0 23.4f
Cq1_10p q1_10p 0 23.4f
Cq2_10p q2_10p 0 23.4f
Cq1_100p q1_100p 0 23.4f
Cq2_100p q2_100p 0 23.4f
Cq1_sense q1_sense 0 23.4f
Cq2_sense q2_sense 0 23.4f

.control
* Stop 3 ns after the later edge
tran 2p 4n
let half = v(VDD)[0] / 2
let stop = length(time) - 1

* Time every copy from the later input to the winner; a copy that fails to resolve is an error
meas tran resolution_1f trig v(r2_1f) val=$&half rise=1 targ v(q1_1f) val=$&half rise=1
meas tran resolution_10f trig v(r2_10f) val=$&half rise=1 targ v(q1_10f) val=$&half rise=1
meas tran resolution_100f trig v(r2_100f) val=$&half rise=1 targ v(q1_100f) val=$&half rise=1
meas tran resolution_1p trig v(r2_1p) val=$&half rise=1 targ v(q1_1p) val=$&half rise=1
meas tran resolution_10p trig v(r2_10p) val=$&half rise=1 targ v(q1_10p) val=$&half rise=1
meas tran resolution_100p trig v(r2_100p) val=$&half rise=1 targ v(q1_100p) val=$&half rise=1
meas tran resolution_sense trig v(r1_sense) val=$&half rise=1 targ v(q2_sense) val=$&half rise=1

* Read both outputs of the two 1 ps races 1.5 ns after the later input. R1 first must leave Q1
* within 10% of the supply and Q2 within 10% of ground, and R2 first the reverse
meas tran q1_r1_first find v(q1_1p) at=2.5n
meas tran q2_r1_first find v(q2_1p) at=2.5n
meas tran q1_r2_first find v(q1_sense) at=2.5n
meas tran q2_r2_first find v(q2_sense) at=2.5n
let sense_r1_first = (q1_r1_first gt 0.9 * v(VDD)[0]) & (q2_r1_first lt 0.1 * v(VDD)[0])
let sense_r2_first = (q2_r2_first gt 0.9 * v(VDD)[0]) & (q1_r2_first lt 0.1 * v(VDD)[0])
echo "sense_r1_first = $&sense_r1_first"
echo "sense_r2_first = $&sense_r2_first"

* Time the tie to whichever side wins; the loser's measure, or both, fail to trigger
meas tran tie_q1 trig v(r2_tie) val=$&half rise=1 targ v(q1_tie) val=$&half rise=1
meas tran tie_q2 trig v(r2_tie) val=$&half rise=1 targ v(q2_tie) val=$&half rise=1
let tie_end_q1 = v(q1_tie)[stop]
let tie_end_q2 = v(q2_tie)[stop]
let resolved_tie = (tie_end_q1 gt half) | (tie_end_q2 gt half)
echo "resolved_tie = $&resolved_tie"
if tie_end_q1 gt half
  let resolution_tie_ps = tie_q1 * 1e12
  echo "tie_winner = 1"
  echo "resolution_tie_ps = $&resolution_tie_ps"
end
if tie_end_q2 gt half
  let resolution_tie_ps = tie_q2 * 1e12
  echo "tie_winner = 2"
  echo "resolution_tie_ps = $&resolution_tie_ps"
end

* Print the curve in ps
let resolution_1f_ps = resolution_1f * 1e12
let resolution_10f_ps = resolution_10f * 1e12
let resolution_100f_ps = resolution_100f * 1e12
let resolution_1p_ps = resolution_1p * 1e12
let resolution_10p_ps = resolution_10p * 1e12
let resolution_100p_ps = resolution_100p * 1e12
let resolution_sense_ps = resolution_sense * 1e12
echo "resolution_1f_ps = $&resolution_1f_ps"
echo "resolution_10f_ps = $&resolution_10f_ps"
echo "resolution_100f_ps = $&resolution_100f_ps"
echo "resolution_1p_ps = $&resolution_1p_ps"
echo "resolution_10p_ps = $&resolution_10p_ps"
echo "resolution_100p_ps = $&resolution_100p_ps"
echo "resolution_sense_ps = $&resolution_sense_ps"

* Fit tau over 1 fs to 10 ps, where the curve is a straight line in ln(dt). At 100 ps the
* leading side has already left mid-rail when the later input arrives, and the point falls off the line
compose lead values 1e-15 1e-14 1e-13 1e-12 1e-11
compose resolution values $&resolution_1f $&resolution_10f $&resolution_100f $&resolution_1p $&resolution_10p
let x = ln(lead)
let x_mean = mean(x)
let y_mean = mean(resolution)
let slope = mean((x - x_mean) * (resolution - y_mean)) / mean((x - x_mean) * (x - x_mean))
let tau_ps = -slope * 1e12
echo "tau_ps = $&tau_ps"

* Extend the line to the arrival difference that takes 1 ns to resolve
let window_fs = exp(x_mean + (1e-9 - y_mean) / slope) * 1e15
echo "window_fs = $&window_fs"
.endc
.end
