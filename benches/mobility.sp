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
.endc

.end
