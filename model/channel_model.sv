// Channel real-number model

`timescale 1ns / 1ps

module channel_model (
  input  logic rst_n,       // reset, low: both flip phases on, clamp on, servo preset, BLR coupling shorted
  input  logic hold,        // BLR held
  input  logic clamp,       // shaper clamped
  input  logic flip_p1,     // flip phase 1 (the sequencer's flip_p1; the channel's drivers invert it where needed)
  input  logic flip_p2,     // flip phase 2
  input  logic servo_hold,  // servo held
  input  logic settle,      // fast settle mode (BLR output tied to vbl, servo fast)
  output logic disc         // discriminator
);

  localparam real QE = 1.602176634e-19;
  localparam int  PULSES = 16;

  // Probes, in volts
  real csa_out_v, shp_out_v, out_v, vbl_v, vth_v;

  // Time step
  real step_ns = 5.0;

  // Levels
  // The defaults here and below are the typical corner's, most of them from the model bench.
  real supply_v     = 1.2;
  real vbl_level_v  = 0.756;
  real in_offset_mv = 12.45;  // in above vbl
  real threshold_mv = 22.1;   // vth below vbl
  real vth_level_v  = 0.0;    // absolute vth, used where above zero

  // Charge amplifier
  real cf_ff          = 52.75;
  real csa_lag_ns     = 33.5;
  real csa_tail_ns    = 158.0;
  real csa_tail_share = 0.317;
  real csa_up_mv      = 160.0;
  real csa_down_mv    = 400.0;
  real rf_gohm        = 3.3;

  // Input currents, leakage sink and servo
  real leak_pa             = 50.0;
  real gate_pa             = 270.0;
  real preset_pa           = 2000.0;
  real sink_slope_mv       = 34.0;
  real servo_gm_ns         = 90.0;
  real servo_cap_pf        = 10.0;
  real servo_rz_mohm       = 3.0;
  real servo_offset_mv     = 0.04;
  real servo_fast_gain     = 4.0;
  real servo_fast_offset_mv = 7.5;
  real hold_drift_pa_per_s = 4.0;

  // Pole-zero network and shaper
  real pz_ratio       = 1.0;   // Rpz Cpz over Rf Cf
  real shaper_gain    = 67.65;
  real tau_ns         = 397.5;
  real shaper_lag_ns  = 139.4;
  real clamp_speedup  = 20.0;
  real shaper_rest_mv = 2.37;  // shp_out above vbl

  // Base-line restorer
  real blr_gm_ns     = 26.4;
  real blr_cap_pf    = 6.4;
  real blr_coupling  = 0.865;
  real blr_offset_mv = 0.5;
  real blr_sense_mv  = 4.0;
  real blr_timer_us  = 20.0;
  real tie_mohm      = 1.0;

  // Discriminator
  real disc_offset_mv = -0.84;
  real disc_hyst_mv   = 3.15;
  real disc_delay_ns  = 21.7;

  // Hit pulses waiting or flowing into in
  real pulse_start[PULSES];
  real pulse_charge[PULSES];
  int  pulse_count = 0;

  // State
  real in_v;
  real charge;           // charge on the in-side plates that are connected
  real cb_v;             // voltage across the flipped half, b1 to b2
  int  cb_side;          // 1: b1 at in, 2: b2 at in, 0: floating, 3: shorted
  real csa_fast, csa_tail, csa_ideal, target_last;
  real servo_node, sink_pa;
  real stage1, stage2a, stage2b, stage2c;
  real csa_dev_last, stage1_last;
  real shp_last;
  real busy_ns;
  logic compare, compare_last;

  // Read the parameters of a corner
  initial begin
    void'($value$plusargs("step_ns=%f", step_ns));
    void'($value$plusargs("supply_v=%f", supply_v));
    void'($value$plusargs("vbl_v=%f", vbl_level_v));
    void'($value$plusargs("in_offset_mv=%f", in_offset_mv));
    void'($value$plusargs("threshold_mv=%f", threshold_mv));
    void'($value$plusargs("vth_v=%f", vth_level_v));
    void'($value$plusargs("cf_ff=%f", cf_ff));
    void'($value$plusargs("csa_lag_ns=%f", csa_lag_ns));
    void'($value$plusargs("csa_tail_ns=%f", csa_tail_ns));
    void'($value$plusargs("csa_tail_share=%f", csa_tail_share));
    void'($value$plusargs("csa_up_mv=%f", csa_up_mv));
    void'($value$plusargs("csa_down_mv=%f", csa_down_mv));
    void'($value$plusargs("rf_gohm=%f", rf_gohm));
    void'($value$plusargs("leak_pa=%f", leak_pa));
    void'($value$plusargs("gate_pa=%f", gate_pa));
    void'($value$plusargs("preset_pa=%f", preset_pa));
    void'($value$plusargs("sink_slope_mv=%f", sink_slope_mv));
    void'($value$plusargs("servo_gm_ns=%f", servo_gm_ns));
    void'($value$plusargs("servo_cap_pf=%f", servo_cap_pf));
    void'($value$plusargs("servo_rz_mohm=%f", servo_rz_mohm));
    void'($value$plusargs("servo_offset_mv=%f", servo_offset_mv));
    void'($value$plusargs("servo_fast_gain=%f", servo_fast_gain));
    void'($value$plusargs("servo_fast_offset_mv=%f", servo_fast_offset_mv));
    void'($value$plusargs("hold_drift_pa_per_s=%f", hold_drift_pa_per_s));
    void'($value$plusargs("pz_ratio=%f", pz_ratio));
    void'($value$plusargs("shaper_gain=%f", shaper_gain));
    void'($value$plusargs("tau_ns=%f", tau_ns));
    void'($value$plusargs("shaper_lag_ns=%f", shaper_lag_ns));
    void'($value$plusargs("clamp_speedup=%f", clamp_speedup));
    void'($value$plusargs("shaper_rest_mv=%f", shaper_rest_mv));
    void'($value$plusargs("blr_gm_ns=%f", blr_gm_ns));
    void'($value$plusargs("blr_cap_pf=%f", blr_cap_pf));
    void'($value$plusargs("blr_coupling=%f", blr_coupling));
    void'($value$plusargs("blr_offset_mv=%f", blr_offset_mv));
    void'($value$plusargs("blr_sense_mv=%f", blr_sense_mv));
    void'($value$plusargs("blr_timer_us=%f", blr_timer_us));
    void'($value$plusargs("tie_mohm=%f", tie_mohm));
    void'($value$plusargs("disc_offset_mv=%f", disc_offset_mv));
    void'($value$plusargs("disc_hyst_mv=%f", disc_hyst_mv));
    void'($value$plusargs("disc_delay_ns=%f", disc_delay_ns));

    // Start in the reset state
    vbl_v       = vbl_level_v;
    vth_v       = (vth_level_v > 0.0) ? vth_level_v : vbl_level_v - threshold_mv * 1e-3;
    in_v        = vbl_level_v + in_offset_mv * 1e-3;
    charge      = 0.0;
    cb_v        = 0.0;
    cb_side     = 3;
    csa_ideal   = in_v;
    csa_fast    = in_v;
    csa_tail    = in_v;
    target_last = in_v;
    csa_out_v   = in_v;
    servo_node  = 0.0;
    sink_pa     = preset_pa;
    stage1      = 0.0;
    stage2a     = 0.0;
    stage2b     = 0.0;
    stage2c     = 0.0;
    csa_dev_last = 0.0;
    stage1_last  = 0.0;
    shp_out_v   = vbl_level_v + shaper_rest_mv * 1e-3;
    shp_last    = shp_out_v;
    out_v       = shp_out_v;
    busy_ns     = 0.0;
    compare     = 1'b0;
    compare_last = 1'b0;
    disc        = 1'b0;

    // Step the channel
    forever begin
      #(step_ns);
      advance(step_ns);
    end
  end

  // Queue a hit
  task hit(input real electrons);
    int slot;
    slot = pulse_count % PULSES;
    pulse_start[slot]  = $realtime;
    pulse_charge[slot] = electrons * QE;
    pulse_count        = pulse_count + 1;
  endtask

  // First-order stage over one step, its input ramping from start to finish
  function automatic real lowpass(input real state, input real start, input real finish,
                                  input real tau, input real step);
    real decay, slope;
    decay = $exp(-step / tau);
    slope = (finish - start) / step;
    return finish - slope * tau + (state - start + slope * tau) * decay;
  endfunction

  // Charge of the hit pulses within one step
  function automatic real hit_charge(input real from_ns, input real to_ns);
    real total, first, last;
    int  count;
    total = 0.0;
    count = (pulse_count < PULSES) ? pulse_count : PULSES;
    for (int k = 0; k < count; k++) begin
      first = (pulse_start[k] > from_ns) ? pulse_start[k] : from_ns;
      last  = (pulse_start[k] + 10.0 < to_ns) ? pulse_start[k] + 10.0 : to_ns;
      if (last > first)
        total = total + pulse_charge[k] * (last - first) / 10.0;
    end
    return total;
  endfunction

  // Advance every block by one step
  task automatic advance(input real step);
    real now_ns, cf_half, connected, droop, current_a, error_v, gain, offset_v;
    real servo_current, target, csa_dev, zero_share, shp_target, tau_now, lag_now;
    real first_old, second_old;
    real out_dev, conductance, relax, low_v, high_v;
    logic reset, p1, p2, enabled, near, late;
    int side;

    now_ns  = $realtime;
    reset   = !rst_n;
    p1      = flip_p1 || reset;
    p2      = flip_p2 || reset;
    cf_half = cf_ff * 0.5e-15;

    // Connect the flipped half
    // The in-side plate that joins in brings its charge along, so a flip of a
    // charged half takes the hit back off the feedback.
    side = (p1 && p2) ? 3 : p1 ? 1 : p2 ? 2 : 0;
    if (side != cb_side) begin
      if (cb_side == 1)
        charge = charge - cf_half * cb_v;
      else if (cb_side == 2)
        charge = charge + cf_half * cb_v;
      if (side == 1)
        charge = charge + cf_half * cb_v;
      else if (side == 2)
        charge = charge - cf_half * cb_v;
      cb_side = side;
    end
    connected = (cb_side == 0) ? cf_half : 2.0 * cf_half;

    // Charge in
    // The hit, the strip leakage and M1's gate current flow in, and the sink and Rf take charge out.
    current_a = (leak_pa + gate_pa - sink_pa) * 1e-12;
    charge    = charge + current_a * step * 1e-9 + hit_charge(now_ns - step, now_ns);
    droop     = $exp(-step * 1e-9 / (rf_gohm * 1e9 * connected));
    charge    = charge * droop;

    // Short in to csa_out while both phases are on
    if (cb_side == 3) begin
      charge = 0.0;
      cb_v   = 0.0;
    end else if (cb_side == 1) begin
      cb_v = charge / connected;
    end else if (cb_side == 2) begin
      cb_v = -charge / connected;
    end
    csa_ideal = in_v - charge / connected;

    // Follow with the CSA's lag and its slow tail, within its swing
    low_v     = in_v - csa_down_mv * 1e-3;
    high_v    = in_v + csa_up_mv * 1e-3;
    target    = (csa_ideal < low_v) ? low_v : (csa_ideal > high_v) ? high_v : csa_ideal;
    csa_fast  = lowpass(csa_fast, target_last, target, csa_lag_ns, step);
    csa_tail  = lowpass(csa_tail, target_last, target, csa_tail_ns, step);
    if (cb_side == 3) begin
      csa_fast = in_v;
      csa_tail = in_v;
    end
    target_last = target;
    csa_out_v = in_v + (1.0 - csa_tail_share) * (csa_fast - in_v) + csa_tail_share * (csa_tail - in_v);

    // Servo
    // The sink's current follows its gate exponentially. The integrator and its zero act only
    // while the servo runs, and the held sink drifts at its own rate.
    if (reset) begin
      servo_node = 0.0;
      sink_pa    = preset_pa;
    end else if (servo_hold) begin
      sink_pa = sink_pa + hold_drift_pa_per_s * step * 1e-9;
      if (sink_pa < 1e-3)
        sink_pa = 1e-3;
      servo_node = sink_slope_mv * 1e-3 * $ln(sink_pa / preset_pa);
    end else begin
      gain     = settle ? servo_fast_gain : 1.0;
      offset_v = (settle ? servo_fast_offset_mv : servo_offset_mv) * 1e-3;
      error_v  = csa_out_v - in_v - offset_v;
      servo_current = -servo_gm_ns * 1e-9 * gain * error_v;
      servo_node    = servo_node + servo_current * step * 1e-9 / (servo_cap_pf * 1e-12);
      sink_pa = preset_pa * $exp((servo_node + servo_current * servo_rz_mohm * 1e6)
                                 / (sink_slope_mv * 1e-3));
    end

    // Pole-zero network and stage 1
    // stage1 is the CR output in volts at csa_out. The clamp shorts C1.
    csa_dev = csa_out_v - in_v;
    tau_now = tau_ns;
    if (clamp || reset) begin
      stage1  = 0.0;
      tau_now = tau_ns / clamp_speedup;
    end else begin
      zero_share = 1.0 - tau_ns / (rf_gohm * cf_ff * 1e3 * pz_ratio);
      stage1 = lowpass(stage1 + csa_dev_last, zero_share * csa_dev_last, zero_share * csa_dev, tau_ns, step)
               - csa_dev;
    end
    csa_dev_last = csa_dev;

    // Stage 2, two poles, and the amplifiers' lag
    // While clamped the stage runs twenty times faster to its own rest level.
    lag_now = (clamp || reset) ? shaper_lag_ns / clamp_speedup : shaper_lag_ns;
    first_old   = stage2a;
    second_old  = stage2b;
    stage2a     = lowpass(stage2a, stage1_last, stage1, tau_now, step);
    stage2b     = lowpass(stage2b, first_old, stage2a, tau_now, step);
    stage2c     = lowpass(stage2c, second_old, stage2b, lag_now, step);
    stage1_last = stage1;
    shp_target = vbl_v + shaper_rest_mv * 1e-3 - shaper_gain * stage2c;
    shp_out_v  = (shp_target < 0.05) ? 0.05 : (shp_target > supply_v - 0.05) ? supply_v - 0.05 : shp_target;

    // Base-line restorer
    // Reset shorts the coupling capacitor, and settle ties out to vbl through the tie resistor.
    near = out_v > vbl_v - blr_sense_mv * 1e-3;
    if (near || settle || reset)
      busy_ns = 0.0;
    else
      busy_ns = busy_ns + step;
    late    = busy_ns > blr_timer_us * 1e3;
    enabled = !hold && (near || settle || late) && !reset;
    if (reset) begin
      out_v = shp_out_v;
    end else begin
      conductance = (enabled ? blr_gm_ns * 1e-9 : 0.0) + (settle ? 1e-6 / tie_mohm : 0.0);
      relax   = $exp(-conductance * step * 1e-9 / (blr_cap_pf * 1e-12));
      out_dev = out_v + blr_coupling * (shp_out_v - shp_last) - vbl_v - (enabled ? blr_offset_mv * 1e-3 : 0.0);
      out_v   = vbl_v + (enabled ? blr_offset_mv * 1e-3 : 0.0) + out_dev * relax;
    end
    shp_last = shp_out_v;

    // Discriminator with hysteresis, held low while settling
    if (settle || reset)
      compare = 1'b0;
    else if (!compare && out_v < vth_v + (disc_offset_mv - 0.5 * disc_hyst_mv) * 1e-3)
      compare = 1'b1;
    else if (compare && out_v > vth_v + (disc_offset_mv + 0.5 * disc_hyst_mv) * 1e-3)
      compare = 1'b0;
    if (compare != compare_last)
      disc <= #(disc_delay_ns) compare;
    compare_last = compare;
  endtask

endmodule
