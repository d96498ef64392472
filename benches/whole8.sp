LIPCOM8 whole array with the array search in the loop
.include spice/lipcom_channel.sp
.include spice/lipcom8_bias.sp
.include spice/lipcom8_iref.sp
.include spice/lipcom8.sp
.param vdd=1.2 vth=0.98
.options klu

* supply from zero, so the run starts the shared references as a power-up does
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
iiref 0 iref dc 1u
cref iref 0 1p

* clock and reset
* The clock reaches only the logic, so it is a digital oscillator, as in the single channel.
vosc osc_control 0 0
aclk osc_control clk_d clock
.model clock d_osc(cntl_array=[0 1] freq_array=[40e6 40e6] duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p)
vrst rst_src 0 pwl(0 0 2u 0 2.002u {vdd})
rrst rst_src rst_n 2k

* trim enable, high from 3 us to 103 us; the search takes 3,939 clocks (98.5 us)
vtrim trim_src 0 pwl(0 0 3u 0 3.002u {vdd} 103u {vdd} 103.002u 0)
rtrim trim_src trim_pad 2k
xbtrim trim_en trim_pad vdd vss sg13g2_buf_1

* threshold, and every input ramped after the trim to find its trip points
* 2 mV/us from 15 mV above vth to 15 mV below and back. The delay moves both trip points
* outwards alike, so their centre stays put.
vvth vth_src 0 {vth}
rvth vth_src vth 2k
vin in_src 0 pwl(0 1.0 104u 1.0 104.5u {vth+15m} 119.5u {vth-15m} 134.5u {vth+15m})
rin0 in_src in0 2k
rin1 in_src in1 2k
rin2 in_src in2 2k
rin3 in_src in3 2k
rin4 in_src in4 2k
rin5 in_src in5 2k
rin6 in_src in6 2k
rin7 in_src in7 2k

xdut in0 in1 in2 in3 in4 in5 in6 in7 vth iref trim_en
+ sgn0 mag0_0 mag0_1 mag0_2 mag0_3 mag0_4 half0
+ sgn1 mag1_0 mag1_1 mag1_2 mag1_3 mag1_4 half1
+ sgn2 mag2_0 mag2_1 mag2_2 mag2_3 mag2_4 half2
+ sgn3 mag3_0 mag3_1 mag3_2 mag3_3 mag3_4 half3
+ sgn4 mag4_0 mag4_1 mag4_2 mag4_3 mag4_4 half4
+ sgn5 mag5_0 mag5_1 mag5_2 mag5_3 mag5_4 half5
+ sgn6 mag6_0 mag6_1 mag6_2 mag6_3 mag6_4 half6
+ sgn7 mag7_0 mag7_1 mag7_2 mag7_3 mag7_4 half7
+ trig0 trig1 trig2 trig3 trig4 trig5 trig6 trig7 cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 vdd vss lipcom8
ctrig0 trig0 vss 200f
ctrig1 trig1 vss 200f
ctrig2 trig2 vss 200f
ctrig3 trig3 vss 200f
ctrig4 trig4 vss 200f
ctrig5 trig5 vss 200f
ctrig6 trig6 vss 200f
ctrig7 trig7 vss 200f

* array search in Icarus
* d_cosim takes the module ports in declared order, inputs first, and vectors MSB first.
ain [ rst_n trim_en cmp7 cmp6 cmp5 cmp4 cmp3 cmp2 cmp1 cmp0]
+ [ rst_n_d trim_en_d cmp7_d cmp6_d cmp5_d cmp4_d cmp3_d cmp2_d cmp1_d cmp0_d] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
asearch [ clk_d rst_n_d trim_en_d cmp7_d cmp6_d cmp5_d cmp4_d cmp3_d cmp2_d cmp1_d cmp0_d]
+ [ sgn7_d sgn6_d sgn5_d sgn4_d sgn3_d sgn2_d sgn1_d sgn0_d mag7_4_d mag7_3_d mag7_2_d mag7_1_d
+ mag7_0_d mag6_4_d mag6_3_d mag6_2_d mag6_1_d mag6_0_d mag5_4_d mag5_3_d mag5_2_d mag5_1_d
+ mag5_0_d mag4_4_d mag4_3_d mag4_2_d mag4_1_d mag4_0_d mag3_4_d mag3_3_d mag3_2_d mag3_1_d
+ mag3_0_d mag2_4_d mag2_3_d mag2_2_d mag2_1_d mag2_0_d mag1_4_d mag1_3_d mag1_2_d mag1_1_d
+ mag1_0_d mag0_4_d mag0_3_d mag0_2_d mag0_1_d mag0_0_d half7_d half6_d half5_d half4_d half3_d
+ half2_d half1_d half0_d done_d] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/lipcom8_trim.vvp"] delay=100p
aout [ sgn7_d sgn6_d sgn5_d sgn4_d sgn3_d sgn2_d sgn1_d sgn0_d mag7_4_d mag7_3_d mag7_2_d
+ mag7_1_d mag7_0_d mag6_4_d mag6_3_d mag6_2_d mag6_1_d mag6_0_d mag5_4_d mag5_3_d mag5_2_d
+ mag5_1_d mag5_0_d mag4_4_d mag4_3_d mag4_2_d mag4_1_d mag4_0_d mag3_4_d mag3_3_d mag3_2_d
+ mag3_1_d mag3_0_d mag2_4_d mag2_3_d mag2_2_d mag2_1_d mag2_0_d mag1_4_d mag1_3_d mag1_2_d
+ mag1_1_d mag1_0_d mag0_4_d mag0_3_d mag0_2_d mag0_1_d mag0_0_d half7_d half6_d half5_d half4_d
+ half3_d half2_d half1_d half0_d done_d]
+ [ sgn7_b sgn6_b sgn5_b sgn4_b sgn3_b sgn2_b sgn1_b sgn0_b mag7_4_b mag7_3_b mag7_2_b mag7_1_b
+ mag7_0_b mag6_4_b mag6_3_b mag6_2_b mag6_1_b mag6_0_b mag5_4_b mag5_3_b mag5_2_b mag5_1_b
+ mag5_0_b mag4_4_b mag4_3_b mag4_2_b mag4_1_b mag4_0_b mag3_4_b mag3_3_b mag3_2_b mag3_1_b
+ mag3_0_b mag2_4_b mag2_3_b mag2_2_b mag2_1_b mag2_0_b mag1_4_b mag1_3_b mag1_2_b mag1_1_b
+ mag1_0_b mag0_4_b mag0_3_b mag0_2_b mag0_1_b mag0_0_b half7_b half6_b half5_b half4_b half3_b
+ half2_b half1_b half0_b done] to_pins
.model to_pins dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

* real edges into the DACs
xbsgn7 sgn7 sgn7_b vdd vss sg13g2_buf_1
xbsgn6 sgn6 sgn6_b vdd vss sg13g2_buf_1
xbsgn5 sgn5 sgn5_b vdd vss sg13g2_buf_1
xbsgn4 sgn4 sgn4_b vdd vss sg13g2_buf_1
xbsgn3 sgn3 sgn3_b vdd vss sg13g2_buf_1
xbsgn2 sgn2 sgn2_b vdd vss sg13g2_buf_1
xbsgn1 sgn1 sgn1_b vdd vss sg13g2_buf_1
xbsgn0 sgn0 sgn0_b vdd vss sg13g2_buf_1
xbmag7_4 mag7_4 mag7_4_b vdd vss sg13g2_buf_1
xbmag7_3 mag7_3 mag7_3_b vdd vss sg13g2_buf_1
xbmag7_2 mag7_2 mag7_2_b vdd vss sg13g2_buf_1
xbmag7_1 mag7_1 mag7_1_b vdd vss sg13g2_buf_1
xbmag7_0 mag7_0 mag7_0_b vdd vss sg13g2_buf_1
xbmag6_4 mag6_4 mag6_4_b vdd vss sg13g2_buf_1
xbmag6_3 mag6_3 mag6_3_b vdd vss sg13g2_buf_1
xbmag6_2 mag6_2 mag6_2_b vdd vss sg13g2_buf_1
xbmag6_1 mag6_1 mag6_1_b vdd vss sg13g2_buf_1
xbmag6_0 mag6_0 mag6_0_b vdd vss sg13g2_buf_1
xbmag5_4 mag5_4 mag5_4_b vdd vss sg13g2_buf_1
xbmag5_3 mag5_3 mag5_3_b vdd vss sg13g2_buf_1
xbmag5_2 mag5_2 mag5_2_b vdd vss sg13g2_buf_1
xbmag5_1 mag5_1 mag5_1_b vdd vss sg13g2_buf_1
xbmag5_0 mag5_0 mag5_0_b vdd vss sg13g2_buf_1
xbmag4_4 mag4_4 mag4_4_b vdd vss sg13g2_buf_1
xbmag4_3 mag4_3 mag4_3_b vdd vss sg13g2_buf_1
xbmag4_2 mag4_2 mag4_2_b vdd vss sg13g2_buf_1
xbmag4_1 mag4_1 mag4_1_b vdd vss sg13g2_buf_1
xbmag4_0 mag4_0 mag4_0_b vdd vss sg13g2_buf_1
xbmag3_4 mag3_4 mag3_4_b vdd vss sg13g2_buf_1
xbmag3_3 mag3_3 mag3_3_b vdd vss sg13g2_buf_1
xbmag3_2 mag3_2 mag3_2_b vdd vss sg13g2_buf_1
xbmag3_1 mag3_1 mag3_1_b vdd vss sg13g2_buf_1
xbmag3_0 mag3_0 mag3_0_b vdd vss sg13g2_buf_1
xbmag2_4 mag2_4 mag2_4_b vdd vss sg13g2_buf_1
xbmag2_3 mag2_3 mag2_3_b vdd vss sg13g2_buf_1
xbmag2_2 mag2_2 mag2_2_b vdd vss sg13g2_buf_1
xbmag2_1 mag2_1 mag2_1_b vdd vss sg13g2_buf_1
xbmag2_0 mag2_0 mag2_0_b vdd vss sg13g2_buf_1
xbmag1_4 mag1_4 mag1_4_b vdd vss sg13g2_buf_1
xbmag1_3 mag1_3 mag1_3_b vdd vss sg13g2_buf_1
xbmag1_2 mag1_2 mag1_2_b vdd vss sg13g2_buf_1
xbmag1_1 mag1_1 mag1_1_b vdd vss sg13g2_buf_1
xbmag1_0 mag1_0 mag1_0_b vdd vss sg13g2_buf_1
xbmag0_4 mag0_4 mag0_4_b vdd vss sg13g2_buf_1
xbmag0_3 mag0_3 mag0_3_b vdd vss sg13g2_buf_1
xbmag0_2 mag0_2 mag0_2_b vdd vss sg13g2_buf_1
xbmag0_1 mag0_1 mag0_1_b vdd vss sg13g2_buf_1
xbmag0_0 mag0_0 mag0_0_b vdd vss sg13g2_buf_1
xbhalf7 half7 half7_b vdd vss sg13g2_buf_1
xbhalf6 half6 half6_b vdd vss sg13g2_buf_1
xbhalf5 half5 half5_b vdd vss sg13g2_buf_1
xbhalf4 half4 half4_b vdd vss sg13g2_buf_1
xbhalf3 half3 half3_b vdd vss sg13g2_buf_1
xbhalf2 half2 half2_b vdd vss sg13g2_buf_1
xbhalf1 half1 half1_b vdd vss sg13g2_buf_1
xbhalf0 half0 half0_b vdd vss sg13g2_buf_1

.control
set num_threads=1
save v(trig0) v(in0) v(trig1) v(in1) v(trig2) v(in2) v(trig3) v(in3) v(trig4) v(in4) v(trig5) v(in5) v(trig6) v(in6) v(trig7) v(in7) v(done) v(vdd) v(vth) v(sgn7) v(sgn6) v(sgn5) v(sgn4) v(sgn3) v(sgn2) v(sgn1) v(sgn0) v(mag7_4) v(mag7_3) v(mag7_2) v(mag7_1) v(mag7_0) v(mag6_4) v(mag6_3) v(mag6_2) v(mag6_1) v(mag6_0) v(mag5_4) v(mag5_3) v(mag5_2) v(mag5_1) v(mag5_0) v(mag4_4) v(mag4_3) v(mag4_2) v(mag4_1) v(mag4_0) v(mag3_4) v(mag3_3) v(mag3_2) v(mag3_1) v(mag3_0) v(mag2_4) v(mag2_3) v(mag2_2) v(mag2_1) v(mag2_0) v(mag1_4) v(mag1_3) v(mag1_2) v(mag1_1) v(mag1_0) v(mag0_4) v(mag0_3) v(mag0_2) v(mag0_1) v(mag0_0) v(half7) v(half6) v(half5) v(half4) v(half3) v(half2) v(half1) v(half0)
tran 20n 135u

* words just before trim_en falls, trip points from the ramps
let threshold = v(vth)[length(v(vth)) - 1]
meas tran done_v find v(done) at=102u
let not_done = done_v lt 0.6
let worst = 0
meas tran down0 find v(in0) when v(trig0)=0.6 rise=1 from=104u
meas tran up0 find v(in0) when v(trig0)=0.6 fall=1 from=119u
meas tran sgn0_v find v(sgn0) at=102u
meas tran mag0_0_v find v(mag0_0) at=102u
meas tran mag0_1_v find v(mag0_1) at=102u
meas tran mag0_2_v find v(mag0_2) at=102u
meas tran mag0_3_v find v(mag0_3) at=102u
meas tran mag0_4_v find v(mag0_4) at=102u
let level0 = (2 * (sgn0_v gt 0.6) - 1) * (16 * (mag0_4_v gt 0.6) + 8 * (mag0_3_v gt 0.6) + 4 * (mag0_2_v gt 0.6) + 2 * (mag0_1_v gt 0.6) + (mag0_0_v gt 0.6) + 0.5)
let residual0_mv = ((down0 + up0) / 2 - threshold) * 1e3
let hysteresis0_mv = (up0 - down0) / 2 * 1e3
echo "level0 = $&level0"
echo "residual0_mv = $&residual0_mv"
echo "hysteresis0_mv = $&hysteresis0_mv"
if abs(residual0_mv) > worst
  let worst = abs(residual0_mv)
end
meas tran down1 find v(in1) when v(trig1)=0.6 rise=1 from=104u
meas tran up1 find v(in1) when v(trig1)=0.6 fall=1 from=119u
meas tran sgn1_v find v(sgn1) at=102u
meas tran mag1_0_v find v(mag1_0) at=102u
meas tran mag1_1_v find v(mag1_1) at=102u
meas tran mag1_2_v find v(mag1_2) at=102u
meas tran mag1_3_v find v(mag1_3) at=102u
meas tran mag1_4_v find v(mag1_4) at=102u
let level1 = (2 * (sgn1_v gt 0.6) - 1) * (16 * (mag1_4_v gt 0.6) + 8 * (mag1_3_v gt 0.6) + 4 * (mag1_2_v gt 0.6) + 2 * (mag1_1_v gt 0.6) + (mag1_0_v gt 0.6) + 0.5)
let residual1_mv = ((down1 + up1) / 2 - threshold) * 1e3
let hysteresis1_mv = (up1 - down1) / 2 * 1e3
echo "level1 = $&level1"
echo "residual1_mv = $&residual1_mv"
echo "hysteresis1_mv = $&hysteresis1_mv"
if abs(residual1_mv) > worst
  let worst = abs(residual1_mv)
end
meas tran down2 find v(in2) when v(trig2)=0.6 rise=1 from=104u
meas tran up2 find v(in2) when v(trig2)=0.6 fall=1 from=119u
meas tran sgn2_v find v(sgn2) at=102u
meas tran mag2_0_v find v(mag2_0) at=102u
meas tran mag2_1_v find v(mag2_1) at=102u
meas tran mag2_2_v find v(mag2_2) at=102u
meas tran mag2_3_v find v(mag2_3) at=102u
meas tran mag2_4_v find v(mag2_4) at=102u
let level2 = (2 * (sgn2_v gt 0.6) - 1) * (16 * (mag2_4_v gt 0.6) + 8 * (mag2_3_v gt 0.6) + 4 * (mag2_2_v gt 0.6) + 2 * (mag2_1_v gt 0.6) + (mag2_0_v gt 0.6) + 0.5)
let residual2_mv = ((down2 + up2) / 2 - threshold) * 1e3
let hysteresis2_mv = (up2 - down2) / 2 * 1e3
echo "level2 = $&level2"
echo "residual2_mv = $&residual2_mv"
echo "hysteresis2_mv = $&hysteresis2_mv"
if abs(residual2_mv) > worst
  let worst = abs(residual2_mv)
end
meas tran down3 find v(in3) when v(trig3)=0.6 rise=1 from=104u
meas tran up3 find v(in3) when v(trig3)=0.6 fall=1 from=119u
meas tran sgn3_v find v(sgn3) at=102u
meas tran mag3_0_v find v(mag3_0) at=102u
meas tran mag3_1_v find v(mag3_1) at=102u
meas tran mag3_2_v find v(mag3_2) at=102u
meas tran mag3_3_v find v(mag3_3) at=102u
meas tran mag3_4_v find v(mag3_4) at=102u
let level3 = (2 * (sgn3_v gt 0.6) - 1) * (16 * (mag3_4_v gt 0.6) + 8 * (mag3_3_v gt 0.6) + 4 * (mag3_2_v gt 0.6) + 2 * (mag3_1_v gt 0.6) + (mag3_0_v gt 0.6) + 0.5)
let residual3_mv = ((down3 + up3) / 2 - threshold) * 1e3
let hysteresis3_mv = (up3 - down3) / 2 * 1e3
echo "level3 = $&level3"
echo "residual3_mv = $&residual3_mv"
echo "hysteresis3_mv = $&hysteresis3_mv"
if abs(residual3_mv) > worst
  let worst = abs(residual3_mv)
end
meas tran down4 find v(in4) when v(trig4)=0.6 rise=1 from=104u
meas tran up4 find v(in4) when v(trig4)=0.6 fall=1 from=119u
meas tran sgn4_v find v(sgn4) at=102u
meas tran mag4_0_v find v(mag4_0) at=102u
meas tran mag4_1_v find v(mag4_1) at=102u
meas tran mag4_2_v find v(mag4_2) at=102u
meas tran mag4_3_v find v(mag4_3) at=102u
meas tran mag4_4_v find v(mag4_4) at=102u
let level4 = (2 * (sgn4_v gt 0.6) - 1) * (16 * (mag4_4_v gt 0.6) + 8 * (mag4_3_v gt 0.6) + 4 * (mag4_2_v gt 0.6) + 2 * (mag4_1_v gt 0.6) + (mag4_0_v gt 0.6) + 0.5)
let residual4_mv = ((down4 + up4) / 2 - threshold) * 1e3
let hysteresis4_mv = (up4 - down4) / 2 * 1e3
echo "level4 = $&level4"
echo "residual4_mv = $&residual4_mv"
echo "hysteresis4_mv = $&hysteresis4_mv"
if abs(residual4_mv) > worst
  let worst = abs(residual4_mv)
end
meas tran down5 find v(in5) when v(trig5)=0.6 rise=1 from=104u
meas tran up5 find v(in5) when v(trig5)=0.6 fall=1 from=119u
meas tran sgn5_v find v(sgn5) at=102u
meas tran mag5_0_v find v(mag5_0) at=102u
meas tran mag5_1_v find v(mag5_1) at=102u
meas tran mag5_2_v find v(mag5_2) at=102u
meas tran mag5_3_v find v(mag5_3) at=102u
meas tran mag5_4_v find v(mag5_4) at=102u
let level5 = (2 * (sgn5_v gt 0.6) - 1) * (16 * (mag5_4_v gt 0.6) + 8 * (mag5_3_v gt 0.6) + 4 * (mag5_2_v gt 0.6) + 2 * (mag5_1_v gt 0.6) + (mag5_0_v gt 0.6) + 0.5)
let residual5_mv = ((down5 + up5) / 2 - threshold) * 1e3
let hysteresis5_mv = (up5 - down5) / 2 * 1e3
echo "level5 = $&level5"
echo "residual5_mv = $&residual5_mv"
echo "hysteresis5_mv = $&hysteresis5_mv"
if abs(residual5_mv) > worst
  let worst = abs(residual5_mv)
end
meas tran down6 find v(in6) when v(trig6)=0.6 rise=1 from=104u
meas tran up6 find v(in6) when v(trig6)=0.6 fall=1 from=119u
meas tran sgn6_v find v(sgn6) at=102u
meas tran mag6_0_v find v(mag6_0) at=102u
meas tran mag6_1_v find v(mag6_1) at=102u
meas tran mag6_2_v find v(mag6_2) at=102u
meas tran mag6_3_v find v(mag6_3) at=102u
meas tran mag6_4_v find v(mag6_4) at=102u
let level6 = (2 * (sgn6_v gt 0.6) - 1) * (16 * (mag6_4_v gt 0.6) + 8 * (mag6_3_v gt 0.6) + 4 * (mag6_2_v gt 0.6) + 2 * (mag6_1_v gt 0.6) + (mag6_0_v gt 0.6) + 0.5)
let residual6_mv = ((down6 + up6) / 2 - threshold) * 1e3
let hysteresis6_mv = (up6 - down6) / 2 * 1e3
echo "level6 = $&level6"
echo "residual6_mv = $&residual6_mv"
echo "hysteresis6_mv = $&hysteresis6_mv"
if abs(residual6_mv) > worst
  let worst = abs(residual6_mv)
end
meas tran down7 find v(in7) when v(trig7)=0.6 rise=1 from=104u
meas tran up7 find v(in7) when v(trig7)=0.6 fall=1 from=119u
meas tran sgn7_v find v(sgn7) at=102u
meas tran mag7_0_v find v(mag7_0) at=102u
meas tran mag7_1_v find v(mag7_1) at=102u
meas tran mag7_2_v find v(mag7_2) at=102u
meas tran mag7_3_v find v(mag7_3) at=102u
meas tran mag7_4_v find v(mag7_4) at=102u
let level7 = (2 * (sgn7_v gt 0.6) - 1) * (16 * (mag7_4_v gt 0.6) + 8 * (mag7_3_v gt 0.6) + 4 * (mag7_2_v gt 0.6) + 2 * (mag7_1_v gt 0.6) + (mag7_0_v gt 0.6) + 0.5)
let residual7_mv = ((down7 + up7) / 2 - threshold) * 1e3
let hysteresis7_mv = (up7 - down7) / 2 * 1e3
echo "level7 = $&level7"
echo "residual7_mv = $&residual7_mv"
echo "hysteresis7_mv = $&hysteresis7_mv"
if abs(residual7_mv) > worst
  let worst = abs(residual7_mv)
end
echo "not_done = $&not_done"
echo "residual_max_mv = $&worst"
.endc
.end
