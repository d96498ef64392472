* LIPCOM channel: core, trim DAC, output gate, read-back inverter and threshold filter
.subckt lipcom_channel in vth trim_en sgn mag0 mag1 mag2 mag3 mag4 half ib1 ib2 ib3 vbu vbuc trig cmp
+ vdd vss vssd vddo vsso
xcore in vthl trim_en ib1 ib2 ib3 trim_p trim_n cmp_n vdd vss lipcom_core
xdac sgn mag0 mag1 mag2 mag3 mag4 half trim_p trim_n vbu vbuc vdd vssd lipcom_dac
* The output gate and the read-back inverter switch the trigger load and the search's input, so
* they take their own supply lines. In an array the output edges of firing channels would
* otherwise bounce the ground that a quiet channel's threshold filter is held against.
xnor cmp_n trim_en trig vddo vsso lipcom_nor

* comparator read-back for the search
xread cmp cmp_n vddo vsso sg13g2_inv_1

* threshold filter
* The vth gate and both trim-mode switches sit behind it. A firing channel pulls 3 to 5 fC out of
* its vth side, which then stays on this capacitor and does not reach a shared threshold line.
* 100 kOhm with 2 pF is a 200 ns pole, and its kT/C is 45 uV rms.
xrf vth vthl vss rppd w=0.5u l=194u b=0
* 36.5 um square, 2.0 pF
xcf vthl vss cap_cmim w=36.5u l=36.5u

* routing between blocks
* Floorplan: the DAC beside stage 1 on the left of the core, the output gate on the right, the
* filter above stage 1. Loads are the route lengths at 0.1 fF/um (0.2 um Metal2 or Metal3).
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
.ends lipcom_channel
