// Record harness
// The sequencer, the model, the clock and a uniform draw, included in both
// record testbenches; each declares the lines, clk, PERIOD and state.

  sequencer core (.*);
  channel_model channel (.*);

  always #(PERIOD / 2) clk = !clk;

  // Draw a uniform number in (0, 1]
  function automatic real uniform();
    state = (state * 64'd6364136223846793005 + 64'd1442695040888963407);
    return (real'(state[62:32]) + 1.0) / 2147483648.0;
  endfunction
