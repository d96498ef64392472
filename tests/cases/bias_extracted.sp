* the same bias flat, as an extraction names it: devices renumbered, labelled nets kept, other
* nets under Magic's names, a reference sink with drain and source swapped, the ib2 cascode in two
* fingers, and dummies at the ends of the reference row and of the pMOS rows
.subckt lipcom_bias iref ib1 ib2 ib3 vbu vbuc vdd vss
X0 a_10_20# vbp vdd vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u
X1 vbp vbpc a_10_20# vdd sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u
X2 vbp vbn vss vss sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=3u
X3 vdd vbp xleg1_mid vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u
X4 ib1 vbpc xleg1_mid vdd sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u
X5 xleg2_mid vbp vdd vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u
X6 ib2 vbpc xleg2_mid vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u
X7 xleg2_mid vbpc ib2 vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u
X8 a_40_20# vbp vdd vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u
X9 ib3 vbpc a_40_20# vdd sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u
X10 vdd vdd vdd vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u
X11 a_70_n5# a_70_n5# vbu vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=4u
X12 a_70_n5# a_70_n5# vbu vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=4u
X13 a_70_n5# a_70_n5# vbu vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=4u
X14 vbu vbu vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=20u
X15 vss vbu vbu vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=20u
X16 vbu vbu vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=20u
X17 vss vss vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=20u
X18 vss vss vbu vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=20u
X19 vbuc vbp vdd vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u
X20 vbuc vbuc a_90_0# vss sg13_lv_nmos ad=1.368p pd=16.32u as=1.458p ps=17.52u w=7.2u l=4u
R0 iref a_70_n5# rppd w=1u l=10u
R1 a_90_0# vss rppd w=0.5u l=270u
C0 vbu vss 3.1f
.ends
