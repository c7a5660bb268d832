* CSA cascode boosters and bias
.subckt csa_bias n1 n3 vg2 vg3 vcs ib_csa rst vdd vss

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
* 15 uA followers on long sinks and a 22 uA pair of long devices, since the
* booster's own noise on n1 reaches M1's drain current and csa_out. The tail
* sits near triode, so its width sets the pair current.
XMF1 vdd n1 s1 vss sg13_lv_nmos w=40u l=1u ng=8 as=6.88p ad=6.08p ps=51.88u pd=41.76u
XMF2 vdd vref1f s2 vss sg13_lv_nmos w=40u l=1u ng=8 as=6.88p ad=6.08p ps=51.88u pd=41.76u
XMNF1 s1 vbn2 vss vss sg13_lv_nmos w=15u l=4u ng=3 as=3.6p ad=2.3p ps=23.4u pd=11.5u
XMNF2 s2 vbn2 vss vss sg13_lv_nmos w=15u l=4u ng=3 as=3.6p ad=2.3p ps=23.4u pd=11.5u
XMPT na vcp vdd vdd sg13_lv_pmos w=12u l=2u ng=5 as=2.64p ad=1.82p ps=19.6u pd=9.1u
XMXA nx s2 na vdd sg13_lv_pmos w=64u l=1u ng=16 as=13.2p ad=12.16p ps=99.76u pd=83.52u
XMXB vg2 s1 na vdd sg13_lv_pmos w=64u l=1u ng=16 as=13.2p ad=12.16p ps=99.76u pd=83.52u
XMLA nx nx vss vss sg13_lv_nmos w=12u l=4u ng=3 as=2.84p ad=1.84p ps=19.36u pd=9.52u
XMLB vg2 nx vss vss sg13_lv_nmos w=12u l=4u ng=3 as=2.84p ad=1.84p ps=19.36u pd=9.52u
XMPB vbn2 vcp vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bias from ib_csa, the current source is 46 copies of the diode
XMB4 ib_csa ib_csa nb vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRB nb vss vss rppd w=1u l=39u
XMBP vcp ib_csa nbp vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRBP nbp vss vss rppd w=1u l=78u
* PMOS bias, 5 uA
XMCP vcp vcp vdd vdd sg13_lv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* booster bias, 1 uA
XMNB vbn2 vbn2 vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* current source gate filter
* A subthreshold NMOS at Vds = 0 whose gate sits one replica Vgs above the
* diode, 6 to 13 MOhm over the corners. M4's gate leaks about 0.25 nA, so the
* usual GOhm pseudo-resistor would move the CSA current by tens of percent.
* The replica is ten fingers of the same 0.15 um width, since a wide replica
* spread the resistance 20 to 1 over the corners.
XMFR ib_csa vfr vcs vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMFRD vfr vfr ib_csa vss sg13_lv_nmos w=1.5u l=1u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u
XMFRP vfr vcp vdd vdd sg13_lv_pmos w=0.15u l=38u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMFS ib_csa bypass vcs vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 24 pF with M4's 3 pF, corner 450 to 980 Hz
XCF vcs vss cap_cmim w=125u l=125u

* booster reference filter
* PMOS at Vds = 0, its gate one replica Vsg below vref1, 30 to 76 MOhm, with
* a replica of 100 fingers of the same size
XMRF vref1 vrr vref1f vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRFD vrr vrr vref1 vdd sg13_lv_pmos w=15u l=10u ng=100 as=2.9p ad=2.85p ps=53.9u pd=53u
XMRFN vrr vbn2 vss vss sg13_lv_nmos w=0.15u l=12u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRS vref1 bypass_b vref1f vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 10 pF to vdd, since n1 follows vdd, corner 210 to 530 Hz
XCRF vref1f vdd cap_cmim w=81.6u l=81.6u

* bypass timer
* 50 nA into 0.5 pF holds the bypass for 2.7 to 6.2 us after power-on and
* after every reset, long after the bias has started
XMTP tnode vcp vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCT tnode vss cap_cmim w=18u l=18u
XMTR tnode rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* long inverter, since tnode crosses its threshold slowly
XMTIP twait tnode vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTIN twait tnode vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bypass while rst is high or the timer runs
XMNRP1 nnor rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNRP2 bypass_b twait nnor vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNRN1 bypass_b rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNRN2 bypass_b twait vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBYP bypass bypass_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBYN bypass bypass_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wire loads
* The timer's gates carry them too, since their slow crossing stopped the solver without.
CWG2 vg2 vss 10f
CWG3 vg3 vss 10f
CWCS vcs vss 20f
CWtwait twait vss 10f
CWnnor nnor vss 10f
CWbypass_b bypass_b vss 10f
CWbypass bypass vss 10f
.ends csa_bias
