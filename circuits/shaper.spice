* CR-RC2 shaper

* Two-stage Miller amplifier
.subckt shaper_amplifier minus plus out bias boost boost_b vdd vss miller=20u nulling=8u extra=20u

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

* Miller capacitor with nulling resistor
XRz first zero vss rppd w=0.5u l={nulling}
XCc zero out cap_cmim w={miller} l={miller}

* Add Miller capacitance while clamped, when the stage drives the 4 pF at its input in unity feedback.
* The free plate rests on vbl, next to the output's own rest level, so that switching it kicks the loop little.
XCextra zero extra cap_cmim w={extra} l={extra}
XMextra_n extra boost   out vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMextra_p extra boost_b out vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMrest_n  extra boost_b plus vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMrest_p  extra boost   plus vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
.ends shaper_amplifier

* Transmission gate
.subckt shaper_switch a b on on_b vdd vss

* wide NMOS for vbl near 0.55 V at 1.08 V, nearly off where vbl is high
XMn a on   b vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.4p ad=0.8p ps=12u pd=6u
XMp a on_b b vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
.ends shaper_switch

* Ladder resistor, 950 kOhm
.subckt shaper_ladder a b vss
XR1 a  n1 vss rppd w=0.5u l=212.5u
XR2 n1 n2 vss rppd w=0.5u l=212.5u
XR3 n2 n3 vss rppd w=0.5u l=212.5u
XR4 n3 n4 vss rppd w=0.5u l=212.5u
XR5 n4 n5 vss rppd w=0.5u l=212.5u
XR6 n5 n6 vss rppd w=0.5u l=212.5u
XR7 n6 n7 vss rppd w=0.5u l=212.5u
XR8 n7 b  vss rppd w=0.5u l=212.5u
.ends shaper_ladder

.subckt shaper sh_in shp_out clamp clamp_b vbl ib_shaper vdd vss

* bias reference
XMdiode ib_shaper ib_shaper vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u

* stage 1, CR with charge gain Cpz/C1
Xamp1 sh_in vbl stage1 ib_shaper clamp clamp_b vdd vss shaper_amplifier miller=20u nulling=8u extra=40u
XR1 stage1 sh_in vss shaper_ladder
XC1 sh_in stage1 cap_cmim w=18u l=18.4u
Xclamp1 stage1 sh_in clamp clamp_b vdd vss shaper_switch

* stage 2, multiple-feedback low-pass with two real poles
XRin stage1 lowpass vss rppd w=0.5u l=212.5u
XCa lowpass vss cap_cmim w=55u l=55.2u
XR3 lowpass summing vss rppd w=0.5u l=190.1u
XR2 lowpass shp_out vss shaper_ladder
XC2 summing shp_out cap_cmim w=18u l=18.4u
Xamp2 summing vbl shp_out ib_shaper clamp clamp_b vdd vss shaper_amplifier miller=20u nulling=8u extra=30u
Xclamp2 shp_out summing clamp clamp_b vdd vss shaper_switch
Xclamp3 lowpass summing clamp clamp_b vdd vss shaper_switch
.ends shaper
