* algflip channel

* Analog core with its line drivers
* The ctl_* nets are the sequencer's side of the kit cells, all low in the idle state with phase p1 on.
* ctl_rst_n comes from the reset pin's buffer, high while running.
.subckt channel_core in out vref vth disc ctl_flip_p1_b ctl_flip_p2 ctl_clamp ctl_hold ctl_servo_hold ctl_settle ctl_rst_n vdd dvdd vss

* bias
xbias vdd vss ib_csa ib_servo ib_shaper ib_blr ib_disc bias

* charge amplifier and servo
xcore in csa_out flip_p1 flip_p1_b flip_p2 flip_p2_b sink_g vrf csa_vcs csa_vg2 csa_vg3 csa_n1 csa_n3 vdd vss csa_core
xcsabias csa_n1 csa_n3 csa_vg2 csa_vg3 csa_vcs ib_csa rst vdd vss csa_bias
xservo in csa_out sink_g servo_hold servo_hold_b settle settle_b rst rst_b vref vrf ib_servo vdd vss csa_servo

* shaping
xpzc csa_out sh_in vrf vdd vss pzc
xshaper sh_in shp_out clamp clamp_b vref ib_shaper vdd vss shaper
xblr shp_out out hold settle settle_b rst rst_b vref ib_blr vdd vss blr
xdisc out vth disc_o settle_b ib_disc vdd vss disc

* control line drivers on dvdd
* The reset pin alone forces every line to its reset level (both flip phases on, clamp, holds and
* settle high), so the reset state is defined without the sequencer, also in an operating point.
xrst rst ctl_rst_n dvdd vss sg13g2_inv_1
xrstb rst_b ctl_rst_n dvdd vss sg13g2_buf_1
xflip1 flip_p1 ctl_flip_p1_b ctl_rst_n dvdd vss sg13g2_nand2_2
xflip1b flip_p1_b ctl_flip_p1_b ctl_rst_n dvdd vss sg13g2_and2_2
xflip2 flip_p2 ctl_flip_p2 rst dvdd vss sg13g2_or2_2
xflip2b flip_p2_b ctl_flip_p2 rst dvdd vss sg13g2_nor2_2
xclamp clamp ctl_clamp rst dvdd vss sg13g2_or2_2
xclampb clamp_b ctl_clamp rst dvdd vss sg13g2_nor2_2
xhold hold ctl_hold rst dvdd vss sg13g2_or2_1
xservohold servo_hold ctl_servo_hold rst dvdd vss sg13g2_or2_1
xservoholdb servo_hold_b ctl_servo_hold rst dvdd vss sg13g2_nor2_1
xsettle settle ctl_settle rst dvdd vss sg13g2_or2_1
xsettleb settle_b ctl_settle rst dvdd vss sg13g2_nor2_1

* discriminator buffer on dvdd
xdiscbuf disc disc_o dvdd vss sg13g2_buf_1

* estimated top-level routing
* These add to the core's own wiring, which its extraction gives.
Cw_in in vss 25f
Cw_csa_out csa_out vss 15f
Cw_sh_in sh_in vss 10f
Cw_shp_out shp_out vss 15f
Cw_vref vref vss 40f
Cw_flip_p1 flip_p1 vss 12f
Cw_flip_p1_b flip_p1_b vss 12f
Cw_flip_p2 flip_p2 vss 12f
Cw_flip_p2_b flip_p2_b vss 12f
Cw_clamp clamp vss 15f
Cw_clamp_b clamp_b vss 15f
Cw_hold hold vss 10f
Cw_settle settle vss 10f
Cw_settle_b settle_b vss 10f
.ends channel_core

* Bridges and sequencer model
.model channel_to_logic adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=0.2n fall_delay=0.2n
.model channel_to_lines dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=0.2n t_fall=0.2n
.model channel_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]

* Whole channel with its sequencer
.subckt channel in out vref vth hit clk rst_n vdd dvdd vss
xcore in out vref vth disc ctl_flip_p1_b ctl_flip_p2 ctl_clamp ctl_hold ctl_servo_hold ctl_settle rst_buf vdd dvdd vss channel_core

* reset buffer on dvdd
xrstbuf rst_buf rst_n dvdd vss sg13g2_buf_1

* clock pin
* The clock goes straight to the logic with no load of its own. Its pin capacitance would
* load only the bench's driver, and the solver resolves every edge on such a node to its
* relative tolerance, which cost the chain bench 66 time points a clock period.

* sequencer, co-simulated in Icarus
Ain [clk rst_buf disc] [d_clk d_rst_n d_disc] channel_to_logic
Aseq [d_clk d_rst_n d_disc] [d_hold d_clamp d_flip_p1_b d_flip_p2 d_servo_hold d_hit d_settle] channel_sequencer
Aout [d_hold d_clamp d_flip_p1_b d_flip_p2 d_servo_hold d_hit d_settle] [ctl_hold ctl_clamp ctl_flip_p1_b ctl_flip_p2 ctl_servo_hold ctl_hit ctl_settle] channel_to_lines

* hit output buffer
xhitbuf hit ctl_hit dvdd vss sg13g2_buf_2
.ends channel
