algflip hold: drift of the held leakage sink
.include strip.spice
.include ../circuits/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* strip and a 5 pA leakage step for the sink's transconductance
xstrip in 0 strip
Iextra 0 in dc 0

* channel, servo running until the leakage analysis
xdut in out vref vth disc ctl_p1_b ctl_p2 ctl_clamp ctl_hold ctl_servo_hold ctl_rst_n vdd dvdd 0 channel_core
Vp1 p1_src 0 0
Rp1 p1_src ctl_p1_b 1k
Vp2 p2_src 0 0
Rp2 p2_src ctl_p2 1k
Vclamp clamp_src 0 0
Rclamp clamp_src ctl_clamp 1k
Vhold hold_src 0 0
Rhold hold_src ctl_hold 1k
Vservo servo_src 0 dc 0
Rservo servo_src ctl_servo_hold 1k
Vrst rst_src 0 {dvdd}
Rrst rst_src ctl_rst_n 1k

* threshold below every pulse and the peak detector load
Vth vth_src 0 0.2
Rth vth_src vth 10k
Cload out 0 0.5p

* held-node probes
* Rforce is open until the leakage analysis, which holds the node at its running level through it.
Vforce force 0 dc 0
Rforce force xdut.xservo.m 1e20

* No rshunt here: its picoampere per node would swamp the held node's femtoamperes.
.nodeset v(xdut.xbias.pgate)={vdd-0.5} v(xdut.xbias.ngate)=0.31 v(xdut.xbias.nsource)=0.07 v(xdut.xbias.startup)=0.03
+ v(in)={vdd-0.46} v(xdut.csa_out)={vdd-0.46} v(vref)={vdd-0.46} v(xdut.xservo.vrep)={vdd-0.46}
+ v(xdut.sink_g)=0.52 v(xdut.xservo.o)=0.52 v(xdut.xservo.m)=0.52

.control
* measure the sink's transconductance with the servo running
dc iextra 0 5p 1p
let held_v = v(xdut.xservo.m)[0]
let line_high = v(dvdd)[0]
let sink_gm_ns = 5e-12/(v(xdut.xservo.m)[5] - held_v)*1e9

* read the held capacitance, the integrator and the sink_g pole capacitor
let held_pf = (@c.xdut.xservo.xcs.c1[capacitance] + @c.xdut.xservo.xcp.c1[capacitance])*1e12

* hold the servo and measure the leakage into the held node at its running level
alter vservo dc = $&dc1.line_high
alter vforce dc = $&dc1.held_v
alter rforce = 1
op
let leak_fa = -i(vforce)*1e15
let offset_mv = (v(xdut.csa_out) - v(in))*1e3

* report the drift of the sink current
* A held state whose CSA is off balance, or a sink that does not follow the leakage, means a failed operating point.
if abs(offset_mv) < 5 and dc1.sink_gm_ns > 0.5 and dc1.sink_gm_ns < 100
  let drift_pa_per_s = abs(leak_fa*1e-15/(dc1.held_pf*1e-12)*dc1.sink_gm_ns*1e-9)*1e12
  print dc1.held_v dc1.sink_gm_ns dc1.held_pf offset_mv leak_fa drift_pa_per_s
else
  echo "hold: the held state or the transconductance sweep did not converge, no figure"
  print dc1.sink_gm_ns offset_mv leak_fa
end
.endc
.end
