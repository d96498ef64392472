LIPCOM8 delay at 30 mV overdrive with all eight channels stepping together, into 200 fF
.include spice/lipcom_channel.sp
.include spice/lipcom8_bias.sp
.include spice/lipcom8_iref.sp
.include spice/lipcom8.sp
.param vdd=1.2 vth=1.0 overdrive=30m
* The array's operating point is found by gmin stepping at some corners and by source stepping
* at others, and skipping the direct iteration made gmin stepping fail at slow_cold, so ngspice's
* whole sequence is kept.
.options klu

vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
iref vdd iref 1u
cref iref 0 1p

* threshold, and every input stepping from 30 mV above it to 30 mV below and back
* The operating point is settled, so the first step comes soon. The hold below vth is that of the
* model bench's delay tables, and each edge gets three times the 25 ns limit.
vthr vth_src 0 {vth}
rth vth_src vth 2k
vin in_src 0 pwl(0 {vth+overdrive} 20n {vth+overdrive} 22n {vth-overdrive} 172n {vth-overdrive} 174n {vth+overdrive})
rin0 in_src in0 2k
rin1 in_src in1 2k
rin2 in_src in2 2k
rin3 in_src in3 2k
rin4 in_src in4 2k
rin5 in_src in5 2k
rin6 in_src in6 2k
rin7 in_src in7 2k

* every word at level +1/2, normal mode
vlow low_src 0 0
vhigh high_src 0 {vdd}
xlow low low_src vdig 0 sg13g2_buf_1
xhigh high high_src vdig 0 sg13g2_buf_1

xdut in0 in1 in2 in3 in4 in5 in6 in7 vth iref low
+ high low low low low low high high low low low low low high high low low low low low high high low low low low low high high low low low low low high high low low low low low high high low low low low low high high low low low low low high
+ trig0 trig1 trig2 trig3 trig4 trig5 trig6 trig7 cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 vdd 0 lipcom8
cload0 trig0 0 200f
cload1 trig1 0 200f
cload2 trig2 0 200f
cload3 trig3 0 200f
cload4 trig4 0 200f
cload5 trig5 0 200f
cload6 trig6 0 200f
cload7 trig7 0 200f

.control
set num_threads=1
save v(vdd) v(vth) v(in0) v(trig0) v(in1) v(trig1) v(in2) v(trig2) v(in3) v(trig3) v(in4) v(trig4) v(in5) v(trig5) v(in6) v(trig6) v(in7) v(trig7)
* At slow_cold neither gmin nor source stepping finds the array's operating point, and the
* transient that ngspice then tries from its 100 ns default step stops on a timestep too small.
* A 1 ns step over 2 us settles it. Every input is 30 mV above vth, so no latch is left
* half-way.
optran 1 1 1 1n 2u 0
tran 0.1n 250n 0 1n
let threshold = v(vth)[0]
let half_supply = v(vdd)[0] / 2

* both edges of every channel
meas tran rise0 trig v(in0) val=$&threshold fall=1 targ v(trig0) val=$&half_supply rise=1
meas tran fall0 trig v(in0) val=$&threshold rise=1 targ v(trig0) val=$&half_supply fall=1
meas tran rise1 trig v(in1) val=$&threshold fall=1 targ v(trig1) val=$&half_supply rise=1
meas tran fall1 trig v(in1) val=$&threshold rise=1 targ v(trig1) val=$&half_supply fall=1
meas tran rise2 trig v(in2) val=$&threshold fall=1 targ v(trig2) val=$&half_supply rise=1
meas tran fall2 trig v(in2) val=$&threshold rise=1 targ v(trig2) val=$&half_supply fall=1
meas tran rise3 trig v(in3) val=$&threshold fall=1 targ v(trig3) val=$&half_supply rise=1
meas tran fall3 trig v(in3) val=$&threshold rise=1 targ v(trig3) val=$&half_supply fall=1
meas tran rise4 trig v(in4) val=$&threshold fall=1 targ v(trig4) val=$&half_supply rise=1
meas tran fall4 trig v(in4) val=$&threshold rise=1 targ v(trig4) val=$&half_supply fall=1
meas tran rise5 trig v(in5) val=$&threshold fall=1 targ v(trig5) val=$&half_supply rise=1
meas tran fall5 trig v(in5) val=$&threshold rise=1 targ v(trig5) val=$&half_supply fall=1
meas tran rise6 trig v(in6) val=$&threshold fall=1 targ v(trig6) val=$&half_supply rise=1
meas tran fall6 trig v(in6) val=$&threshold rise=1 targ v(trig6) val=$&half_supply fall=1
meas tran rise7 trig v(in7) val=$&threshold fall=1 targ v(trig7) val=$&half_supply rise=1
meas tran fall7 trig v(in7) val=$&threshold rise=1 targ v(trig7) val=$&half_supply fall=1

* worst of the sixteen
let edges = vector(16)
let edges[0] = rise0
let edges[1] = fall0
let edges[2] = rise1
let edges[3] = fall1
let edges[4] = rise2
let edges[5] = fall2
let edges[6] = rise3
let edges[7] = fall3
let edges[8] = rise4
let edges[9] = fall4
let edges[10] = rise5
let edges[11] = fall5
let edges[12] = rise6
let edges[13] = fall6
let edges[14] = rise7
let edges[15] = fall7
let delay_ns = vecmax(edges) * 1e9
let rise0_ns = rise0 * 1e9
let fall0_ns = fall0 * 1e9
let rise1_ns = rise1 * 1e9
let fall1_ns = fall1 * 1e9
let rise2_ns = rise2 * 1e9
let fall2_ns = fall2 * 1e9
let rise3_ns = rise3 * 1e9
let fall3_ns = fall3 * 1e9
let rise4_ns = rise4 * 1e9
let fall4_ns = fall4 * 1e9
let rise5_ns = rise5 * 1e9
let fall5_ns = fall5 * 1e9
let rise6_ns = rise6 * 1e9
let fall6_ns = fall6 * 1e9
let rise7_ns = rise7 * 1e9
let fall7_ns = fall7 * 1e9
print delay_ns rise0_ns fall0_ns rise1_ns fall1_ns rise2_ns fall2_ns rise3_ns fall3_ns rise4_ns fall4_ns rise5_ns fall5_ns rise6_ns fall6_ns rise7_ns fall7_ns
.endc
.end
