* Discriminator with hysteresis

.subckt disc out vth disc_o settle_b ib_disc vdd vss

* bias reference
XMdiode ib_disc ib_disc vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u

* input pair, 40 um2 each for offset
XMin_out left  out tail vss sg13_lv_nmos w=20u l=2u ng=4 as=4.0p ad=3.0p ps=26u pd=20u
XMin_vth right vth tail vss sg13_lv_nmos w=20u l=2u ng=4 as=4.0p ad=3.0p ps=26u pd=20u

* tail, 20 uA
XMtail tail ib_disc vss vss sg13_lv_nmos w=8u l=2u ng=4 as=1.6p ad=1.2p ps=12u pd=8u

* diode loads
XMdiode_left  left  left  vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=1.6p ad=1.2p ps=12u pd=8u
XMdiode_right right right vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=1.6p ad=1.2p ps=12u pd=8u

* cross-coupled loads, 0.85 of the diodes, for gain
XMcross_left  left  right vdd vdd sg13_lv_pmos w=6.8u l=1u ng=4 as=1.4p ad=1.0p ps=10u pd=7u
XMcross_right right left  vdd vdd sg13_lv_pmos w=6.8u l=1u ng=4 as=1.4p ad=1.0p ps=10u pd=7u

* hysteresis current, steered by the output
* Steer about 0.25 uA to one side, which moves the trip point by about 1.7 mV either way.
XMhyst_sink hyst ib_disc vss vss sg13_lv_nmos w=0.5u l=12u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMhyst_right right disc_o hyst vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMhyst_left  left  middle hyst vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u

* differential to single ended
XMleft  fold  left  vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=1.6p ad=1.2p ps=12u pd=8u
XMright stage right vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=1.6p ad=1.2p ps=12u pd=8u
XMfold  fold  fold  vss vss sg13_lv_nmos w=4u l=1u ng=2 as=0.8p ad=0.6p ps=6u pd=4u
XMstage stage fold  vss vss sg13_lv_nmos w=4u l=1u ng=2 as=0.8p ad=0.6p ps=6u pd=4u

* gate and inverter to the rail
* Set the first gate's threshold low, near the fold node, so that the second stage adds little offset.
* Hold the output low while settle is high, when the sequencer ignores disc anyway. Out then
* drifts across vth slowly, and the hysteresis loop's snap in such a crossing stopped the solver.
XMinv1_n middle stage gate vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMrun_n  gate settle_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMinv1_p middle stage vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMrun_p  middle settle_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMinv2_n disc_o middle vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMinv2_p disc_o middle vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u

* estimated wire loads
* The hysteresis loop runs through stage, middle, disc_o and hyst. With device capacitance alone
* its snap, as out crossed vth slowly, came faster than the solver could follow.
CWstage stage vss 5f
CWmiddle middle vss 5f
CWgate gate vss 5f
CWdisc disc_o vss 5f
CWhyst hyst vss 5f
.ends disc
