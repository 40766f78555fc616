`timescale 1ns / 1fs

module ref_watch_tb;

  localparam real REF_PERIOD = 10.0;         // ns
  localparam int  CYCLES = 100000;           // reference cycles of each running case
  localparam real BAND_SLOWEST = 88.66;      // MHz, band 15 at the mid preset at ss_hot
  localparam real STOP_LENGTH = 2000.0;      // ns
  localparam real STOP_BOUND = 50.0;         // ns from the first missing rising edge
  localparam real RELEASE_BOUND = 100.0;     // ns from the first returning rising edge

  // DUT
  logic clk = 1'b0, fbclk = 1'b0, rst_n = 1'b1;
  logic ref_hold;
  wire  ref_lost;

  samdip_ref_watch dut (
    .clk      (clk),
    .fbclk    (fbclk),
    .rst_n    (rst_n),
    .ref_hold (ref_hold),
    .ref_lost (ref_lost)
  );

  // SEQUENCER HANDSHAKE
  // The sequencer takes ref_lost through a two-flop synchroniser and sets its hold flop one
  // reference edge later, so the bench gives ref_hold exactly as the control logic does.
  logic lost_sync;

  samdip_sync #(.WIDTH(1)) lost_synchroniser (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (ref_lost),
    .q     (lost_sync)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ref_hold <= 1'b0;
    else        ref_hold <= lost_sync;
  end

  // TRIP RECORD
  integer trips = 0;
  integer failures = 0;
  integer unknowns = 0;
  real    trip_time = -1.0;
  real    release_time = -1.0;
  logic   hold_at_release = 1'b0;

  always @(posedge ref_lost) begin
    trips = trips + 1;
    trip_time = $realtime;
  end

  always @(negedge ref_lost) begin
    release_time = $realtime;
    hold_at_release = ref_hold;
  end

  always @(ref_lost) if (rst_n && $isunknown(ref_lost)) unknowns = unknowns + 1;

  task automatic fail(input string message);
    failures = failures + 1;
    $display("  FAIL %s", message);
  endtask

  // CLOCK DRIVERS
  // Every edge is placed at an absolute time, so no rounding builds up over a long case.
  // The feedback edges move by a random +-1 ps, which makes a sample on the toggle's edge
  // resolve early or late at random.
  integer seed = 23;

  task automatic wait_until(input real time_ns);
    if (time_ns > $realtime) #(time_ns - $realtime);
  endtask

  task automatic drive_reference(input real start, input integer cycles,
                                 input real stop_from, input real stop_to);
    real rise;
    for (int n = 0; n < cycles; n++) begin
      rise = start + n * REF_PERIOD;
      if (rise < stop_from || rise >= stop_to) begin
        wait_until(rise);
        clk = 1'b1;
        wait_until(rise + REF_PERIOD / 2.0);
        clk = 1'b0;
      end
    end
  endtask

  task automatic drive_feedback(input real start, input real frequency_mhz, input logic first_level,
                                input real finish);
    real half, edge_time;
    half = 500.0 / frequency_mhz;
    for (int k = 0; start + k * half < finish; k++) begin
      edge_time = start + k * half + $dist_uniform(seed, -1000, 1000) * 1.0e-6;
      wait_until(edge_time);
      fbclk = first_level ^ k[0];
    end
  endtask

  task automatic reset_all;
    rst_n = 1'b0;
    #1;
    clk   = 1'b0;
    fbclk = 1'b0;
    #1;
    if (ref_lost !== 1'b0) fail("ref_lost not 0 in reset");
    rst_n = 1'b1;
    trips = 0;
    trip_time = -1.0;
    release_time = -1.0;
    #1;
  endtask

  // RUNNING REFERENCE
  // The chosen fbclk edge starts on a reference rising edge, where the toggle changes, and
  // comes back to it as often as the rate allows (every edge at 100 MHz, every other at
  // 200 MHz). first_level 0 puts a falling edge there, 1 a rising edge. The
  // reference stops at the end, and the watchdog must then trip, so a dead watchdog cannot
  // pass a case.
  task automatic run_running(input string label, input real frequency_mhz, input logic first_level);
    real   start, finish;
    string edge_name;
    integer running_trips;
    reset_all();
    start  = $realtime + 20.0;
    finish = start + CYCLES * REF_PERIOD;
    fork
      drive_reference(start, CYCLES, finish, finish);
      drive_feedback(start, frequency_mhz, first_level, finish + 200.0);
      begin
        wait_until(finish);
        running_trips = trips;
      end
    join

    edge_name = first_level ? "rising" : "falling";
    $display("case %s: fbclk %.2f MHz, %s edge starting on the toggle's edge, %0d reference cycles",
             label, frequency_mhz, edge_name, CYCLES);
    $display("trips = %0d", running_trips);
    if (running_trips != 0) fail({label, ": the watchdog tripped with the reference running"});
    if (trips != running_trips + 1) fail({label, ": no trip after the reference stopped at the end"});
  endtask

  // STOPPED REFERENCE
  // fbclk runs at the reference rate with its falling edge offset ns after the reference
  // rising edge (5 ns is lock). The falling sampler takes the last change at that edge, two
  // synchroniser edges and three quiet cycles follow, so the trip comes offset + 40 ns after
  // the first missing rising edge.
  real worst_latency = 0.0;

  task automatic run_stop(input string label, input real offset);
    real start, first_missing, first_back, finish, latency, released, expected;
    integer early_trips;
    reset_all();
    start = $realtime + 20.0;

    // Arming: no trip while the reference has not started
    fork
      drive_feedback(start, 100.0, 1'b0, start + 500.0);
    join
    if (trips != 0 || ref_lost !== 1'b0) fail({label, ": tripped before the reference started"});

    start         = start + 500.0 - offset;
    first_missing = start + 200 * REF_PERIOD;
    first_back    = first_missing + STOP_LENGTH;
    finish        = first_back + 200 * REF_PERIOD;
    fork
      drive_reference(start, 600, first_missing, first_back);
      drive_feedback(start + offset, 100.0, 1'b0, finish);
      begin
        wait_until(first_missing);
        early_trips = trips;
      end
    join

    latency  = trip_time - first_missing;
    released = release_time - first_back;
    expected = offset + 40.0;
    $display("case %s: 2 us stop, falling edge %.1f ns after the reference rising edge", label, offset);
    $display("stop_latency_ns = %.3f", latency);
    $display("release_ns = %.3f", released);
    if (early_trips != 0) fail({label, ": tripped before the stop"});
    if (trips != 1) fail($sformatf("%s: %0d trips, expected exactly one", label, trips));
    if (trip_time < first_missing) fail({label, ": no trip during the stop"});
    else begin
      if (latency > STOP_BOUND) fail($sformatf("%s: trip %.3f ns after the first missing rising edge", label, latency));
      if (latency < expected - 0.005 || latency > expected + 0.005)
        fail($sformatf("%s: trip %.3f ns after the first missing rising edge, expected %.3f", label, latency, expected));
      if (latency > worst_latency) worst_latency = latency;
    end
    if (release_time < first_back || released > RELEASE_BOUND)
      fail({label, ": ref_lost did not fall after the reference returned"});
    else if (!hold_at_release) fail({label, ": ref_lost fell before the sequencer's hold"});
    if (ref_lost !== 1'b0 || ref_hold !== 1'b0) fail({label, ": ref_lost or ref_hold high at the end"});
  endtask

  // CASES
  initial begin
    run_running("falling_on_edge", 100.0, 1'b0);
    run_running("rising_on_edge", 100.0, 1'b1);
    run_running("twice_falling", 200.0, 1'b0);
    run_running("twice_rising", 200.0, 1'b1);
    run_running("fast_band", 120.0, 1'b0);
    run_running("slowest_band", BAND_SLOWEST, 1'b0);
    run_running("floor_80", 80.0, 1'b0);

    // The offsets go up and down, so the worst is not simply the last
    run_stop("stop_lock", 5.0);
    run_stop("stop_early", 1.0);
    run_stop("stop_late", 8.0);
    $display("worst stop_latency_ns = %.3f", worst_latency);

    if (unknowns != 0) fail($sformatf("ref_lost unknown %0d times out of reset", unknowns));
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "reference watchdog bench failed");
    $finish;
  end

  // Guard against a hang
  initial begin
    #20ms;
    $fatal(1, "reference watchdog bench timed out");
  end

endmodule
