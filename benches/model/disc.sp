* Discriminator block for the model

* supplies
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* out: a slow fall and rise across the threshold, then a fall at 75 mV/us
* The servo sits in its reset state, where it gives vbl.
Vin in 0 {csa_level}
Vcsa csa_out 0 {csa_level}
Eout out_ref 0 vbl 0 1
Vramp out_src out_ref pwl(0 -12m 2u -12m 22u -32m 42u -12m 44u -12m 45u 12m 48u 12m 49.333u -88m)
Rout out_src out 1k

* threshold DAC, vbl - 22.1 mV, as in the benches
Evth vth_ref 0 vbl 0 1
Vthoff vth_dac vth_ref dc -22.1m
Rth vth_dac vth 10k
Cth vth 0 0.2p

* discriminator with its reference, output buffer and the peak detector load
xbias vdd 0 ib_csa ib_servo ib_shaper ib_blr ib_disc bias
xservo in csa_out sink_g servo_hold servo_hold_b rst rst_b rst rst_b vbl vrf ib_servo vdd 0 csa_servo
xdisc out vth disc_o settle_b ib_disc vdd 0 disc
xbuf disc disc_o dvdd 0 sg13g2_buf_1
XMcsa ib_csa ib_csa nb 0 sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRcsa nb 0 0 rppd w=1u l=39u
XMshaper ib_shaper ib_shaper 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMblr ib_blr ib_blr 0 0 sg13_lv_nmos w=4u l=2u ng=2 as=0.8p ad=0.6p ps=6u pd=4u
Cw_vbl vbl 0 40f
Cload out 0 0.5p

* lines: servo in reset and held, discriminator running
Vservo servo_src 0 dc {dvdd}
Rservo servo_src servo_hold 1k
Rservob 0 servo_hold_b 1k
Vrst rst_src 0 dc {dvdd}
Rrst rst_src rst 1k
Rrstb 0 rst_b 1k
Rsettle 0 settle 1k
Vsettleb settleb_src 0 dc {dvdd}
Rsettleb settleb_src settle_b 1k

.control
save v(out) v(vth) v(disc)
tran 2n 52u 0 10n
wrdata disc.data v(out) v(vth) v(disc)
.endc
