algflip pulse: one hit and noise
.include strip.spice
.include ../circuits/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param qe=1.602176634e-19 electrons=2200
.param trelease=1u tfast=30u thit=301u
.param ihit={electrons*qe/10n}

* supplies
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* strip and hit
xstrip in 0 strip
Ihit 0 in dc 0 ac 1 pulse(0 {ihit} {thit} 1n 1n 9n 1)

* channel, reset until trelease, settle line for tfast, then idle
* The dc value of each stepped line is its idle level, which the noise analyses' operating points take.
xdut in out vref vth disc ctl_p1_b ctl_p2 ctl_clamp ctl_hold ctl_servo_hold ctl_settle ctl_rst_n vdd dvdd 0 channel_core
Rp1 0 ctl_p1_b 1k
Rp2 0 ctl_p2 1k
Vclamp clamp_src 0 0
Rclamp clamp_src ctl_clamp 1k
Rhold 0 ctl_hold 1k
Vservo servo_src 0 0
Rservo servo_src ctl_servo_hold 1k
Vsettle settle_src 0 dc 0 pwl(0 {dvdd} {trelease+tfast} {dvdd} {trelease+tfast+2n} 0)
Rsettle settle_src ctl_settle 1k
Vrst rst_src 0 dc {dvdd} pwl(0 0 {trelease} 0 {trelease+2n} {dvdd})
Rrst rst_src ctl_rst_n 1k

* threshold DAC, vref - 22.1 mV, 500 e- at the typical 44.2 uV/e- of the ready channel
Evth vth_ref 0 vref 0 1
Vthoff vth_dac vth_ref dc -22.1m
Rth vth_dac vth 10k
Cth vth 0 0.2p

* peak detector load
Cload out 0 0.5p

* time points every 5 ns from the hit on, for the peak and its time
* The sawtooth's corners are breakpoints; it loads nothing but its own resistor.
Vgrid grid 0 pwl(0 0 2.5n 1m 5n 0) r=0 td={thit}
Rgrid grid 0 1k

* counting-state holds for the noise analyses
* During the transient each hold is 1 TOhm with a 1 uH inductor, which the solver handles at any
* step. The control section then sets the source to the level that the transient reached, the
* resistor to 1 Ohm and the inductor to 1e15 H, which is open at every analysed frequency.
Vkeep_in keep_in_src 0 dc {vdd/2}
Rkeep_in keep_in_src keep_in 1e12
Lkeep_in keep_in in 1u
Vkeep_out keep_out_src 0 dc {vdd/2}
Rkeep_out keep_out_src keep_out 1e12
Lkeep_out keep_out xdut.csa_out 1u
Vkeep_servo keep_servo_src 0 dc {vdd/2}
Rkeep_servo keep_servo_src keep_servo 1e12
Lkeep_servo keep_servo xdut.xservo.m 1u
* The CSA's bias filters settle over hundreds of microseconds after their bypass opens, so their
* nodes are held at the transient's levels too, and the operating point keeps the CSA current that
* the transient had.
Vkeep_vcs keep_vcs_src 0 dc {vdd/2}
Rkeep_vcs keep_vcs_src keep_vcs 1e12
Lkeep_vcs keep_vcs xdut.csa_vcs 1u
Vkeep_ref keep_ref_src 0 dc {vdd/2}
Rkeep_ref keep_ref_src keep_ref 1e12
Lkeep_ref keep_ref xdut.xcsabias.vref1f 1u

.control

* run from reset to the hit and past its peak
tran 10n 306u 0 100n
let t0 = 301e-6

* keep the pulse for the datasheet plot
wrdata pulse_out.data v(out) v(xdut.shp_out) v(xdut.csa_out)

* check that the channel is ready before the hit
let gap = v(xdut.csa_out) - v(in)
meas tran gap_a avg gap from=295u to=297u
meas tran gap_b avg gap from=298u to=300u
meas tran out_a avg v(out) from=295u to=297u
meas tran out_b avg v(out) from=298u to=300u
let gap_drift_mv = abs(gap_b - gap_a)*1e3
let out_drift_mv = abs(out_b - out_a)*1e3
let gap_mv = gap_b*1e3
print gap_mv gap_drift_mv out_drift_mv
set ready = 1
if gap_drift_mv > 0.2 or out_drift_mv > 0.5 or abs(gap_mv) > 10
  set ready = 0
  echo "pulse: the channel is not ready before the hit, no figure"
  quit
end

* measure the pulse
meas tran base avg v(out) from=300u to=300.99u
meas tran low min v(out) from=301u to=304u
meas tran tlow min_at v(out) from=301u to=304u
let peak_mv = (base - low)*1e3
let peaking_us = (tlow - t0)*1e6
let gain_uv_per_e = peak_mv*1e3/2200
print peak_mv peaking_us gain_uv_per_e

* measure the idle supply power
meas tran vdd_current avg i(Vvdd) from=300u to=300.99u
meas tran dvdd_current avg i(Vdvdd) from=300u to=300.99u
meas tran vdd_level avg v(vdd) from=300u to=300.99u
meas tran dvdd_level avg v(dvdd) from=300u to=300.99u
let idle_power_mw = -(vdd_current*vdd_level + dvdd_current*dvdd_level)*1e3
print idle_power_mw

* find the clamp release of this hit and the next hit's peak
* The release comes 43 clock counts after the synchronised disc edge, which
* lags the edge by 1 to 2 cycles of 25 ns. The next hit comes 2 us later.
meas tran tdisc when v(disc)={dvdd/2} rise=1 from=301u
let release_us = (tdisc - t0)*1e6 + (43 + 1.5)*0.025
let delay_us = peaking_us + 2 - release_us

* read the step response from csa_out to out at that delay
meas tran csa_base avg v(xdut.csa_out) from=300u to=300.99u
meas tran csa_step avg v(xdut.csa_out) from=301.2u to=301.4u
let t_late = t0 + delay_us*1e-6
meas tran out_late find v(out) at=$&t_late
let step_share = (base - out_late)/(base - low)
let csa_uv_per_e = (csa_base - csa_step)*1e6/2200
print release_us delay_us csa_uv_per_e step_share

* measure the CSA's lag, its half step against the middle of the hit
let csa_half = (csa_base + csa_step)/2
meas tran tcsa when v(xdut.csa_out)=$&csa_half fall=1 from=301u
let csa_lag_ns = (tcsa - t0 - 5e-9)*1e9
print csa_lag_ns

* hold the counting state where the transient left it before the hit
* The servo is held, as at 500 kcps, and its node is held at the level that the sink gate
* reached, since the integrator still carries a little current at the end of the settle.
meas tran keep_in_v find v(in) at=300.9u
meas tran keep_out_v find v(xdut.csa_out) at=300.9u
meas tran keep_servo_v find v(xdut.sink_g) at=300.9u
meas tran keep_vcs_v find v(xdut.csa_vcs) at=300.9u
meas tran keep_ref_v find v(xdut.xcsabias.vref1f) at=300.9u
set peak_keep = $&peak_mv
set csa_keep = $&csa_uv_per_e
set share_keep = $&step_share
set line_keep = $&dvdd_level
set keep_in = $&keep_in_v
set keep_out = $&keep_out_v
set keep_servo = $&keep_servo_v
let f_low = 1/(2*pi*delay_us*1e-6)
set low_keep = $&f_low
alter vkeep_in dc = $keep_in
alter vkeep_out dc = $keep_out
alter vkeep_servo dc = $keep_servo
alter vkeep_vcs dc = $&keep_vcs_v
alter vkeep_ref dc = $&keep_ref_v
alter rkeep_vcs = 1
alter rkeep_ref = 1
alter lkeep_vcs = 1e15
alter lkeep_ref = 1e15
alter rkeep_in = 1
alter rkeep_out = 1
alter rkeep_servo = 1
alter lkeep_in = 1e15
alter lkeep_out = 1e15
alter lkeep_servo = 1e15
alter vservo dc = $line_keep

* check the holds
* The hold on in must carry under 2% of the sink's current, which an operating point with the
* sink's gate held at 0 V gives as the change of that hold's current, and the one on csa_out
* under 1 uA.
alter vkeep_servo dc = 0
op
let hold_off_pa = i(lkeep_in)*1e12
set hold_off_keep = $&hold_off_pa
alter vkeep_servo dc = $keep_servo
op
let hold_in_pa = i(lkeep_in)*1e12
let hold_out_ua = i(lkeep_out)*1e6
let hold_servo_pa = i(lkeep_servo)*1e12
let sink_pa = abs($hold_off_keep - hold_in_pa)
print hold_in_pa hold_out_ua hold_servo_pa sink_pa
set sink_keep = $&sink_pa
set noise_ok = 1
if abs(hold_in_pa) > 0.02*sink_pa or abs(hold_out_ua) > 1
  set noise_ok = 0
end

if $noise_ok = 1
  * estimate the noise that the release samples
  * While clamped, stage 1 holds sh_in, and the charge on Cpz follows csa_out
  * against sh_in as far as the clamped stage can track it. The release freezes
  * that charge, so the sampled noise is that of v(csa_out, sh_in) with the clamp
  * on. Noise slower than the delay from the release to the peak is still there
  * at the peak, and the shaper's differentiator removes it, so the sampled part
  * starts at 1/(2 pi delay). The noise of csa_out itself, unclamped, is printed
  * beside it.
  noise v(xdut.csa_out) Ihit dec 20 $low_keep 1g 1
  let csa_noise_uv = onoise_total*1e6
  let release_csa_e = csa_noise_uv/$csa_keep*$share_keep
  set csa_noise_keep = $&csa_noise_uv
  set release_csa_keep = $&release_csa_e
  alter vclamp dc = $line_keep
  op
  let hold_clamped_pa = i(lkeep_in)*1e12
  if abs(hold_clamped_pa) > 0.02*$sink_keep
    set noise_ok = 0
  end
  noise v(xdut.csa_out, xdut.sh_in) Ihit dec 20 $low_keep 1g 1
  set release_plot = $curplot
  alter vclamp dc = 0
  let sampled_uv = onoise_total*1e6
  let release_e = sampled_uv/$csa_keep*$share_keep
  set sampled_keep = $&sampled_uv
  set release_keep = $&release_e

  * estimate the noise at out
  noise v(out) Ihit dec 20 10 1g 1
  let noise_e = onoise_total/($peak_keep*1e-3/2200)
  let enc_e = sqrt(noise_e^2 + $release_keep^2)
  set noise_plot = $curplot
end

* report the noise only from the held counting state
if $noise_ok = 1
  let csa_noise_uv = $csa_noise_keep
  let release_csa_e = $release_csa_keep
  let sampled_uv = $sampled_keep
  let release_e = $release_keep
  print csa_noise_uv release_csa_e sampled_uv release_e
  print onoise_total noise_e enc_e

  * print the release sample by device ahead of the list that noise_share.py reads
  echo "sampled noise at the release by device"
  setplot $release_plot
  print all
  setplot $noise_plot
  echo "noise at out by device"
  print all
else
  echo "pulse: a hold carried too much current, no noise figure"
end
.endc
.end
