* LIPCOM stage 1: input switch and rppd-loaded nMOS pair
.subckt lipcom_stage1 in vth trim_en trim_enb ib1 trim_p trim_n vdd vss

* input switch
* lower input range
xsn1 gate trim_enb in vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* upper input range, under 2 kOhm source
xsp1 gate trim_en in vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same as the in switch
xsn2 gate trim_en vth vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as the in switch
xsp2 gate trim_enb vth vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair
* W/L 8 at 9 uA for moderate inversion, L 1 for Vgs at fast_hot, 8 um2 for offset
xm1 trim_p gate tail vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xm2 trim_n vth tail vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* loads
* 14.8 kOhm, 133 mV drop at 9 uA, A1 about 2.1
xr1 vdd trim_p vss rppd w=1u l=57u b=0
xr2 vdd trim_n vss rppd w=1u l=57u b=0

* tail mirror
* The tail node follows vth from 0.36 to 0.69 V, and these devices gain about 2.5 % of current
* per 100 mV of drain voltage at L 8. At W/L 1/8 and L 16 the diode's Vgs sits in the middle of
* that range and the gain is 1 %/100 mV, so the 1:8 ratio stays within 2.5 % and the pair's gm
* keeps to the core's over vth and corners.
xmb ib1 ib1 vss vss sg13_lv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1 tail ib1 vss vss sg13_lv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt2 tail ib1 vss vss sg13_lv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt3 tail ib1 vss vss sg13_lv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt4 tail ib1 vss vss sg13_lv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt5 tail ib1 vss vss sg13_lv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt6 tail ib1 vss vss sg13_lv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt7 tail ib1 vss vss sg13_lv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt8 tail ib1 vss vss sg13_lv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends lipcom_stage1
