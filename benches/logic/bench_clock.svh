// Bench clock and uniform draw
// Included in both logic benches; each declares clk, seed, PERIOD and FIRST_EDGE.

  // Clock
  initial begin
    #(FIRST_EDGE);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ({$random(seed)} % 1000003) / 1000003.0;
  endfunction
