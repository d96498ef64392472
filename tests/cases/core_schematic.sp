* two stages of a comparator core, hierarchical, for the headroom device search
.subckt stage_in in vth trim_en trim_enb ib out_p out_n vdd vss
xsn gate trim_enb in vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp gate trim_en in vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1 out_p gate tail vss sg13_lv_nmos w=8u l=1u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u $ continued line
xm2 out_n vth tail vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xr1 vdd out_p vss rppd w=1u l=57u b=0
xr2 vdd out_n vss rppd w=1u l=57u b=0
xmb ib ib vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt1 tail ib vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt2 tail ib vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdummy vss vss tail vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcw tail vss cparasitic c=2f
.ends stage_in

.subckt stage_latch inp inn trim_en ib out vdd vss
xm1 xp inp tail vss sg13_lv_nmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm2 xn inn tail vss sg13_lv_nmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmdp xp xp vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmdn xn xn vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsp xp xn swp vdd sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmep swp trim_en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb ib ib vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt1 tail ib vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmop out xp vdd vdd sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmmd mid mid vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmmo out mid vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends stage_latch

.subckt lipcom_core in vth trim_en ib1 ib3 cmp_n vdd vss
xs1 in vth trim_en trim_enb ib1 mid_p mid_n vdd vss stage_in
xs3 mid_n mid_p trim_en ib3 cmp_n vdd vss stage_latch
xip trim_enb trim_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin trim_enb trim_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends lipcom_core
