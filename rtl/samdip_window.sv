// Watch of the control voltage's window comparators in TRACK.
module samdip_window (
  input  logic clk,
  input  logic rst_n,
  input  logic vctrl_low,
  input  logic vctrl_high,
  input  logic track,
  output logic low_sync,
  output logic high_sync,
  output logic window_event     // a level held for RUN_END + 1 cycles in TRACK
);

  localparam logic [3:0] RUN_END = 4'd15;

  // SYNCHRONISERS
  samdip_sync #(.WIDTH(2)) level_synchroniser (
    .clk   (clk),
    .rst_n (rst_n),
    .d     ({vctrl_high, vctrl_low}),
    .q     ({high_sync, low_sync})
  );

  // RUNS
  // Each level keeps its own run, so the flag needs one end of the window held, not a
  // mix of the two.
  logic [3:0] low_run, high_run;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low_run  <= 4'd0;
      high_run <= 4'd0;
    end else begin
      low_run  <= (!track || !low_sync) ? 4'd0 : (low_run == RUN_END) ? RUN_END : low_run + 4'd1;
      high_run <= (!track || !high_sync) ? 4'd0 : (high_run == RUN_END) ? RUN_END : high_run + 4'd1;
    end
  end

  assign window_event = track && ((low_sync && low_run == RUN_END) || (high_sync && high_run == RUN_END));

endmodule
