// Watch of the control voltage's window comparators once the slow path has settled.
module samdip_window (
  input  logic clk,
  input  logic rst_n,
  input  logic vctrl_low,
  input  logic vctrl_high,
  input  logic track,
  input  logic preset,          // vslow is held at its mid level while the preset is on
  output logic low_sync,
  output logic high_sync,
  output logic armed,
  output logic window_event     // a level held for RUN_END + 1 cycles in TRACK, once armed
);

  localparam logic [3:0]  RUN_END    = 4'd15;
  localparam logic [21:0] SETTLE_END = 22'h3fffff;   // 41.94 ms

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
  logic [3:0] low_run, high_run, inside_run;
  logic       in_window;

  assign in_window = !low_sync && !high_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low_run    <= 4'd0;
      high_run   <= 4'd0;
      inside_run <= 4'd0;
    end else begin
      low_run    <= (!track || !low_sync) ? 4'd0 : (low_run == RUN_END) ? RUN_END : low_run + 4'd1;
      high_run   <= (!track || !high_sync) ? 4'd0 : (high_run == RUN_END) ? RUN_END : high_run + 4'd1;
      inside_run <= (!track || !in_window) ? 4'd0 : (inside_run == RUN_END) ? RUN_END : inside_run + 4'd1;
    end
  end

  // ARMING
  // The first lock after a calibration can sit up to a band step below mid, beyond the low
  // threshold, while vslow still rests at mid, so the flag is armed only once vctrl has been
  // inside the window in TRACK. A vctrl that never comes inside arms it after SETTLE_END
  // cycles, longer than vslow takes at the slowest corner to run from mid to either rail
  // with vctrl beyond a threshold, so vslow is then on its rail.
  logic [21:0] settle_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      settle_count <= 22'd0;
      armed        <= 1'b0;
    end else if (preset) begin
      settle_count <= 22'd0;
      armed        <= 1'b0;
    end else begin
      settle_count <= (settle_count == SETTLE_END) ? SETTLE_END : settle_count + 22'd1;
      armed        <= armed || (in_window && inside_run == RUN_END) || (settle_count == SETTLE_END);
    end
  end

  assign window_event = track && armed
                     && ((low_sync && low_run == RUN_END) || (high_sync && high_run == RUN_END));

endmodule
