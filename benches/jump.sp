* CSA baseline jump after a flip, both directions
.include benches/strip.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* strip, core, servo and the pole-zero load
xstrip in 0 strip
xcore in csa_out flip_p1 flip_p1_b flip_p2 flip_p2_b sink_g vrf vcs vg2 vg3 n1 n3 vdd 0 csa_core
xcsabias n1 n3 vg2 vg3 vcs ib_csa 0 vdd 0 csa_bias
xservo in csa_out sink_g servo_hold servo_hold_b vbl vrf ib_servo vdd 0 csa_servo
xpzc csa_out sh_in vrf vdd 0 pzc

* shaper input held at vbl
esh sh_in 0 vbl 0 1

* bias currents
ibcsa vdd ib_csa dc 10u
ibservo vdd ib_servo dc 5u

* hits, 2,200 e- in 10 ns each
ihit 0 in pwl(0 0 1u 0 1.001u 35.2n 1.010u 35.2n 1.011u 0
+ 4.5u 0 4.501u 35.2n 4.510u 35.2n 4.511u 0)

* sequence sources with 1 kOhm and 2 ns edges
* The flip goes p1 to p2 at 2.3 us and back at 5.8 us, 25 ns break-before-make.
* servo_hold rises with the first hit and stays high.
vsp1 sp1 0 pwl(0 {dvdd} 2.3u {dvdd} 2.302u 0 5.825u 0 5.827u {dvdd})
vsp2 sp2 0 pwl(0 0 2.325u 0 2.327u {dvdd} 5.8u {dvdd} 5.802u 0)
vshold shold 0 pwl(0 0 1u 0 1.002u {dvdd})
rsp1 sp1 ap1 1k
rsp2 sp2 ap2 1k
rshold shold ahold 1k
cap1 ap1 0 2f
cap2 ap2 0 2f
cahold ahold 0 2f

* control line drivers on dvdd
xbp1 flip_p1 ap1 dvdd 0 sg13g2_buf_1
xip1 flip_p1_b ap1 dvdd 0 sg13g2_inv_1
xbp2 flip_p2 ap2 dvdd 0 sg13g2_buf_1
xip2 flip_p2_b ap2 dvdd 0 sg13g2_inv_1
xbhold servo_hold ahold dvdd 0 sg13g2_buf_1
xihold servo_hold_b ahold dvdd 0 sg13g2_inv_1

* start every loop near its solution, since the servo gain defeats gmin stepping;
* 0.5 TOhm from each node to ground (about 1 pA) lets source stepping finish
.option rshunt=5e11
.nodeset v(in)={vdd-0.46} v(csa_out)={vdd-0.46} v(vbl)={vdd-0.46} v(xservo.vrep)={vdd-0.46}
+ v(vrf)={vdd-0.65} v(n1)={vdd-0.2} v(xcsabias.vref1)={vdd-0.2} v(vg2)={vdd-0.8}
+ v(xcsabias.vcp)={vdd-0.75} v(xcsabias.s1)={vdd-0.55} v(xcsabias.na)={vdd-0.16} v(vg3)=0.72
+ v(n3)=0.33 v(xcsabias.nx)=0.29 v(xcore.ns)=0.38 v(xservo.tail)={vdd-0.11}
+ v(sink_g)=0.52 v(xservo.o)=0.52 v(xservo.m)=0.52 v(xservo.vz)=0.65 v(xservo.n2)=0.53
+ v(xservo.nf)=0.3 v(xservo.xa)=0.42 v(xservo.oa)=0.24 v(xservo.ob)=0.24 v(xservo.dum)=0.45

.control
save v(csa_out) v(in) v(flip_p1) v(flip_p2) v(servo_hold) v(sink_g)
tran 2n 7.2u

* preset sentinels so that a failed measurement cannot leave a stale value
let before1 = 1e6
let after1 = -1e6
let before2 = 1e6
let after2 = -1e6
let hit1 = 1e6
let hit2 = 1e6

* measure the baseline before each hit and after each flip
meas tran before1 avg v(csa_out) from=0.70u to=0.95u
meas tran after1 avg v(csa_out) from=3.0u to=3.5u
meas tran before2 avg v(csa_out) from=4.2u to=4.45u
meas tran after2 avg v(csa_out) from=6.5u to=7.0u
meas tran hit1 min v(csa_out) from=1.5u to=2.2u
meas tran hit2 min v(csa_out) from=5.0u to=5.7u

* report both jumps and the worse magnitude
let jump1_mv = (after1 - before1) * 1000
let jump2_mv = (after2 - before2) * 1000
let step1_mv = (before1 - hit1) * 1000
let step2_mv = (before2 - hit2) * 1000

* a hit that does not move csa_out by about Q/Cf means a broken operating point
if abs(jump1_mv) < 1000 and abs(jump2_mv) < 1000 and step1_mv > 4 and step1_mv < 10 and step2_mv > 4 and step2_mv < 10
  let jump_mv = abs(jump1_mv)
  if abs(jump2_mv) > jump_mv
    let jump_mv = abs(jump2_mv)
  end
  print step1_mv
  print step2_mv
  print jump1_mv
  print jump2_mv
  print jump_mv
else
  echo "jump: a measurement failed or the hit did not register, no figure"
end
.endc
.end
