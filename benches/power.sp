LIPCOM supply power with the trim at full scale
.include spice/lipcom_channel.sp
.include spice/lipcom.sp
.param vdd=1.2 vth=0.98
.options klu

vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
iref vdd iref 1u

vthr vth_src 0 {vth}
rth vth_src vth 2k
vin in_src 0 1.0
rin in_src in 2k

* word at level +31.5, normal mode
vlow low 0 0
vhigh high 0 {vdd}
xtrim trim_en low vdig 0 sg13g2_buf_1
xsgn sgn high vdig 0 sg13g2_buf_1
xm0 mag0 high vdig 0 sg13g2_buf_1
xm1 mag1 high vdig 0 sg13g2_buf_1
xm2 mag2 high vdig 0 sg13g2_buf_1
xm3 mag3 high vdig 0 sg13g2_buf_1
xm4 mag4 high vdig 0 sg13g2_buf_1
xhalf half high vdig 0 sg13g2_buf_1

xdut in vth iref trim_en sgn mag0 mag1 mag2 mag3 mag4 half trig cmp vdd 0 lipcom
cload trig 0 200f

* idle current from a transient, since an operating point can hide a latch left half-way

.control
tran 5n 4u 0 20n
meas tran supply_a avg i(vsup) from=2u to=4u
let power_uw = -supply_a * v(vdd)[0] * 1e6
print power_uw
.endc
.end
