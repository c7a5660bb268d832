* CSA core
.subckt csa_core in csa_out flip_p1 flip_p1_b flip_p2 flip_p2_b sink_g vrf ib_csa vdd vss

* input branch, 450 uA
* M1: 600/0.5, 40 fingers, Cgg about Cdet to minimise flicker ENC
XM1 n1 in vdd vdd sg13_lv_pmos w=600u l=0.5u ng=40 as=118.5p ad=114p ps=645.8u pd=615.2u
* regulated PMOS cascode, small so the booster can drive its gate fast
XM2 csa_out vg2 n1 vdd sg13_lv_pmos w=200u l=0.3u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
XM3 csa_out vg3 n3 vss sg13_lv_nmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
* long source, 0.1 V of degeneration cuts its noise gain to about 1/2
XM4 n3 ib_csa n4 vss sg13_lv_nmos w=184u l=2u ng=92 as=35.56p ad=34.96p ps=223.6u pd=219u
XRS n4 vss vss rppd w=10u l=8u

* regulated NMOS cascode
* The finite gain leaves Cin/A of every hit on the input, so both cascodes
* need a gain far above gm*ro.
XMBN vg3 n3 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPA vg3 vcp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* regulated PMOS cascode amplifier
* n1 sits near vdd, so both inputs are shifted down by matched NMOS followers
* into a PMOS pair. The reference holds M1 at 0.2 V of Vds at every corner.
* n1 must stay still up to the CSA crossover: M1 sits near its Vdsat, where
* its gate charge follows n1 and multiplies the input capacitance.
XRR vdd vref1 vss rppd w=0.5u l=130u
XMNR vref1 vbn2 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF1 vdd n1 s1 vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF2 vdd vref1 s2 vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNF1 s1 vbn2 vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNF2 s2 vbn2 vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPT na vcp vdd vdd sg13_lv_pmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMXA nx s2 na vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMXB vg2 s1 na vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMLA nx nx vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMLB vg2 nx vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMPB vbn2 vcp vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bias from ib_csa, M4 is 46 copies of the diode
XMB4 ib_csa ib_csa nb vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRB nb vss vss rppd w=1u l=39u
XMBP vcp ib_csa nbp vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRBP nbp vss vss rppd w=1u l=78u
* PMOS bias, 5 uA
XMCP vcp vcp vdd vdd sg13_lv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* booster bias, 1 uA
XMNB vbn2 vbn2 vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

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

* estimated wire loads
CWIN in vss 20f
CWOUT csa_out vss 20f
CWB1 b1 vss 0.3f
CWB2 b2 vss 0.3f
CWP1 flip_p1 vss 5f
CWP1B flip_p1_b vss 5f
CWP2 flip_p2 vss 5f
CWP2B flip_p2_b vss 5f
.ends csa_core
