algflip recovery: the restorer from an empty coupling capacitor
.include strip.spice
.include ../circuits/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param treset=2u tfast=30u vstart=0

* supplies
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* strip, no hit
xstrip in 0 strip

* channel, power-on reset for treset, then the settle line for tfast, then idle
xdut in out vref vth disc ctl_p1_b ctl_p2 ctl_clamp ctl_hold ctl_servo_hold ctl_settle ctl_rst_n vdd dvdd 0 channel_core
Rp1 0 ctl_p1_b 1k
Rp2 0 ctl_p2 1k
Rclamp 0 ctl_clamp 1k
Rhold 0 ctl_hold 1k
Rservo 0 ctl_servo_hold 1k
Vsettle settle_src 0 pwl(0 {dvdd} {treset+tfast} {dvdd} {treset+tfast+2n} 0)
Rsettle settle_src ctl_settle 1k
Vrst rst_src 0 pwl(0 0 {treset} 0 {treset+2n} {dvdd})
Rrst rst_src ctl_rst_n 1k

* threshold DAC, vref - 22.1 mV, 500 e- at the typical 44.2 uV/e- of the ready channel
Evth vth_ref 0 vref 0 1
Vthoff vth_dac vth_ref dc -22.1m
Rth vth_dac vth 10k
Cth vth 0 0.2p

* peak detector load
Cload out 0 0.5p

* Start out where the supply ramp leaves it with the coupling capacitor empty.
* shp_out rises to its rest level through the 5.5 pF into the 0.5 pF load and the input gates, so out
* lags by about 9% of that level. The control section reads the level from the reset operating point.
.ic v(out)={vstart}

.control
save v(out) v(xdut.shp_out) v(disc) v(vref)

* find the shaper's level in reset
op
let shp_start = v(xdut.shp_out)
let out_start = 0.91*shp_start
echo "recovery: shp_out rests at $&shp_start V in reset, out starts at $&out_start V"
alterparam vstart = $&out_start
reset

* run from the empty capacitor, past the settle phase
tran 10n 60u 0 20n
let thr = 0.5*v(dvdd)[0]
meas tran out_rest avg v(out) from=55u to=60u
meas tran out_late avg v(out) from=50u to=55u
let drift_mv = abs(out_rest - out_late)*1e3
let start_mv = abs(v(out)[0] - out_rest)*1e3
echo "recovery: out starts $&start_mv mV from its rest level and drifts $&drift_mv mV over the last 10 us"

* find the last time out is more than 1 mV from its rest level, and disc's last high
let far = abs(v(out) - out_rest) gt 1e-3
let high = v(disc) gt thr
meas tran t_far when far=0.5 cross=last
meas tran t_high when high=0.5 cross=last
let recover_us = t_far*1e6
let disc_low_us = t_high*1e6
if drift_mv < 0.5
  print recover_us disc_low_us start_mv
else
  echo "recovery: out had not settled by 60 us, no figure"
end
rusage totaltime
.endc
.end
