algflip recovery: the restorer from an empty coupling capacitor
.include strip.spice
.include ../circuits/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param treset=2u vstart=0 reset_level={dvdd}

* supplies
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* strip, no hit
xstrip in 0 strip

* channel, control lines static in the idle state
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

* power-on reset, released after treset
* The operating point that gives the rest levels is taken with reset_level high, so without reset.
Vrst rst_src 0 pulse({reset_level} {dvdd} {treset} 1n 1n 1 2)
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
.option rshunt=5e11
.nodeset v(in)={vdd-0.46} v(xdut.csa_out)={vdd-0.46} v(vref)={vdd-0.46} v(xdut.xservo.vrep)={vdd-0.46}
+ v(xdut.vrf)={vdd-0.65} v(xdut.csa_n1)={vdd-0.2} v(xdut.xcsabias.vref1)={vdd-0.2} v(xdut.csa_vg2)={vdd-0.8}
+ v(xdut.xcsabias.vcp)={vdd-0.75} v(xdut.xcsabias.s1)={vdd-0.55} v(xdut.xcsabias.na)={vdd-0.16} v(xdut.csa_vg3)=0.72
+ v(xdut.csa_n3)=0.33 v(xdut.xcsabias.nx)=0.29 v(xdut.xservo.tail)={vdd-0.11}
+ v(xdut.sink_g)=0.52 v(xdut.xservo.o)=0.52 v(xdut.xservo.m)=0.52
+ v(xdut.xservo.xa)=0.42 v(xdut.xservo.oa)=0.24 v(xdut.xservo.ob)=0.24 v(xdut.xservo.dum)=0.45

* Start out where the supply ramp leaves it with the coupling capacitor empty.
* shp_out rises to its rest level through the 5.5 pF into the 0.5 pF load and the input gates, so out
* lags by about 9% of that level. The control section reads the level from an operating point.
.ic v(out)={vstart}

.control
* find the rest levels
op
let shp_start = v(xdut.shp_out)
let vbl_start = v(vref)
let out_rest = v(out)
echo "recovery: shp_out rests at $&shp_start V, out at $&out_rest V, vref at $&vbl_start V"
let cap_rest = out_rest - shp_start
set out_rest = "$&out_rest"
set cap_rest = "$&cap_rest"
let out_start = 0.91*shp_start
alterparam vstart = $&out_start
alterparam reset_level = 0
reset

* run from the empty capacitor
tran 10n 20u
let thr = 0.5*v(dvdd)[0]
* Follow shp_out in the baseline, since the servo's reset preset moves the whole shaper for
* milliseconds. The baseline is then shp_out plus the coupling capacitor's rest voltage.
let base = $out_rest
let cap_base = $cap_rest
meas tran vbl avg v(vref) from=18u to=20u
meas tran out_end avg v(out) from=18u to=20u
meas tran shp_end avg v(xdut.shp_out) from=18u to=20u
let start_mv = abs(v(out)[0] - v(xdut.shp_out)[0] - cap_base)*1e3
let end_mv = (out_end - shp_end - cap_base)*1e3
let shaper_mv = (shp_end - v(xdut.shp_out)[0])*1e3
echo "recovery: out starts $&start_mv mV from its baseline and ends $&end_mv mV from it; shp_out has moved $&shaper_mv mV"

* find the last time out is more than 1 mV from its baseline
echo "recovery: scanning out against its baseline"
linearize v(out) v(xdut.shp_out) v(disc)
let far = abs(v(out) - v(xdut.shp_out) - tran1.cap_base) gt 1e-3
let far2 = abs(v(out) - v(xdut.shp_out) - tran1.cap_base) gt 2e-3
let high = v(disc) gt tran1.thr
let n = length(far)
let k = 0
let last_far = 0
let last_far2 = 0
let last_high = 0
while k < n
  if far[k] > 0
    let last_far = k
  end
  if far2[k] > 0
    let last_far2 = k
  end
  if high[k] > 0
    let last_high = k
  end
  let k = k + 1
end
let t_far = time[last_far]*1e6
let t_high = time[last_high]*1e6
let t_far2 = time[last_far2]*1e6
echo "recovery: out is last more than 2 mV from its baseline at $&t_far2 us"
set recover = "$&t_far"
set disc_low = "$&t_high"
setplot tran1
let recover_us = $recover
let disc_low_us = $disc_low
print recover_us disc_low_us start_mv
rusage totaltime trantime tranpoints
.endc
.end
