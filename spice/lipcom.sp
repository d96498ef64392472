* LIPCOM analog top: core, bias, trim DAC and output gate
.subckt lipcom in vth iref trim_en sgn mag0 mag1 mag2 mag3 mag4 half trig cmp vdd vss
xcore in vth trim_en ib1 ib2 ib3 trim_p trim_n cmp_n vdd vss lipcom_core
xbias iref ib1 ib2 ib3 vbu vbuc vdd vss lipcom_bias
xdac sgn mag0 mag1 mag2 mag3 mag4 half trim_p trim_n vbu vbuc vdd vss lipcom_dac
xnor cmp_n trim_en trig vdd vss lipcom_nor

* comparator read-back for the search
xread cmp cmp_n vdd vss sg13g2_inv_1

* routing between blocks
* Floorplan: the DAC beside stage 1 on the left of the core, the bias under both, the output
* gate on the right. Loads are the route lengths at 0.1 fF/um (0.2 um Metal2 or Metal3).
* ib1 to ib3, about 80 um
xcw1 ib1 vss cparasitic c=8f
xcw2 ib2 vss cparasitic c=8f
xcw3 ib3 vss cparasitic c=8f
* vbu and vbuc, about 50 um
xcw4 vbu vss cparasitic c=5f
xcw5 vbuc vss cparasitic c=5f
* trim lines, about 40 um
xcw6 trim_p vss cparasitic c=4f
xcw7 trim_n vss cparasitic c=4f
* cmp_n, about 30 um
xcw8 cmp_n vss cparasitic c=3f
* trim_en to the core and the output gate, about 100 um
xcw9 trim_en vss cparasitic c=10f
.ends lipcom
