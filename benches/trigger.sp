LIPCOM triggering at 30 mV overdrive on each side of the threshold
.include spice/lipcom_channel.sp
.include spice/lipcom.sp
.param vdd=1.2 vth=0.875 overdrive=30m
.options klu
.param base='max(1.0, vth+overdrive)' below='vth-overdrive' above='vth+overdrive'

vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
iref vdd iref 1u

* three pulses below vth, each followed by one that stops 30 mV above it
vthr vth_src 0 {vth}
rth vth_src vth 2k
vin in_src 0 pwl(0 {base} 0.5u {base}
+ 0.502u {below} 0.702u {below} 0.704u {base} 1.1u {base} 1.102u {above} 1.302u {above} 1.304u {base}
+ 1.7u {base} 1.702u {below} 1.902u {below} 1.904u {base} 2.3u {base} 2.302u {above} 2.502u {above} 2.504u {base}
+ 2.9u {base} 2.902u {below} 3.102u {below} 3.104u {base} 3.5u {base} 3.502u {above} 3.702u {above} 3.704u {base})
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
tran 0.2n 4.1u 0 2n
meas tran below1 find v(trig) at=0.7u
meas tran gap1 find v(trig) at=1.08u
meas tran above1 find v(trig) at=1.3u
meas tran below2 find v(trig) at=1.9u
meas tran gap2 find v(trig) at=2.28u
meas tran above2 find v(trig) at=2.5u
meas tran below3 find v(trig) at=3.1u
meas tran gap3 find v(trig) at=3.48u
meas tran above3 find v(trig) at=3.7u
meas tran start find v(trig) at=0.48u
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
