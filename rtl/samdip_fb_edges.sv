// Feedback-clock edges seen in each reference cycle.
module samdip_fb_edges (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] rise_gray,
  input  logic [2:0] fall_gray,
  output logic [3:0] edges
);

  // SYNCHRONISE
  logic [2:0] rise_sync, fall_sync;

  samdip_sync #(.WIDTH(6)) gray_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     ({rise_gray, fall_gray}),
    .q     ({rise_sync, fall_sync})
  );

  // TO BINARY
  logic [2:0] rise_binary, fall_binary;

  always_comb begin
    rise_binary = {rise_sync[2], ^rise_sync[2:1], ^rise_sync};
    fall_binary = {fall_sync[2], ^fall_sync[2:1], ^fall_sync};
  end

  // DIFFERENCE PER CYCLE
  // The sum is registered, so the sequencer's counts start at a flop and every count
  // takes its edges one cycle later.
  logic [2:0] rise_last, fall_last, rise_step, fall_step;

  assign rise_step = rise_binary - rise_last;
  assign fall_step = fall_binary - fall_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rise_last <= '0;
      fall_last <= '0;
      edges     <= '0;
    end else begin
      rise_last <= rise_binary;
      fall_last <= fall_binary;
      edges     <= {1'b0, rise_step} + {1'b0, fall_step};
    end
  end

endmodule
