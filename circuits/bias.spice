* Constant-gm bias

.subckt bias vdd vss ib_csa ib_servo ib_shaper ib_blr ib_disc

* PMOS mirror, 2.5 uA unit
* W/L 4 sets VSG to 0.42..0.49 V, so an output stays saturated at 0.35 V below vdd
* L = 3 um holds each output within 2.5% over its pin range
* 36 um2 a unit, since the reference pair's mismatch shifts every output together
XPreference pgate pgate vdd vdd sg13_lv_pmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPmirror ngate pgate vdd vdd sg13_lv_pmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* NMOS pair, 1:4
* VGS about 0.3 V, near weak inversion, so the current is near n*UT*ln(4)/R
* 36 um2 a device for the same reason
XNdiode ngate ngate vss vss sg13_lv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNgm1 pgate ngate nsource vss sg13_lv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNgm2 pgate ngate nsource vss sg13_lv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNgm3 pgate ngate nsource vss sg13_lv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNgm4 pgate ngate nsource vss sg13_lv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* degeneration
* length trimmed for 2.5 uA at typ
XRdegeneration nsource vss vss rppd w=0.5u l=63.2u

* 10 uA to the CSA, four units
XPcsa1 ib_csa pgate vdd vdd sg13_lv_pmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPcsa2 ib_csa pgate vdd vdd sg13_lv_pmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPcsa3 ib_csa pgate vdd vdd sg13_lv_pmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPcsa4 ib_csa pgate vdd vdd sg13_lv_pmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* 5 uA outputs, two units each
XPservo1 ib_servo pgate vdd vdd sg13_lv_pmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPservo2 ib_servo pgate vdd vdd sg13_lv_pmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPshaper1 ib_shaper pgate vdd vdd sg13_lv_pmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPshaper2 ib_shaper pgate vdd vdd sg13_lv_pmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPblr1 ib_blr pgate vdd vdd sg13_lv_pmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPblr2 ib_blr pgate vdd vdd sg13_lv_pmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPdisc1 ib_disc pgate vdd vdd sg13_lv_pmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPdisc2 ib_disc pgate vdd vdd sg13_lv_pmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* start-up
* the pull-up is a weak always-on PMOS of about 0.2 uA
* once ngate is up the sense device holds startup near vss and the kick is off
XPstartup startup vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNsense startup ngate vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNkick pgate startup ngate vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bias
