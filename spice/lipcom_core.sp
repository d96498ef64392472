* LIPCOM comparator core
.subckt lipcom_core in vth trim_en ib1 ib2 ib3 trim_p trim_n cmp_n vdd vss
xs1 in vth trim_en trim_enb ib1 trim_p trim_n vdd vss lipcom_stage1
xs2 trim_n trim_p ib2 out2p out2n vdd vss lipcom_stage2
xs3 out2p out2n trim_en ib3 cmp_n vdd vss lipcom_stage3

* trim_en complement
* drives two switch gates only
xip trim_enb trim_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* drives two switch gates only
xin trim_enb trim_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends lipcom_core
