`timescale 1ns / 1ps

module reset_tb;

  // STIMULUS
  logic       clk = 1'b0, fbclk = 1'b0, far = 1'b0, rst_n = 1'b1;
  logic       vctrl_low = 1'b0, vctrl_high = 1'b0;   // raised in TRACK once the flag is armed
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic       clk_run = 1'b0, fb_run = 1'b0;
  real        fb_half = 5.0;                 // ns at the mid ladder level
  real        fb_slope = 0.036;              // ns of half period per ladder step

  wire [7:0] reg_rdata;
  wire       pd, fast, dual, pump_en, preset, locked, lol, cal_fail, window;
  wire [3:0] band, trim;
  wire [1:0] plev;

  samdip_ctrl dut (
    .clk (clk), .rst_n (rst_n), .fbclk (fbclk), .far (far),
    .vctrl_low (vctrl_low), .vctrl_high (vctrl_high),
    .reg_addr (reg_addr), .reg_wdata (reg_wdata), .reg_we (reg_we), .reg_rdata (reg_rdata),
    .pd (pd), .fast (fast), .band (band), .trim (trim), .dual (dual), .pump_en (pump_en),
    .preset (preset), .plev (plev), .locked (locked), .lol (lol), .cal_fail (cal_fail),
    .window (window)
  );

  // CLOCKS
  // The feedback clock speeds up at the high ladder level and slows at the low one,
  // which lets the calibration pass and the sequence reach TRACK.
  always begin
    if (clk_run) begin
      #5 clk = ~clk;
    end else begin
      #1;
    end
  end

  always begin
    if (fb_run) begin
      #(fb_half - ((plev == 2'd2) ? fb_slope : (plev == 2'd1) ? -fb_slope : 0.0)) fbclk = ~fbclk;
    end else begin
      #1.3;
    end
  end

  // UNKNOWN CHECK
  integer unknowns = 0;
  integer checks = 0;

  task automatic check_all(input string label);
    logic [3:0] saved;
    saved = reg_addr;
    checks = checks + 1;
    if ($isunknown({pd, fast, band, trim, dual, pump_en, preset, plev, locked, lol, cal_fail, window})) begin
      unknowns = unknowns + 1;
      $display("unknown output at %0t ns (%s): pd %b fast %b band %b trim %b dual %b pump_en %b preset %b plev %b locked %b lol %b cal_fail %b window %b",
               $time, label, pd, fast, band, trim, dual, pump_en, preset, plev, locked, lol, cal_fail, window);
    end
    for (int a = 0; a < 16; a++) begin
      reg_addr = 4'(a);
      #0.01;
      if ($isunknown(reg_rdata)) begin
        unknowns = unknowns + 1;
        $display("unknown reg_rdata at %0t ns (%s): address %0d reads %b", $time, label, a, reg_rdata);
      end
    end
    reg_addr = saved;
  endtask

  task automatic check_cycles(input string label, input integer cycles);
    for (int i = 0; i < cycles; i++) begin
      @(negedge clk);
      check_all(label);
    end
  endtask

  // REGISTER ACCESS
  task automatic write_reg(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk);
    reg_we    = 1'b0;
  endtask

  task automatic wait_state(input logic [2:0] target, input string label);
    integer cycles;
    cycles = 0;
    reg_addr = 4'h3;
    while (reg_rdata[7:5] !== target) begin
      @(negedge clk);
      reg_addr = 4'h3;
      #0.01;
      cycles = cycles + 1;
      if (cycles > 25000) begin
        $display("could not reach state %0d (%s), state reads %b", target, label, reg_rdata[7:5]);
        $fatal(1, "reset test could not run");
      end
    end
  endtask

  task automatic pulse_reset(input string label);
    @(negedge clk);
    #2 rst_n = 1'b0;
    #1 check_all({label, ", in reset, asynchronous"});
    check_cycles({label, ", in reset"}, 3);
    #1 rst_n = 1'b1;
    check_all({label, ", just released"});
    check_cycles({label, ", after reset"}, 6);
  endtask

  // SEQUENCE
  localparam logic [2:0] OFF = 3'd0, BIAS = 3'd1, BAND = 3'd2, KCAL = 3'd3, ACQ = 3'd4,
                         TRACK = 3'd5, FAIL = 3'd6;

  task automatic visit(input logic [2:0] target, input real half, input bit use_reset,
                       input string label);
    fb_half = half;
    pulse_reset({label, ", clean start"});
    if (target != OFF) write_reg(4'h0, 8'h01);
    wait_state(target, label);
    check_cycles(label, 2);
    if (use_reset) begin
      pulse_reset({label, ", reset"});
    end else begin
      write_reg(4'h0, 8'h03);
      check_all({label, ", restart written"});
      check_cycles({label, ", after restart"}, 6);
    end
  endtask

  initial begin
    // Clocks stopped
    #1 rst_n = 1'b0;
    #2 check_all("clocks stopped, in reset");
    #20 check_all("clocks stopped, in reset, later");
    rst_n = 1'b1;
    #1 check_all("clocks stopped, just released");
    #30 check_all("clocks stopped, after release");

    // Clocks running
    clk_run = 1'b1;
    fb_run  = 1'b1;
    #0.5 rst_n = 1'b0;
    check_cycles("clocks running, in reset", 5);
    rst_n = 1'b1;
    check_cycles("clocks running, after release", 10);

    // Clocks stopped again, reset asserted with stopped clocks, then restarted
    @(negedge clk);
    clk_run = 1'b0;
    fb_run  = 1'b0;
    #20 rst_n = 1'b0;
    #2 check_all("clocks stopped mid-run, in reset");
    #20 rst_n = 1'b1;
    #2 check_all("clocks stopped mid-run, released");
    clk_run = 1'b1;
    fb_run  = 1'b1;
    check_cycles("clocks restarted", 10);

    // Restart and reset in every state
    for (int r = 0; r < 2; r++) begin
      visit(OFF,   5.0, r[0], "OFF");
      visit(BIAS,  5.0, r[0], "BIAS");
      visit(BAND,  5.0, r[0], "BAND");
      visit(KCAL,  5.0, r[0], "KCAL");
      visit(ACQ,   5.0, r[0], "ACQ");
      visit(TRACK, 5.0, r[0], "TRACK");
      visit(FAIL,  6.0, r[0], "FAIL");
    end

    // One clock stopped while the other runs, then reset with it stopped
    for (int r = 0; r < 2; r++) begin
      fb_half = 5.0;
      pulse_reset("one clock stopped, clean start");
      write_reg(4'h0, 8'h01);
      wait_state(TRACK, "one clock stopped");
      vctrl_high = 1'b0;
      check_cycles("TRACK with vctrl inside the window", 20);

      // The flag arms on 16 cycles inside the window, so vctrl_high rises only then
      vctrl_high = 1'b1;
      check_cycles("TRACK with vctrl high", 24);
      if (window !== 1'b1) $fatal(1, "reset test could not run: the window flag did not rise in TRACK");
      @(negedge clk);
      if (r == 0) clk_run = 1'b0;
      else        fb_run  = 1'b0;
      #300 check_all(r == 0 ? "reference stopped" : "fbclk stopped");
      if (r == 0) begin
        #2 rst_n = 1'b0;
        #2 check_all("reference stopped, in reset");
        #20 rst_n = 1'b1;
        #2 check_all("reference stopped, released");
      end
      clk_run = 1'b1;
      fb_run  = 1'b1;
      check_cycles(r == 0 ? "reference back" : "fbclk back", 20);
      vctrl_high = 1'b0;
    end

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  // Guard against a hang
  initial begin
    #20ms;
    $fatal(1, "reset test timed out");
  end

endmodule
