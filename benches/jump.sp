algflip jump: CSA baseline after a flip, both directions
.include strip.spice
.include ../circuits/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param qe=1.602176634e-19
.param ihit={2200*qe/10n}

* supplies
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* strip and two hits
xstrip in 0 strip
Ihit 0 in pwl(0 0 1u 0 1.001u {ihit} 1.010u {ihit} 1.011u 0
+ 4.5u 0 4.501u {ihit} 4.510u {ihit} 4.511u 0)

* channel with its bias, shaper and drivers
xdut in out vref vth disc ctl_p1_b ctl_p2 ctl_clamp ctl_hold ctl_servo_hold ctl_rst_n vdd dvdd 0 channel_core

* sequence sources with 1 kOhm and 2 ns edges
* The counts follow the sequencer: hold at detection, clamp one count before the
* phases open, the flip p1 to p2 at 2.3 us and back at 5.8 us with 25 ns of
* break-before-make, release ten counts later. servo_hold rises with the first
* hit and stays high, so the servo offset shows in both jumps.
Vp1 p1_src 0 pwl(0 0 2.3u 0 2.302u {dvdd} 5.825u {dvdd} 5.827u 0)
Rp1 p1_src ctl_p1_b 1k
Vp2 p2_src 0 pwl(0 0 2.325u 0 2.327u {dvdd} 5.8u {dvdd} 5.802u 0)
Rp2 p2_src ctl_p2 1k
Vclamp clamp_src 0 pwl(0 0 2.275u 0 2.277u {dvdd} 2.575u {dvdd} 2.577u 0
+ 5.775u 0 5.777u {dvdd} 6.075u {dvdd} 6.077u 0)
Rclamp clamp_src ctl_clamp 1k
Vhold hold_src 0 pwl(0 0 1.4u 0 1.402u {dvdd} 2.575u {dvdd} 2.577u 0
+ 4.9u 0 4.902u {dvdd} 6.075u {dvdd} 6.077u 0)
Rhold hold_src ctl_hold 1k
Vservo servo_src 0 pwl(0 0 1.4u 0 1.402u {dvdd})
Rservo servo_src ctl_servo_hold 1k
Vrst rst_src 0 {dvdd}
Rrst rst_src ctl_rst_n 1k

* threshold below every pulse, so disc stays low, and the peak detector load
Vth vth_src 0 0.2
Rth vth_src vth 10k
Cload out 0 0.5p

* start from a temperature sweep (start.inc), or else from guesses
* 0.5 TOhm from each node to ground (about 1 pA) lets the solver's stepping finish.
* Where the sweep fails, the control section tries two guesses for in and the sink
* gate, with nodesets near the working state, since the servo gain defeats gmin stepping.
.option rshunt=5e11
.param guess_in=0.46 guess_sink=0.52
.if (start_sweep == 0)
.nodeset v(xdut.xbias.pgate)={vdd-0.5} v(xdut.xbias.ngate)=0.31 v(xdut.xbias.nsource)=0.07 v(xdut.xbias.startup)=0.03
+ v(in)={vdd-guess_in} v(xdut.csa_out)={vdd-guess_in} v(vref)={vdd-guess_in} v(xdut.xservo.vrep)={vdd-guess_in}
+ v(xdut.vrf)={vdd-0.65} v(xdut.csa_n1)={vdd-0.2} v(xdut.xcsabias.vref1)={vdd-0.2} v(xdut.csa_vg2)={vdd-0.8}
+ v(xdut.xcsabias.vcp)={vdd-0.75} v(xdut.xcsabias.s1)={vdd-0.55} v(xdut.xcsabias.na)={vdd-0.16} v(xdut.csa_vg3)=0.72
+ v(xdut.csa_n3)=0.33 v(xdut.xcsabias.nx)=0.29 v(xdut.xservo.tail)={vdd-0.11}
+ v(xdut.sink_g)={guess_sink} v(xdut.xservo.o)={guess_sink} v(xdut.xservo.m)={guess_sink}
+ v(xdut.xservo.xa)=0.42 v(xdut.xservo.oa)=0.24 v(xdut.xservo.ob)=0.24 v(xdut.xservo.dum)=0.45
.else
.ic v(in)={start1+start1_lo*1e-5} v(xdut.csa_out)={start2+start2_lo*1e-5}
+ v(xdut.sink_g)={start3+start3_lo*1e-5} v(xdut.vrf)={start4+start4_lo*1e-5}
.endif

* start from the sweep
.control
set start_nodes = ( in xdut.csa_out xdut.sink_g xdut.vrf )
set start_needed = 1
.endc
.include start.inc

* fall back to the guesses
* A start is taken once csa_out sits within 100 mV of in. A broken start leaves it
* 0.3 V or more away, and a servo offset leaves it far nearer.
.control
set guess_in = ( 0.46 0.46 )
set guess_sink = ( 0.52 0.6 )
set guessed = 0
if $start_ok = 0
  alterparam start_sweep = 0
  foreach try 1 2
    if $guessed = 0
      alterparam guess_in = $guess_in[$try]
      alterparam guess_sink = $guess_sink[$try]
      reset
      op
      if abs(v(xdut.csa_out) - v(in)) < 0.1
        set guessed = 1
      else
        echo "jump: guess $try left csa_out at $&v(xdut.csa_out) V against in at $&v(in) V"
      end
    end
  end
end
.endc

* check the start on the first microsecond
* A start is taken once csa_out sits within 3 mV of in before the first hit. A swept
* start that misses is retried once with in held where the CSA put it.
.control
save v(xdut.csa_out) v(in)
set started = 0
if $start_ok = 1 or $guessed = 1
  tran 2n 1u
  meas tran before1 avg v(xdut.csa_out) from=0.70u to=0.95u
  meas tran in_before avg v(in) from=0.70u to=0.95u
  let start_mv = (before1 - in_before)*1e3
  if abs(start_mv) >= 3 and $start_ok = 1
    echo "jump: the swept start left csa_out $&start_mv mV from in, retried with in at $&in_before V"
    let start_hi = floor(in_before*1e5)/1e5
    let start_lo = (in_before - start_hi)*1e5
    alterparam start1 = $&start_hi
    alterparam start1_lo = $&start_lo
    let start_out = in_before + $start_gap_keep
    let start_hi = floor(start_out*1e5)/1e5
    let start_lo = (start_out - start_hi)*1e5
    alterparam start2 = $&start_hi
    alterparam start2_lo = $&start_lo
    reset
    tran 2n 1u
    meas tran before1 avg v(xdut.csa_out) from=0.70u to=0.95u
    meas tran in_before avg v(in) from=0.70u to=0.95u
    let start_mv = (before1 - in_before)*1e3
  end
  print start_mv
  if abs(start_mv) < 3
    set started = 1
  else
    echo "jump: the start left csa_out $&start_mv mV from in before the first hit, no figure"
  end
else
  echo "jump: no working operating point, no figure"
end

* run the two flips
if $started = 1
  tran 2n 7.2u

  * preset sentinels so that a failed measurement cannot leave a stale value
  let before1 = 1e6
  let after1 = -1e6
  let before2 = 1e6
  let after2 = -1e6
  let hit1 = 1e6
  let hit2 = 1e6

  * measure the baseline before each hit and after each flip
  meas tran before1 avg v(xdut.csa_out) from=0.70u to=0.95u
  meas tran after1 avg v(xdut.csa_out) from=3.0u to=3.5u
  meas tran before2 avg v(xdut.csa_out) from=4.2u to=4.45u
  meas tran after2 avg v(xdut.csa_out) from=6.5u to=7.0u
  meas tran hit1 min v(xdut.csa_out) from=1.5u to=2.2u
  meas tran hit2 min v(xdut.csa_out) from=5.0u to=5.7u
end

* report both jumps and the worse magnitude
if $started = 1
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
end
.endc
.end
