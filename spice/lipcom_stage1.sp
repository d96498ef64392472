* LIPCOM stage 1: input switch and rppd-loaded nMOS pair
.subckt lipcom_stage1 in vth trim_en trim_enb ib1 trim_p trim_n vdd vss

* input switch
xsn1 gate trim_enb in vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ lower input range
xsp1 gate trim_en in vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ upper input range, under 2 kOhm source
xsn2 gate trim_en vth vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the in switch
xsp2 gate trim_enb vth vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the in switch

* input pair
xm1 trim_p gate tail vss sg13_lv_nmos w=40u l=0.2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ 8 um2 for offset, weak inversion, short L raises Vgs for headroom
xm2 trim_n vth tail vss sg13_lv_nmos w=40u l=0.2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ matches xm1

* loads
xr1 vdd trim_p vss rppd w=1u l=89u b=0 $ 23 kOhm, 94 mV drop at 4 uA
xr2 vdd trim_n vss rppd w=1u l=89u b=0 $ matches xr1

* tail mirror
xmb ib1 ib1 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long L keeps the 1:4 ratio within 3 %
xmt1 tail ib1 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit of xmb
xmt2 tail ib1 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit of xmb
xmt3 tail ib1 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit of xmb
xmt4 tail ib1 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit of xmb
.ends lipcom_stage1
