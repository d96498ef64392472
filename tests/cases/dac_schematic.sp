* a trim DAC of one unit and a half cell, hierarchical, for the headroom device search
.subckt dac_unit en enb sgn sgnb trim_p trim_n vbu vbuc vdd vss
xsink1 mid1 vbu vss vss sg13_lv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcasc1 drain vbuc mid1 vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsink2 mid2 vbu vss vss sg13_lv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcasc2 drain vbuc mid2 vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xen drain en steer vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdump vdd enb drain vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpos trim_p sgn steer vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xneg trim_n sgnb steer vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends dac_unit

.subckt dac_half en enb sgn sgnb trim_p trim_n vbu vbuc vdd vss
xsink1 mid1 vbu vss vss sg13_lv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcasc1 drain vbuc mid1 vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xen drain en steer vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdump vdd enb drain vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpos trim_p sgn steer vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xneg trim_n sgnb steer vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends dac_half

.subckt inverter y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends inverter

.subckt lipcom_dac sgn mag0 half trim_p trim_n vbu vbuc vdd vss
xinvs sgnb sgn vdd vss inverter
xinv0 mag0b mag0 vdd vss inverter
xinvh halfb half vdd vss inverter
xhalf half halfb sgn sgnb trim_p trim_n vbu vbuc vdd vss dac_half
xu0_1 mag0 mag0b sgn sgnb trim_p trim_n vbu vbuc vdd vss dac_unit
.ends lipcom_dac
