LIPCOM output toggles while a noisy input stays inside the hysteresis band
.include spice/lipcom_channel.sp
.include spice/lipcom.sp
.param vdd=1.2 vth=0.98 away=20m
.options klu

vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
iref vdd iref 1u

* input parked at vth from above, then from below, with seeded uniform noise of +-3 mV
* on top (trrandom type 1, a new value every 10 ns); the parks last 10 us each
vthr vth_src 0 {vth}
rth vth_src vth 2k
vin in_clean 0 pwl(0 {vth+away} 1u {vth+away} 2u {vth} 12u {vth} 13u {vth-away} 14u {vth-away} 15u {vth} 25u {vth})
vnoise in_src in_clean dc 0 trrandom(1 10n 0 3m)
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

* the one commanded edge (trig rising near 13 us) is taken off the count

.control
tran 1n 25u 0 5n
let noise_max = vecmax(v(in_src) - v(in_clean))
let noise_min = vecmin(v(in_src) - v(in_clean))
let high = v(trig) gt (v(vdd)[0] / 2)
let points = length(high)
let edges = floor(mean(abs(high[1,points-1] - high[0,points-2])) * (points - 1) + 0.5)
let toggles = edges - 1
print noise_max noise_min toggles
.endc
.end
