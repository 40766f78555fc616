// Gray counters of the feedback clock's rising and falling edges.
module samdip_fb_counter (
  input  logic       fbclk,
  input  logic       rst_n,
  output logic [2:0] rise_gray,
  output logic [2:0] fall_gray
);

  // NEXT GRAY CODE
  logic [2:0] rise_binary, fall_binary, rise_next, fall_next;

  always_comb begin
    rise_binary = {rise_gray[2], ^rise_gray[2:1], ^rise_gray};
    fall_binary = {fall_gray[2], ^fall_gray[2:1], ^fall_gray};
    rise_next = (rise_binary + 3'd1) ^ ((rise_binary + 3'd1) >> 1);
    fall_next = (fall_binary + 3'd1) ^ ((fall_binary + 3'd1) >> 1);
  end

  // COUNTERS
  // The reset is released asynchronously to fbclk. Only one bit changes per edge, so
  // a release close to an edge still leaves a valid code.
  always_ff @(posedge fbclk or negedge rst_n) begin
    if (!rst_n) rise_gray <= '0;
    else        rise_gray <= rise_next;
  end

  always_ff @(negedge fbclk or negedge rst_n) begin
    if (!rst_n) fall_gray <= '0;
    else        fall_gray <= fall_next;
  end

endmodule
