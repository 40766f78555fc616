// Control logic of the Samdip synthesizer in the reference-clock domain.
module samdip_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fbclk,
  /* verilator lint_off SYMRSVDWORD */
  input  logic       far,
  /* verilator lint_on SYMRSVDWORD */
  input  logic       vctrl_low,
  input  logic       vctrl_high,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       pd,
  output logic       fast,
  output logic [3:0] band,
  output logic [3:0] trim,
  output logic       dual,
  output logic       pump_en,
  output logic       preset,
  output logic [1:0] plev,
  output logic       locked,
  output logic       lol,
  output logic       cal_fail,
  output logic       window
);

  // RESET
  // Asserted at once, released on the second clk edge.
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign reset_n = reset_pipe[1];

  // FEEDBACK COUNT
  logic [2:0] rise_gray, fall_gray;
  logic [3:0] edges;

  samdip_fb_counter fb_counter (
    .fbclk     (fbclk),
    .rst_n     (reset_n),
    .rise_gray (rise_gray),
    .fall_gray (fall_gray)
  );

  samdip_fb_edges fb_edges (
    .clk       (clk),
    .rst_n     (reset_n),
    .rise_gray (rise_gray),
    .fall_gray (fall_gray),
    .edges     (edges)
  );

  // FAR FLAG
  logic far_sync;

  samdip_sync #(.WIDTH(1)) far_synchroniser (
    .clk   (clk),
    .rst_n (reset_n),
    .d     (far),
    .q     (far_sync)
  );

  // REFERENCE WATCHDOG
  logic ref_lost, ref_lost_sync, ref_hold;

  samdip_ref_watch ref_watch (
    .clk      (clk),
    .fbclk    (fbclk),
    .rst_n    (reset_n),
    .ref_hold (ref_hold),
    .ref_lost (ref_lost)
  );

  samdip_sync #(.WIDTH(1)) ref_lost_synchroniser (
    .clk   (clk),
    .rst_n (reset_n),
    .d     (ref_lost),
    .q     (ref_lost_sync)
  );

  // REGISTERS AND SEQUENCER
  logic       enable, restart, band_override, trim_override, lol_event, timeout_event;
  logic       fb_stop_event, single_fallback, pump_run, track;
  logic       low_sync, high_sync, armed, window_event;
  logic [1:0] mode;
  logic [2:0] state;
  logic [3:0] band_code, trim_code;
  logic [7:0] lockcfg, kcal;

  samdip_ctrl_regs regs (
    .clk           (clk),
    .rst_n         (reset_n),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_we        (reg_we),
    .reg_rdata     (reg_rdata),
    .state         (state),
    .locked        (locked),
    .cal_fail      (cal_fail),
    .lol_event     (lol_event),
    .timeout_event (timeout_event),
    .ref_lost      (ref_lost),
    .ref_lost_sync (ref_lost_sync),
    .fb_stop_event (fb_stop_event),
    .single_fallback (single_fallback),
    .low_sync      (low_sync),
    .high_sync     (high_sync),
    .armed         (armed),
    .window_event  (window_event),
    .band          (band),
    .trim          (trim),
    .kcal          (kcal),
    .enable        (enable),
    .restart       (restart),
    .mode          (mode),
    .band_override (band_override),
    .trim_override (trim_override),
    .band_code     (band_code),
    .trim_code     (trim_code),
    .lockcfg       (lockcfg),
    .lol           (lol),
    .window        (window)
  );

  samdip_ctrl_seq seq (
    .clk           (clk),
    .rst_n         (reset_n),
    .enable        (enable),
    .restart       (restart),
    .mode          (mode),
    .band_override (band_override),
    .trim_override (trim_override),
    .band_code     (band_code),
    .trim_code     (trim_code),
    .lockcfg       (lockcfg),
    .edges         (edges),
    .far_sync      (far_sync),
    .ref_lost_sync (ref_lost_sync),
    .state         (state),
    .pd            (pd),
    .fast          (fast),
    .band          (band),
    .trim          (trim),
    .dual          (dual),
    .pump_en       (pump_run),
    .preset        (preset),
    .plev          (plev),
    .locked        (track),
    .cal_fail      (cal_fail),
    .kcal          (kcal),
    .lol_event     (lol_event),
    .timeout_event (timeout_event),
    .fb_stop_event (fb_stop_event),
    .single_fallback (single_fallback),
    .ref_hold      (ref_hold)
  );

  // CONTROL WINDOW
  samdip_window window_watch (
    .clk          (clk),
    .rst_n        (reset_n),
    .vctrl_low    (vctrl_low),
    .vctrl_high   (vctrl_high),
    .track        (track),
    .preset       (preset),
    .low_sync     (low_sync),
    .high_sync    (high_sync),
    .armed        (armed),
    .window_event (window_event)
  );

  // STOP GATING
  // pump_en and locked are the only outputs that are not flops. A stopped reference leaves
  // every flop of the sequencer frozen, so the watchdog's flop clears both at once and holds
  // both detectors in reset with no reference edge. The AND of two flops cannot glitch high
  // while the watchdog's flop is low.
  assign pump_en = pump_run & ~ref_lost;
  assign locked  = track & ~ref_lost;

endmodule
