* LIPCOM stage 3: hysteresis stage and output mirror
.subckt lipcom_stage3 inp inn trim_en ib3 out vdd vss

* pair
xm1 xp inp tail vss sg13_lv_nmos w=2u l=0.8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ narrow for Vgs, so the pair stays saturated under the pMOS loads
xm2 xn inn tail vss sg13_lv_nmos w=2u l=0.8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xm1

* diode loads
xmdp xp xp vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide and short for low Vsg and small node capacitance
xmdn xn xn vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xmdp

* The fixed cross-coupled part equals the diode. In trim mode the pair and load output
* conductances keep the loop gain below one, so the stage has high gain and no hysteresis.
xmcp xp xn vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ k = 1 in trim mode
xmcn xn xp vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xmcp

* switched cross-coupled part
xmsp xp xn swp vdd sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ k = 2 in normal mode, sets the 6 mV input hysteresis
xmsn xn xp swn vdd sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xmsp
xmep swp trim_en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ a few mV drop at the switched current
xmen swn trim_en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xmep

* tail mirror
xmb ib3 ib3 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long L keeps the 1:7 ratio within 3 %
xmt1 tail ib3 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit of xmb
xmt2 tail ib3 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit of xmb
xmt3 tail ib3 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit of xmb
xmt4 tail ib3 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit of xmb
xmt5 tail ib3 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit of xmb
xmt6 tail ib3 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit of xmb
xmt7 tail ib3 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit of xmb

* output mirror
xmop out xp vdd vdd sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ diode W/L, longer L for trim-mode gain
xmon mid xn vdd vdd sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches xmop
xmmd mid mid vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small gate area for the falling edge
xmmo out mid vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xmmd
.ends lipcom_stage3
