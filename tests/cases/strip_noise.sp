strip shot noise against 2qI
.include ../../benches/strip.spice
.param temperature=27
.temp {temperature}
xstrip in 0 strip
Iprobe 0 in dc 0 ac 1
* noiseless DC return for the leakage
Rreturn in 0 1e9 noisy=0
.control
* measure the input noise density
noise v(in) Iprobe lin 3 1k 3k
setplot noise1
let ratio = inoise_spectrum[1]^2/(2*1.602176634e-19*50e-12)
print ratio
.endc
.end
