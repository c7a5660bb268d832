algflip hold: drift of the held leakage sink
.include strip.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* strip and a 50 pA leakage step for the sink's transconductance
xstrip in 0 strip
Iextra 0 in pwl(0 0 300u 0 300.1u 50p)

* CSA, servo and their bias with the pole-zero network as the load
* The servo's own loop and its held node are all that this bench judges, so the
* shaper and what follows it are left out.
xbias vdd 0 ib_csa ib_servo ib_shaper ib_blr ib_disc bias
xcore in csa_out flip_p1 flip_p1_b flip_p2 flip_p2_b sink_g vrf csa_vcs csa_vg2 csa_vg3 csa_n1 csa_n3 vdd 0 csa_core
xcsabias csa_n1 csa_n3 csa_vg2 csa_vg3 csa_vcs ib_csa bias_rst vdd 0 csa_bias
xservo in csa_out sink_g servo_hold servo_hold_b settle settle_b rst rst_b vbl vrf ib_servo vdd 0 csa_servo
xpzc csa_out sh_in vrf vdd 0 pzc
Cw_in in 0 25f
Cw_csa_out csa_out 0 15f

* bias outputs of the blocks left out, into diodes as in those blocks
XMshaper ib_shaper ib_shaper 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMblr ib_blr ib_blr 0 0 sg13_lv_nmos w=4u l=2u ng=2 as=0.8p ad=0.6p ps=6u pd=4u
XMdisc ib_disc ib_disc 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u

* control lines through 1 kOhm with 2 ns edges
* Reset until 2 us (both flip phases on, servo held, preset, fast mode), then phase p1 with the
* servo running in its fast mode, as in the sequencer's settle phase.
Vp2 p2_src 0 pwl(0 {dvdd} 2u {dvdd} 2.002u 0)
Rp2 p2_src flip_p2 1k
Vp2b p2b_src 0 pwl(0 0 2u 0 2.002u {dvdd})
Rp2b p2b_src flip_p2_b 1k
Vp1 p1_src 0 dc {dvdd}
Rp1 p1_src flip_p1 1k
Vp1b p1b_src 0 dc 0
Rp1b p1b_src flip_p1_b 1k
Vservo servo_src 0 pwl(0 {dvdd} 2u {dvdd} 2.002u 0)
Rsh servo_src servo_hold 1k
Vservob servob_src 0 pwl(0 0 2u 0 2.002u {dvdd})
Rshb servob_src servo_hold_b 1k
Vrst rst_src 0 pwl(0 {dvdd} 2u {dvdd} 2.002u 0)
Rrst rst_src rst 1k
Vbiasrst biasrst_src 0 pwl(0 {dvdd} 2u {dvdd} 2.002u 0)
Rbiasrst biasrst_src bias_rst 1k
Vrstb rstb_src 0 pwl(0 0 2u 0 2.002u {dvdd})
Rrstb rstb_src rst_b 1k
Vset set_src 0 dc {dvdd}
Rset set_src settle 1k
Vsetb setb_src 0 dc 0
Rsetb setb_src settle_b 1k

* held-node probe
* Rforce is open until the leakage analysis, which holds the node at its running level through it.
Vforce force 0 dc {vdd/2}
Rforce force xservo.m 1e12

.control
* settle from reset, then measure the sink's transconductance from the 50 pA step
* The reset state is well posed, so the transient starts from a plain operating point.
save v(xservo.m) v(in) v(csa_out) v(dvdd) i(vforce)
tran 20n 600u
meas tran held_v avg v(xservo.m) from=290u to=300u
meas tran held_early avg v(xservo.m) from=270u to=280u
meas tran stepped_v avg v(xservo.m) from=590u to=600u
meas tran stepped_early avg v(xservo.m) from=570u to=580u
let offset_wave = v(csa_out) - v(in)
meas tran offset_run avg offset_wave from=290u to=300u
meas tran line_high find v(dvdd) at=100u
let sink_gm_ns = 50e-12/(stepped_v - held_v)*1e9
let creep_pct = abs((held_v - held_early) + (stepped_v - stepped_early))/abs(stepped_v - held_v)*100
let offset_run_mv = offset_run*1e3
print held_v sink_gm_ns creep_pct offset_run_mv
set running_v = "$&held_v"
set running_gm = "$&sink_gm_ns"
set running_creep = "$&creep_pct"

* hold the servo and measure the leakage into the held node at its running level
* Both flip phases on tie csa_out to in, which keeps this operating point well posed; the held
* node's switches and the sink see the same levels as in the counting state. The CSA's bias
* filters stay bypassed, since at slow_cold their pseudo-resistors alone leave Newton no start.
alter vp2 dc = $&line_high
alter vp2b dc = 0
alter vservo dc = $&line_high
alter vservob dc = 0
alter vrst dc = 0
alter vbiasrst dc = $&line_high
alter vrstb dc = $&line_high
alter vset dc = 0
alter vsetb dc = $&line_high
alter vforce dc = $&held_v
alter rforce = 1
op
let leak_fa = -i(vforce)*1e15
let held_pf = @c.xservo.xcs.c1[capacitance]*1e12
let offset_mv = (v(csa_out) - v(in))*1e3

* report the drift of the sink current
* A transconductance outside the sink's range, a servo still moving at the end of either step
* or a held state off balance means a failed measurement.
let sink_gm_ns = $running_gm
let creep_pct = $running_creep
let held_v = $running_v
if abs(offset_mv) < 5 and sink_gm_ns > 0.5 and sink_gm_ns < 100 and creep_pct < 5
  let drift_pa_per_s = abs(leak_fa*1e-15/(held_pf*1e-12)*sink_gm_ns*1e-9)*1e12
  print held_v sink_gm_ns held_pf offset_mv leak_fa drift_pa_per_s
else
  echo "hold: the settled state, the transconductance step or the held state failed, no figure"
  print sink_gm_ns creep_pct offset_mv leak_fa
end
.endc
.end
