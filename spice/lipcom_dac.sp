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

* segment enables: seg1 = mag3 | mag4, mag4 for segment 2, seg3 = mag3 & mag4
xdec1 seg1b mag3 mag4 vdd vss sg13g2_nor2_1
xinv5 seg1 seg1b vdd vss sg13g2_inv_1
xinv4 mag4b mag4 vdd vss sg13g2_inv_1
xdec3 seg3b mag3 mag4 vdd vss sg13g2_nand2_1
xinv6 seg3 seg3b vdd vss sg13g2_inv_1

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

* bits 3 and 4 as three thermometer segments of 8 units
* A carry of the top bits then swaps 8 units for 7 instead of 16 for 15, which keeps the
* step at the carries inside the window over unit mismatch.

* segment 1
xs1_1 seg1 seg1b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs1_2 seg1 seg1b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs1_3 seg1 seg1b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs1_4 seg1 seg1b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs1_5 seg1 seg1b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs1_6 seg1 seg1b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs1_7 seg1 seg1b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs1_8 seg1 seg1b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit

* segment 2
xs2_1 mag4 mag4b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs2_2 mag4 mag4b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs2_3 mag4 mag4b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs2_4 mag4 mag4b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs2_5 mag4 mag4b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs2_6 mag4 mag4b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs2_7 mag4 mag4b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs2_8 mag4 mag4b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit

* segment 3
xs3_1 seg3 seg3b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs3_2 seg3 seg3b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs3_3 seg3 seg3b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs3_4 seg3 seg3b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs3_5 seg3 seg3b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs3_6 seg3 seg3b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs3_7 seg3 seg3b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs3_8 seg3 seg3b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
.ends lipcom_dac
