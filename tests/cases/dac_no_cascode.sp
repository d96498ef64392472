* the extracted DAC with one unit sink left without its cascode (its drain on a net of its own)
.subckt lipcom_dac sgn mag0 half trim_p trim_n vbu vbuc vdd vss
X0 sgnb sgn vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X1 sgnb sgn vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
X2 mag0b mag0 vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X3 mag0b mag0 vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
X4 halfb half vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X5 halfb half vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
X6 xhalf_mid1 vbu vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=20u
X7 xhalf_drain vbuc xhalf_mid1 vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=4u
X8 xhalf_drain half xhalf_steer vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X9 vdd halfb xhalf_drain vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X10 trim_p sgn xhalf_steer vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X11 trim_n sgnb xhalf_steer vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X12 vss vbu a_310_n120# vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=20u
X13 a_900_40# vbuc a_310_n120# vss sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=4u
X14 a_900_40# vbuc a_310_n120# vss sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=4u
X15 xu0_1_lost vbu vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=20u
X16 xu0_1_mid2 vbuc a_900_40# vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=4u
X17 a_900_40# mag0 xu0_1_steer vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X18 vdd mag0b a_900_40# vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X19 trim_p sgn xu0_1_steer vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X20 trim_n sgnb xu0_1_steer vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X21 vss vss vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=20u
X22 vss vss a_1500_0# vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=20u
C0 vbu vss 3.1f
.ends
