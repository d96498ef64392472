* LIPCOM trim DAC

* one unit, two legs matching the iref mirror legs
.subckt lipcom_dac_unit en enb sgn sgnb trim_p trim_n vbu vbuc vdd vss
* iref leg sink
xsink1 mid1 vbu vss vss sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* iref leg cascode
xcasc1 drain vbuc mid1 vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsink2 mid2 vbu vss vss sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcasc2 drain vbuc mid2 vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* enable or dump to vdd
* A disabled unit dumps its current into vdd instead of stopping, so its sink and cascode stay biased
* and a code change settles on the load nodes within a few hundred ns.
* minimum, low charge injection
xen drain en steer vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdump vdd enb drain vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sign
xpos trim_p sgn steer vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xneg trim_n sgnb steer vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends lipcom_dac_unit

* half unit, one leg
.subckt lipcom_dac_half en enb sgn sgnb trim_p trim_n vbu vbuc vdd vss
xsink1 mid1 vbu vss vss sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcasc1 drain vbuc mid1 vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xen drain en steer vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdump vdd enb drain vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpos trim_p sgn steer vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xneg trim_n sgnb steer vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends lipcom_dac_half

.subckt lipcom_dac sgn mag0 mag1 mag2 mag3 mag4 half trim_p trim_n vbu vbuc vdd vss

* complements
xinvs sgnb sgn vdd vss sg13g2_inv_1
xinv0 mag0b mag0 vdd vss sg13g2_inv_1
xinv1 mag1b mag1 vdd vss sg13g2_inv_1
xinv2 mag2b mag2 vdd vss sg13g2_inv_1
xinv3 mag3b mag3 vdd vss sg13g2_inv_1
xinv4 mag4b mag4 vdd vss sg13g2_inv_1
xinvh halfb half vdd vss sg13g2_inv_1

* half unit
xhalf half halfb sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_half

* bit 0, 1 unit
xu0_1 mag0 mag0b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit

* bit 1, 2 units
xu1_1 mag1 mag1b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xu1_2 mag1 mag1b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit

* bit 2, 4 units
xu2_1 mag2 mag2b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xu2_2 mag2 mag2b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xu2_3 mag2 mag2b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xu2_4 mag2 mag2b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit

* bit 3, 8 units
xu3_1 mag3 mag3b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xu3_2 mag3 mag3b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xu3_3 mag3 mag3b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xu3_4 mag3 mag3b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xu3_5 mag3 mag3b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xu3_6 mag3 mag3b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xu3_7 mag3 mag3b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xu3_8 mag3 mag3b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit

* bit 4, 16 units
xu4_1 mag4 mag4b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xu4_2 mag4 mag4b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xu4_3 mag4 mag4b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xu4_4 mag4 mag4b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xu4_5 mag4 mag4b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xu4_6 mag4 mag4b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xu4_7 mag4 mag4b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xu4_8 mag4 mag4b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xu4_9 mag4 mag4b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xu4_10 mag4 mag4b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xu4_11 mag4 mag4b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xu4_12 mag4 mag4b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xu4_13 mag4 mag4b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xu4_14 mag4 mag4b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xu4_15 mag4 mag4b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xu4_16 mag4 mag4b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
.ends lipcom_dac
