* LIPCOM analog top: one channel with its own bias
.subckt lipcom in vth iref trim_en sgn mag0 mag1 mag2 mag3 mag4 half trig cmp vdd vss
xchannel in vth trim_en sgn mag0 mag1 mag2 mag3 mag4 half ib1 ib2 ib3 vbu vbuc trig cmp vdd vss vss
+ vdd vss lipcom_channel
xbias iref ib1 ib2 ib3 vbu vbuc vdd vss lipcom_bias
.ends lipcom
