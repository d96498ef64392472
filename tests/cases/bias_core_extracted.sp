* the constant-gm core of a bias flat, as an extraction names it: devices renumbered in layout
* order, one xm2 with drain and source swapped, and dummies beside the pair
.subckt lipcom_bias iref ib1 ib2 ib3 vbu vbuc vdd vss
X0 vss vss vss vss sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=3u
X1 nmid vbn degen vss sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=3u
X2 degen vbn nmid vss sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=3u
X3 vbn vbn vss vss sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=3u
X4 nmid vbn degen vss sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=3u
X5 nmid vbn degen vss sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=3u
X6 vss vss vss vss sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=3u
X7 vbpc vbnc nmid vss sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=3u
X8 vbnc vbnc vbn vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u
X9 vdd vdd vdd vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u
X10 a_1_1# vbp vdd vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u
X11 vdd vbp a_2_1# vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u
X12 a_3_1# vbp vdd vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u
X13 a_4_1# vbp vdd vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u
X14 a_5_1# vbp vdd vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u
X15 vbuc vbp vdd vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u
X16 ib1 vbpc a_1_1# vdd sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u
X17 vbp vbpc a_2_1# vdd sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u
X18 a_3_1# vbpc ib3 vdd sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u
X19 vbnc vbpc a_4_1# vdd sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u
X20 ib2 vbpc a_5_1# vdd sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u
X21 degen vss rppd l=108u w=1u
.ends
