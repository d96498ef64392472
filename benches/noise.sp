LIPCOM input-referred noise from .noise at the stage-2 output
.include spice/lipcom_channel.sp
.include spice/lipcom.sp
.param vdd=1.2 vth=0.98

vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
iref vdd iref 1u

* in at the threshold through 2 kOhm; the source resistor is kept silent so that the figure
* is the comparator's own noise
vthr vth_src 0 {vth}
rth vth_src vth 2k
vin in_src 0 dc {vth} ac 1
rin in_src in 2k noisy=0

* word at level +1/2, normal mode
vlow low 0 0
vhigh high 0 {vdd}
vtrim trim_in 0 0
xtrim trim_en trim_in vdig 0 sg13g2_buf_1
xsgn sgn high vdig 0 sg13g2_buf_1
xm0 mag0 low vdig 0 sg13g2_buf_1
xm1 mag1 low vdig 0 sg13g2_buf_1
xm2 mag2 low vdig 0 sg13g2_buf_1
xm3 mag3 low vdig 0 sg13g2_buf_1
xm4 mag4 low vdig 0 sg13g2_buf_1
xhalf half high vdig 0 sg13g2_buf_1

xdut in vth iref trim_en sgn mag0 mag1 mag2 mag3 mag4 half trig cmp vdd 0 lipcom
cload trig 0 200f

* output noise integrated 1 kHz to 10 GHz, over the low-frequency gain to the same node.
* The second run is in trim mode, where in is off the pair; its noise over the normal-mode
* gain is what each trim decision sees before the vote.
.control
op
let supply = v(vdd)
ac lin 1 1k 1k
let gain = mag(v(xdut.xchannel.xcore.out2p, xdut.xchannel.xcore.out2n))
noise v(xdut.xchannel.xcore.out2p, xdut.xchannel.xcore.out2n) vin dec 20 1k 10g
setplot noise2
let noise_mv = onoise_total / ac1.gain * 1e3
print ac1.gain noise_mv
alter vtrim dc = $&op1.supply
noise v(xdut.xchannel.xcore.out2p, xdut.xchannel.xcore.out2n) vin dec 20 1k 10g
setplot noise4
let trim_noise_mv = onoise_total / ac1.gain * 1e3
print trim_noise_mv
.endc
.end
