* a core netlist that holds only a bias mirror
.subckt lipcom_core ib1 vdd vss
xmb ib1 ib1 vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt1 tail ib1 vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends lipcom_core
