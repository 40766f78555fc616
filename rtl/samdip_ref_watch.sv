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
  // The toggle is sampled on both fbclk edges. When fbclk runs within about 5e-5 of the
  // reference rate, one edge can dwell on the toggle's edge for many cycles, and its samples
  // resolve early or late at random. An early sample followed by a late one, or the reverse,
  // reads as no change. The other edge is then half a feedback period away and sees every
  // change.
  logic fall_meta, fall_sync, fall_last;
  logic rise_meta, rise_sync, rise_last;
  logic hold_meta, hold_sync;

  always_ff @(negedge fbclk or negedge rst_n) begin
    if (!rst_n) begin
      fall_meta <= 1'b0;
      fall_sync <= 1'b0;
      fall_last <= 1'b0;
      hold_meta <= 1'b0;
      hold_sync <= 1'b0;
    end else begin
      fall_meta <= toggle;
      fall_sync <= fall_meta;
      fall_last <= fall_sync;
      hold_meta <= ref_hold;
      hold_sync <= hold_meta;
    end
  end

  always_ff @(posedge fbclk or negedge rst_n) begin
    if (!rst_n) begin
      rise_meta <= 1'b0;
      rise_sync <= 1'b0;
      rise_last <= 1'b0;
    end else begin
      rise_meta <= toggle;
      rise_sync <= rise_meta;
      rise_last <= rise_sync;
    end
  end

  // QUIET COUNT
  // A cycle is quiet when neither sampler saw a change. Only one edge can sit on the toggle's
  // edge at a time, and with fbclk up to twice the reference rate the other sees each toggle
  // value at most twice, so a running reference leaves at most one quiet cycle in a row.
  // Three trip the watchdog. The count runs on the falling edge, and the falling sampler
  // always reports the last change, so the trip comes 55 ns after the last reference rising
  // edge in lock, or 45 ns after the first one that fails to come.
  localparam logic [1:0] QUIET_LIMIT = 2'd3;

  logic       seen_fall, seen_rise, seen;
  logic [1:0] quiet, quiet_n;

  assign seen_fall = fall_sync ^ fall_last;
  assign seen_rise = rise_sync ^ rise_last;
  assign seen      = seen_fall | seen_rise;
  assign quiet_n   = seen ? 2'd0 : (quiet == QUIET_LIMIT) ? quiet : quiet + 2'd1;

  // STOP FLAG
  // seen_rise comes from rising-edge flops, so the falling-edge flops below have half a
  // feedback period (4.2 ns at 120 MHz) to take it.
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
