* Silicon strip model
.subckt strip in vss
* detector capacitance
Cdet in vss 1.5p

* leakage, holes into in
Ileak vss in dc 50p

* leakage shot noise 2qI, no DC current
* R = 2kT/(qI) at 27 C and grows with absolute temperature (tc1 = 1/300.15 K), so 4kT/R stays 2qI at every corner.
* Its far end follows in through a noiseless buffer, so it carries no current in any
* analysis; a capacitor there kept the charge of a pseudo-transient start and drew
* hundreds of pA from in for seconds.
Rshot in shot r={2*1.380649e-23*300.15/(1.602176634e-19*50e-12)} tc1={1/300.15}
Eshot shot vss in vss 1
.ends strip
