algflip preset: the shaper after reset, from the servo's preset
.include strip.spice
.include ../circuits/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* strip, no hits
xstrip in 0 strip

* channel with the sequencer's reset levels until 2 us, then idle
* In reset every line is high but flip_p1, whose line is inverted.
xdut in out vref vth disc ctl_p1_b ctl_p2 ctl_clamp ctl_hold ctl_servo_hold ctl_rst_n vdd dvdd 0 channel_core
Vp1 p1_src 0 0
Rp1 p1_src ctl_p1_b 1k
Vp2 p2_src 0 pwl(0 {dvdd} 2u {dvdd} 2.002u 0)
Rp2 p2_src ctl_p2 1k
Vclamp clamp_src 0 pwl(0 {dvdd} 2u {dvdd} 2.002u 0)
Rclamp clamp_src ctl_clamp 1k
Vhold hold_src 0 pwl(0 {dvdd} 2u {dvdd} 2.002u 0)
Rhold hold_src ctl_hold 1k
Vservo servo_src 0 pwl(0 {dvdd} 2u {dvdd} 2.002u 0)
Rservo servo_src ctl_servo_hold 1k
Vrst rst_src 0 pwl(0 0 2u 0 2.002u {dvdd})
Rrst rst_src ctl_rst_n 1k

* threshold DAC, vref - 22.7 mV, 500 e- at the typical 45.4 uV/e- of the extracted core
Evth vth_ref 0 vref 0 1
Vthoff vth_dac vth_ref dc -22.7m
Rth vth_dac vth 10k
Cth vth 0 0.2p

* peak detector load
Cload out 0 0.5p

.nodeset v(xdut.xbias.pgate)={vdd-0.5} v(xdut.xbias.ngate)=0.31 v(xdut.xbias.nsource)=0.07 v(xdut.xbias.startup)=0.03
+ v(in)={vdd-0.46} v(xdut.csa_out)={vdd-0.46} v(vref)={vdd-0.46} v(xdut.xservo.vrep)={vdd-0.46}

.control
save v(out) v(vth) v(xdut.csa_out) v(in) v(xdut.sink_g)
tran 10n 32u

* the margin to the threshold after the release, and where out goes
let margin = v(out) - v(vth)
meas tran margin_min min margin from=2.1u to=32u
meas tran out_release find v(out) at=2u
meas tran out_late avg v(out) from=10u to=32u
let margin_mv = margin_min*1e3
let rise_mv = (out_late - out_release)*1e3
print margin_mv rise_mv
.endc
.end
