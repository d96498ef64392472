* the iref mirror and bias legs of a bias generator, three reference legs, for the headroom device search
.subckt bias_leg vbp vbpc out vdd
xpm mid vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc out vbpc mid vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends bias_leg

.subckt lipcom_bias iref ib1 ib2 ib3 vbu vbuc vdd vss
xpm1 pmid1 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc1 vbp vbpc pmid1 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrc vbp vbpc vss rppd w=0.5u l=175u b=0
xm1 vbp vbn vss vss sg13_lv_nmos w=6u l=3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xleg1 vbp vbpc ib1 vdd bias_leg
xleg2 vbp vbpc ib2 vdd bias_leg
xleg3 vbp vbpc ib3 vdd bias_leg
xrin iref vbr vss rppd w=1u l=10u b=0
xnc1 vbr vbr vbu vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc2 vbr vbr vbu vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc3 vbr vbr vbu vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnm1 vbu vbu vss vss sg13_lv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnm2 vbu vbu vss vss sg13_lv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnm3 vbu vbu vss vss sg13_lv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpm6 vbuc vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnb vbuc vbuc bsrc vss sg13_lv_nmos w=7.2u l=4u ng=24 as=1.458p ad=1.368p ps=17.52u pd=16.32u
xrs bsrc vss vss rppd w=0.5u l=270u b=0
xcw vbu vss cparasitic c=2f
.ends lipcom_bias
