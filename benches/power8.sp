LIPCOM8 supply power of the array with every trim at full scale
.include spice/lipcom_channel.sp
.include spice/lipcom8_bias.sp
.include spice/lipcom8_iref.sp
.include spice/lipcom8.sp
.param vdd=1.2 vth=0.98
.options klu

vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
iref vdd iref 1u
* a pad and a real source put about 1 pF on iref
cref iref 0 1p

vthr vth_src 0 {vth}
rth vth_src vth 2k
vin in_src 0 1.0
rin0 in_src in0 2k
rin1 in_src in1 2k
rin2 in_src in2 2k
rin3 in_src in3 2k
rin4 in_src in4 2k
rin5 in_src in5 2k
rin6 in_src in6 2k
rin7 in_src in7 2k

* every word at level +31.5, normal mode
vlow low_src 0 0
vhigh high_src 0 {vdd}
xlow low low_src vdig 0 sg13g2_buf_1
xhigh high high_src vdig 0 sg13g2_buf_1

xdut in0 in1 in2 in3 in4 in5 in6 in7 vth iref low
+ high high high high high high high high high high high high high high high high high high high high high
+ high high high high high high high high high high high high high high high high high high high high high
+ high high high high high high high high high high high high high high
+ trig0 trig1 trig2 trig3 trig4 trig5 trig6 trig7 cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 vdd 0 lipcom8
cload0 trig0 0 200f
cload1 trig1 0 200f
cload2 trig2 0 200f
cload3 trig3 0 200f
cload4 trig4 0 200f
cload5 trig5 0 200f
cload6 trig6 0 200f
cload7 trig7 0 200f

* idle current from a transient, since an operating point can hide a latch left half-way
.control
set num_threads=1
tran 5n 4u 0 20n
meas tran supply_a avg i(vsup) from=2u to=4u
let array_uw = -supply_a * v(vdd)[0] * 1e6
let channel_uw = array_uw / 8
print array_uw channel_uw
meas tran trig_low max v(trig0) from=2u to=4u
.endc
.end
