* LIPCOM stage 3: hysteresis stage and output mirror
.subckt lipcom_stage3 inp inn trim_en ib3 out vdd vss

* pair
* Keep the pair in weak inversion. Its trip voltage is then n*UT*ln(k) and moves with T alone,
* while a pair in moderate inversion adds the spread of its current and mobility across corners.
* W/L 15, short L holds Vgs up for the latched device
xm1 xp inp tail vss sg13_lv_nmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm2 xn inn tail vss sg13_lv_nmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* diode loads
* L 0.3 lowers Vsg below that of L 0.2, sets most of the hysteresis spread
xmdp xp xp vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmdn xn xn vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* The fixed cross-coupled part equals the diode. In trim mode the pair and load output
* conductances keep the loop gain below one, so the stage has high gain and no hysteresis.
* k = 1 in trim mode
xmcp xp xn vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmcn xn xp vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* switched cross-coupled part
* A sweep of this width with an 8/0.4 um pair put the hysteresis peak at k = 3.6, with a steep fall
* above it, so k stays at 3.1, on the rising side.
* k = 3.1 in normal mode, centres the hysteresis of the mismatch samples
xmsp xp xn swp vdd sg13_lv_pmos w=12.6u l=0.3u ng=2 as=4.284p ad=2.394p ps=26.56u pd=13.36u
xmsn xn xp swn vdd sg13_lv_pmos w=12.6u l=0.3u ng=2 as=4.284p ad=2.394p ps=26.56u pd=13.36u
* a few mV drop at the switched current
xmep swp trim_en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmen swn trim_en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tail mirror
* long L keeps the 1:7 ratio within 3 %
xmb ib3 ib3 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt1 tail ib3 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt2 tail ib3 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt3 tail ib3 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt4 tail ib3 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt5 tail ib3 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt6 tail ib3 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt7 tail ib3 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output mirror
* near the diode W/L, longer L for trim-mode gain
xmop out xp vdd vdd sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmon mid xn vdd vdd sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* small gate area for the falling edge
xmmd mid mid vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmmo out mid vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends lipcom_stage3
