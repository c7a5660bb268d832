// Flip sequencer

module sequencer #(
  parameter int CLAMP_ON   = 31,
  parameter int FLIP_OFF   = 32,
  parameter int FLIP_ON    = 33,
  parameter int RELEASE    = 43,
  parameter int SERVO_WAIT = 800,
  parameter int SETTLE     = 2000000
) (
  input  logic clk,
  input  logic rst_n,
  input  logic disc,
  output logic hold,
  output logic clamp,
  output logic flip_p1,
  output logic flip_p2,
  output logic servo_hold,
  output logic hit
);

  localparam int COUNT_BITS  = $clog2(RELEASE + 1);
  localparam int WAIT_BITS   = $clog2(SERVO_WAIT + 1);
  localparam int SETTLE_BITS = (SETTLE > 0) ? $clog2(SETTLE + 1) : 1;

  typedef enum logic [1:0] {ARMED, BUSY, DISARMED} mode_type;

  mode_type              mode;
  logic                  disc_meta, disc_sync;
  logic [COUNT_BITS-1:0] count, next_count;
  logic [WAIT_BITS-1:0]  servo_count;
  logic [SETTLE_BITS-1:0] settle_count;
  logic                  phase_p2;
  logic                  hold_q, clamp_q, flip_p1_q, flip_p2_q, servo_hold_q;
  logic                  detect, servo_expired, settling;

  // Synchronise disc
  // Both stages reset high, so a disc already high at reset release is not a hit.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      disc_meta <= 1'b1;
      disc_sync <= 1'b1;
    end else begin
      disc_meta <= disc;
      disc_sync <= disc_meta;
    end

  // The state flops take disc_meta beside disc_sync, so a hit is seen one to
  // two cycles after its edge. disc_meta has a whole period to settle first.
  assign detect        = (mode == ARMED) && disc_meta;
  assign next_count    = count + 1'b1;
  assign servo_expired = (servo_count == WAIT_BITS'(1)) && (mode != BUSY);
  assign settling      = (settle_count != '0);

  // Count the servo's settling after reset
  // The servo starts from its preset, so hits are sequenced as usual but not
  // reported until it has settled.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      settle_count <= SETTLE_BITS'(SETTLE);
    else if (settling)
      settle_count <= settle_count - 1'b1;

  // Step the hit sequence
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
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
          if (disc_meta) begin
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
          if (next_count == COUNT_BITS'(FLIP_ON)) begin
            phase_p2    <= !phase_p2;
            flip_p1_q   <= phase_p2;
            flip_p2_q   <= !phase_p2;
            servo_count <= WAIT_BITS'(SERVO_WAIT);
          end

          // Release the shaper
          if (next_count == COUNT_BITS'(RELEASE)) begin
            clamp_q <= 1'b0;
            hold_q  <= 1'b0;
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

  // Reset levels come straight from rst_n, so the lines leave reset in the
  // idle state without waiting for a clock edge. rst_n needs no synchroniser,
  // since only disc_meta can change in the first cycle after its release.
  assign hold       = hold_q | !rst_n;
  assign clamp      = clamp_q | !rst_n;
  assign flip_p1    = flip_p1_q | !rst_n;
  assign flip_p2    = flip_p2_q | !rst_n;
  assign servo_hold = servo_hold_q | !rst_n;

endmodule
