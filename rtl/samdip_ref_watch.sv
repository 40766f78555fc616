// Watchdog of the reference clock, run on the feedback clock.
module samdip_ref_watch (
  input  logic clk,
  input  logic fbclk,
  input  logic rst_n,
  input  logic ref_hold,       // the sequencer holds the pump for a stop, clk domain
  output logic ref_lost
);

  // REFERENCE TOGGLE
  logic toggle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) toggle <= 1'b0;
    else        toggle <= ~toggle;
  end

  // SYNCHRONISERS
  // Sampled on the fbclk falling edge. In lock the fbclk rising edge sits on the reference
  // rising edge, where the toggle changes, so a rising-edge sample would sit on the toggle's
  // edge in every cycle. The falling edge is half a feedback period away from it.
  logic toggle_meta, toggle_sync, toggle_last;
  logic hold_meta, hold_sync;

  always_ff @(negedge fbclk or negedge rst_n) begin
    if (!rst_n) begin
      toggle_meta <= 1'b0;
      toggle_sync <= 1'b0;
      toggle_last <= 1'b0;
      hold_meta   <= 1'b0;
      hold_sync   <= 1'b0;
    end else begin
      toggle_meta <= toggle;
      toggle_sync <= toggle_meta;
      toggle_last <= toggle_sync;
      hold_meta   <= ref_hold;
      hold_sync   <= hold_meta;
    end
  end

  // QUIET COUNT
  // The toggle changes once a reference period. With fbclk up to twice the reference rate,
  // at most two samples see one toggle value, and a sample that resolves late adds one,
  // so a running reference leaves at most two samples in a row without a change. Three
  // trip the watchdog, 55 ns after the last reference rising edge in lock, which is 45 ns
  // after the first rising edge that fails to come.
  localparam logic [1:0] QUIET_LIMIT = 2'd3;

  logic       seen;
  logic [1:0] quiet, quiet_n;

  assign seen    = toggle_sync ^ toggle_last;
  assign quiet_n = seen ? 2'd0 : (quiet == QUIET_LIMIT) ? quiet : quiet + 2'd1;

  // STOP FLAG
  // The release waits for the sequencer's hold, so the pump is never let go by this flop
  // while the sequencer still drives it from before the stop. The hold is a flop set on the
  // clock edge that turns the sequencer's pump_en and locked flops off, and it falls only
  // after the sequencer has seen this flag fall.
  // The watch starts at the first toggle seen after reset, since the toggle waits for the
  // reset's release in the reference domain.
  logic armed;

  always_ff @(negedge fbclk or negedge rst_n) begin
    if (!rst_n) begin
      armed    <= 1'b0;
      quiet    <= 2'd0;
      ref_lost <= 1'b0;
    end else begin
      armed <= armed | seen;
      quiet <= quiet_n;
      if (armed && quiet_n == QUIET_LIMIT)
        ref_lost <= 1'b1;
      else if (seen && hold_sync)
        ref_lost <= 1'b0;
    end
  end

endmodule
