LIPCOM triggering at 30 mV overdrive on each side of the threshold
.include spice/lipcom.sp
.param vdd=1.2 vth=0.875 overdrive=30m
.param base='max(1.0, vth+overdrive)' below='vth-overdrive' above='vth+overdrive'

vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
iref vdd iref 1u

* three pulses below vth, each followed by one that stops 30 mV above it
vthr vth_src 0 {vth}
rth vth_src vth 2k
vin in_src 0 pwl(0 {base} 2u {base}
+ 2.002u {below} 2.202u {below} 2.204u {base} 2.6u {base} 2.602u {above} 2.802u {above} 2.804u {base}
+ 3.2u {base} 3.202u {below} 3.402u {below} 3.404u {base} 3.8u {base} 3.802u {above} 4.002u {above} 4.004u {base}
+ 4.4u {base} 4.402u {below} 4.602u {below} 4.604u {base} 5.0u {base} 5.002u {above} 5.202u {above} 5.204u {base})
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

* trig sampled at the end of each pulse and of the gap after it

.control
tran 0.2n 5.6u 0 1n
meas tran below1 find v(trig) at=2.2u
meas tran gap1 find v(trig) at=2.58u
meas tran above1 find v(trig) at=2.8u
meas tran below2 find v(trig) at=3.4u
meas tran gap2 find v(trig) at=3.78u
meas tran above2 find v(trig) at=4.0u
meas tran below3 find v(trig) at=4.6u
meas tran gap3 find v(trig) at=4.98u
meas tran above3 find v(trig) at=5.2u
meas tran start find v(trig) at=1.98u
let half_supply = v(vdd)[0] / 2
let missed = (below1 lt half_supply) + (below2 lt half_supply) + (below3 lt half_supply)
let wrong = (gap1 gt half_supply) + (gap2 gt half_supply) + (gap3 gt half_supply) + (start gt half_supply)
let wrong = wrong + (above1 gt half_supply) + (above2 gt half_supply) + (above3 gt half_supply)
let high = v(trig) gt half_supply
let points = length(high)
let edges = floor(mean(abs(high[1,points-1] - high[0,points-2])) * (points - 1) + 0.5)
let extra = abs(edges - 6)
let errors = missed + wrong + extra
print missed wrong edges errors
.endc
.end
