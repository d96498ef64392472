LIPCOM delay at 30 mV overdrive, 1.0 V common mode, into 200 fF
.include spice/lipcom_channel.sp
.include spice/lipcom.sp
.param vdd=1.2 vth=1.0 overdrive=30m
.options klu

vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
iref vdd iref 1u

* threshold and a step of the input from 30 mV above to 30 mV below it and back
vthr vth_src 0 {vth}
rth vth_src vth 2k
vin in_src 0 pwl(0 {vth+overdrive} 0.5u {vth+overdrive} 0.502u {vth-overdrive} 1u {vth-overdrive} 1.002u {vth+overdrive})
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
tran 0.1n 1.5u 0 0.5n
let threshold = v(vth)[0]
let half_supply = v(vdd)[0] / 2
meas tran rise_s trig v(in) val=$&threshold fall=1 targ v(trig) val=$&half_supply rise=1
meas tran fall_s trig v(in) val=$&threshold rise=1 targ v(trig) val=$&half_supply fall=1
let worst = rise_s
if fall_s > rise_s
  let worst = fall_s
end
let delay_ns = worst * 1e9
print delay_ns
.endc
.end
