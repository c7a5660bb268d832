algflip chain: 30 hits through the whole channel
.include strip.spice
.include ../circuits/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param qe=1.602176634e-19 tfirst=306u period=2u
.param ilarge={2200*qe/10n} ismall={1100*qe/10n}
.param tclk={1/39.5meg} tslow=1u tswitch=304u trelease=1u

* supplies through bond wires
Vvdd vdd_board 0 {vdd}
Rvdd_board vdd_board vdd_pin 0.2
Cvdd_pin vdd_pin 0 100n
Lvdd vdd_pin vdd_bond 1n
Rvdd vdd_bond vdd 0.5
Vdvdd dvdd_board 0 {dvdd}
Rdvdd_board dvdd_board dvdd_pin 0.2
Cdvdd_pin dvdd_pin 0 100n
Ldvdd dvdd_pin dvdd_bond 1n
Rdvdd dvdd_bond dvdd 0.5

* strip, 20 large then 10 small hits
xstrip in 0 strip
Ilarge 0 in pulse(0 {ilarge} {tfirst} 1n 1n 9n {period} 20)
Ismall 0 in pulse(0 {ismall} {tfirst+20*period} 1n 1n 9n {period} 10)

* clock, 1 MHz through reset and the settle phase, then 39.5 MHz so that the hits sweep every clock phase
* The sequencer's settle counts run on the slow clock, which costs a few time points a period, and
* the clock changes while low, 4 us before the first hit, after the settle phase has ended.
* Shape each edge as a driver's output does, 1 ns from 10 to 90% at 39.5 MHz and without corners.
* A trapezoid's four corners a period cost the solver about 30 time points.
Bclk clk_drive 0 v = {dvdd/2}*(1 + sin(pi/2*max(-1, min(1, 4.75*sin(2*pi*((time - tswitch)/(time < tswitch ? tslow : tclk) - 0.25))))))
* Add a 1 uV sawtooth whose corners fall 50 ps after each fast crossing, so that the logic sees
* every edge at its own time and not at the next 5 ns step.
Vmark clk_src clk_drive pwl(0 0 {tclk/2} 1u {tclk} 0) r=0 td={tswitch + tclk/4 + 50p}
Rclk clk_src clk 50
* reset pin low until trelease
Vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+2n} {dvdd})
Rrst rst_src rst_n 1k

* channel
xdut in out vref vth hit clk rst_n vdd dvdd 0 channel

* threshold DAC, vref - 22.1 mV, 500 e- at the typical 44.2 uV/e- of the ready channel
Evth vth_ref 0 vref 0 1
Vthoff vth_dac vth_ref dc -22.1m
Rth vth_dac vth 10k
Cth vth 0 0.2p

* loads
Cload out 0 0.5p
Chit hit 0 20f

.control
save v(dvdd) v(vdd_board) v(dvdd_board) v(out) v(hit) v(in) v(vref) v(xdut.xcore.shp_out) v(xdut.xcore.csa_out) v(xdut.disc) v(xdut.xcore.clamp) i(vvdd) i(vdvdd)
tran 10n 366u 0 50n
let thr = 0.5*v(dvdd)[0]

* keep the train for the datasheet plot
wrdata chain_out.data v(out) v(vref) v(xdut.disc)

* measure the baseline before the train
meas tran base avg v(out) from=304u to=305.9u
meas tran shp_base avg v(xdut.xcore.shp_out) from=304u to=305.9u

* Take the net current into in from the slope of csa_out on the 50 fF, since the sink's own nodes are
* renumbered in the extracted core.
meas tran csa_early avg v(xdut.xcore.csa_out) from=304u to=304.1u
meas tran csa_late avg v(xdut.xcore.csa_out) from=305.8u to=305.9u
let net_before = -50e-15*(csa_late - csa_early)/1.8e-6*1e12
echo "net current into in before the train $&net_before pA"

* measure each hit
let k = 0
let first = 0
let last20 = 0
while k < 30
  let t0 = 306e-6 + k*2e-6
  let t1 = t0 + 1.7e-6
  let tn = t0 + 2e-6
  meas tran pk_out min v(out) from=$&t0 to=$&t1
  meas tran pk_shp min v(xdut.xcore.shp_out) from=$&t0 to=$&t1
  meas tran tdet when v(xdut.disc)=$&thr rise=1 td=$&t0
  meas tran tclamp_on when v(xdut.xcore.clamp)=$&thr rise=1 td=$&t0
  meas tran tclamp_off when v(xdut.xcore.clamp)=$&thr fall=1 td=$&tclamp_on
  let tleft = tclamp_off - 50e-9
  meas tran left_out avg v(out) from=$&tleft to=$&tclamp_off
  meas tran left_shp avg v(xdut.xcore.shp_out) from=$&tleft to=$&tclamp_off
  let tbefore = tn - 50e-9
  meas tran before_out avg v(out) from=$&tbefore to=$&tn
  meas tran before_shp avg v(xdut.xcore.shp_out) from=$&tbefore to=$&tn

  * net current into in in the last 150 ns before the next hit
  * The flip's own settling still moves csa_out by about 0.1 mV/us there, which reads as about 5 pA.
  let tquiet = tn - 160e-9
  let tquiet_end = tquiet + 20e-9
  let tnext_start = tn - 30e-9
  let tnext_end = tn - 10e-9
  meas tran csa_a avg v(xdut.xcore.csa_out) from=$&tquiet to=$&tquiet_end
  meas tran csa_b avg v(xdut.xcore.csa_out) from=$&tnext_start to=$&tnext_end
  let net_pa = -50e-15*(csa_b - csa_a)/(tnext_start - tquiet)*1e12

  let p_out = (base - pk_out)*1e3
  let p_shp = (shp_base - pk_shp)*1e3
  let delay = (tdet - t0)*1e9
  let release = (tn - tclamp_off)*1e9
  let left_out_mv = (left_out - base)*1e3
  let left_shp_mv = (left_shp - shp_base)*1e3
  let before_out_mv = (before_out - base)*1e3
  let before_shp_mv = (before_shp - shp_base)*1e3
  echo "hit $&k peak_out_mv $&p_out peak_shp_mv $&p_shp detect_ns $&delay release_before_next_ns $&release"
  echo "hit $&k clamp_leaves_out_mv $&left_out_mv clamp_leaves_shp_mv $&left_shp_mv out_before_next_mv $&before_out_mv shp_before_next_mv $&before_shp_mv net_in_pa $&net_pa"
  if k = 0
    let first = p_out
  end
  if k = 19
    let last20 = p_out
  end
  let k = k + 1
end

* count the hit pulses
* Count rising edges on the 5 ns grid of the analysis, with vector operations, since the raw
* waveform has hundreds of thousands of points.
linearize v(hit)
let above = v(hit) gt tran1.thr
let n = length(above)
let rising = above[1,n-1] gt above[0,n-2]
let count = mean(rising)*length(rising)
set hit_count = "$&count"
setplot tran1

* power over the train
meas tran ivdd avg i(vvdd) from=306u to=366u
meas tran idvdd avg i(vdvdd) from=306u to=366u
let power_mw = -(ivdd*v(vdd_board)[0] + idvdd*v(dvdd_board)[0])*1e3
let peak_change_pct = abs(last20 - first)/first*100
let hits = $hit_count
print hits peak_change_pct power_mw
rusage totaltime trantime tranpoints
.endc
.end
