* Constant-gm bias

.subckt bias vdd vss ib_csa ib_servo ib_shaper ib_blr ib_disc

* PMOS mirror, 5 uA unit
* W/L 8 keeps Vov near 0.1 V, so an output stays saturated at 0.35 V below vdd
* L = 2 um holds each output within 3.5% over its pin range
XPreference pgate pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XPmirror ngate pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u

* NMOS pair, 1:4
* moderate inversion at 5 uA, so the current is near n*UT*ln(4)/R
XNdiode ngate ngate vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNgm1 pgate ngate nsource vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNgm2 pgate ngate nsource vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNgm3 pgate ngate nsource vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNgm4 pgate ngate nsource vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* degeneration, about 17.6 kOhm
* length trimmed for 5.0 uA at typ
XRdegeneration nsource vss vss rppd w=0.5u l=32.6u

* outputs, one unit per 5 uA
XPcsa1 ib_csa pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XPcsa2 ib_csa pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XPservo ib_servo pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XPshaper ib_shaper pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XPblr ib_blr pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XPdisc ib_disc pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u

* start-up
* the pull-up is a weak always-on PMOS of about 0.2 uA
* once ngate is up the sense device holds startup near vss and the kick is off
XPstartup startup vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNsense startup ngate vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNkick pgate startup ngate vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bias
