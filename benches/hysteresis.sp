LIPCOM hysteresis from up and down input ramps at 2 mV/us
.include spice/lipcom_channel.sp
.include spice/lipcom.sp
.param vdd=1.2 vth=1.0 span=15m
.options klu

vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
iref vdd iref 1u
* a pad and a real source put about 1 pF on iref; without it the run at slow_cold, 1.32 V,
* vth 0.75 V stopped on a timestep too small at iref
cref iref 0 1p

* ramp from 15 mV below vth to 15 mV above and back, 2 mV/us
vthr vth_src 0 {vth}
rth vth_src vth 2k
vin in_src 0 pwl(0 {vth-span} 1u {vth-span} 16u {vth+span} 31u {vth-span})
rin in_src in 2k

* word at level +1/2, normal mode
vlow low 0 0
vhigh high 0 {vdd}
xtrim trim_en low vdig 0 sg13g2_buf_1
xsgn sgn high vdig 0 sg13g2_buf_1
xm0 mag0 low vdig 0 sg13g2_buf_1
xm1 mag1 low vdig 0 sg13g2_buf_1
xm2 mag2 low vdig 0 sg13g2_buf_1
xm3 mag3 low vdig 0 sg13g2_buf_1
xm4 mag4 low vdig 0 sg13g2_buf_1
xhalf half high vdig 0 sg13g2_buf_1

xdut in vth iref trim_en sgn mag0 mag1 mag2 mag3 mag4 half trig cmp vdd 0 lipcom
cload trig 0 200f

.control
tran 2n 31u 0 20n
set wr_vecnames
wrdata ramp.txt v(in) v(trig)
.endc
.end
