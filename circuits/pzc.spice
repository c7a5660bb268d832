* Pole-zero network
.subckt pzc csa_out sh_in vrf vdd vss

* Cpz, 4.0 pF, bottom plate on the driven side
XCPZ sh_in csa_out cap_cmim w=51.5u l=51.5u

* CSA load, 4 pF
* Narrows the CSA's band, so that the clamp release samples less of its wideband noise.
* With 8 pF the flip settled with 80 ns, and the 0.3 mV left at the release cost 6% of pile-up.
XCL csa_out vss cap_cmim w=51.5u l=51.5u

* Rpz
* 80 fingers of the Rf device on the same vrf, so Rpz*Cpz tracks Rf*Cf
XMRPZ csa_out vrf sh_in vdd sg13_lv_pmos w=12u l=2u ng=80 as=2.325p ad=2.28p ps=43.3u pd=42.4u
.ends pzc
