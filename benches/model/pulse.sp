* Channel pulse on transistors

.param qe=1.602176634e-19 electrons=2200
.param trelease=1u tfast=30u thold=300.5u thit=301u
.param ihit={electrons*qe/10n}

* supplies
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* strip and hit
xstrip in 0 strip
Ihit 0 in pulse(0 {ihit} {thit} 1n 1n 9n 1)

* channel, reset until trelease, settle line for tfast, then idle
* The servo is held from thold on, as the sequencer holds it from every discriminator edge, so
* that it does not take back part of the hit while the shaper peaks.
xdut in out vref vth disc ctl_p1_b ctl_p2 ctl_clamp ctl_hold ctl_servo_hold ctl_settle ctl_rst_n vdd dvdd 0 channel_core
Rp1 0 ctl_p1_b 1k
Rp2 0 ctl_p2 1k
Rclamp 0 ctl_clamp 1k
Rhold 0 ctl_hold 1k
Vservo servo_src 0 pwl(0 0 {thold} 0 {thold+2n} {dvdd})
Rservo servo_src ctl_servo_hold 1k
Vsettle settle_src 0 pwl(0 {dvdd} {trelease+tfast} {dvdd} {trelease+tfast+2n} 0)
Rsettle settle_src ctl_settle 1k
Vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+2n} {dvdd})
Rrst rst_src ctl_rst_n 1k

* threshold DAC, vref - 22.1 mV
Evth vth_ref 0 vref 0 1
Vthoff vth_dac vth_ref dc -22.1m
Rth vth_dac vth 10k
Cth vth 0 0.2p

* peak detector load
Cload out 0 0.5p

* time points every 5 ns from the hit on
Vgrid grid 0 pwl(0 0 2.5n 1m 5n 0) r=0 td={thit}
Rgrid grid 0 1k

.control
save v(in) v(out) v(vref) v(disc) v(xdut.csa_out) v(xdut.shp_out)
tran 10n 305u 0 100n
wrdata pulse.data v(xdut.csa_out) v(xdut.shp_out) v(out)

* check that the channel is ready before the hit
let gap = v(xdut.csa_out) - v(in)
meas tran gap_a avg gap from=295u to=297u
meas tran gap_b avg gap from=298u to=300u
meas tran shp_a avg v(xdut.shp_out) from=295u to=297u
meas tran shp_b avg v(xdut.shp_out) from=298u to=300u
meas tran out_a avg v(out) from=295u to=297u
meas tran out_b avg v(out) from=298u to=300u
let gap_drift_mv = abs(gap_b - gap_a)*1e3
let shp_drift_mv = abs(shp_b - shp_a)*1e3
let out_drift_mv = abs(out_b - out_a)*1e3
let gap_mv = gap_b*1e3
print gap_mv gap_drift_mv shp_drift_mv out_drift_mv

* measure the shaper's pulse and the one at out
meas tran shp_base avg v(xdut.shp_out) from=300u to=300.99u
meas tran shp_low min v(xdut.shp_out) from=301u to=305u
meas tran shp_low_at min_at v(xdut.shp_out) from=301u to=305u
meas tran out_base avg v(out) from=300u to=300.99u
meas tran out_low min v(out) from=301u to=305u
meas tran vbl_level avg v(vref) from=300u to=300.99u
meas tran csa_base avg v(xdut.csa_out) from=300u to=300.99u
meas tran csa_step avg v(xdut.csa_out) from=301.2u to=301.4u
let shaper_peak_mv = (shp_base - shp_low)*1e3
let shaper_peaking_us = (shp_low_at - 301u)*1e6
let out_peak_mv = (out_base - out_low)*1e3
let csa_step_mv = (csa_base - csa_step)*1e3
print shaper_peak_mv shaper_peaking_us out_peak_mv csa_step_mv vbl_level shp_base
.endc
