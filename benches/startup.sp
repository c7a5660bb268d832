algflip startup: bias currents from a supply ramp and a reset
.include strip.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tramp=2u trelease=4u tstop=40u

* supplies from zero, 90% at 2.0 us
Vvdd vdd 0 pwl(0 0 0.2u 0 {0.2u + tramp} {vdd})
Vdvdd dvdd 0 pwl(0 0 0.2u 0 {0.2u + tramp} {dvdd})

* reset pin low until trelease, through its buffer
Vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease + 2n} {dvdd})
Rrst rst_src rst_pin 1k
xrstbuf rst_n rst_pin dvdd 0 sg13g2_buf_1
xrst rst rst_n dvdd 0 sg13g2_inv_1
xrstb rst_b rst dvdd 0 sg13g2_inv_1

* control lines as the sequencer sets them during and after reset
* Both flip phases are on, the servo is held and settle is high while rst_n is low.
Vp1 p1_src 0 0
Rp1 p1_src ctl_p1_b 1k
Vp2 p2_src 0 pwl(0 0 0.2u 0 {0.2u + tramp} {dvdd} {trelease} {dvdd} {trelease + 2n} 0)
Rp2 p2_src ctl_p2 1k
Vhold hold_src 0 pwl(0 0 0.2u 0 {0.2u + tramp} {dvdd} {trelease} {dvdd} {trelease + 2n} 0)
Rhold hold_src ctl_servo_hold 1k
xflip1 flip_p1 ctl_p1_b dvdd 0 sg13g2_inv_2
xflip1b flip_p1_b ctl_p1_b dvdd 0 sg13g2_buf_2
xflip2 flip_p2 ctl_p2 dvdd 0 sg13g2_buf_2
xflip2b flip_p2_b ctl_p2 dvdd 0 sg13g2_inv_2
xclamp clamp 0 dvdd 0 sg13g2_buf_2
xclampb clamp_b 0 dvdd 0 sg13g2_inv_2
xhold hold 0 dvdd 0 sg13g2_buf_1
xservohold servo_hold ctl_servo_hold dvdd 0 sg13g2_buf_1
xservoholdb servo_hold_b ctl_servo_hold dvdd 0 sg13g2_inv_1
* settle stays high through the run, as in the settle phase after reset, since its fall steps the
* servo's load on its bias line, which the ready bench covers and start-up does not
Vsettle settle_src 0 pwl(0 0 0.2u 0 {0.2u + tramp} {dvdd})
Rsettle settle_src ctl_settle 1k
xsettle settle ctl_settle dvdd 0 sg13g2_buf_1
xsettleb settle_b ctl_settle dvdd 0 sg13g2_inv_1

* bias with a meter on every output
xbias vdd 0 m_csa m_servo m_shaper m_blr m_disc bias
Vm_csa m_csa ib_csa 0
Vm_servo m_servo ib_servo 0
Vm_shaper m_shaper ib_shaper 0
Vm_blr m_blr ib_blr 0
Vm_disc m_disc ib_disc 0

* CSA with its boosters, filters and servo, each on a metered supply
xstrip in 0 strip
xcore in csa_out flip_p1 flip_p1_b flip_p2 flip_p2_b sink_g vrf vcs vg2 vg3 n1 n3 vdd_core 0 csa_core
xcsabias n1 n3 vg2 vg3 vcs ib_csa rst vdd_boost 0 csa_bias
xservo in csa_out sink_g servo_hold servo_hold_b settle settle_b rst rst_b vref vrf ib_servo vdd 0 csa_servo
Vm_core vdd vdd_core 0
Vm_boost vdd vdd_boost 0

* the other blocks as the bias loads
xpzc csa_out sh_in vrf vdd 0 pzc
xshaper sh_in shp_out clamp clamp_b vref ib_shaper vdd 0 shaper
xblr shp_out out hold settle settle_b rst rst_b vref ib_blr vdd 0 blr
xdisc out vth disc_o settle_b ib_disc vdd 0 disc
Rth vref vth 10k
Cth vth 0 0.2p
Cload out 0 0.5p

* dead-state copy of the bias at full supply
* Both gates of its core start at the zero-current state, so only the start-up
* leg can bring it up; a ramp alone proves nothing, since leakage starts it too.
Vdead vdd_dead 0 {vdd}
xdead vdd_dead 0 dead_out dead_servo dead_shaper dead_blr dead_disc bias
Vm_dead dead_out dead_csa 0
XMDL1 dead_csa dead_csa 0 0 sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMDL2 dead_servo dead_servo 0 0 sg13_lv_nmos w=2u l=4u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XMDL3 dead_shaper dead_shaper 0 0 sg13_lv_nmos w=2u l=4u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XMDL4 dead_blr dead_blr 0 0 sg13_lv_nmos w=2u l=4u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XMDL5 dead_disc dead_disc 0 0 sg13_lv_nmos w=2u l=4u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
.ic v(xdead.pgate)={vdd} v(xdead.ngate)=0

.control
save v(vdd) i(Vm_csa) i(Vm_servo) i(Vm_shaper) i(Vm_blr) i(Vm_disc) i(Vm_core) i(Vm_boost) i(Vm_dead) v(dead_csa) v(xcsabias.bypass) v(rst)
tran 10n 40u uic

* find when the supply reaches 90%
meas tran supply find v(vdd) at=39u
let level = 0.9*supply
meas tran t90 when v(vdd)=$&level rise=1

* find the last time each current leaves 5% of its final value
let settle_us = 0
foreach meter Vm_csa Vm_servo Vm_shaper Vm_blr Vm_disc Vm_core Vm_boost
  let current = -i($meter)
  meas tran final avg current from=36u to=40u
  let error = abs(current/final - 1)
  let leave = 1
  meas tran leave when error=0.05 cross=last
  let t_us = (leave - t90)*1e6
  echo "$meter: final $&final A, within 5% from $&t_us us after the supply"
  if t_us > settle_us
    let settle_us = t_us
  end
end

* find when the dead-state copy starts
let dead = -i(Vm_dead)
meas tran dead_final avg dead from=36u to=40u
let dead_error = abs(dead/dead_final - 1)
let dead_leave = 1
meas tran dead_leave when dead_error=0.05 cross=last
let dead_start_us = dead_leave*1e6

* find when the filter bypass opens
let level = 0.5*supply
meas tran bypass_off when v(xcsabias.bypass)=$&level fall=last
let bypass_off_us = bypass_off*1e6

* measure how far opening the bypass moves the CSA current
let before_start = bypass_off - 1e-6
meas tran core_before avg i(Vm_core) from=$&before_start to=$&bypass_off
meas tran core_after avg i(Vm_core) from=36u to=40u
let bypass_step_pct = abs(core_after/core_before - 1)*100
print settle_us dead_start_us bypass_off_us bypass_step_pct
.endc
.end
