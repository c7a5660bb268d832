algflip loops: loop gains of the CSA, the servo, the shaper and the restorer
.include strip.spice
* the shaper's network and amplifiers, since the bench instantiates them and not shaper
.include ../circuits/shaper.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Take the truncation error as estimated. Without it the runs at slow_cold and slow_hot stopped
* with "timestep too small" (design notes, "Bench starts and the solver").
.option trtol=1

* supplies
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* strip, a leakage trim and the CSA's test current
xstrip in 0 strip
Iextra 0 in dc 0
Itest 0 in dc 0 ac 0

* channel blocks as in the channel core, the servo output split from the sink gate
xbias vdd 0 ib_csa ib_servo ib_shaper ib_blr ib_disc bias
xcore in csa_out flip_p1 flip_p1_b flip_p2 flip_p2_b sink_core vrf csa_vcs csa_vg2 csa_vg3 csa_n1 csa_n3 vdd 0 csa_core
xcsabias csa_n1 csa_n3 csa_vg2 csa_vg3 csa_vcs ib_csa rst vdd 0 csa_bias
xservo in csa_out sink_servo servo_hold servo_hold_b settle settle_b rst rst_b vref vrf ib_servo vdd 0 csa_servo
xpzc csa_out sh_in vrf vdd 0 pzc
* shaper as its network and two amplifiers, each output split for its probe
xshaper sh_in shp_out clamp clamp_b vref ib_shaper stage1 amp1_out compensation1 summing vdd 0 shaper_network
xamp1 sh_in vref amp1_out compensation1 ib_shaper vdd 0 shaper_amplifier
xamp2 summing vref amp2_out compensation2 ib_shaper vdd 0 shaper_amplifier
xblr shp_out out hold settle settle_b rst rst_b vref ib_blr vdd 0 blr
xdisc out vth disc_o settle_b ib_disc vdd 0 disc

* top-level routing as in the channel core
Cw_in in 0 25f
Cw_csa_out csa_out 0 15f
Cw_sh_in sh_in 0 10f
Cw_shp_out shp_out 0 15f
Cw_vref vref 0 40f

* servo loop probe, series voltage and shunt current
* Lbreak and Cbreak open the servo loop at signal frequencies while the CSA loop is measured.
Vprobe sink_servo probe dc 0 ac 0
Lbreak probe sink_core 1e-12
Cbreak sink_core 0 1e-21
Iprobe 0 sink_core dc 0 ac 0

* shaper loop probes at each amplifier's output
* The clamp-only Miller capacitor stays on the amplifier's side, since it compensates stage 1.
Vprobe1 amp1_out stage1 dc 0 ac 0
Iprobe1 0 stage1 dc 0 ac 0
Vprobe2 amp2_out shp_out dc 0 ac 0
Iprobe2 0 shp_out dc 0 ac 0

* restorer test current and the peak detector load
Iout 0 out dc 0 ac 0
Cload out 0 0.5p

* control lines through 1 kOhm with 2 ns edges
* Reset until trelease, with both flip phases on and every hold, the clamp and settle high, then the
* settle line for tfast, then idle with phase p1 on. Each source's dc value is its idle level, which
* the operating points of the AC analyses take, and the control section steps the static ones.
.param trelease=1u tfast=30u
Vrst rst_src 0 dc 0 pwl(0 {dvdd} {trelease} {dvdd} {trelease+2n} 0)
Rrst rst_src rst 1k
Vrstb rstb_src 0 dc {dvdd} pwl(0 0 {trelease} 0 {trelease+2n} {dvdd})
Rrstb rstb_src rst_b 1k
Vhigh line_high 0 {dvdd}
Rp1 line_high flip_p1 1k
Rp1b 0 flip_p1_b 1k
Vp2 p2_src 0 dc 0 pwl(0 {dvdd} {trelease} {dvdd} {trelease+2n} 0)
Rp2 p2_src flip_p2 1k
Vp2b p2b_src 0 dc {dvdd} pwl(0 0 {trelease} 0 {trelease+2n} {dvdd})
Rp2b p2b_src flip_p2_b 1k
Vservo servo_src 0 dc 0 pwl(0 {dvdd} {trelease} {dvdd} {trelease+2n} 0)
Rsh servo_src servo_hold 1k
Vservob servob_src 0 dc {dvdd} pwl(0 0 {trelease} 0 {trelease+2n} {dvdd})
Rshb servob_src servo_hold_b 1k
Vsettle settle_src 0 dc 0 pwl(0 {dvdd} {trelease+tfast} {dvdd} {trelease+tfast+2n} 0)
Rsettle settle_src settle 1k
Vsettleb settleb_src 0 dc {dvdd} pwl(0 0 {trelease+tfast} 0 {trelease+tfast+2n} {dvdd})
Rsettleb settleb_src settle_b 1k
Vclamp clamp_src 0 dc 0 pwl(0 {dvdd} {trelease} {dvdd} {trelease+2n} 0)
Rclamp clamp_src clamp 1k
Vclampb clampb_src 0 dc {dvdd} pwl(0 0 {trelease} 0 {trelease+2n} {dvdd})
Rclampb clampb_src clamp_b 1k
Vhold hold_src 0 dc 0 pwl(0 {dvdd} {trelease} {dvdd} {trelease+2n} 0)
Rhold hold_src hold 1k

* threshold DAC, vref - 22.1 mV, 500 e- at the typical 44.2 uV/e- of the ready channel
Evth vth_ref 0 vref 0 1
Vthoff vth_dac vth_ref dc -22.1m
Rth vth_dac vth 10k

* counting-state holds for the AC analyses
* During the transient each hold is 1 TOhm with a 1 uH inductor, which the solver handles at any
* step. The control section then sets the source to the level that the transient reached, the
* resistor to 1 Ohm and the inductor to 1e15 H, which is open at every analysed frequency. The servo
* runs, so the sink's gate is held rather than the integrator's node, and the servo's output current
* at the held gap flows into that hold instead of moving the sink. The hold on out gives the restorer's output a DC level also while its transconductor is off, and the
* holds on the CSA's bias filters keep the CSA current that the transient had, since those filters
* settle over hundreds of microseconds after their bypass opens.
Vkeep_in keep_in_src 0 dc {vdd/2}
Rkeep_in keep_in_src keep_in 1e12
Lkeep_in keep_in in 1u
Vkeep_out keep_out_src 0 dc {vdd/2}
Rkeep_out keep_out_src keep_out 1e12
Lkeep_out keep_out csa_out 1u
Vkeep_servo keep_servo_src 0 dc {vdd/2}
Rkeep_servo keep_servo_src keep_servo 1e12
Lkeep_servo keep_servo sink_core 1u
Vkeep_blr keep_blr_src 0 dc {vdd/2}
Rkeep_blr keep_blr_src keep_blr 1e12
Lkeep_blr keep_blr out 1u
Vkeep_vcs keep_vcs_src 0 dc {vdd/2}
Rkeep_vcs keep_vcs_src keep_vcs 1e12
Lkeep_vcs keep_vcs csa_vcs 1u
Vkeep_ref keep_ref_src 0 dc {vdd/2}
Rkeep_ref keep_ref_src keep_ref 1e12
Lkeep_ref keep_ref xcsabias.vref1f 1u

.control

* each leakage from its own start in reset
* The servo, CSA, restorer and shaper loops are taken at 50 pA, then the servo loop
* again at 0 and 1 nA, each in the counting mode and in the fast settle mode.
set leakages = ( 0 -50p 950p )
set cases = ( servo_50pa servo_0pa servo_1na )
set fast_cases = ( servo_fast_50pa servo_fast_0pa servo_fast_1na )
foreach case 1 2 3
  alter iextra dc = $leakages[$case]
  foreach hold in out servo blr vcs ref
    alter rkeep_$hold = 1e12
    alter lkeep_$hold = 1u
    alter vkeep_$hold dc = 0.6
  end
  tran 20n 301u 0 100n

  * check that the channel is ready, and hold it where the transient left it
  let gap = v(csa_out) - v(in)
  meas tran gap_a avg gap from=295u to=297u
  meas tran gap_b avg gap from=299u to=301u
  meas tran out_a avg v(out) from=295u to=297u
  meas tran out_b avg v(out) from=299u to=301u
  let drift_mv = abs(gap_b - gap_a)*1e3
  let out_drift_mv = abs(out_b - out_a)*1e3
  set ready = 1
  if drift_mv > 0.2 or out_drift_mv > 0.5
    set ready = 0
    echo "loops: $cases[$case] is not ready at 301 us (csa_out - in drifts $&drift_mv mV, out $&out_drift_mv mV), no figure"
  end
  meas tran keep_in_v find v(in) at=300.9u
  meas tran keep_out_v find v(csa_out) at=300.9u
  meas tran keep_servo_v find v(sink_core) at=300.9u
  meas tran keep_blr_v find v(out) at=300.9u
  meas tran keep_vcs_v find v(csa_vcs) at=300.9u
  meas tran keep_ref_v find v(xcsabias.vref1f) at=300.9u
  meas tran line_v find v(line_high) at=300.9u
  set line_level = $&line_v
  set keep_servo = $&keep_servo_v
  alter vkeep_in dc = $&keep_in_v
  alter vkeep_out dc = $&keep_out_v
  alter vkeep_servo dc = $&keep_servo_v
  alter vkeep_blr dc = $&keep_blr_v
  alter vkeep_vcs dc = $&keep_vcs_v
  alter vkeep_ref dc = $&keep_ref_v
  foreach hold in out servo blr vcs ref
    alter rkeep_$hold = 1
    alter lkeep_$hold = 1e15
  end

  * check the holds
  * The hold on in must carry under 2% of the sink's current, which an operating point with the
  * sink's gate held at 0 V gives as the change of that hold's current, and the one on csa_out
  * under 1 uA.
  alter vkeep_servo dc = 0
  op
  let hold_off_pa = i(lkeep_in)*1e12
  set hold_off_keep = $&hold_off_pa
  alter vkeep_servo dc = $keep_servo
  op
  let hold_in_pa = i(lkeep_in)*1e12
  let hold_out_ua = i(lkeep_out)*1e6
  let hold_servo_pa = i(lkeep_servo)*1e12
  let hold_blr_pa = i(lkeep_blr)*1e12
  let sink_pa = abs($hold_off_keep - hold_in_pa)
  echo "loops: $cases[$case] holds carry $&hold_in_pa pA at in against $&sink_pa pA in the sink, $&hold_out_ua uA at csa_out, $&hold_servo_pa pA at the servo node, $&hold_blr_pa pA at out"
  if abs(hold_in_pa) > 0.02*sink_pa or abs(hold_out_ua) > 1
    set ready = 0
    echo "loops: $cases[$case] holds carry too much current, no figure"
  end

  * servo loop in the counting mode, then the fast settle mode, voltage then current injection
  foreach mode 1 2
    if $ready = 1
      if $mode = 2
        alter vsettle dc = $line_level
        alter vsettleb dc = 0
        op
      end
      alter vprobe ac = 1
      ac dec 20 1 10meg
      set voltage_run = $curplot
      alter vprobe ac = 0
      alter iprobe ac = 1
      ac dec 20 1 10meg
      set current_run = $curplot
      alter iprobe ac = 0
      let tv = -{$voltage_run}.v(sink_servo)/{$voltage_run}.v(sink_core)
      let ti = -{$current_run}.i(vprobe)/({$current_run}.i(vprobe) + 1)
      let loop = (tv*ti - 1)/(tv + ti + 2)
      if $mode = 2
        wrdata loop_$fast_cases[$case].data loop
        alter vsettle dc = 0
        alter vsettleb dc = $line_level
        op
      else
        wrdata loop_$cases[$case].data loop
      end
    end
  end

  * CSA loop from its closed-loop transimpedance
  * The loop closes inside the drawn core, so it is not broken. With the servo loop
  * open at signal frequencies, Rf and Cf are fitted at 1 kHz, where the loop gain
  * is near its DC value, and the transimpedance against theirs gives A = T/(1 + T).
  * The fit carries 1e-9 more so that A never reaches 1.
  if $ready = 1 and $case = 1
    alter lbreak = 1e12
    alter cbreak = 1
    alter itest ac = 1
    ac dec 20 100 1g
    alter itest ac = 0
    alter lbreak = 1e-12
    alter cbreak = 1e-21
    let feedback = -1/v(csa_out)[20]*(1 + 1e-9)
    let conductance = real(feedback)
    let capacitance = imag(feedback)/(2*pi*frequency[20])
    let ideal = -1/(conductance + j(2*pi*frequency*capacitance))
    let ratio = v(csa_out)/ideal
    let loop = ratio/(1 - ratio)
    let cf_ff = capacitance*1e15
    let rf_gohm = 1/conductance*1e-9
    print cf_ff rf_gohm
    wrdata loop_csa.data loop
  end

  * restorer loop from the impedance at out with and without its transconductor
  if $ready = 1 and $case = 1
    alter iout ac = 1
    ac dec 20 1 10meg
    set closed_run = $curplot
    alter vhold dc = $line_level
    op
    ac dec 20 1 10meg
    set open_run = $curplot
    alter iout ac = 0
    alter vhold dc = 0
    let loop = {$open_run}.v(out)/{$closed_run}.v(out) - 1
    wrdata loop_blr.data loop
  end

  * shaper loops, each amplifier free and clamped, voltage then current injection
  if $ready = 1 and $case = 1
    set vprobes = ( vprobe1 vprobe2 )
    set iprobes = ( iprobe1 iprobe2 )
    set drivers = ( amp1_out amp2_out )
    set loads = ( stage1 shp_out )
    foreach state 1 2
      if $state = 2
        alter vclamp dc = $line_level
        alter vclampb dc = 0
        set names = ( shaper1_clamped shaper2_clamped )
      else
        set names = ( shaper1_free shaper2_free )
      end
      op
      echo "loops: shaper with clamp at $&v(clamp) V, stage1 at $&v(stage1) V, shp_out at $&v(shp_out) V, vref at $&v(vref) V, csa_out at $&v(csa_out) V, in at $&v(in) V"
      foreach stage 1 2
        alter $vprobes[$stage] ac = 1
        ac dec 20 1 1g
        set voltage_run = $curplot
        alter $vprobes[$stage] ac = 0
        alter $iprobes[$stage] ac = 1
        ac dec 20 1 1g
        set current_run = $curplot
        alter $iprobes[$stage] ac = 0
        let tv = -{$voltage_run}.v($drivers[$stage])/{$voltage_run}.v($loads[$stage])
        let ti = -{$current_run}.i($vprobes[$stage])/({$current_run}.i($vprobes[$stage]) + 1)
        let loop = (tv*ti - 1)/(tv + ti + 2)
        wrdata loop_$names[$stage].data loop
      end
    end
    alter vclamp dc = 0
    alter vclampb dc = $line_level
  end
end
rusage totaltime
.endc
.end
