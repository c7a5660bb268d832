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

* threshold DAC, vref - 22.5 mV, 500 e- at the typical 44.9 uV/e-
Evth vth_ref 0 vref 0 1
Vthoff vth_dac vth_ref dc -22.5m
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
+ v(xdut.csa_n3)=0.33 v(xdut.xcsabias.nx)=0.29 v(xdut.xcore.ns)=0.38 v(xdut.xservo.tail)={vdd-0.11}
+ v(xdut.sink_g)=0.52 v(xdut.xservo.o)=0.52 v(xdut.xservo.m)=0.52 v(xdut.xservo.vz)=0.65 v(xdut.xservo.n2)=0.53
+ v(xdut.xservo.nf)=0.3 v(xdut.xservo.xa)=0.42 v(xdut.xservo.oa)=0.24 v(xdut.xservo.ob)=0.24 v(xdut.xservo.dum)=0.45

.control
* measure the pulse
tran 2n 6u
meas tran base avg v(out) from=1u to=1.99u
meas tran low min v(out) from=2u to=5u
meas tran tlow min_at v(out) from=2u to=5u
let peak_mv = (base - low)*1e3
let peaking_us = (tlow - 2e-6)*1e6
let gain_uv_per_e = peak_mv*1e3/2200
print peak_mv peaking_us gain_uv_per_e

* estimate the noise
noise v(out) Ihit dec 20 10 1g 1
setplot noise2
let enc_e = onoise_total/(tran1.peak_mv*1e-3/2200)
print onoise_total enc_e
print all
.endc
.end
