* LIPCOM analog top: core, bias, trim DAC and output gate
.subckt lipcom in vth iref trim_en sgn mag0 mag1 mag2 mag3 mag4 half trig cmp vdd vss
xcore in vth trim_en ib1 ib2 ib3 trim_p trim_n cmp_n vdd vss lipcom_core
xbias iref ib1 ib2 ib3 vbu vbuc vdd vss lipcom_bias
xdac sgn mag0 mag1 mag2 mag3 mag4 half trim_p trim_n vbu vbuc vdd vss lipcom_dac
xnor cmp_n trim_en trig vdd vss lipcom_nor

* comparator read-back for the search
xread cmp cmp_n vdd vss sg13g2_inv_1

* routing between blocks
xcw1 ib1 vss cparasitic c=3f
xcw2 ib2 vss cparasitic c=3f
xcw3 ib3 vss cparasitic c=3f
xcw4 vbu vss cparasitic c=5f
xcw5 vbuc vss cparasitic c=5f
xcw6 trim_p vss cparasitic c=4f
xcw7 trim_n vss cparasitic c=4f
xcw8 cmp_n vss cparasitic c=3f
.ends lipcom
