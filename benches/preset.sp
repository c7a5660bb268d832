algflip preset: the shaper after a power-up reset, from the servo's preset
.include strip.spice
.include ../circuits/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* shortest power-up reset, as in the jump bench
* rst_n rises 100 us after the 1 us ramp. The preset itself comes within 2 mV of its level 2.9 to
* 5.5 us after the supplies start, and the slow references within 100 us.
.param tramp=1u reset_time=100u
.param trelease={tramp+reset_time}
.csparam reset_end={trelease}

* supplies ramped from zero, so the servo capacitor starts at 0 V
Vvdd vdd 0 pwl(0 0 {tramp} {vdd})
Vdvdd dvdd 0 pwl(0 0 {tramp} {dvdd})

* strip, no hits
xstrip in 0 strip

* channel in reset until trelease, then idle with phase p1 on and the servo counting
* The reset pin alone sets every line to its reset level.
xdut in out vref vth disc ctl_p1_b ctl_p2 ctl_clamp ctl_hold ctl_servo_hold ctl_settle ctl_rst_n vdd dvdd 0 channel_core
Rp1 0 ctl_p1_b 1k
Rp2 0 ctl_p2 1k
Rclamp 0 ctl_clamp 1k
Rhold 0 ctl_hold 1k
Rservo 0 ctl_servo_hold 1k
Rsettle 0 ctl_settle 1k
Vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+2n} {dvdd})
Rrst rst_src ctl_rst_n 1k

* threshold DAC, vref - 22.1 mV, 500 e- at the typical 44.2 uV/e- of the ready channel
Evth vth_ref 0 vref 0 1
Vthoff vth_dac vth_ref dc -22.1m
Rth vth_dac vth 10k
Cth vth 0 0.2p

* peak detector load
Cload out 0 0.5p

.control
save v(out) v(vth) v(xdut.xservo.m) v(xdut.xservo.vpre)
let run_end = reset_end + 32e-6
let window_start = reset_end + 0.1e-6
let window_end = reset_end + 30e-6
tran 10n $&run_end

* how close the preset came, then the margin to the threshold after the release
meas tran preset_v find v(xdut.xservo.m) at=$&reset_end
meas tran replica_v find v(xdut.xservo.vpre) at=$&reset_end
let preset_error_mv = (preset_v - replica_v)*1e3
let margin = v(out) - v(vth)
meas tran margin_min min margin from=$&window_start to=$&window_end
let margin_mv = margin_min*1e3
print preset_error_mv margin_mv
.endc
.end
