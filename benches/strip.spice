* Silicon strip model
.subckt strip in vss
* detector capacitance
Cdet in vss 1.5p

* leakage, holes into in
Ileak vss in dc 50p

* leakage shot noise 2qI, no DC current
* R = 2kT/(qI) at 27 C and grows with absolute temperature (tc1 = 1/300.15 K), so 4kT/R stays 2qI at every corner
Rshot in shot 1.0306e9 tc1=3.33167e-3
Cshot shot vss 1n
.ends strip
