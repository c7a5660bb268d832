Double-injection probe on a known two-pole loop
* Loop gain A0/((1 + s/p1)(1 + s/p2)) with A0 = 1000*10*10k/11k, p1 = 159 Hz,
* p2 = 1.59 MHz, and a 1 kOhm driver into a 10 kOhm load at the break.

G1 0 n1 b 0 -1m
R1 n1 0 1meg
C1 n1 0 1n
G2 0 n2 n1 0 -1m
R2 n2 0 10k
C2 n2 0 10p
E3 e 0 n2 0 -1
Rout e a 1k
Rin b 0 10k

* probe between the driver and the load
Vprobe a b dc 0 ac 0
Iprobe 0 b dc 0 ac 0

.control
alter vprobe ac = 1
ac dec 50 1 100meg
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 1 100meg
let tv = -ac1.v(a)/ac1.v(b)
let ti = -ac2.i(vprobe)/(ac2.i(vprobe) + 1)
let loop = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_probe.data loop
.endc
.end
