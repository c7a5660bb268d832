* Base-line restorer

.subckt blr shp_out out hold settle settle_b rst rst_b vbl ib_blr vdd vss

* coupling capacitor, 5.5 pF, ten times the 0.5 pF load
XCc shp_out out cap_cmim w=60.5u l=60.5u

* reset switch across the coupling capacitor
* Short the capacitor while rst is high, so that out starts at the rest level of shp_out also
* after power-up, when the empty capacitor and the load leave out 50 to 86 mV low.
XMreset_n out rst   shp_out vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMreset_p out rst_b shp_out vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output tie to vbl
* Tie out to vbl while settle is high, so that after reset the coupling capacitor takes the
* shaper's own rest offset in a few microseconds, where the 1.8 nA transconductor needs hundreds.
* The shaper is referred to vbl and drives out through the 5.5 pF, so a plain switch closed a
* loop through vbl that oscillated near 2 MHz. 1 MOhm keeps that loop's gain below 0.1, and
* out settles with a 6 us time constant.
XRtie out tie vss rhigh w=0.5u l=370u
XMtie_n tie settle   vbl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtie_p tie settle_b vbl vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bias reference
XMdiode ib_blr ib_blr vss vss sg13_lv_nmos w=4u l=2u ng=2 as=0.8p ad=0.6p ps=6u pd=4u

* 0.5 uA into the PMOS reference
XMfeed trickle ib_blr vss vss sg13_lv_nmos w=0.4u l=2u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
XMtrickle trickle trickle vdd vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u

* 3.6 nA reference
XMsource nano trickle vdd vdd sg13_lv_pmos w=0.5u l=25u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMnano nano nano vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

* tail, about 1.8 nA for 26 nS
XMtail tail nano vss vss sg13_lv_nmos w=1u l=30u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

* enable unless held or busy
XMenable_p1 enable_stack hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMenable_p2 enable busy enable_stack vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMenable_n1 enable hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMenable_n2 enable busy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMenable_bn enable_b enable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMenable_bp enable_b enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

* transconductor, out pulled towards vbl
XMota_vbl mirror vbl tail vss sg13_lv_nmos w=1u l=60u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMota_out drive  out tail vss sg13_lv_nmos w=1u l=60u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
* Make the mirror output 3% narrow, so that its larger drain voltage does not lift the baseline.
XMota_diode  mirror mirror vdd vdd sg13_lv_pmos w=2u l=60u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMota_mirror drive  mirror vdd vdd sg13_lv_pmos w=1.94u l=60u ng=1 as=0.7p ad=0.7p ps=4.6u pd=4.6u

* power-up kick
* The supply ramp leaves the mirror gate near vdd, from where 0.9 nA needs about 250 us. For a
* few us after the bias starts, kick pulls it below its level, and the diode then settles it
* from below. Only the ramp starts the kick, and it acts only in reset.
XCkick kick vdd cap_cmim w=18u l=18u
XMkick_sink kick ib_blr vss vss sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMkick mirror kick rst_b vss sg13_lv_nmos w=0.15u l=100u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* steer the output to out or to vbl
* The pair and its mirror run through every hit, and only the output current is switched. With the
* tail switched instead, the mirror's slow gate kept driving about 1 nA into out while the tail
* was off, which lifted out by 0.27 mV a hit at 500 kcps.
XMout_n  drive enable   out vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMout_p  drive enable_b out vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpark_n drive enable_b vbl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpark_p drive enable   vbl vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* pulse sensor, 4 mV below vbl
* The 8.6:8 width ratio in weak inversion and the load's drain voltage set the 4 mV together.
XMsense_tail common ib_blr vss vss sg13_lv_nmos w=0.8u l=2u ng=1 as=0.27p ad=0.27p ps=2.3u pd=2.3u
XMsense_vbl load  vbl common vss sg13_lv_nmos w=8u l=2u ng=2 as=1.6p ad=1.2p ps=12u pd=8u
XMsense_out sense out common vss sg13_lv_nmos w=8.6u l=2u ng=2 as=1.8p ad=1.3p ps=12.3u pd=8.6u
XMsense_diode  load  load vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMsense_mirror sense load vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u

* gain stage, high while out is near vbl
XMgain_p flag sense vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMgain_n flag ib_blr gain_foot vss sg13_lv_nmos w=0.4u l=2u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
* held high while settling
* The tie holds out then, and out drifting slowly across the sensor's 4 mV
* left flag, busy and enable half-way for hundreds of ns.
XMgain_run    gain_foot settle_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMgain_settle flag      settle_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u

* Let a busy state that lasts beyond about 20 us enable the transconductor.
* Without it a baseline that starts or drifts 4 mV low would stay there.
* The count runs down towards vss, so that an operating-point search pulling nodes to ground also ends enabled.
XMflag_n flag_b flag vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMflag_p flag_b flag vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMcount_reset count flag_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMcount_sink count nano vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XCcount count vss cap_cmim w=10u l=10u
XMcount_n late count vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMcount_p late count vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u

* busy unless near vbl or late
XMbusy_flag busy flag vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMbusy_late busy late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMbusy_pflag busy flag stack vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMbusy_plate stack late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

* estimated wire loads
* The busy, late and enable loop had only gate and junction capacitance. Where out drifted across
* the sensor's 4 mV during the settle phase, its edges came faster than the solver could follow,
* with 2 fF as well once the enable line switched the output at out, so each net carries 10 fF,
* the load of about 60 um of wire.
CWflag flag vss 10f
CWflag_b flag_b vss 10f
CWbusy busy vss 10f
CWlate late vss 10f
CWenable enable vss 10f
CWenable_b enable_b vss 10f
CWsense sense vss 10f
CWdrive drive vss 10f
CWkick kick vss 5f
.ends blr
