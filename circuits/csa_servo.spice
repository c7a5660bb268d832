* CSA baseline servo and references
.subckt csa_servo in csa_out sink_g servo_hold servo_hold_b settle settle_b rst rst_b vbl vrf ib_servo vdd vss

* bias from ib_servo, 0.5/4 fingers at 1.25 uA each
XMN0 ib_servo ib_servo vss vss sg13_lv_nmos w=2u l=4u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XMNP vbp ib_servo vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 25 unit fingers of 1/2, 50 nA each, so the small currents below are counts
XMP0 vbp vbp vdd vdd sg13_lv_pmos w=25u l=2u ng=25 as=4.9p ad=4.9p ps=35.8u pd=35.8u

* input level replica, 1/20 of M1 at 22.5 uA
XMNREP vrep ib_servo vss vss sg13_lv_nmos w=9u l=4u ng=18 as=1.86p ad=1.71p ps=17.44u pd=15.84u
XMREP vrep vrep vdd vdd sg13_lv_pmos w=30u l=0.5u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u

* vbl follower
* NMOS pair, since vbl reaches 0.95 V at the fast corner
XMNBT nbt ib_servo vss vss sg13_lv_nmos w=1u l=4u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
XMBA nba vrep nbt vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBB vbl vbl nbt vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLA nba nba vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLB vbl nba vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2.4 pF MOS capacitor, dominant pole and charge reservoir for the clamps
XMCV vss vbl vss vss sg13_lv_nmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* nA references, unit NMOS 1/4 at 1 nA per finger
XMPR nr vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR0 nr nr vss vss sg13_lv_nmos w=50u l=4u ng=50 as=9.8p ad=9.5p ps=71.6u pd=69u

* vrf replica
* 180 fingers of the Rf device carry about 1 nA, so Rf = 180 Vt / I
XMNR1 vrf nr vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR vrf vrf vrep vdd sg13_lv_pmos w=27u l=2u ng=180 as=5.175p ad=5.13p ps=96.3u pd=95.4u

* sense pair on in and csa_out
* 60 um2 per device for about 0.3 mV offset sigma at about 12 nA per side.
* L = 2 um keeps the channel quasi-static in the shaper's band, where a 20 um
* device's induced gate noise into in cost about 170 e-.
* The follower holds the tail, so the pair cannot couple csa_out into in; it is
* as wide as the pair's current density needs.
XMPT tail vbp vdd vdd sg13_lv_pmos w=25u l=2u ng=25 as=4.9p ad=4.9p ps=35.8u pd=35.8u
XMFT vss vrep tail vdd sg13_lv_pmos w=120u l=0.5u ng=10 as=26.4p ad=22.8p ps=148.4u pd=123.8u
XMSA xa in tail vdd sg13_lv_pmos w=30u l=2u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XMSB o csa_out tail vdd sg13_lv_pmos w=30u l=2u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u

* load mirror
* Long devices in moderate inversion, 400 um2 each, keep their larger NMOS
* mismatch near 0.2 mV of input offset.
XMLSA oa oa vss vss sg13_lv_nmos w=2u l=200u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLSB ob oa vss vss sg13_lv_nmos w=2u l=200u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascodes hold the mirror exact while sink_g moves over the corners
XMCA xa xa oa vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCB o xa ob vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Shunt xa above 50 kHz. At 12 nA the node sits at 3 MOhm, and its shot noise
* reaches in through the sense device's gate-drain overlap.
XCX xa vss cap_cmim w=25.5u l=25.5u

* output steering
* The output current goes to a dummy diode stack while held, so the tail never switches.
* Only one minimum NMOS touches sink_g. Its overlap tunnelling is the held node's largest leak,
* and a PMOS beside it, or a dummy, adds more than its charge injection would cost.
XTRN o servo_hold_b sink_g vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTHN o servo_hold dum vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTHP o servo_hold_b dum vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* dummy stack near the sink_g level, 50 nA
XMPDUM dum vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDUMC dum dum nd vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDUM nd nd vss vss sg13_lv_nmos w=2u l=30u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* integrator with a zero
* Rz is rhigh, 3 MOhm in four segments. A MOS Rz put 0.4 pA of junction
* leakage and a follower gate on the held node; poly puts none there.
XRZ1 sink_g z1 vss rhigh w=0.5u l=254u
XRZ2 z1 z2 vss rhigh w=0.5u l=254u
XRZ3 z2 z3 vss rhigh w=0.5u l=254u
XRZ4 z3 m vss rhigh w=0.5u l=254u

* preset during reset
* A replica of the sink at 2 nA, four times the largest leakage, sets m while
* rst is high, so the shaper starts on the side away from the threshold.
XMNZ2 vzp nr vss vss sg13_lv_nmos w=2u l=4u ng=2 as=0.53p ad=0.38p ps=3.56u pd=2.76u
XMPD vzp vzp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPZ vpre vzp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRS vpre vpre npre vss sg13_lv_nmos w=0.15u l=5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRD vss vss npre vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* one minimum NMOS, for the same reason
XPSN m rst vpre vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* 10 pF cmim, since a MOS capacitor's gate current at this node
* would need the servo output to hold a steady I*Rz that steps at every hold
XCS m vss cap_cmim w=81.6u l=81.6u
* 0.25 pF cmim puts a pole at 40 times the zero and caps the proportional gain,
* which grows with the leakage
XCP sink_g vss cap_cmim w=12.9u l=12.9u

* estimated wire loads
CWO o vss 5f
CWG sink_g vss 5f
CWH servo_hold vss 5f
CWHB servo_hold_b vss 5f
.ends csa_servo
