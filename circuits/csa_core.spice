* CSA core
.subckt csa_core in csa_out flip_p1 flip_p1_b flip_p2 flip_p2_b sink_g vrf ib_csa vdd vss

* input branch, 450 uA
* M1: 600/0.5, 40 fingers, Cgg about Cdet to minimise flicker ENC
XM1 n1 in vdd vdd sg13_lv_pmos w=600u l=0.5u ng=40 as=118.5p ad=114p ps=645.8u pd=615.2u
* wide and short so n1 stays a high-frequency pole
XM2 csa_out vcp n1 vdd sg13_lv_pmos w=200u l=0.13u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
XM3 csa_out vcn n3 vss sg13_lv_nmos w=60u l=0.25u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
* long source, 0.1 V of degeneration cuts its noise gain to about 1/2
XM4 n3 ib_csa n4 vss sg13_lv_nmos w=188u l=2u ng=94 as=36.32p ad=35.72p ps=228.3u pd=223.7u
XRS n4 vss vss rppd w=10u l=8u

* bias from ib_csa, one 2u finger of M4 per 10 uA
XMB4 ib_csa ib_csa nb vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRB nb vss vss rppd w=1u l=39u
XMBP vcp ib_csa nbp vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRBP nbp vss vss rppd w=1u l=39u
* weak diode, Vsg about 0.25 V above M2's so M1 keeps its Vdsat
XMCP vcp vcp vdd vdd sg13_lv_pmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMCP2 vcn vcp vdd vdd sg13_lv_pmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMCN vcn vcn vss vss sg13_lv_nmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* feedback capacitor, fixed half
* 4.04 um square cmim, 25 fF, bottom plate on the driven output
XCA in csa_out cap_cmim w=4.04u l=4.04u

* feedback capacitor, flipped half
XCB b1 b2 cap_cmim w=4.04u l=4.04u

* phase 1 gates: b1 to in, b2 to out
XS1N b1 flip_p1 in vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1P b1 flip_p1_b in vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2N b2 flip_p1 csa_out vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2P b2 flip_p1_b csa_out vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* phase 2 gates: b1 to out, b2 to in
XS3N b1 flip_p2 csa_out vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3P b1 flip_p2_b csa_out vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS4N b2 flip_p2 in vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS4P b2 flip_p2_b in vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* half-size dummies
* Placed on the side whose charge stays on the input island: in for S1 and S4,
* the plate for S2 and S3. Each is driven by the complement of its switch.
XD1N in flip_p1_b in vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD1P in flip_p1 in vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD4N in flip_p2_b in vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD4P in flip_p2 in vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD2N b2 flip_p1_b b2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD2P b2 flip_p1 b2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD3N b1 flip_p2_b b1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD3P b1 flip_p2 b1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* feedback resistor
* subthreshold at Vds = 0, gate from the vrf replica, 2 to 6 GOhm
XMRF csa_out vrf in vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* leakage sink
* long so its gate sits where the servo's MOS capacitor is inverted
XMSK in sink_g ns vss sg13_lv_nmos w=0.15u l=5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSD ns ns vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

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
