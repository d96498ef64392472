LIPCOM response to photomultiplier pulses of rising depth below the baseline
.include spice/lipcom_channel.sp
.include spice/lipcom.sp
.param vdd=1.2 vth=0.98 base=1.0 tau=50n
.options klu

vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
iref vdd iref 1u

* photomultiplier pulses
* Each pulse falls in 2 ns and recovers with time constant tau, one every 400 ns from 1 us.
* Depths below the baseline, in order: 10 20 24 26 28 30 33 36 40 43 46 50 80 150 250 mV.
.func dip(start, depth) {depth * min(max((time - start) / 2n, 0), 1) * exp(-max(time - start - 2n, 0) / tau)}
vthr vth_src 0 {vth}
rth vth_src vth 2k
bin in_src 0 v = {base} - dip(1.0u, 10m) - dip(1.4u, 20m) - dip(1.8u, 24m) - dip(2.2u, 26m)
+ - dip(2.6u, 28m) - dip(3.0u, 30m) - dip(3.4u, 33m) - dip(3.8u, 36m) - dip(4.2u, 40m)
+ - dip(4.6u, 43m) - dip(5.0u, 46m) - dip(5.4u, 50m) - dip(5.8u, 80m) - dip(6.2u, 150m) - dip(6.6u, 250m)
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
set num_threads=1
save v(vdd) v(trig) v(vth) v(in_src)
tran 0.2n 7.0u 0 1n

let half_supply = v(vdd)[0] / 2
let high = v(trig) gt half_supply
let points = length(high)
let step = high[1,points-1] - high[0,points-2]
let t = time[1,points-1]
let rising = step gt 0.5
let falling = step lt -0.5

* one window a pulse
* A pulse counts as clean when trig rises once and falls once inside its 400 ns window.
compose depths values 10 20 24 26 28 30 33 36 40 43 46 50 80 150 250
let clean = vector(15) * 0
let chatter = 0
let index = 0
foreach start 1.0u 1.4u 1.8u 2.2u 2.6u 3.0u 3.4u 3.8u 4.2u 4.6u 5.0u 5.4u 5.8u 6.2u 6.6u
  let inside = (t gt $start)*(t lt $start+0.4u)
  let rises = floor(mean(rising*inside)*length(t) + 0.5)
  let falls = floor(mean(falling*inside)*length(t) + 0.5)
  let clean[index] = (rises eq 1)*(falls eq 1)
  let chatter = chatter + (rises gt 1) + (falls gt 1)
  let depth = depths[index]
  echo "depth $&depth mV: rises $&rises, falls $&falls"
  let index = index + 1
end
let before = floor(mean(rising*(t lt 1.0u))*length(t) + 0.5)

* smallest depth from which every deeper pulse is clean
let smallest_mv = depths[14]
let index = 14
while index ge 0
  if clean[index] eq 0
    break
  end
  let smallest_mv = depths[index]
  let index = index - 1
end

* errors: a pulse that stays 20 mV short of vth triggers, a pulse 30 mV or more past vth is
* not clean, any pulse chatters, or trig rises before the first pulse
let errors = clean[0] + before + chatter
let index = 11
while index le 14
  let errors = errors + 1 - clean[index]
  let index = index + 1
end
let beyond_vth_mv = smallest_mv - 1e3 * (v(in_src)[0] - v(vth)[0])
echo "smallest_mv = $&smallest_mv"
echo "beyond_vth_mv = $&beyond_vth_mv"
echo "errors = $&errors"
.endc
.end
