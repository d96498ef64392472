* LIPCOM trim DAC

* one unit, two legs matching the iref mirror legs
.subckt lipcom_dac_unit en enb sgn sgnb trim_p trim_n vbu vbuc vdd vss
* as an iref reference sink, 0.6/40 um for about 1.1 % current mismatch a leg
xsink1 mid1 vbu vss vss sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* as the reference cascode (0.3/4 um), so a unit leg copies a reference leg device for device
xcasc1 drain vbuc mid1 vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* second reference leg, which makes the unit 2/17 of iref
xsink2 mid2 vbu vss vss sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* as xcasc1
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
* one unit leg, half a unit by ratio
xsink1 mid1 vbu vss vss sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* the unit's cascode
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
xinvh halfb half vdd vss sg13g2_inv_1

* segment decoder
* Segment k is on when mag[4:1] >= k. With the upper pair A1 = mag4 | mag3, A2 = mag4,
* A3 = mag4 & mag3 and the lower pair B1 = mag2 | mag1, B2 = mag2, B3 = mag2 & mag1,
* segment 4p + q is A(p+1) | (A(p) & B(q)), and segments 4, 8 and 12 are A1, A2 and A3.
* Each gate gives the complement and an inverter the true enable.

* upper and lower pairs
xupper1 seg4b mag3 mag4 vdd vss sg13g2_nor2_1
xinv4 seg4 seg4b vdd vss sg13g2_inv_1
xinv8 seg8b mag4 vdd vss sg13g2_inv_1
xupper3 seg12b mag3 mag4 vdd vss sg13g2_nand2_1
xinv12 seg12 seg12b vdd vss sg13g2_inv_1
xlower1 or21b mag1 mag2 vdd vss sg13g2_nor2_1
xinv_or21 or21 or21b vdd vss sg13g2_inv_1
xlower3 and21b mag1 mag2 vdd vss sg13g2_nand2_1
xinv_and21 and21 and21b vdd vss sg13g2_inv_1

* segments 1 to 3, A1 | Bq
xdec1 seg1b seg4 or21 vdd vss sg13g2_nor2_1
xinv1 seg1 seg1b vdd vss sg13g2_inv_1
xdec2 seg2b seg4 mag2 vdd vss sg13g2_nor2_1
xinv2 seg2 seg2b vdd vss sg13g2_inv_1
xdec3 seg3b seg4 and21 vdd vss sg13g2_nor2_1
xinv3 seg3 seg3b vdd vss sg13g2_inv_1

* segments 5 to 7, A2 | (A1 & Bq)
xdec5 seg5b seg4 or21 mag4 vdd vss sg13g2_a21oi_1
xinv5 seg5 seg5b vdd vss sg13g2_inv_1
xdec6 seg6b seg4 mag2 mag4 vdd vss sg13g2_a21oi_1
xinv6 seg6 seg6b vdd vss sg13g2_inv_1
xdec7 seg7b seg4 and21 mag4 vdd vss sg13g2_a21oi_1
xinv7 seg7 seg7b vdd vss sg13g2_inv_1

* segments 9 to 11, A3 | (A2 & Bq)
xdec9 seg9b mag4 or21 seg12 vdd vss sg13g2_a21oi_1
xinv9 seg9 seg9b vdd vss sg13g2_inv_1
xdec10 seg10b mag4 mag2 seg12 vdd vss sg13g2_a21oi_1
xinv10 seg10 seg10b vdd vss sg13g2_inv_1
xdec11 seg11b mag4 and21 seg12 vdd vss sg13g2_a21oi_1
xinv11 seg11 seg11b vdd vss sg13g2_inv_1

* segments 13 to 15, A3 & Bq
xdec13 seg13b seg12 or21 vdd vss sg13g2_nand2_1
xinv13 seg13 seg13b vdd vss sg13g2_inv_1
xdec14 seg14b seg12 mag2 vdd vss sg13g2_nand2_1
xinv14 seg14 seg14b vdd vss sg13g2_inv_1
xdec15 seg15b seg12 and21 vdd vss sg13g2_nand2_1
xinv15 seg15 seg15b vdd vss sg13g2_inv_1

* half unit
xhalf half halfb sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_half

* bit 0, 1 unit
xu0_1 mag0 mag0b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit

* bits 1 to 4 as 15 thermometer segments of 2 units
* The worst carry then swaps one segment of 2 units for the bit-0 unit, 2 units against 1, where
* the binary groups compared 4 units against 3 and the 8-unit segments 8 against 7. The step at a
* carry is the difference of the two groups, so its mismatch grows with the units that change.
xs1_1 seg1 seg1b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs1_2 seg1 seg1b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs2_1 seg2 seg2b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs2_2 seg2 seg2b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs3_1 seg3 seg3b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs3_2 seg3 seg3b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs4_1 seg4 seg4b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs4_2 seg4 seg4b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs5_1 seg5 seg5b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs5_2 seg5 seg5b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs6_1 seg6 seg6b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs6_2 seg6 seg6b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs7_1 seg7 seg7b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs7_2 seg7 seg7b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs8_1 mag4 seg8b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs8_2 mag4 seg8b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs9_1 seg9 seg9b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs9_2 seg9 seg9b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs10_1 seg10 seg10b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs10_2 seg10 seg10b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs11_1 seg11 seg11b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs11_2 seg11 seg11b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs12_1 seg12 seg12b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs12_2 seg12 seg12b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs13_1 seg13 seg13b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs13_2 seg13 seg13b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs14_1 seg14 seg14b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs14_2 seg14 seg14b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs15_1 seg15 seg15b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
xs15_2 seg15 seg15b sgn sgnb trim_p trim_n vbu vbuc vdd vss lipcom_dac_unit
.ends lipcom_dac
