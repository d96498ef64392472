LIPCOM start-up of the constant-gm bias from a supply ramp and from the zero-current state
.include spice/lipcom_channel.sp
.include spice/lipcom.sp
.param vdd=1.2 vth=0.98 ramp_us=1
.options klu

* One transient holds three starts. The supply ramps from 0 (ramp start), then the core gates are
* held at their zero-current levels for 5 us and released (held start), then held again and
* released with a 1 uA kick from the bench (reference start). The kick starts the core whatever
* its own start-up does, so the reference start gives the final currents that the other two are
* judged against, and a core that stays off in either of them cannot read as settled.
.param ramp_end={ramp_us*1u + 40u}
.param held_release={ramp_end + 5u}
.param held_end={held_release + 40u}
.param kick_release={held_end + 5u}
.param probe_start={kick_release + 25u}
.param run_end={probe_start + 10u}
.csparam ramp_end={ramp_end}
.csparam held_release={held_release}
.csparam held_end={held_end}
.csparam kick_release={kick_release}
.csparam probe_start={probe_start}
.csparam run_end={run_end}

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

* zero-current hold of the core gates
* The switches pull toward the off state when open, so their 1 pA of leakage cannot start the core.
vhold hold 0 pwl(0 0 {ramp_end} 0 {ramp_end + 10n} 1 {held_release} 1 {held_release + 10n} 0
+ {held_end} 0 {held_end + 10n} 1 {kick_release} 1 {kick_release + 10n} 0)
shold_n xdut.xbias.vbn 0 hold 0 hold_switch
shold_nc xdut.xbias.vbnc 0 hold 0 hold_switch
shold_p xdut.xbias.vbp vdd hold 0 hold_switch
shold_pc xdut.xbias.vbpc vdd hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e12

* bench current into the stacked diode
* A 1 uA kick for the reference start, then +-20 nA steps, about 1 % of the core current, for the
* loop gain taken from the closed loop. It enters at vbnc because a kick at vbn alone leaves the
* xm2 cascode without gate drive, and the core then stays off at slow_cold.
iprobe 0 xdut.xbias.vbnc pwl(0 0 {kick_release} 0 {kick_release + 10n} 1u {kick_release + 1u} 1u
+ {kick_release + 1.01u} 0 {probe_start} 0 {probe_start + 10n} 20n {probe_start + 5u} 20n
+ {probe_start + 5.01u} -20n)

.control
set num_threads=1
save v(vdd) v(hold) v(xdut.vbu)
save @n.xdut.xbias.xpc3.nsg13_lv_pmos[ids] @n.xdut.xbias.xpc4.nsg13_lv_pmos[ids] @n.xdut.xbias.xpc5.nsg13_lv_pmos[ids]
save @n.xdut.xbias.xm1.nsg13_lv_nmos[ids] @n.xdut.xbias.xm1.nsg13_lv_nmos[gm] @n.xdut.xbias.xm1.nsg13_lv_nmos[gds]
save @n.xdut.xbias.xpc2.nsg13_lv_pmos[ids]
save @n.xdut.xbias.xm2a.nsg13_lv_nmos[ids] @n.xdut.xbias.xm2a.nsg13_lv_nmos[gm] @n.xdut.xbias.xm2a.nsg13_lv_nmos[gmb] @n.xdut.xbias.xm2a.nsg13_lv_nmos[gds]
save @n.xdut.xbias.xm2b.nsg13_lv_nmos[ids] @n.xdut.xbias.xm2b.nsg13_lv_nmos[gm] @n.xdut.xbias.xm2b.nsg13_lv_nmos[gmb] @n.xdut.xbias.xm2b.nsg13_lv_nmos[gds]
save @n.xdut.xbias.xm2c.nsg13_lv_nmos[ids] @n.xdut.xbias.xm2c.nsg13_lv_nmos[gm] @n.xdut.xbias.xm2c.nsg13_lv_nmos[gmb] @n.xdut.xbias.xm2c.nsg13_lv_nmos[gds]
save @n.xdut.xbias.xm2d.nsg13_lv_nmos[ids] @n.xdut.xbias.xm2d.nsg13_lv_nmos[gm] @n.xdut.xbias.xm2d.nsg13_lv_nmos[gmb] @n.xdut.xbias.xm2d.nsg13_lv_nmos[gds]
save @n.xdut.xbias.xpm1.nsg13_lv_pmos[gm] @n.xdut.xbias.xpm2.nsg13_lv_pmos[gm] v(xdut.xbias.degen)
tran 10n $&run_end 0 50n

* windows of the run
let top = v(vdd)[length(v(vdd)) - 1]
meas tran supply_90 when v(vdd)=$&top*0.9 rise=1
let ramp_window = time lt ramp_end
let held_window = (time gt held_release) * (time lt held_end)
let reference_window = (time gt probe_start - 5u) * (time lt probe_start)
let up_window = (time gt probe_start + 3u) * (time lt probe_start + 5u)
let down_window = (time gt probe_start + 8u) * (time lt run_end)

* stage bias outputs
* The stage tails are 1:4 and 1:7 mirrors of ib1 to ib3 inside the core, so we watch the three
* bias outputs that feed them, which stay schematic when the core is drawn.
let ib1 = @n.xdut.xbias.xpc3.nsg13_lv_pmos[ids]
let ib2 = @n.xdut.xbias.xpc4.nsg13_lv_pmos[ids]
let ib3 = @n.xdut.xbias.xpc5.nsg13_lv_pmos[ids]

* last time outside 2 % of the reference, for each start
let ramp_last = 0
let held_last = 0
foreach output ib1 ib2 ib3
  let current = $output
  let final = mean(current * reference_window) / mean(reference_window)
  let outside = abs(current - final) gt abs(0.02 * final)
  let late = vecmax(time * outside * ramp_window)
  if late > ramp_last
    let ramp_last = late
  end
  let late = vecmax(time * outside * held_window)
  if late > held_last
    let held_last = late
  end
end

* A start that never settles reads as the whole 40 us window.
let settle_ramp_us = (ramp_last - supply_90) * 1e6
if settle_ramp_us < 0
  let settle_ramp_us = 0
end
let settle_held_us = (held_last - held_release) * 1e6
if settle_held_us < 0
  let settle_held_us = 0
end
let settle_us = settle_ramp_us
if settle_held_us > settle_us
  let settle_us = settle_held_us
end

* DAC reference after the ramp
* vbu holds every DAC sink gate and only iref charges it, so it settles well after the stage bias.
* It counts as settled within 0.4 mV of its final value, about 1 % of the unit current.
let vbu_final = mean(v(xdut.vbu) * reference_window) / mean(reference_window)
let vbu_outside = abs(v(xdut.vbu) - vbu_final) gt 0.4m
let dac_settle_us = (vecmax(time * vbu_outside * ramp_window) - supply_90) * 1e6
if dac_settle_us < 0
  let dac_settle_us = 0
end

* loop gain at the operating point, from gm and R_b
* Loop broken at the xm1 diode: xm2a to xm2d with R_b turn its gate voltage into current, and the
* pMOS mirror returns that current to the diode.
let at_reference = reference_window / mean(reference_window)
let gm1 = mean((@n.xdut.xbias.xm1.nsg13_lv_nmos[gm] + @n.xdut.xbias.xm1.nsg13_lv_nmos[gds]) * at_reference)
let gm2 = @n.xdut.xbias.xm2a.nsg13_lv_nmos[gm] + @n.xdut.xbias.xm2b.nsg13_lv_nmos[gm]
let gm2 = gm2 + @n.xdut.xbias.xm2c.nsg13_lv_nmos[gm] + @n.xdut.xbias.xm2d.nsg13_lv_nmos[gm]
let gmb2 = @n.xdut.xbias.xm2a.nsg13_lv_nmos[gmb] + @n.xdut.xbias.xm2b.nsg13_lv_nmos[gmb]
let gmb2 = gmb2 + @n.xdut.xbias.xm2c.nsg13_lv_nmos[gmb] + @n.xdut.xbias.xm2d.nsg13_lv_nmos[gmb]
let gds2 = @n.xdut.xbias.xm2a.nsg13_lv_nmos[gds] + @n.xdut.xbias.xm2b.nsg13_lv_nmos[gds]
let gds2 = gds2 + @n.xdut.xbias.xm2c.nsg13_lv_nmos[gds] + @n.xdut.xbias.xm2d.nsg13_lv_nmos[gds]
let i2 = @n.xdut.xbias.xm2a.nsg13_lv_nmos[ids] + @n.xdut.xbias.xm2b.nsg13_lv_nmos[ids]
let i2 = i2 + @n.xdut.xbias.xm2c.nsg13_lv_nmos[ids] + @n.xdut.xbias.xm2d.nsg13_lv_nmos[ids]
let r_b = mean(v(xdut.xbias.degen) * at_reference) / mean(i2 * at_reference)
let gs2 = mean((gm2 + gmb2 + gds2) * at_reference)
let gm2 = mean(gm2 * at_reference)
let mirror = mean(@n.xdut.xbias.xpm2.nsg13_lv_pmos[gm] * at_reference) / mean(@n.xdut.xbias.xpm1.nsg13_lv_pmos[gm] * at_reference)
let loop_gain = mirror * gm2 / (gm1 * (1 + gs2 * r_b))

* loop gain from the +-20 nA steps
* With the current i injected above the diode, xm1 carries the returned current plus i, so the
* loop gain is the change of the returned current (xpc2) over the change in xm1.
let diode = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
let returned = @n.xdut.xbias.xpc2.nsg13_lv_pmos[ids]
let diode_step = mean(diode * up_window) / mean(up_window) - mean(diode * down_window) / mean(down_window)
let returned_step = mean(returned * up_window) / mean(up_window) - mean(returned * down_window) / mean(down_window)
let loop_gain_probe = returned_step / diode_step
let core_ua = mean(diode * at_reference) * 1e6
let r_b_kohm = r_b * 1e-3

print settle_ramp_us settle_held_us settle_us dac_settle_us
print loop_gain loop_gain_probe core_ua r_b_kohm
.endc
.end
