* Restorer block for the model

* supplies
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* the shaper's output at its rest level, and out held 1 mV above vbl with the test signal
* The servo sits in its reset state, where it gives vbl.
Vin in 0 {csa_level}
Vcsa csa_out 0 {csa_level}
Eshp shp_out 0 vbl 0 1
Eout out_ref 0 vbl 0 1
Vtest out_ref out dc -1m ac 1

* restorer with its reference and the discriminator as its load
xbias vdd 0 ib_csa ib_servo ib_shaper ib_blr ib_disc bias
xservo in csa_out sink_g servo_hold servo_hold_b rst rst_b rst rst_b vbl vrf ib_servo vdd 0 csa_servo
xblr shp_out out hold settle settle_b blr_rst blr_rst_b vbl ib_blr vdd 0 blr
xdisc out vth disc_o settle_b ib_disc vdd 0 disc
XMcsa ib_csa ib_csa nb 0 sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRcsa nb 0 0 rppd w=1u l=39u
XMshaper ib_shaper ib_shaper 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
Cw_vbl vbl 0 40f
Vth vth 0 0.2

* lines: servo in reset and held, restorer enabled
Vservo servo_src 0 dc {dvdd}
Rservo servo_src servo_hold 1k
Rservob 0 servo_hold_b 1k
Vrst rst_src 0 dc {dvdd}
Rrst rst_src rst 1k
Rrstb 0 rst_b 1k
Rhold 0 hold 1k
Rsettle 0 settle 1k
Vsettleb settleb_src 0 dc {dvdd}
Rsettleb settleb_src settle_b 1k
Rblrrst 0 blr_rst 1k
Vblrrstb blrrstb_src 0 dc {dvdd}
Rblrrstb blrrstb_src blr_rst_b 1k

.control

* read the transconductance at 10 Hz, far below the pole of the coupling capacitor
op
let enable_v = v(xblr.enable)
let line_v = v(dvdd)
print enable_v line_v
ac lin 1 10 10
let blr_gm_ns = real(i(vtest))*1e9
print blr_gm_ns
.endc
