* CR-RC2 shaper

* Two-stage Miller amplifier
.subckt shaper_amplifier minus plus out compensation bias vdd vss

* input pair, NMOS for a low common mode
XMinp  mirror minus tail vss sg13_lv_nmos w=20u l=2u ng=4 as=4.0p ad=3.0p ps=26u pd=20u
XMinn  first  plus  tail vss sg13_lv_nmos w=20u l=2u ng=4 as=4.0p ad=3.0p ps=26u pd=20u

* tail, twice the 5 uA reference
XMtail tail bias vss vss sg13_lv_nmos w=4u l=2u ng=2 as=0.8p ad=0.6p ps=6u pd=4u

* mirror load
XMload1 mirror mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=0.8p ad=0.6p ps=6u pd=4u
XMload2 first  mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=0.8p ad=0.6p ps=6u pd=4u

* output stage, 27.5 uA
XMout  out first vdd vdd sg13_lv_pmos w=22u l=1u ng=11 as=4.2p ad=3.6p ps=38u pd=33u
XMsink out bias  vss vss sg13_lv_nmos w=11u l=2u ng=5 as=2.2p ad=1.8p ps=16u pd=12u

* Miller capacitor, 0.6 pF, with nulling resistor
XRz first compensation vss rppd w=0.5u l=8u
XCc compensation out cap_cmim w=20u l=20u

.ends shaper_amplifier

* Transmission gate
.subckt shaper_switch a b on on_b vdd vss n=4u p=2u

* wide NMOS for vbl near 0.55 V at 1.08 V, nearly off where vbl is high
XMn a on   b vss sg13_lv_nmos w={n} l=0.13u ng=1 as={n*0.34u} ad={n*0.34u} ps={2*n+0.68u} pd={2*n+0.68u}
XMp a on_b b vdd sg13_lv_pmos w={p} l=0.13u ng=1 as={p*0.34u} ad={p*0.34u} ps={2*p+0.68u} pd={2*p+0.68u}
.ends shaper_switch

* Half-size dummy that takes back the switch's channel charge
.subckt shaper_dummy a on on_b vdd vss n=2u p=1u
XMn a on_b a vss sg13_lv_nmos w={n} l=0.13u ng=1 as={n*0.34u} ad={n*0.34u} ps={2*n+0.68u} pd={2*n+0.68u}
XMp a on   a vdd sg13_lv_pmos w={p} l=0.13u ng=1 as={p*0.34u} ad={p*0.34u} ps={2*p+0.68u} pd={2*p+0.68u}
.ends shaper_dummy

* Miller boost for the clamped first stage
.subckt shaper_boost compensation out rest on on_b vdd vss

* Add 1.7 pF of Miller capacitance while clamped, when the stage drives the 4 pF at its input and the CSA load behind it in unity feedback.
* The free plate rests on vbl, next to the output's own rest level, so that switching it kicks the loop little.
XCextra compensation extra cap_cmim w=34u l=34u
Xconnect extra out on on_b vdd vss shaper_switch n=2u p=2u
Xrest extra rest on_b on vdd vss shaper_switch n=1u p=1u
.ends shaper_boost

* Ladder resistor, 835 kOhm
.subckt shaper_ladder a b vss

* Split the rppd into eight segments, because its 0.18 pF of body capacitance is a third of C1 and sets the time constant as much as C1.
XR1 a  n1 vss rppd w=0.5u l=205.96u
XR2 n1 n2 vss rppd w=0.5u l=205.96u
XR3 n2 n3 vss rppd w=0.5u l=205.96u
XR4 n3 n4 vss rppd w=0.5u l=205.96u
XR5 n4 n5 vss rppd w=0.5u l=205.96u
XR6 n5 n6 vss rppd w=0.5u l=205.96u
XR7 n6 n7 vss rppd w=0.5u l=205.96u
XR8 n7 b  vss rppd w=0.5u l=205.96u
.ends shaper_ladder

* Shaper network, everything but the two amplifiers
* The loops bench breaks each amplifier's output at these ports.
*   port           in the shaper   what it is
*   stage1         stage1          stage 1 output into its feedback and stage 2
*   stage1_boost   stage1          output side of the clamp-only Miller capacitor
*   compensation1  compensation1   stage 1 Miller node
*   summing        summing         stage 2 input
.subckt shaper_network sh_in shp_out clamp clamp_b vbl ib_shaper stage1 stage1_boost compensation1 summing vdd vss

* bias reference
XMdiode ib_shaper ib_shaper vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u

* stage 1 feedback, 835 kOhm and 0.5 pF
* The time constant is set with the CSA's 30 ns lag in place.
XR1 stage1 sh_in vss shaper_ladder
XC1 sh_in stage1 cap_cmim w=18u l=18.4u

* clamp, C1 shorted
Xclamp1 stage1 sh_in clamp clamp_b vdd vss shaper_switch
* Take back the switch's charge on the sh_in side, where it would stay on C1 after the release.
Xclamp1_dummy sh_in clamp clamp_b vdd vss shaper_dummy
Xboost compensation1 stage1_boost vbl clamp clamp_b vdd vss shaper_boost

* stage 2, multiple-feedback low-pass with two real poles
* Q is 0.5 with Ca = 9 C2 and R3 = R2/9, gain R2/Rin = 8
XRin stage1 lowpass vss rppd w=0.5u l=205.96u
XCa lowpass vss cap_cmim w=55u l=55.2u
XR3 lowpass summing vss rppd w=0.5u l=184.23u
XR2 lowpass shp_out vss shaper_ladder
XC2 summing shp_out cap_cmim w=18u l=18.4u

* Speed stage 2 up twentyfold while clamped instead of shorting C2.
* Its DC gain stays 8, so it settles at its own rest level whatever the offsets of both amplifiers.
* Each switch sits on a low-impedance node or on the 4.5 pF, and its width scales with 1/R so that Ron keeps the ratio.
XRin_fast stage1_fast lowpass vss rppd w=0.5u l=10.57u
Xin_fast stage1 stage1_fast clamp clamp_b vdd vss shaper_switch n=16u p=8u
Xin_dummy stage1_fast clamp clamp_b vdd vss shaper_dummy n=8u p=4u
XR2_fast lowpass shp_out_fast vss rppd w=0.5u l=86.55u
Xout_fast shp_out shp_out_fast clamp clamp_b vdd vss shaper_switch n=2u p=1u
Xout_dummy shp_out_fast clamp clamp_b vdd vss shaper_dummy n=1u p=0.5u
XR3_fast summing lowpass_fast vss rppd w=0.5u l=9.46u
Xsum_fast lowpass lowpass_fast clamp clamp_b vdd vss shaper_switch n=16u p=8u
Xsum_dummy lowpass_fast clamp clamp_b vdd vss shaper_dummy n=8u p=4u
* Ca holds the charge that the switch leaves on its side, so it gets a dummy too.
Xsum_dummy_ca lowpass clamp clamp_b vdd vss shaper_dummy n=8u p=4u

.ends shaper_network

.subckt shaper sh_in shp_out clamp clamp_b vbl ib_shaper vdd vss

* network, bias reference and clamp
Xnetwork sh_in shp_out clamp clamp_b vbl ib_shaper stage1 stage1 compensation1 summing vdd vss shaper_network

* stage 1, CR with charge gain Cpz/C1
Xamp1 sh_in vbl stage1 compensation1 ib_shaper vdd vss shaper_amplifier

* stage 2, multiple-feedback low-pass
Xamp2 summing vbl shp_out compensation2 ib_shaper vdd vss shaper_amplifier

.ends shaper
