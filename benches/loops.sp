algflip loops: loop gains of the CSA, the servo, the shaper and the restorer
.include strip.spice
* the shaper's network and amplifiers, since the bench instantiates them and not shaper
.include ../circuits/shaper.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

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
xservo in csa_out sink_servo servo_hold servo_hold_b rst rst_b vref vrf ib_servo vdd 0 csa_servo
xpzc csa_out sh_in vrf vdd 0 pzc
* shaper as its network and two amplifiers, each output split for its probe
xshaper sh_in shp_out clamp clamp_b vref ib_shaper stage1 amp1_out compensation1 summing vdd 0 shaper_network
xamp1 sh_in vref amp1_out compensation1 ib_shaper vdd 0 shaper_amplifier
xamp2 summing vref amp2_out compensation2 ib_shaper vdd 0 shaper_amplifier
xblr shp_out out hold hold_b rst rst_b vref ib_blr vdd 0 blr
xdisc out vth disc_o ib_disc vdd 0 disc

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

* idle control lines through 1 kOhm, phase p1 on
Vhigh line_high 0 {dvdd}
Rp1 line_high flip_p1 1k
Rp1b 0 flip_p1_b 1k
Rp2 0 flip_p2 1k
Rp2b line_high flip_p2_b 1k
Rsh 0 servo_hold 1k
Rshb line_high servo_hold_b 1k
Rrst 0 rst 1k
Rrstb line_high rst_b 1k
Vclamp clamp_src 0 dc 0
Rclamp clamp_src clamp 1k
Vclampb clampb_src 0 dc {dvdd}
Rclampb clampb_src clamp_b 1k
Vhold hold_src 0 dc 0
Rhold hold_src hold 1k
Vholdb holdb_src 0 dc {dvdd}
Rholdb holdb_src hold_b 1k

* threshold DAC, vref - 22.7 mV, 500 e- at the typical 45.4 uV/e- of the extracted core
Evth vth_ref 0 vref 0 1
Vthoff vth_dac vth_ref dc -22.7m
Rth vth_dac vth 10k

.option rshunt=5e11
.param guess_in=0.46 guess_sink=0.52
.nodeset v(xbias.pgate)={vdd-0.5} v(xbias.ngate)=0.31 v(xbias.nsource)=0.07 v(xbias.startup)=0.03
+ v(in)={vdd-guess_in} v(csa_out)={vdd-guess_in} v(vref)={vdd-guess_in} v(xservo.vrep)={vdd-guess_in}
+ v(sink_servo)={guess_sink} v(sink_core)={guess_sink} v(xservo.o)={guess_sink} v(xservo.m)={guess_sink}

.control
* each loop from a working operating point
* A start is taken once csa_out sits within 100 mV of in, and reset undoes every
* alter. The servo, CSA, restorer and shaper loops are taken at 50 pA from one start,
* then the servo loop again at 0 and 1 nA. Each start tries at most four guesses,
* since a failed operating point costs the solver's whole fallback.
set sink_guesses = ( 0.52 0.6 0.47 0.56 )
set in_guesses = ( 0.46 0.46 0.49 0.42 )
set leakages = ( 0 -50p 950p )
set cases = ( servo_50pa servo_0pa servo_1na )
foreach case 1 2 3
  set started = 0
  foreach try 1 2 3 4
    if $started = 0
      alterparam guess_in = $in_guesses[$try]
      alterparam guess_sink = $sink_guesses[$try]
      reset
      alter iextra dc = $leakages[$case]
      op
      if abs(v(csa_out) - v(in)) < 0.1
        set started = 1
        set line_level = "$&v(line_high)"
      else
        echo "loops: $cases[$case] start $try left csa_out at $&v(csa_out) V against in at $&v(in) V"
      end
    end
  end

  * servo loop, voltage then current injection, combined
  if $started = 1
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
    wrdata loop_$cases[$case].data loop
  else
    echo "loops: $cases[$case] has no working operating point, no figure"
  end

  * CSA loop from its closed-loop transimpedance
  * The loop closes inside the drawn core, so it is not broken. With the servo loop
  * open at signal frequencies, Rf and Cf are fitted at 1 kHz, where the loop gain
  * is near its DC value, and the transimpedance against theirs gives A = T/(1 + T).
  * The fit carries 1e-9 more so that A never reaches 1.
  if $started = 1 and $case = 1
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
  if $started = 1 and $case = 1
    alter iout ac = 1
    ac dec 20 1 10meg
    set closed_run = $curplot
    alter vhold dc = $line_level
    alter vholdb dc = 0
    ac dec 20 1 10meg
    set open_run = $curplot
    alter iout ac = 0
    alter vhold dc = 0
    alter vholdb dc = $line_level
    let loop = {$open_run}.v(out)/{$closed_run}.v(out) - 1
    wrdata loop_blr.data loop
  end

  * shaper loops, each amplifier free and clamped, voltage then current injection
  if $started = 1 and $case = 1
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
.endc
.end
