LIPCOM whole circuit with the trim search in the loop
.include spice/lipcom_channel.sp
.include spice/lipcom.sp
.options klu

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* clock and reset
* The clock reaches only the logic, so it is a digital oscillator. An analog clock would
* put four breakpoints a cycle into the transistor solution and run ten times longer.
vosc osc_control 0 0
aclk osc_control clk_d clock
.model clock d_osc(cntl_array=[0 1] freq_array=[40e6 40e6] duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p)
vrst rst_src 0 pwl(0 0 200n 0 202n {vdd})
rrst rst_src rst_n 2k

* trim enable
vtrim trim_src 0 pwl(0 0 1u 0 1.002u {vdd} 40u {vdd} 40.002u 0)
rtrim trim_src trim_pad 2k
xbtrim trim_en trim_pad vdd vss sg13g2_buf_1

* input pulses: 30 mV below vth at 41, 42 and 43 us, vth step to 0.90 V at 44 us,
* then 30 mV above vth at 45 and 47 us and 30 mV below at 46 us
vin in_src 0 pwl(0 1.0
+ 41u 1.0 41.002u 0.95 41.3u 0.95 41.302u 1.0
+ 42u 1.0 42.002u 0.95 42.3u 0.95 42.302u 1.0
+ 43u 1.0 43.002u 0.95 43.3u 0.95 43.302u 1.0
+ 45u 1.0 45.002u 0.93 45.3u 0.93 45.302u 1.0
+ 46u 1.0 46.002u 0.87 46.3u 0.87 46.302u 1.0
+ 47u 1.0 47.002u 0.93 47.3u 0.93 47.302u 1.0)
rin in_src in 2k
vvth vth_src 0 pwl(0 0.98 44u 0.98 44.002u 0.90)
rvth vth_src vth 2k
iiref 0 iref dc 1u

xdut in vth iref trim_en sgn mag0 mag1 mag2 mag3 mag4 half trig cmp vdd vss lipcom
ctrig trig vss 200f

* trim search in Icarus
* d_cosim takes the module ports in declared order, inputs first, and vectors MSB first.
ain [rst_n trim_en cmp] [rst_n_d trim_en_d cmp_d] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
asearch [clk_d rst_n_d trim_en_d cmp_d] [sgn_d mag4_d mag3_d mag2_d mag1_d mag0_d half_d done_d] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/lipcom_trim.vvp"] delay=100p
aout [sgn_d mag4_d mag3_d mag2_d mag1_d mag0_d half_d done_d]
+ [sgn_b mag4_b mag3_b mag2_b mag1_b mag0_b half_b done] to_pins
.model to_pins dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

* real edges into the DAC
xbsgn sgn sgn_b vdd vss sg13g2_buf_1
xbmag4 mag4 mag4_b vdd vss sg13g2_buf_1
xbmag3 mag3 mag3_b vdd vss sg13g2_buf_1
xbmag2 mag2 mag2_b vdd vss sg13g2_buf_1
xbmag1 mag1 mag1_b vdd vss sg13g2_buf_1
xbmag0 mag0 mag0_b vdd vss sg13g2_buf_1
xbhalf half half_b vdd vss sg13g2_buf_1

.control
set num_threads=1
save v(vdd) v(trig) v(done) v(sgn) v(mag4) v(mag3) v(mag2) v(mag1) v(mag0) v(half)
tran 20n 48u

let vmid = v(vdd)[1] / 2
let high = v(trig) gt vmid
let points = length(high)
let step = high[1,points-1] - high[0,points-2]
let t = time[1,points-1]
let rising = step gt 0.5
let falling = step lt -0.5
let edges = rising + falling

* search result just before trim_en falls
let before = (time gt 39.8u)*(time lt 39.95u)
let held = time gt 47.8u
let done_level = mean(v(done)*before)/mean(before)
let half_level = mean(v(half)*held)/mean(held)
let not_done = (done_level lt vmid) + (half_level lt vmid)
let trim_sgn = (mean(v(sgn)*before)/mean(before)) gt vmid
let trim_mag = 16*((mean(v(mag4)*before)/mean(before)) gt vmid)
let trim_mag = trim_mag + 8*((mean(v(mag3)*before)/mean(before)) gt vmid)
let trim_mag = trim_mag + 4*((mean(v(mag2)*before)/mean(before)) gt vmid)
let trim_mag = trim_mag + 2*((mean(v(mag1)*before)/mean(before)) gt vmid)
let trim_mag = trim_mag + ((mean(v(mag0)*before)/mean(before)) gt vmid)

* triggers expected inside these windows, none elsewhere after trim starts
let window = (t gt 41u)*(t lt 41.4u) + (t gt 42u)*(t lt 42.4u) + (t gt 43u)*(t lt 43.4u) + (t gt 46u)*(t lt 46.4u)
let missed = 0
foreach start 41u 42u 43u 46u
  let inside = (t gt $start)*(t lt $start+0.4u)
  let rises = mean(rising*inside)*length(t)
  let falls = mean(falling*inside)*length(t)
  let missed = missed + abs(floor(rises + 0.5) - 1) + abs(floor(falls + 0.5) - 1)
end
let outside = (t gt 1.1u)*(1 - window)
let false_edges = floor(mean(edges*outside)*length(t) + 0.5)

let errors = not_done + missed + false_edges
let trim_level = (2 * trim_sgn - 1) * (trim_mag + 0.5)
echo "trim_sgn = $&trim_sgn"
echo "trim_mag = $&trim_mag"
echo "trim_level = $&trim_level"
echo "errors = $&errors"
.endc
.end
