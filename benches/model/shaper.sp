* Shaper block for the model

.param tstep=1u

* supplies
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* CSA output, a step that decays through Rf as after a hit
* csa_level is in's level from the CSA block, and the step is its size for 2,200 e-.
Vin in 0 {csa_level}
Vcsa csa_src 0 exp({csa_level} {csa_level+csa_step} {tstep} 3n {tstep+10n} {csa_decay})
Rcsa csa_src csa_out 100

* shaper with its pole-zero network, reference and loads
* The servo sits in its reset state, where it gives vbl and vrf.
xbias vdd 0 ib_csa ib_servo ib_shaper ib_blr ib_disc bias
xservo in csa_out sink_g servo_hold servo_hold_b rst rst_b rst rst_b vbl vrf ib_servo vdd 0 csa_servo
xpzc csa_out sh_in vrf vdd 0 pzc
xshaper sh_in shp_out clamp clamp_b vbl ib_shaper vdd 0 shaper
xblr shp_out out hold settle settle_b blr_rst blr_rst_b vbl ib_blr vdd 0 blr
xdisc out vth disc_o settle_b ib_disc vdd 0 disc
XMcsa ib_csa ib_csa nb 0 sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRcsa nb 0 0 rppd w=1u l=39u

* estimated wire loads, as in the channel
Cw_csa_out csa_out 0 15f
Cw_sh_in sh_in 0 10f
Cw_shp_out shp_out 0 15f
Cw_vbl vbl 0 40f

* threshold and peak detector load, as in the benches
Evth vth_ref 0 vbl 0 1
Vthoff vth_dac vth_ref dc -22.1m
Rth vth_dac vth 10k
Cth vth 0 0.2p
Cload out 0 0.5p

* lines: servo in reset and held, shaper free, restorer running
Vservo servo_src 0 dc {dvdd}
Rservo servo_src servo_hold 1k
Rservob 0 servo_hold_b 1k
Vrst rst_src 0 dc {dvdd}
Rrst rst_src rst 1k
Rrstb 0 rst_b 1k
Rclamp 0 clamp 1k
Vclampb clampb_src 0 dc {dvdd}
Rclampb clampb_src clamp_b 1k
Rhold 0 hold 1k
Rsettle 0 settle 1k
Vsettleb settleb_src 0 dc {dvdd}
Rsettleb settleb_src settle_b 1k
Rblrrst 0 blr_rst 1k
Vblrrstb blrrstb_src 0 dc {dvdd}
Rblrrstb blrrstb_src blr_rst_b 1k

.control
save v(csa_out) v(shp_out) v(out) v(vbl)
tran 2n 12u 0 5n
wrdata shaper.data v(csa_out) v(shp_out) v(out) v(vbl)
meas tran vbl_level avg v(vbl) from=0.5u to=0.99u
meas tran shp_rest avg v(shp_out) from=0.5u to=0.99u
meas tran out_rest avg v(out) from=0.5u to=0.99u
.endc
