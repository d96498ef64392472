* a core whose input pair line lost its bulk node and whose subcircuit is cut off
.subckt lipcom_core in vth trim_en ib1 vdd vss
xm1 out_p in tail sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xm2 out_n vth tail vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmt1 tail ib1 vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
