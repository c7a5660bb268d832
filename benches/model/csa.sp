* CSA block for the model

.param qe=1.602176634e-19 electrons=2200
.param trelease=1u thit=2u
.param ihit={electrons*qe/9.5n}

* supplies
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* strip, hit and the sink's excess current
* The servo stays at its preset, so the sink carries more than the leakage and M1's gate
* current. Icomp supplies that excess from the first counting operating point on, so that
* csa_out stays near in after the release instead of running to the rail.
xstrip in 0 strip
Ihit 0 in dc 0 pwl(0 0 {thit} 0 {thit+0.5n} {ihit} {thit+9.5n} {ihit} {thit+10n} 0)
Icomp 0 in dc 0

* CSA with its bias and servo, loaded by the pole-zero network and the shaper
xbias vdd 0 ib_csa ib_servo ib_shaper ib_blr ib_disc bias
xcore in csa_out flip_p1 flip_p1_b flip_p2 flip_p2_b sink_g vrf csa_vcs csa_vg2 csa_vg3 csa_n1 csa_n3 vdd 0 csa_core
xcsabias csa_n1 csa_n3 csa_vg2 csa_vg3 csa_vcs ib_csa rst vdd 0 csa_bias
xservo in csa_out sink_g servo_hold servo_hold_b rst rst_b rst rst_b vbl vrf ib_servo vdd 0 csa_servo
xpzc csa_out sh_in vrf vdd 0 pzc
xshaper sh_in shp_out clamp clamp_b vbl ib_shaper vdd 0 shaper

* estimated wire loads, as in the channel
Cw_in in 0 25f
Cw_csa_out csa_out 0 15f
Cw_sh_in sh_in 0 10f
Cw_shp_out shp_out 0 15f
Cw_vbl vbl 0 40f

* bias outputs of the blocks left out, into diodes as in those blocks
XMblr ib_blr ib_blr 0 0 sg13_lv_nmos w=4u l=2u ng=2 as=0.8p ad=0.6p ps=6u pd=4u
XMdisc ib_disc ib_disc 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u

* lines through 1 kOhm with 2 ns edges
* Reset, servo preset and bypassed bias filters stay on throughout, and only phase 2 opens
* at trelease, so that the CSA integrates on its feedback capacitor in a defined state.
Vp1 p1_src 0 dc {dvdd}
Rp1 p1_src flip_p1 1k
Vp1b p1b_src 0 dc 0
Rp1b p1b_src flip_p1_b 1k
Vp2 p2_src 0 dc {dvdd} pwl(0 {dvdd} {trelease} {dvdd} {trelease+2n} 0)
Rp2 p2_src flip_p2 1k
Vp2b p2b_src 0 dc 0 pwl(0 0 {trelease} 0 {trelease+2n} {dvdd})
Rp2b p2b_src flip_p2_b 1k
Vservo servo_src 0 dc {dvdd}
Rservo servo_src servo_hold 1k
Vservob servob_src 0 dc 0
Rservob servob_src servo_hold_b 1k
Vrst rst_src 0 dc {dvdd}
Rrst rst_src rst 1k
Vrstb rstb_src 0 dc 0
Rrstb rstb_src rst_b 1k
Vclamp clamp_src 0 dc 0
Rclamp clamp_src clamp 1k
Vclampb clampb_src 0 dc {dvdd}
Rclampb clampb_src clamp_b 1k

* holds on in and csa_out for the counting operating point
* Open during the transients (1 TOhm and 1 uH); 1 Ohm and 1e15 H for the operating point.
Vkeep_in keep_in_src 0 dc {vdd/2}
Rkeep_in keep_in_src keep_in 1e12
Lkeep_in keep_in in 1u
Vkeep_out keep_out_src 0 dc {vdd/2}
Rkeep_out keep_out_src keep_out 1e12
Lkeep_out keep_out csa_out 1u

.control

* read the reset state
op
let in_v = v(in)
let vbl_v = v(vbl)
let vrf_v = v(vrf)
let line_v = v(dvdd)
print in_v vbl_v vrf_v
set in_keep = $&in_v
set line_keep = $&line_v

* hold in and csa_out at in's level with phase 2 open, and read the excess current
alter vkeep_in dc = $in_keep
alter vkeep_out dc = $in_keep
alter rkeep_in = 1
alter rkeep_out = 1
alter lkeep_in = 1e15
alter lkeep_out = 1e15
alter vp2 dc = 0
alter vp2b dc = $line_keep
op
let excess_pa = i(lkeep_in)*1e12
let hold_out_na = i(lkeep_out)*1e9
print excess_pa hold_out_na
let excess = i(lkeep_in)

* open the holds, feed the excess and run from reset with and without the hit
alter icomp dc = $&excess
alter rkeep_in = 1e12
alter rkeep_out = 1e12
alter lkeep_in = 1u
alter lkeep_out = 1u
alter vkeep_in dc = $in_keep
alter vkeep_out dc = $in_keep
alter vp2 dc = $line_keep
alter vp2b dc = 0
save v(in) v(csa_out)
tran 0.5n 3.6u 0 2n
wrdata csa_hit.data v(csa_out) v(in)
alter ihit pwl = [ 0 0 1 0 ]
tran 0.5n 3.6u 0 2n
wrdata csa_quiet.data v(csa_out) v(in)
.endc
