* CSA core
.subckt csa_core in csa_out flip_p1 flip_p1_b flip_p2 flip_p2_b sink_g vrf vcs vg2 vg3 n1 n3 vdd vss

* input branch, 450 uA
* M1: 600/0.3, 40 fingers, where flicker and gate-current shot noise balance
XM1 n1 in vdd vdd sg13_lv_pmos w=600u l=0.3u ng=40 as=118.5p ad=114p ps=645.8u pd=615.2u
* regulated PMOS cascode, small so the booster can drive its gate fast
XM2 csa_out vg2 n1 vdd sg13_lv_pmos w=200u l=0.3u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
XM3 csa_out vg3 n3 vss sg13_lv_nmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
* long source, 0.1 V of degeneration cuts its noise gain to about 1/2
XM4 n3 vcs n4 vss sg13_lv_nmos w=184u l=2u ng=92 as=35.56p ad=34.96p ps=223.6u pd=219u
XRS n4 vss vss rppd w=10u l=8u

* feedback capacitor, fixed half
* 4.04 um square cmim, 25 fF, bottom plate on the driven output
XCA in csa_out cap_cmim w=4.04u l=4.04u

* feedback capacitor, flipped half
XCB b1 b2 cap_cmim w=4.04u l=4.04u

* phase 1 gates: b1 to in, b2 to out
* Minimum size, since the flip error under mismatch is the channel charge
* difference of the in-side gates. No dummies: the plate-side halves of the in
* gate and the out gate cancel each other, and a dummy only adds mismatch.
XS1N b1 flip_p1 in vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS1P b1 flip_p1_b in vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS2N b2 flip_p1 csa_out vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS2P b2 flip_p1_b csa_out vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* phase 2 gates: b1 to out, b2 to in
XS3N b1 flip_p2 csa_out vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS3P b1 flip_p2_b csa_out vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS4N b2 flip_p2 in vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS4P b2 flip_p2_b in vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* feedback resistor
* subthreshold at Vds = 0, gate from the vrf replica, 2 to 6 GOhm
XMRF csa_out vrf in vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* leakage sink
* PMOS diode under the sink lifts sink_g so the servo output stage has headroom
XMSK in sink_g ns vss sg13_lv_nmos w=0.15u l=5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSD vss vss ns vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends csa_core
