* LIPCOM stage 3: hysteresis stage and output mirror
.subckt lipcom_stage3 inp inn trim_en ib3 out vdd vss

* pair
* Keep the pair in weak inversion. Its trip voltage is then n*UT*ln(k) and moves with T alone,
* while a pair in moderate inversion adds the spread of its current and mobility across corners.
xm1 xp inp tail vss sg13_lv_nmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ W/L 15, short L holds Vgs up for the latched device
xm2 xn inn tail vss sg13_lv_nmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matches xm1

* diode loads
xmdp xp xp vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ L 0.3 lowers Vsg below that of L 0.2, sets most of the hysteresis spread
xmdn xn xn vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matches xmdp

* The fixed cross-coupled part equals the diode. In trim mode the pair and load output
* conductances keep the loop gain below one, so the stage has high gain and no hysteresis.
xmcp xp xn vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ k = 1 in trim mode
xmcn xn xp vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matches xmcp

* switched cross-coupled part
* A sweep of this width with an 8/0.4 um pair put the hysteresis peak at k = 3.6, with a steep fall
* above it, so k stays at 3.1, on the rising side.
xmsp xp xn swp vdd sg13_lv_pmos w=12.6u l=0.3u ng=2 as=4.284p ad=2.394p ps=26.56u pd=13.36u $ k = 3.1 in normal mode, centres the hysteresis of the mismatch samples
xmsn xn xp swn vdd sg13_lv_pmos w=12.6u l=0.3u ng=2 as=4.284p ad=2.394p ps=26.56u pd=13.36u $ matches xmsp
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
xmop out xp vdd vdd sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ near the diode W/L, longer L for trim-mode gain
xmon mid xn vdd vdd sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches xmop
xmmd mid mid vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small gate area for the falling edge
xmmo out mid vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xmmd

* wire loads
xcw1 xp vss cparasitic c=2f
xcw2 xn vss cparasitic c=2f
xcw3 tail vss cparasitic c=2f
xcw4 mid vss cparasitic c=2f
.ends lipcom_stage3
