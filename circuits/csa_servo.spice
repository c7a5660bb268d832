* CSA baseline servo and references
.subckt csa_servo in csa_out sink_g servo_hold servo_hold_b vbl vrf ib_servo vdd vss

* bias from ib_servo
XMN0 ib_servo ib_servo vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP vbp ib_servo vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP0 vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input level replica, 1/20 of M1 at 22.5 uA
XMNREP vrep ib_servo vss vss sg13_lv_nmos w=9u l=4u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
XMREP vrep vrep vdd vdd sg13_lv_pmos w=30u l=0.5u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u

* vbl follower
* NMOS pair, since vbl reaches 0.95 V at the fast corner
XMNBT nbt ib_servo vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBA nba vrep nbt vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBB vbl vbl nbt vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLA nba nba vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLB vbl nba vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2.4 pF MOS capacitor, dominant pole and charge reservoir for the clamps
XMCV vss vbl vss vss sg13_lv_nmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* vrf replica
* 128 fingers of the Rf device carry about 1 nA, so Rf = 128 Vt / I
XMPR nr vbp vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNR0 nr nr vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR1 vrf nr vss vss sg13_lv_nmos w=0.15u l=45u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR vrf vrf vrep vdd sg13_lv_pmos w=19.2u l=2u ng=128 as=3.693p ad=3.648p ps=68.74u pd=67.84u

* sense pair on in and csa_out
* 60 um2 per device for 0.4 mV offset sigma, 10 nA per side keeps gm near 0.3 uS
XMPT tail vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFT vss vrep tail vdd sg13_lv_pmos w=30u l=0.5u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u
XMSA oa in tail vdd sg13_lv_pmos w=6u l=10u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMSB o csa_out tail vdd sg13_lv_pmos w=6u l=10u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMLSA oa oa vss vss sg13_lv_nmos w=2u l=30u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLSB o oa vss vss sg13_lv_nmos w=2u l=30u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output steering
* The output current goes to a dummy diode while held, so the tail never switches.
XTRN o servo_hold_b sink_g vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTRP o servo_hold sink_g vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTHN o servo_hold dum vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTHP o servo_hold_b dum vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* half-size dummies on the sink_g side cancel the run switch's injection
XDRN sink_g servo_hold sink_g vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDRP sink_g servo_hold_b sink_g vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDUM dum dum vss vss sg13_lv_nmos w=2u l=30u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* integrator with a zero
* Rz is a subthreshold NMOS at Vds = 0, about 5 MOhm. Its gate sits one replica
* Vgs above a copy of m, made by the PMOS follower and matched diode, so no
* bias current reaches the integrator node.
XMPZS nf vbp vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMZF vss m nf vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZD1 n2 n2 nf vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPZ vz vbp vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMZD2 vz vz n2 vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNZ n2 nr vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRZ sink_g vz m vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 10 pF cmim, since a MOS capacitor's gate current at this node
* would need the servo output to hold a steady I*Rz that steps at every hold
XCS m vss cap_cmim w=81.6u l=81.6u

* estimated wire loads
CWO o vss 5f
CWG sink_g vss 5f
CWH servo_hold vss 5f
CWHB servo_hold_b vss 5f
.ends csa_servo
