// Flip sequencer

module sequencer #(
  parameter int CLAMP_ON   = 31,
  parameter int FLIP_OFF   = 32,
  parameter int FLIP_ON    = 33,
  parameter int RELEASE    = 43,
  parameter int SERVO_WAIT = 800,
  parameter int FAST       = 1200,  // settle high, 30 us at 40 MHz
  parameter int SETTLE     = 12000  // no hit reported, 300 us at 40 MHz
) (
  input  logic clk,
  input  logic rst_n,
  input  logic disc,
  output logic hold,
  output logic clamp,
  output logic flip_p1,
  output logic flip_p2,
  output logic servo_hold,
  output logic hit,
  output logic settle
);

  // Check the settle counts
  // One counter times both, so the fast modes must end before hits count.
  if (FAST < 1 || SETTLE < FAST) begin : bad_settle
    $error("sequencer: FAST must be at least 1 and at most SETTLE");
  end

  localparam int COUNT_BITS  = $clog2(RELEASE + 1);
  localparam int WAIT_BITS   = $clog2(SERVO_WAIT + 1);
  localparam int SETTLE_BITS = $clog2(SETTLE + 1);

  typedef enum logic [1:0] {ARMED, BUSY, DISARMED} mode_type;

  mode_type               mode;
  logic                   rst_meta, rst_sync;
  logic                   disc_meta, disc_sync;
  logic [COUNT_BITS-1:0]  count, next_count;
  logic [WAIT_BITS-1:0]   servo_count;
  logic [SETTLE_BITS-1:0] settle_count;
  logic                   phase_p2;
  logic                   hold_q, clamp_q, flip_p1_q, flip_p2_q, servo_hold_q, settle_q;
  logic                   detect, servo_expired, settling;

  // Synchronise the reset release
  // Assertion is asynchronous; release reaches the flops on a clock edge, two
  // edges after rst_n rises, so the flow's recovery and removal checks cover it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rst_meta <= 1'b0;
      rst_sync <= 1'b0;
    end else begin
      rst_meta <= 1'b1;
      rst_sync <= rst_meta;
    end

  // Synchronise disc
  // Both stages reset high, so a disc already high at reset release is not a hit.
  always_ff @(posedge clk or negedge rst_sync)
    if (!rst_sync) begin
      disc_meta <= 1'b1;
      disc_sync <= 1'b1;
    end else begin
      disc_meta <= disc;
      disc_sync <= disc_meta;
    end

  // The state flops take disc_meta beside disc_sync, so a hit is seen one to
  // two cycles after its edge. disc_meta has a whole period to settle first.
  // While settle is high the servo slews from its preset in its fast mode and
  // out is tied to vbl, so disc is ignored.
  assign detect        = (mode == ARMED) && disc_meta && !settle_q;
  assign next_count    = count + 1'b1;
  assign servo_expired = (servo_count == WAIT_BITS'(1)) && (mode != BUSY);
  assign settling      = (settle_count != '0);

  // Count the settling after reset
  // Edge k after the synchronised release leaves SETTLE - k in the counter.
  // settle falls on edge FAST; hits count from edge SETTLE + 1. From FAST on,
  // hits are sequenced as usual, but not reported until SETTLE, and the servo
  // is held only through each sequence.
  always_ff @(posedge clk or negedge rst_sync)
    if (!rst_sync) begin
      settle_count <= SETTLE_BITS'(SETTLE);
      settle_q     <= 1'b1;
    end else begin
      if (settling)
        settle_count <= settle_count - 1'b1;
      if (settle_count <= SETTLE_BITS'(SETTLE - FAST + 1))
        settle_q <= 1'b0;
    end

  // Step the hit sequence
  always_ff @(posedge clk or negedge rst_sync)
    if (!rst_sync) begin
      mode         <= DISARMED;
      count        <= '0;
      servo_count  <= '0;
      phase_p2     <= 1'b0;
      hold_q       <= 1'b0;
      clamp_q      <= 1'b0;
      flip_p1_q    <= 1'b1;
      flip_p2_q    <= 1'b0;
      servo_hold_q <= 1'b0;
      hit          <= 1'b0;
    end else begin
      hit <= detect && !settling;

      // Count servo hold-off
      if (servo_count != '0)
        servo_count <= servo_count - 1'b1;
      if (servo_expired)
        servo_hold_q <= 1'b0;

      case (mode)
        // Detection overrides the servo timeout
        ARMED:
          if (detect) begin
            mode         <= BUSY;
            count        <= '0;
            hold_q       <= 1'b1;
            servo_hold_q <= 1'b1;
          end

        BUSY: begin
          count <= next_count;

          // Clamp the shaper
          if (next_count == COUNT_BITS'(CLAMP_ON))
            clamp_q <= 1'b1;

          // Open both phases
          if (next_count == COUNT_BITS'(FLIP_OFF)) begin
            flip_p1_q <= 1'b0;
            flip_p2_q <= 1'b0;
          end

          // Close the other phase
          // While settling the servo is not held past the release, so that
          // false edges of the settling channel do not stop its settling.
          if (next_count == COUNT_BITS'(FLIP_ON)) begin
            phase_p2    <= !phase_p2;
            flip_p1_q   <= phase_p2;
            flip_p2_q   <= !phase_p2;
            servo_count <= settling ? '0 : WAIT_BITS'(SERVO_WAIT);
          end

          // Release the shaper
          if (next_count == COUNT_BITS'(RELEASE)) begin
            clamp_q <= 1'b0;
            hold_q  <= 1'b0;
            if (servo_count == '0)
              servo_hold_q <= 1'b0;
            if (disc_sync)
              mode <= DISARMED;
            else
              mode <= ARMED;
          end
        end

        default:
          if (!disc_sync)
            mode <= ARMED;
      endcase
    end

  // Reset levels come straight from rst_n, so the lines take the reset state
  // without a clock. Between the release of rst_n and the synchronised release
  // the flops still hold their reset values: the idle lines with settle high.
  assign hold       = hold_q | !rst_n;
  assign clamp      = clamp_q | !rst_n;
  assign flip_p1    = flip_p1_q | !rst_n;
  assign flip_p2    = flip_p2_q | !rst_n;
  assign servo_hold = servo_hold_q | !rst_n;
  assign settle     = settle_q | !rst_n;

endmodule
