* the same core flat, as an extraction names it: devices renumbered, nets kept, one pair device
* with drain and source swapped, and its fingers as separate devices
.subckt lipcom_core in vth trim_en ib1 ib3 cmp_n vdd vss
X0 xs1_gate trim_enb in vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X1 xs1_gate trim_en in vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u
X2 xs1_tail xs1_gate mid_p vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u
X3 mid_p xs1_gate xs1_tail vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u
X4 mid_n vth xs1_tail vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u
X5 mid_n vth xs1_tail vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u
X6 ib1 ib1 vss vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=8u
X7 xs1_tail ib1 vss vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=8u
X8 vss ib1 xs1_tail vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=8u
X9 vss vss xs1_tail vss sg13_lv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u
X10 xs3_xp mid_n xs3_tail vss sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.4u
X11 xs3_xn mid_p xs3_tail vss sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.4u
X12 xs3_xp xs3_xp vdd vdd sg13_lv_pmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.3u
X13 xs3_xn xs3_xn vdd vdd sg13_lv_pmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.3u
X14 xs3_swp trim_en vdd vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u
X15 ib3 ib3 vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=4u
X16 xs3_tail ib3 vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=4u
X17 trim_enb trim_en vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X18 trim_enb trim_en vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
C0 xs1_tail vss 2.1f
.ends
