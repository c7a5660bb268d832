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

* power-up kick
* The supply ramp leaves vrf near vdd, from where its 1 nA sink needs about 120 us. For a few
* us after the bias starts, kick pulls vrf below its level, and the replica then settles it
* from below. Only the ramp starts the kick, and it acts only in reset.
XCKICK kick vdd cap_cmim w=18u l=18u
XMKS kick ib_servo vss vss sg13_lv_nmos w=0.15u l=15u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKV vrf kick rst_b vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* sense pair on in and csa_out
* 60 um2 per device for about 0.3 mV offset sigma at about 12 nA per side.
* L = 2 um keeps the channel quasi-static in the shaper's band, where a 20 um
* device's induced gate noise into in cost about 170 e-.
* The follower holds the tail, so the pair cannot couple csa_out into in; it is
* as wide as the pair's current density needs.
XMPT tail vbp vdd vdd sg13_lv_pmos w=25u l=2u ng=25 as=4.9p ad=4.9p ps=35.8u pd=35.8u
XMFT vss vrep tail vdd sg13_lv_pmos w=120u l=0.5u ng=10 as=26.4p ad=22.8p ps=148.4u pd=123.8u
XMSA sa in tail vdd sg13_lv_pmos w=30u l=2u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XMSB sb csa_out tail vdd sg13_lv_pmos w=30u l=2u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u

* load mirror
* Long devices in moderate inversion, 400 um2 each, keep their larger NMOS
* mismatch near 0.2 mV of input offset.
XMLSA oa oa vss vss sg13_lv_nmos w=2u l=200u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLSB ob oa vss vss sg13_lv_nmos w=2u l=200u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascodes hold the mirror exact while sink_g moves over the corners
XMCA xa xa oa vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCB cb xa ob vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Shunt xa above 50 kHz. At 12 nA the node sits at 3 MOhm, and its shot noise
* reaches in through the sense device's gate-drain overlap.
XCX xa vss cap_cmim w=25.5u l=25.5u

* counting and fast mode steering
* While settle is high each side's current goes to a small fast mirror, so the output current
* scales while the pair and its tail stay put. Four legs drive o, and five more drive m through
* the preset switch, which moves the zero up and cuts the settling tail from RzCs to a third.
* Ten legs at o alone left 13 to 24 deg at 1 nA, where the crossover reaches the mirrors' poles.
* The slow load mirror then runs from a 12 nA keep-alive, so it is at its level when settle falls.
* Every switch that is off while counting has its gate at least 0.2 V beyond its source, since
* a minimum device at zero gate drive leaks a nanoampere and offset the counting mode by 2 mV.
XSAN sa settle_b xa vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSBN sb settle_b o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSCN cb settle_b o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFAP sa settle_b af vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFBP sb settle_b bf vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFCN cb settle vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKA ka vbp vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKAP ka settle_b xa vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XKAD ka settle_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* keeper kick
* After power-up the slow mirror would charge from 0 V on the keeper for about 200 us, so
* kick_b feeds the keeper node for a few us in reset, again from the ramp alone.
XCKICKB kick_b vss cap_cmim w=18u l=18u
XMKP kick_b vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKF ka kick_b rst vdd sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* fast mirrors, 1 um2 diodes for poles near 1 MHz at 12 nA
XMAF af af vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMAL al af vss vss sg13_lv_nmos w=2u l=2u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
* The legs leak 0.5 nA at zero gate drive, which offset the counting mode by 1.5 mV. A series
* switch cuts them off o while counting, with its far side held at dum so that it sees a
* reverse gate drive. A PMOS there had no drive at the o level.
XALN o settle al vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XALD al settle dum vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMBF bf bf vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBL pf bf vss vss sg13_lv_nmos w=2.5u l=2u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u
XMPF pf pf vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPO o pf vdd vdd sg13_lv_pmos w=1.6u l=4u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* fast mirrors parked at the rails while counting
XFAD af settle_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFBD bf settle_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFPU pf settle vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output steering
* The output current goes to a dummy diode stack while held, so the tail never switches.
* Only NMOS switches touch the held node. An off PMOS there leaked 20 to 160 fA over the
* corners, against 1 to 6 fA for a minimum NMOS idling near the node.
XTRN o gx sink_g vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTHN o servo_hold dum vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTHP o servo_hold_b dum vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* dummy stack near the sink_g level, 50 nA
XMPDUM dum vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDUMC dum dum nd vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDUM nd nd vss vss sg13_lv_nmos w=2u l=30u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* off level of the held node's switches
* An off switch gate at vss puts the whole node voltage across its drain overlap, whose
* tunnelling then leaks 4 to 23 fA. This level sits 0.13 to 0.27 V under the held node, still
* far enough to keep the channel off.
XMLF vdd dum lvl vss sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMLS lvl nr vss vss sg13_lv_nmos w=10u l=4u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
XCL lvl vss cap_cmim w=11.5u l=11.5u

* steering switch driver
XGDP gx servo_hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGDN gx servo_hold lvl vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* integrator with a zero
* Rz is rhigh, 3 MOhm in four segments. A MOS Rz put 0.4 pA of junction
* leakage and a follower gate on the held node; poly puts none there.
XRZ1 sink_g z1 vss rhigh w=0.5u l=254u
XRZ2 z1 z2 vss rhigh w=0.5u l=254u
XRZ3 z2 z3 vss rhigh w=0.5u l=254u
XRZ4 z3 m vss rhigh w=0.5u l=254u

* 10 pF cmim, since a MOS capacitor's gate current at this node
* would need the servo output to hold a steady I*Rz that steps at every hold
XCS m vss cap_cmim w=81.6u l=81.6u
* No capacitor at sink_g. Its 0.25 pF pole left the fast mode 10 deg short at 1 nA.

* preset replica
* Ten sink units at 20 nA give the gate voltage of the sink at 2 nA, four times the largest
* leakage, so the shaper starts on the side away from the threshold. Ten units charge this
* node ten times faster after power-up.
XMNZ2 vzp nr vss vss sg13_lv_nmos w=20u l=4u ng=20 as=4.1p ad=3.8p ps=30.2u pd=27.6u
XMPD vzp vzp vdd vdd sg13_lv_pmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMPZ vpre vzp vdd vdd sg13_lv_pmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMRS vpre vpre npre vss sg13_lv_nmos w=1.5u l=5u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u
XMRD vss vss npre vdd sg13_lv_pmos w=5u l=10u ng=10 as=1.1p ad=0.95p ps=10.4u pd=8.8u

* preset buffer, a follower of the replica with 15 uA of slew
* It stays on, so every node keeps its level. Its output switch is open from the end of reset
* until the delayed settle falls, so that the fast legs then drive pb and m.
XMQT bt ib_servo vss vss sg13_lv_nmos w=6u l=4u ng=12 as=1.29p ad=1.14p ps=12.16u pd=10.56u
XMQA bd vpre bt vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMQB bo bo bt vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMQC bd bd vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMQD bo bd vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XCB pb vss cap_cmim w=18u l=18u
XQON bo boe pb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQOP bo boe_b pb vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* boe = rst or not delayed settle
XBEPA bep rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBEPB boe_b dl1 bep vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBENA boe_b rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBENB boe_b dl1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBEIP boe boe_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBEIN boe boe_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* integral legs into pb, and through the preset switch into m, while settling
XMAI pb af vss vss sg13_lv_nmos w=2.5u l=2u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u
XMPI pb pf vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* preset switch
* A minimum NMOS whose gate is lifted by about vdd above pb while settle is high, so it has
* overdrive at every preset level, and which idles at lvl like the steering switch.
XPSN m sw pb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* gate bootstrap
* Each rise of settle first charges the 100 fF to vdd for about 0.3 us, then stacks it on pb.
* The well of each PMOS on the boosted node is that node, so no junction opens.
XCBT top bottom cap_cmim w=8.2u l=8.2u
XBCH top sw vdd top sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBTG sw sx top top sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBXP sx on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBX2 sx on bottom vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBIN bottom sw pb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBDN bottom on_b vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* gate pull-down, first to vss for the delay, then to lvl
* The bottom plate's pull-down is long, so the gate is off before pb can be pulled.
* The cascode keeps the pull-downs' drain below vdd while sw is boosted.
XBCC sw vdd swc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBCF swc fall vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBCD swc dl1 lvl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* boost timing
* on = settle and settle delayed by about 0.3 us, also when settle is high from power-up
XRDL settle rdl vss rhigh w=0.5u l=254u
XCDL rdl vss cap_cmim w=18u l=18u
XDI1P dl1 rdl vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDI1N dl1 rdl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDI2P dl dl1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDI2N dl dl1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XONPA on_b settle vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XONPB on_b dl vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XONNA on_b settle nand vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XONNB nand dl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XONIP on on_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XONIN on on_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* fall = settle low while its delayed copy is still high
XFLPA flp settle vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XFLPB fall dl1 flp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XFLNA fall settle vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFLNB fall dl1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* estimated wire loads
CWO o vss 5f
CWG sink_g vss 5f
CWH servo_hold vss 5f
CWHB servo_hold_b vss 5f
CWS sw vss 2f
CWK kick vss 5f
CWKB kick_b vss 5f
.ends csa_servo
