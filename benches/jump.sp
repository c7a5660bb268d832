algflip jump: CSA baseline after a flip, both directions
.include strip.spice
.include ../circuits/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param qe=1.602176634e-19
.param ihit={2200*qe/10n}

* shortest power-up reset, then the settle count
* The supplies ramp from zero in 1 us and rst_n rises 100 us after they are up, so every
* reference starts from where the ramp and the power-up kick left it, as on the chip.
.param tramp=1u reset_time=100u tfast=30u
.param trelease={tramp+reset_time} t0={trelease+299u}
.csparam t0={t0}

* supplies from zero
Vvdd vdd 0 pwl(0 0 {tramp} {vdd})
Vdvdd dvdd 0 pwl(0 0 {tramp} {dvdd})

* strip and two hits, 1 us and 4.5 us after t0
xstrip in 0 strip
Ihit 0 in pwl(0 0 {t0+1u} 0 {t0+1.001u} {ihit} {t0+1.010u} {ihit} {t0+1.011u} 0
+ {t0+4.5u} 0 {t0+4.501u} {ihit} {t0+4.510u} {ihit} {t0+4.511u} 0)

* channel with its bias, shaper and drivers
xdut in out vref vth disc ctl_p1_b ctl_p2 ctl_clamp ctl_hold ctl_servo_hold ctl_settle ctl_rst_n vdd dvdd 0 channel_core

* reset until trelease and the settle line for tfast, as the sequencer drives them
Vsettle settle_src 0 pwl(0 0 {tramp} {dvdd} {trelease+tfast} {dvdd} {trelease+tfast+2n} 0)
Rsettle settle_src ctl_settle 1k
Vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+2n} {dvdd})
Rrst rst_src ctl_rst_n 1k

* sequence sources with 1 kOhm and 2 ns edges
* The counts follow the sequencer: hold at detection, clamp one count before the
* phases open, the flip p1 to p2 and back with 25 ns of break-before-make, release
* ten counts later. servo_hold rises with the first hit and stays high, so the
* servo offset shows in both jumps.
Vp1 p1_src 0 pwl(0 0 {t0+2.3u} 0 {t0+2.302u} {dvdd} {t0+5.825u} {dvdd} {t0+5.827u} 0)
Rp1 p1_src ctl_p1_b 1k
Vp2 p2_src 0 pwl(0 0 {t0+2.325u} 0 {t0+2.327u} {dvdd} {t0+5.8u} {dvdd} {t0+5.802u} 0)
Rp2 p2_src ctl_p2 1k
Vclamp clamp_src 0 pwl(0 0 {t0+2.275u} 0 {t0+2.277u} {dvdd} {t0+2.575u} {dvdd} {t0+2.577u} 0
+ {t0+5.775u} 0 {t0+5.777u} {dvdd} {t0+6.075u} {dvdd} {t0+6.077u} 0)
Rclamp clamp_src ctl_clamp 1k
Vhold hold_src 0 pwl(0 0 {t0+1.4u} 0 {t0+1.402u} {dvdd} {t0+2.575u} {dvdd} {t0+2.577u} 0
+ {t0+4.9u} 0 {t0+4.902u} {dvdd} {t0+6.075u} {dvdd} {t0+6.077u} 0)
Rhold hold_src ctl_hold 1k
Vservo servo_src 0 pwl(0 0 {t0+1.4u} 0 {t0+1.402u} {dvdd})
Rservo servo_src ctl_servo_hold 1k

* time points at least every 10 ns from t0 on, for the baseline windows
* The sawtooth's corners are breakpoints; it loads nothing but its own resistor.
Vgrid grid 0 pwl(0 0 5n 1m 10n 0) r=0 td={t0}
Rgrid grid 0 1k

* threshold below every pulse, so disc stays low, and the peak detector load
Vth vth_src 0 0.2
Rth vth_src vth 10k
Cload out 0 0.5p

.control
save v(xdut.csa_out) v(in)
let run_end = t0 + 7.2e-6
tran 5n $&run_end 0 50n

* preset sentinels so that a failed measurement cannot leave a stale value
let before1 = 1e6
let after1 = -1e6
let before2 = 1e6
let after2 = -1e6
let hit1 = 1e6
let hit2 = 1e6

* check that the channel is ready before the first hit
let gap = v(xdut.csa_out) - v(in)
let from_a = t0 - 5e-6
let to_a = t0 - 3e-6
let from_b = t0 - 1.5e-6
let to_b = t0 + 0.5e-6
meas tran gap_a avg gap from=$&from_a to=$&to_a
meas tran gap_b avg gap from=$&from_b to=$&to_b
let start_drift_mv = (gap_b - gap_a)*1e3
let start_mv = gap_b*1e3
print start_mv start_drift_mv

* measure the baseline before each hit and after each flip
let b1_from = t0 + 0.7e-6
let b1_to = t0 + 0.95e-6
let a1_from = t0 + 3e-6
let a1_to = t0 + 3.5e-6
let b2_from = t0 + 4.2e-6
let b2_to = t0 + 4.45e-6
let a2_from = t0 + 6.5e-6
let a2_to = t0 + 7e-6
let h1_from = t0 + 1.5e-6
let h1_to = t0 + 2.2e-6
let h2_from = t0 + 5e-6
let h2_to = t0 + 5.7e-6
meas tran before1 avg v(xdut.csa_out) from=$&b1_from to=$&b1_to
meas tran after1 avg v(xdut.csa_out) from=$&a1_from to=$&a1_to
meas tran before2 avg v(xdut.csa_out) from=$&b2_from to=$&b2_to
meas tran after2 avg v(xdut.csa_out) from=$&a2_from to=$&a2_to
meas tran hit1 min v(xdut.csa_out) from=$&h1_from to=$&h1_to
meas tran hit2 min v(xdut.csa_out) from=$&h2_from to=$&h2_to

* report both jumps and the worse magnitude
* A hit that does not move csa_out by about Q/Cf, or a channel still settling, gives no figure.
let jump1_mv = (after1 - before1) * 1000
let jump2_mv = (after2 - before2) * 1000
let step1_mv = (before1 - hit1) * 1000
let step2_mv = (before2 - hit2) * 1000
if abs(start_drift_mv) < 0.2 and abs(start_mv) < 10 and abs(jump1_mv) < 1000 and abs(jump2_mv) < 1000 and step1_mv > 4 and step1_mv < 10 and step2_mv > 4 and step2_mv < 10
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
  echo "jump: the channel was not ready, a measurement failed or the hit did not register, no figure"
  print step1_mv step2_mv jump1_mv jump2_mv
end
rusage totaltime
.endc
.end
