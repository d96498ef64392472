LIPCOM start-up of the constant-gm bias after a supply ramp
.include spice/lipcom.sp
.param vdd=1.2 vth=0.98 ramp_us=1

* supply ramp from 0; the word drivers ramp with it
vsup vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
iref vdd iref 1u

vthr vth_src 0 {vth}
rth vth_src vth 2k
vin in_src 0 1.0
rin in_src in 2k

* word at level +1/2, normal mode
vlow low 0 0
xtrim trim_en low vdd 0 sg13g2_buf_1
xsgn sgn vdd vdd 0 sg13g2_buf_1
xm0 mag0 low vdd 0 sg13g2_buf_1
xm1 mag1 low vdd 0 sg13g2_buf_1
xm2 mag2 low vdd 0 sg13g2_buf_1
xm3 mag3 low vdd 0 sg13g2_buf_1
xm4 mag4 low vdd 0 sg13g2_buf_1
xhalf half vdd vdd 0 sg13g2_buf_1

xdut in vth iref trim_en sgn mag0 mag1 mag2 mag3 mag4 half trig cmp vdd 0 lipcom
cload trig 0 200f

* The stage tails are 1:4 and 1:7 mirrors of ib1 to ib3 inside the core, so we watch the
* three bias outputs that feed them, which stay schematic when the core is drawn.
.tran 10n {ramp_us*1u + 40u} 0 50n
.save v(vdd) @n.xdut.xbias.xpc3.nsg13_lv_pmos[ids] @n.xdut.xbias.xpc4.nsg13_lv_pmos[ids] @n.xdut.xbias.xpc5.nsg13_lv_pmos[ids]

.control
run
let top = v(vdd)[length(v(vdd)) - 1]
meas tran supply_90 when v(vdd)=$&top*0.9 rise=1
let last = 0
let current = @n.xdut.xbias.xpc3.nsg13_lv_pmos[ids]
let outside = abs(current - current[length(current) - 1]) gt abs(0.02 * current[length(current) - 1])
let last = vecmax(time * outside)
let current = @n.xdut.xbias.xpc4.nsg13_lv_pmos[ids]
let outside = abs(current - current[length(current) - 1]) gt abs(0.02 * current[length(current) - 1])
let late = vecmax(time * outside)
if late > last
  let last = late
end
let current = @n.xdut.xbias.xpc5.nsg13_lv_pmos[ids]
let outside = abs(current - current[length(current) - 1]) gt abs(0.02 * current[length(current) - 1])
let late = vecmax(time * outside)
if late > last
  let last = late
end
let settle_us = (last - supply_90) * 1e6
if settle_us < 0
  let settle_us = 0
end
print settle_us
.endc
.end
