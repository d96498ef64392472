* LIPCOM8 eight-channel array with shared references
.subckt lipcom8 in0 in1 in2 in3 in4 in5 in6 in7 vth iref trim_en
+ sgn0 mag0_0 mag0_1 mag0_2 mag0_3 mag0_4 half0
+ sgn1 mag1_0 mag1_1 mag1_2 mag1_3 mag1_4 half1
+ sgn2 mag2_0 mag2_1 mag2_2 mag2_3 mag2_4 half2
+ sgn3 mag3_0 mag3_1 mag3_2 mag3_3 mag3_4 half3
+ sgn4 mag4_0 mag4_1 mag4_2 mag4_3 mag4_4 half4
+ sgn5 mag5_0 mag5_1 mag5_2 mag5_3 mag5_4 half5
+ sgn6 mag6_0 mag6_1 mag6_2 mag6_3 mag6_4 half6
+ sgn7 mag7_0 mag7_1 mag7_2 mag7_3 mag7_4 half7
+ trig0 trig1 trig2 trig3 trig4 trig5 trig6 trig7 cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 vdd vss

* shared references
xbias ib1r_0 ib1r_1 ib1r_2 ib1r_3 ib1r_4 ib1r_5 ib1r_6 ib1r_7
+ ib2r_0 ib2r_1 ib2r_2 ib2r_3 ib2r_4 ib2r_5 ib2r_6 ib2r_7
+ ib3r_0 ib3r_1 ib3r_2 ib3r_3 ib3r_4 ib3r_5 ib3r_6 ib3r_7 vbuc_r vdd_r vss_r lipcom8_bias
xiref iref vbu_r vbuc_r vssd_r lipcom8_iref

* pads and the star point
* The references sit in the middle of the row, between channels 3 and 4, with the supply pads. vssd
* meets vss only here, so no channel's core or output current flows in the ground of the DAC sinks.
* The output gates have their own pair of lines, vddo and vsso, from the same pads.
rpad_vdd vdd vdd_r 0.05
rpad_vss vss vss_r 0.05
rstar vssd_r vss_r 0.05
rpad_vddo vdd vddo_r 0.05
rpad_vsso vss vsso_r 0.05
rpad_vth vth vth_r 0.05

* channels
xch0 in0 vth_0 trim_en_0 sgn0 mag0_0 mag0_1 mag0_2 mag0_3 mag0_4 half0
+ ib1_0 ib2_0 ib3_0 vbu_0 vbuc_0 trig0 cmp0 vdd_0 vss_0 vssd_0 vddo_0 vsso_0 lipcom_channel
xch1 in1 vth_1 trim_en_1 sgn1 mag1_0 mag1_1 mag1_2 mag1_3 mag1_4 half1
+ ib1_1 ib2_1 ib3_1 vbu_1 vbuc_1 trig1 cmp1 vdd_1 vss_1 vssd_1 vddo_1 vsso_1 lipcom_channel
xch2 in2 vth_2 trim_en_2 sgn2 mag2_0 mag2_1 mag2_2 mag2_3 mag2_4 half2
+ ib1_2 ib2_2 ib3_2 vbu_2 vbuc_2 trig2 cmp2 vdd_2 vss_2 vssd_2 vddo_2 vsso_2 lipcom_channel
xch3 in3 vth_3 trim_en_3 sgn3 mag3_0 mag3_1 mag3_2 mag3_3 mag3_4 half3
+ ib1_3 ib2_3 ib3_3 vbu_3 vbuc_3 trig3 cmp3 vdd_3 vss_3 vssd_3 vddo_3 vsso_3 lipcom_channel
xch4 in4 vth_4 trim_en_4 sgn4 mag4_0 mag4_1 mag4_2 mag4_3 mag4_4 half4
+ ib1_4 ib2_4 ib3_4 vbu_4 vbuc_4 trig4 cmp4 vdd_4 vss_4 vssd_4 vddo_4 vsso_4 lipcom_channel
xch5 in5 vth_5 trim_en_5 sgn5 mag5_0 mag5_1 mag5_2 mag5_3 mag5_4 half5
+ ib1_5 ib2_5 ib3_5 vbu_5 vbuc_5 trig5 cmp5 vdd_5 vss_5 vssd_5 vddo_5 vsso_5 lipcom_channel
xch6 in6 vth_6 trim_en_6 sgn6 mag6_0 mag6_1 mag6_2 mag6_3 mag6_4 half6
+ ib1_6 ib2_6 ib3_6 vbu_6 vbuc_6 trig6 cmp6 vdd_6 vss_6 vssd_6 vddo_6 vsso_6 lipcom_channel
xch7 in7 vth_7 trim_en_7 sgn7 mag7_0 mag7_1 mag7_2 mag7_3 mag7_4 half7
+ ib1_7 ib2_7 ib3_7 vbu_7 vbuc_7 trig7 cmp7 vdd_7 vss_7 vssd_7 vddo_7 vsso_7 lipcom_channel

* shared lines along the row
* Channel pitch 330 um (the drawn DAC is 318.5 um wide), 240 um from the references to channels
* 3 and 4. Sheet resistance at 27 C: TopMetal1 18, Metal2 to Metal5 88 mOhm/sq. Loads at about
* 0.2 fF/um for a 1 um line, 0.17 fF/um for narrower ones.
* vdd and vss, TopMetal1 10 um wide: 0.59 Ohm a pitch
rvdd_01 vdd_0 vdd_1 0.59
rvdd_12 vdd_1 vdd_2 0.59
rvdd_23 vdd_2 vdd_3 0.59
rvdd_3r vdd_3 vdd_r 0.43
rvdd_r4 vdd_r vdd_4 0.43
rvdd_45 vdd_4 vdd_5 0.59
rvdd_56 vdd_5 vdd_6 0.59
rvdd_67 vdd_6 vdd_7 0.59
rvss_01 vss_0 vss_1 0.59
rvss_12 vss_1 vss_2 0.59
rvss_23 vss_2 vss_3 0.59
rvss_3r vss_3 vss_r 0.43
rvss_r4 vss_r vss_4 0.43
rvss_45 vss_4 vss_5 0.59
rvss_56 vss_5 vss_6 0.59
rvss_67 vss_6 vss_7 0.59
* vddo and vsso, TopMetal1 10 um wide as well
rvddo_01 vddo_0 vddo_1 0.59
rvddo_12 vddo_1 vddo_2 0.59
rvddo_23 vddo_2 vddo_3 0.59
rvddo_3r vddo_3 vddo_r 0.43
rvddo_r4 vddo_r vddo_4 0.43
rvddo_45 vddo_4 vddo_5 0.59
rvddo_56 vddo_5 vddo_6 0.59
rvddo_67 vddo_6 vddo_7 0.59
rvsso_01 vsso_0 vsso_1 0.59
rvsso_12 vsso_1 vsso_2 0.59
rvsso_23 vsso_2 vsso_3 0.59
rvsso_3r vsso_3 vsso_r 0.43
rvsso_r4 vsso_r vsso_4 0.43
rvsso_45 vsso_4 vsso_5 0.59
rvsso_56 vsso_5 vsso_6 0.59
rvsso_67 vsso_6 vsso_7 0.59
* vssd, Metal5 4 um wide: 7.3 Ohm a pitch, about 30 uA for eight DACs at full scale
rvssd_01 vssd_0 vssd_1 7.26
rvssd_12 vssd_1 vssd_2 7.26
rvssd_23 vssd_2 vssd_3 7.26
rvssd_3r vssd_3 vssd_r 5.28
rvssd_r4 vssd_r vssd_4 5.28
rvssd_45 vssd_4 vssd_5 7.26
rvssd_56 vssd_5 vssd_6 7.26
rvssd_67 vssd_6 vssd_7 7.26
* vth, Metal3 1 um wide
rvth_01 vth_0 vth_1 29
rvth_12 vth_1 vth_2 29
rvth_23 vth_2 vth_3 29
rvth_3r vth_3 vth_r 21
rvth_r4 vth_r vth_4 21
rvth_45 vth_4 vth_5 29
rvth_56 vth_5 vth_6 29
rvth_67 vth_6 vth_7 29
xcvth_0 vth_0 vss_0 cparasitic c=66f
xcvth_1 vth_1 vss_1 cparasitic c=66f
xcvth_2 vth_2 vss_2 cparasitic c=66f
xcvth_3 vth_3 vss_3 cparasitic c=66f
xcvth_4 vth_4 vss_4 cparasitic c=66f
xcvth_5 vth_5 vss_5 cparasitic c=66f
xcvth_6 vth_6 vss_6 cparasitic c=66f
xcvth_7 vth_7 vss_7 cparasitic c=66f
* vbu and vbuc, Metal3 0.5 um wide
rvbu_01 vbu_0 vbu_1 58
rvbu_12 vbu_1 vbu_2 58
rvbu_23 vbu_2 vbu_3 58
rvbu_3r vbu_3 vbu_r 42
rvbu_r4 vbu_r vbu_4 42
rvbu_45 vbu_4 vbu_5 58
rvbu_56 vbu_5 vbu_6 58
rvbu_67 vbu_6 vbu_7 58
xcvbu_0 vbu_0 vss_0 cparasitic c=56f
xcvbu_1 vbu_1 vss_1 cparasitic c=56f
xcvbu_2 vbu_2 vss_2 cparasitic c=56f
xcvbu_3 vbu_3 vss_3 cparasitic c=56f
xcvbu_4 vbu_4 vss_4 cparasitic c=56f
xcvbu_5 vbu_5 vss_5 cparasitic c=56f
xcvbu_6 vbu_6 vss_6 cparasitic c=56f
xcvbu_7 vbu_7 vss_7 cparasitic c=56f
rvbuc_01 vbuc_0 vbuc_1 58
rvbuc_12 vbuc_1 vbuc_2 58
rvbuc_23 vbuc_2 vbuc_3 58
rvbuc_3r vbuc_3 vbuc_r 42
rvbuc_r4 vbuc_r vbuc_4 42
rvbuc_45 vbuc_4 vbuc_5 58
rvbuc_56 vbuc_5 vbuc_6 58
rvbuc_67 vbuc_6 vbuc_7 58
xcvbuc_0 vbuc_0 vss_0 cparasitic c=56f
xcvbuc_1 vbuc_1 vss_1 cparasitic c=56f
xcvbuc_2 vbuc_2 vss_2 cparasitic c=56f
xcvbuc_3 vbuc_3 vss_3 cparasitic c=56f
xcvbuc_4 vbuc_4 vss_4 cparasitic c=56f
xcvbuc_5 vbuc_5 vss_5 cparasitic c=56f
xcvbuc_6 vbuc_6 vss_6 cparasitic c=56f
xcvbuc_7 vbuc_7 vss_7 cparasitic c=56f
* trim_en, Metal2 0.3 um wide, driven at the references
rtrim_en_01 trim_en_0 trim_en_1 97
rtrim_en_12 trim_en_1 trim_en_2 97
rtrim_en_23 trim_en_2 trim_en_3 97
rtrim_en_3r trim_en_3 trim_en_r 70
rtrim_en_r4 trim_en_r trim_en_4 70
rtrim_en_45 trim_en_4 trim_en_5 97
rtrim_en_56 trim_en_5 trim_en_6 97
rtrim_en_67 trim_en_6 trim_en_7 97
xctrim_en_0 trim_en_0 vss_0 cparasitic c=56f
xctrim_en_1 trim_en_1 vss_1 cparasitic c=56f
xctrim_en_2 trim_en_2 vss_2 cparasitic c=56f
xctrim_en_3 trim_en_3 vss_3 cparasitic c=56f
xctrim_en_4 trim_en_4 vss_4 cparasitic c=56f
xctrim_en_5 trim_en_5 vss_5 cparasitic c=56f
xctrim_en_6 trim_en_6 vss_6 cparasitic c=56f
xctrim_en_7 trim_en_7 vss_7 cparasitic c=56f
rtrim_en trim_en trim_en_r 0.05

* stage tail currents, one Metal2 line of 0.3 um for each, from the references to its channel
rib1_0 ib1r_0 ib1_0 361
xcib1_0 ib1_0 vss_0 cparasitic c=209f
rib2_0 ib2r_0 ib2_0 361
xcib2_0 ib2_0 vss_0 cparasitic c=209f
rib3_0 ib3r_0 ib3_0 361
xcib3_0 ib3_0 vss_0 cparasitic c=209f
rib1_1 ib1r_1 ib1_1 264
xcib1_1 ib1_1 vss_1 cparasitic c=153f
rib2_1 ib2r_1 ib2_1 264
xcib2_1 ib2_1 vss_1 cparasitic c=153f
rib3_1 ib3r_1 ib3_1 264
xcib3_1 ib3_1 vss_1 cparasitic c=153f
rib1_2 ib1r_2 ib1_2 167
xcib1_2 ib1_2 vss_2 cparasitic c=97f
rib2_2 ib2r_2 ib2_2 167
xcib2_2 ib2_2 vss_2 cparasitic c=97f
rib3_2 ib3r_2 ib3_2 167
xcib3_2 ib3_2 vss_2 cparasitic c=97f
rib1_3 ib1r_3 ib1_3 70
xcib1_3 ib1_3 vss_3 cparasitic c=41f
rib2_3 ib2r_3 ib2_3 70
xcib2_3 ib2_3 vss_3 cparasitic c=41f
rib3_3 ib3r_3 ib3_3 70
xcib3_3 ib3_3 vss_3 cparasitic c=41f
rib1_4 ib1r_4 ib1_4 70
xcib1_4 ib1_4 vss_4 cparasitic c=41f
rib2_4 ib2r_4 ib2_4 70
xcib2_4 ib2_4 vss_4 cparasitic c=41f
rib3_4 ib3r_4 ib3_4 70
xcib3_4 ib3_4 vss_4 cparasitic c=41f
rib1_5 ib1r_5 ib1_5 167
xcib1_5 ib1_5 vss_5 cparasitic c=97f
rib2_5 ib2r_5 ib2_5 167
xcib2_5 ib2_5 vss_5 cparasitic c=97f
rib3_5 ib3r_5 ib3_5 167
xcib3_5 ib3_5 vss_5 cparasitic c=97f
rib1_6 ib1r_6 ib1_6 264
xcib1_6 ib1_6 vss_6 cparasitic c=153f
rib2_6 ib2r_6 ib2_6 264
xcib2_6 ib2_6 vss_6 cparasitic c=153f
rib3_6 ib3r_6 ib3_6 264
xcib3_6 ib3_6 vss_6 cparasitic c=153f
rib1_7 ib1r_7 ib1_7 361
xcib1_7 ib1_7 vss_7 cparasitic c=209f
rib2_7 ib2r_7 ib2_7 361
xcib2_7 ib2_7 vss_7 cparasitic c=209f
rib3_7 ib3r_7 ib3_7 361
xcib3_7 ib3_7 vss_7 cparasitic c=209f
.ends lipcom8
