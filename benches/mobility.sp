mobility ratio of sg13_lv_nmos and sg13_lv_pmos at the cells' length and on long devices

* Each pair is an nmos with source and body at ground and a pmos with source and body at the
* supply, both gates fully on and the two drains at the same distance from their sources.

* sizing point, L = 0.13 um with the drains at mid-rail, where a keeper fights the pull-down network
Vgn_mid gn_mid 0 {vdd}
Vdn_mid dn_mid 0 {vdd/2}
Xn_mid dn_mid gn_mid 0 0 sg13_lv_nmos w=1u l=0.13u
Vsp_mid sp_mid 0 {vdd}
Vgp_mid gp_mid 0 0
Vdp_mid dp_mid 0 {vdd/2}
Xp_mid dp_mid gp_mid sp_mid sp_mid sg13_lv_pmos w=1u l=0.13u

* L = 0.13 um, linear region at 50 mV
Vdn_lin dn_lin 0 50m
Xn_lin dn_lin gn_mid 0 0 sg13_lv_nmos w=1u l=0.13u
Vdp_lin dp_lin 0 {vdd-50m}
Xp_lin dp_lin gp_mid sp_mid sp_mid sg13_lv_pmos w=1u l=0.13u

* L = 0.13 um, saturated with the drains at the far rail
Vdn_sat dn_sat 0 {vdd}
Xn_sat dn_sat gn_mid 0 0 sg13_lv_nmos w=1u l=0.13u
Vdp_sat dp_sat 0 0
Xp_sat dp_sat gp_mid sp_mid sp_mid sg13_lv_pmos w=1u l=0.13u

* W = L = 1 um, linear region at 50 mV, the figure of earlier sizing
Vdn_long dn_long 0 50m
Xn_long dn_long gn_mid 0 0 sg13_lv_nmos w=1u l=1u
Vdp_long dp_long 0 {vdd-50m}
Xp_long dp_long gp_mid sp_mid sp_mid sg13_lv_pmos w=1u l=1u

* the devices the cell draws: the evaluation-width nmos, and keeper-width pmos at the lengths a
* long keeper may take, each at mid-rail as in the keeper's fight
Vdn_cell dn_cell 0 {vdd/2}
Xn_cell dn_cell gn_mid 0 0 sg13_lv_nmos w=0.49u l=0.13u
Vdp_l0p13 dp_l0p13 0 {vdd/2}
Xp_l0p13 dp_l0p13 gp_mid sp_mid sp_mid sg13_lv_pmos w=0.3u l=0.13u
Vdp_l0p3 dp_l0p3 0 {vdd/2}
Xp_l0p3 dp_l0p3 gp_mid sp_mid sp_mid sg13_lv_pmos w=0.3u l=0.3u
Vdp_l0p5 dp_l0p5 0 {vdd/2}
Xp_l0p5 dp_l0p5 gp_mid sp_mid sp_mid sg13_lv_pmos w=0.3u l=0.5u
Vdp_l0p68 dp_l0p68 0 {vdd/2}
Xp_l0p68 dp_l0p68 gp_mid sp_mid sp_mid sg13_lv_pmos w=0.3u l=0.68u
Vdp_l0p9 dp_l0p9 0 {vdd/2}
Xp_l0p9 dp_l0p9 gp_mid sp_mid sp_mid sg13_lv_pmos w=0.3u l=0.9u
Vdp_l1p2 dp_l1p2 0 {vdd/2}
Xp_l1p2 dp_l1p2 gp_mid sp_mid sp_mid sg13_lv_pmos w=0.3u l=1.2u
Vdp_l1p6 dp_l1p6 0 {vdd/2}
Xp_l1p6 dp_l1p6 gp_mid sp_mid sp_mid sg13_lv_pmos w=0.3u l=1.6u
Vdp_l2 dp_l2 0 {vdd/2}
Xp_l2 dp_l2 gp_mid sp_mid sp_mid sg13_lv_pmos w=0.3u l=2.0u
Vdp_l2p4 dp_l2p4 0 {vdd/2}
Xp_l2p4 dp_l2p4 gp_mid sp_mid sp_mid sg13_lv_pmos w=0.3u l=2.4u
Vdp_l3 dp_l3 0 {vdd/2}
Xp_l3 dp_l3 gp_mid sp_mid sp_mid sg13_lv_pmos w=0.3u l=3.0u

* Hang one relay_tap on the pmos supply, because signoff runs only decks that hold a cell of the
* library; it ties wells and draws nothing through the drain sources that the ratios are read from
Xtap sp_mid 0 relay_tap

.control
op

* Take each nmos current out of its drain source and each pmos current into its own, so that
* both come out positive; a negative ratio then means a device conducts the wrong way
let mobility_ratio = -i(Vdn_mid) / i(Vdp_mid)
let short_linear_ratio = -i(Vdn_lin) / i(Vdp_lin)
let short_saturated_ratio = -i(Vdn_sat) / i(Vdp_sat)
let long_linear_ratio = -i(Vdn_long) / i(Vdp_long)
echo "mobility_ratio = $&mobility_ratio"
echo "short_linear_ratio = $&short_linear_ratio"
echo "short_saturated_ratio = $&short_saturated_ratio"
echo "long_linear_ratio = $&long_linear_ratio"

* Give each cell device's current per square over the 1 um wide device's at L = 0.13 um
let nmos_width_gain = -i(Vdn_cell) / 0.49 / -i(Vdn_mid)
echo "nmos_width_gain = $&nmos_width_gain"
let pmos_gain_l0p13 = i(Vdp_l0p13) / (0.3 * 0.13 / 0.13) / i(Vdp_mid)
echo "pmos_gain_l0p13 = $&pmos_gain_l0p13"
let pmos_gain_l0p3 = i(Vdp_l0p3) / (0.3 * 0.13 / 0.3) / i(Vdp_mid)
echo "pmos_gain_l0p3 = $&pmos_gain_l0p3"
let pmos_gain_l0p5 = i(Vdp_l0p5) / (0.3 * 0.13 / 0.5) / i(Vdp_mid)
echo "pmos_gain_l0p5 = $&pmos_gain_l0p5"
let pmos_gain_l0p68 = i(Vdp_l0p68) / (0.3 * 0.13 / 0.68) / i(Vdp_mid)
echo "pmos_gain_l0p68 = $&pmos_gain_l0p68"
let pmos_gain_l0p9 = i(Vdp_l0p9) / (0.3 * 0.13 / 0.9) / i(Vdp_mid)
echo "pmos_gain_l0p9 = $&pmos_gain_l0p9"
let pmos_gain_l1p2 = i(Vdp_l1p2) / (0.3 * 0.13 / 1.2) / i(Vdp_mid)
echo "pmos_gain_l1p2 = $&pmos_gain_l1p2"
let pmos_gain_l1p6 = i(Vdp_l1p6) / (0.3 * 0.13 / 1.6) / i(Vdp_mid)
echo "pmos_gain_l1p6 = $&pmos_gain_l1p6"
let pmos_gain_l2 = i(Vdp_l2) / (0.3 * 0.13 / 2.0) / i(Vdp_mid)
echo "pmos_gain_l2 = $&pmos_gain_l2"
let pmos_gain_l2p4 = i(Vdp_l2p4) / (0.3 * 0.13 / 2.4) / i(Vdp_mid)
echo "pmos_gain_l2p4 = $&pmos_gain_l2p4"
let pmos_gain_l3 = i(Vdp_l3) / (0.3 * 0.13 / 3.0) / i(Vdp_mid)
echo "pmos_gain_l3 = $&pmos_gain_l3"
.endc

.end
