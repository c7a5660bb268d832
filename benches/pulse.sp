algflip pulse: one hit and noise
.include strip.spice
.include ../circuits/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param qe=1.602176634e-19 electrons=2200 thit=2u
.param ihit={electrons*qe/10n}

* supplies
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* strip and hit
xstrip in 0 strip
Ihit 0 in dc 0 ac 1 pulse(0 {ihit} {thit} 1n 1n 9n 1)

* channel, control lines static
xdut in out vref vth disc ctl_p1_b ctl_p2 ctl_clamp ctl_hold ctl_servo_hold ctl_rst_n vdd dvdd 0 channel_core
Vp1 p1_src 0 0
Rp1 p1_src ctl_p1_b 1k
Vp2 p2_src 0 0
Rp2 p2_src ctl_p2 1k
Vclamp clamp_src 0 0
Rclamp clamp_src ctl_clamp 1k
Vhold hold_src 0 0
Rhold hold_src ctl_hold 1k
Vservo servo_src 0 0
Rservo servo_src ctl_servo_hold 1k
Vrst rst_src 0 {dvdd}
Rrst rst_src ctl_rst_n 1k

* threshold DAC, vref - 22.7 mV, 500 e- at the typical 45.4 uV/e- of the extracted core
Evth vth_ref 0 vref 0 1
Vthoff vth_dac vth_ref dc -22.7m
Rth vth_dac vth 10k
Cth vth 0 0.2p

* peak detector load
Cload out 0 0.5p

* start every loop near its solution, since the servo gain defeats gmin stepping;
* 0.5 TOhm from each node to ground (about 1 pA) lets source stepping finish
* The input level and the sink gate move with the corner, which the supply
* tells apart, and a sink gate guess 80 mV off fails at slow_cold.
.option rshunt=5e11
.param vin_guess={vdd - 0.43 - 0.5*(1.2 - vdd)} vsink_guess={0.52 + 0.7*(1.2 - vdd)}
.if (start_sweep == 0)
.nodeset v(in)={vin_guess} v(xdut.csa_out)={vin_guess} v(vref)={vin_guess} v(xdut.xservo.vrep)={vin_guess}
+ v(xdut.vrf)={vdd-0.65} v(xdut.csa_n1)={vdd-0.2} v(xdut.xcsabias.vref1)={vdd-0.2} v(xdut.csa_vg2)={vdd-0.8}
+ v(xdut.xcsabias.vcp)={vdd-0.75} v(xdut.xcsabias.s1)={vdd-0.55} v(xdut.xcsabias.na)={vdd-0.16} v(xdut.csa_vg3)=0.72
+ v(xdut.csa_n3)=0.33 v(xdut.xcsabias.nx)=0.29 v(xdut.xservo.tail)={vdd-0.11}
+ v(xdut.sink_g)={vsink_guess} v(xdut.xservo.o)={vsink_guess} v(xdut.xservo.m)={vsink_guess}
+ v(xdut.xservo.xa)=0.42 v(xdut.xservo.oa)=0.24 v(xdut.xservo.ob)=0.24 v(xdut.xservo.dum)=0.45
+ v(xdut.shp_out)={vin_guess-0.013} v(out)={vin_guess-0.013}
.else
.ic v(in)={start1+start1_lo*1e-5} v(xdut.csa_out)={start2+start2_lo*1e-5}
+ v(xdut.sink_g)={start3+start3_lo*1e-5} v(xdut.vrf)={start4+start4_lo*1e-5}
.endif

* find a working operating point, retrying another sink gate guess
* The servo has a second, latched solution (sink off, csa_out at the rail), and
* slow_cold and slow_hot need guesses 0.15 V apart at the same supply. Each
* guess is tried by a 2 ns transient, whose first point is the operating point
* that the hit's transient starts from. Where every guess fails, start.inc
* starts the transient from a temperature sweep.
.control
set start_nodes = ( in xdut.csa_out xdut.sink_g xdut.vrf )
set start_needed = 1
tran 1n 2n
let offset_mv = abs(v(xdut.csa_out)[0] - v(in)[0])*1e3
foreach guess 0.46 0.60
  if offset_mv > 10
    alterparam vsink_guess = $guess
    reset
    tran 1n 2n
    let offset_mv = abs(v(xdut.csa_out)[0] - v(in)[0])*1e3
    echo "sink gate guess $guess V: csa_out $&offset_mv mV from in"
  end
end
if offset_mv < 10
  set start_needed = 0
end
.endc
.include start.inc

* run the hit
* The transient's first point is its operating point.
.control
if $start_needed = 1 and $start_ok = 0
  echo "pulse: no working operating point, no figure"
  quit
end
tran 2n 6u
let offset_mv = abs(v(xdut.csa_out)[0] - v(in)[0])*1e3
print offset_mv
if offset_mv > 10
  echo "pulse: the transient started $&offset_mv mV off, no figure"
  quit
end

* measure the pulse
meas tran base avg v(out) from=1u to=1.99u
meas tran low min v(out) from=2u to=5u
meas tran tlow min_at v(out) from=2u to=5u
let peak_mv = (base - low)*1e3
let peaking_us = (tlow - 2e-6)*1e6
let gain_uv_per_e = peak_mv*1e3/2200
print peak_mv peaking_us gain_uv_per_e

* measure the idle supply power
meas tran vdd_current avg i(Vvdd) from=1u to=1.99u
meas tran dvdd_current avg i(Vdvdd) from=1u to=1.99u
meas tran vdd_level avg v(vdd) from=1u to=1.99u
meas tran dvdd_level avg v(dvdd) from=1u to=1.99u
let idle_power_mw = -(vdd_current*vdd_level + dvdd_current*dvdd_level)*1e3
print idle_power_mw

* find the clamp release of this hit and the next hit's peak
* The release comes 43 clock counts after the synchronised disc edge, which
* lags the edge by 1 to 2 cycles of 25 ns. The next hit comes 2 us later.
meas tran tdisc when v(disc)={dvdd/2} rise=1 from=2u
let release_us = (tdisc - 2e-6)*1e6 + (43 + 1.5)*0.025
let delay_us = peaking_us + 2 - release_us

* read the step response from csa_out to out at that delay
meas tran csa_base avg v(xdut.csa_out) from=1u to=1.99u
meas tran csa_step avg v(xdut.csa_out) from=2.2u to=2.4u
meas tran out_late find v(out) at={2e-6 + delay_us*1e-6}
let step_share = (base - out_late)/(base - low)
let csa_uv_per_e = (csa_base - csa_step)*1e6/2200
print release_us delay_us csa_uv_per_e step_share

* measure the CSA's lag, its half step against the middle of the hit
let csa_half = (csa_base + csa_step)/2
meas tran tcsa when v(xdut.csa_out)=$&csa_half fall=1 from=2u
let csa_lag_ns = (tcsa - 2.005e-6)*1e9
print csa_lag_ns

* keep the figures that the noise plots need
* A retried operating point renumbers the plots, so they travel as variables.
set peak_keep = $&peak_mv
set csa_keep = $&csa_uv_per_e
set share_keep = $&step_share
set line_keep = $&dvdd_level
let f_low = 1/(2*pi*delay_us*1e-6)
set low_keep = $&f_low

* Each noise analysis solves its own operating point, which at slow_cold can land
* in the transient start's end point. An op before each one, and one after the
* last, must each find csa_out within 10 mV of in, or no noise figure is printed.
* A start from the temperature sweep serves only the transient, so none runs then.
set noise_ok = 1
if $start_needed = 1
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
  op
  if abs(v(xdut.csa_out) - v(in)) > 0.01
    set noise_ok = 0
  end
  noise v(xdut.csa_out) Ihit dec 20 $low_keep 1g 1
  let csa_noise_uv = onoise_total*1e6
  let release_csa_e = csa_noise_uv/$csa_keep*$share_keep
  set csa_noise_keep = $&csa_noise_uv
  set release_csa_keep = $&release_csa_e
  alter vclamp dc = $line_keep
  op
  if abs(v(xdut.csa_out) - v(in)) > 0.01
    set noise_ok = 0
  end
  noise v(xdut.csa_out, xdut.sh_in) Ihit dec 20 $low_keep 1g 1
  alter vclamp dc = 0
  let sampled_uv = onoise_total*1e6
  let release_e = sampled_uv/$csa_keep*$share_keep
  set sampled_keep = $&sampled_uv
  set release_keep = $&release_e

  * estimate the noise at out
  op
  if abs(v(xdut.csa_out) - v(in)) > 0.01
    set noise_ok = 0
  end
  noise v(out) Ihit dec 20 10 1g 1
  let noise_e = onoise_total/($peak_keep*1e-3/2200)
  let enc_e = sqrt(noise_e^2 + $release_keep^2)
  set noise_plot = $curplot
  op
  if abs(v(xdut.csa_out) - v(in)) > 0.01
    set noise_ok = 0
  end
end

* report the noise only from working operating points
if $noise_ok = 1
  setplot $noise_plot
  let csa_noise_uv = $csa_noise_keep
  let release_csa_e = $release_csa_keep
  let sampled_uv = $sampled_keep
  let release_e = $release_keep
  print csa_noise_uv release_csa_e sampled_uv release_e
  print onoise_total noise_e enc_e
  echo "noise at out by device"
  print all
else
  echo "pulse: no working operating point for the noise analyses, no noise figure"
end
.endc
.end
