algflip hold: drift of the held leakage sink
.include strip.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* strip and a 50 pA leakage step for the sink's transconductance
xstrip in 0 strip
Iextra 0 in dc 0

* CSA, servo and their bias with the pole-zero network as the load
* The servo's own loop and its held node are all that this bench judges, so the
* shaper and what follows it are left out to keep the operating point well posed.
xbias vdd 0 ib_csa ib_servo ib_shaper ib_blr ib_disc bias
xcore in csa_out flip_p1 flip_p1_b flip_p2 flip_p2_b sink_g vrf csa_vcs csa_vg2 csa_vg3 csa_n1 csa_n3 vdd 0 csa_core
xcsabias csa_n1 csa_n3 csa_vg2 csa_vg3 csa_vcs ib_csa rst vdd 0 csa_bias
xservo in csa_out sink_g servo_hold servo_hold_b rst rst_b vbl vrf ib_servo vdd 0 csa_servo
xpzc csa_out sh_in vrf vdd 0 pzc
Cw_in in 0 25f
Cw_csa_out csa_out 0 15f

* bias outputs of the blocks left out, into diodes as in those blocks
XMshaper ib_shaper ib_shaper 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMblr ib_blr ib_blr 0 0 sg13_lv_nmos w=4u l=2u ng=2 as=0.8p ad=0.6p ps=6u pd=4u
XMdisc ib_disc ib_disc 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u

* control lines through 1 kOhm, phase p1 on, servo running until the leakage analysis
Vhigh line_high 0 {dvdd}
Rp1 line_high flip_p1 1k
Rp1b 0 flip_p1_b 1k
Rp2 0 flip_p2 1k
Rp2b line_high flip_p2_b 1k
Vservo servo_src 0 dc 0
Rsh servo_src servo_hold 1k
Vservob servob_src 0 dc {dvdd}
Rshb servob_src servo_hold_b 1k
Rrst 0 rst 1k
Rrstb line_high rst_b 1k

* held-node probes
* Rforce is open until the leakage analysis, which holds the node at its running level through it.
Vforce force 0 dc 0
Rforce force xservo.m 1e20

* No rshunt here: its picoampere per node would swamp the held node's femtoamperes.
.nodeset v(xbias.pgate)={vdd-0.5} v(xbias.ngate)=0.31 v(xbias.nsource)=0.07 v(xbias.startup)=0.03
+ v(in)={vdd-0.46} v(csa_out)={vdd-0.46} v(vbl)={vdd-0.46} v(xservo.vrep)={vdd-0.46}
+ v(sink_g)=0.52 v(xservo.o)=0.52 v(xservo.m)=0.52

.control
* measure the sink's transconductance with the servo running
dc iextra 0 50p 10p
let held_v = v(xservo.m)[0]
let line_high = v(dvdd)[0]
let sink_gm_ns = 50e-12/(v(xservo.m)[5] - held_v)*1e9

* read the held capacitance, the integrator and the sink_g pole capacitor
let held_pf = (@c.xservo.xcs.c1[capacitance] + @c.xservo.xcp.c1[capacitance])*1e12

* hold the servo and measure the leakage into the held node at its running level
alter vservo dc = $&dc1.line_high
alter vservob dc = 0
alter vforce dc = $&dc1.held_v
alter rforce = 1
op
let leak_fa = -i(vforce)*1e15
let offset_mv = (v(csa_out) - v(in))*1e3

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
