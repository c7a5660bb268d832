algflip ready: time from the release of reset until the channel can count
.include strip.spice
.include ../circuits/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param trelease=1u tfast=30u tstop=400u

* supplies
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* strip, no hit, leakage stepped by the control section
xstrip in 0 strip
Iextra 0 in dc 0

* channel with static lines
* Reset until trelease, then the settle line for tfast as the sequencer drives it,
* every other line idle, each through 1 kOhm with 2 ns edges.
xdut in out vref vth disc ctl_p1_b ctl_p2 ctl_clamp ctl_hold ctl_servo_hold ctl_settle ctl_rst_n vdd dvdd 0 channel_core
Rp1 0 ctl_p1_b 1k
Rp2 0 ctl_p2 1k
Rclamp 0 ctl_clamp 1k
Rhold 0 ctl_hold 1k
Rservo 0 ctl_servo_hold 1k
Vsettle settle_src 0 pwl(0 {dvdd} {trelease+tfast} {dvdd} {trelease+tfast+2n} 0)
Rsettle settle_src ctl_settle 1k
Vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+2n} {dvdd})
Rrst rst_src ctl_rst_n 1k

* threshold DAC and peak detector load
Evth vth_ref 0 vref 0 1
Vthoff vth_dac vth_ref dc -22.1m
Rth vth_dac vth 10k
Cth vth 0 0.2p
Cload out 0 0.5p

.control
save v(in) v(xdut.csa_out) v(out) v(disc)
set leakages = ( -50p 0 950p )
set names = ( zero fifty_picoamperes one_nanoampere )
let ready_us = 0
let settled_all = 1
foreach k 1 2 3
  alter iextra dc = $leakages[$k]
  tran 20n 400u 0 200n

  * settled levels over the last 20 us, and their drift there
  let gap = v(xdut.csa_out) - v(in)
  meas tran gap_end avg gap from=380u to=400u
  meas tran gap_mid avg gap from=360u to=380u
  meas tran out_end avg v(out) from=380u to=400u
  meas tran out_mid avg v(out) from=360u to=380u
  let gap_drift_mv = abs(gap_end - gap_mid)*1e3
  let out_drift_mv = abs(out_end - out_mid)*1e3

  * last time each is outside its band
  let gap_error = abs(gap - gap_end)
  let out_error = abs(v(out) - out_end)
  let t_gap = 1u
  let t_out = 1u
  meas tran t_gap when gap_error=0.2m cross=last
  meas tran t_out when out_error=0.5m cross=last
  let gap_us = (t_gap - 1u)*1e6
  let out_us = (t_out - 1u)*1e6
  let gap_mv = gap_end*1e3
  let disc_max = 0
  meas tran disc_max max v(disc) from=1u to=400u
  echo "ready $names[$k]: csa_out - in settles to $&gap_mv mV at $&gap_us us, out to $&out_end V at $&out_us us, drifts $&gap_drift_mv and $&out_drift_mv mV over the last 20 us"
  if gap_drift_mv > 0.05 or out_drift_mv > 0.1
    let settled_all = 0
    echo "ready $names[$k]: not settled at the end of the run"
  end
  if gap_us > ready_us
    let ready_us = gap_us
  end
  if out_us > ready_us
    let ready_us = out_us
  end
end

* report only a settled channel
if settled_all = 1
  print ready_us
else
  echo "ready: the channel had not settled by 400 us, no figure"
end
.endc
.end
