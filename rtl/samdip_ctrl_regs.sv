// Register block of the Samdip control logic.
module samdip_ctrl_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  input  logic [2:0] state,
  input  logic       locked,
  input  logic       cal_fail,
  input  logic       lol_event,
  input  logic       timeout_event,
  input  logic       ref_lost,
  input  logic       ref_lost_sync,
  input  logic       fb_stop_event,
  input  logic       single_fallback,
  input  logic       low_sync,
  input  logic       high_sync,
  input  logic       armed,
  input  logic       window_event,
  input  logic [3:0] band,
  input  logic [3:0] trim,
  input  logic [7:0] kcal,
  output logic       enable,
  output logic       restart,
  output logic [1:0] mode,
  output logic       band_override,
  output logic       trim_override,
  output logic [3:0] band_code,
  output logic [3:0] trim_code,
  output logic [7:0] lockcfg,
  output logic       lol,
  output logic       window
);

  // ADDRESSES
  localparam logic [3:0] CTRL    = 4'h0;
  localparam logic [3:0] BAND    = 4'h1;
  localparam logic [3:0] TRIM    = 4'h2;
  localparam logic [3:0] STATUS  = 4'h3;
  localparam logic [3:0] KCAL    = 4'h4;
  localparam logic [3:0] LOCKCFG = 4'h5;
  localparam logic [3:0] CLOCKS  = 4'h6;
  localparam logic [3:0] WINDOW  = 4'h7;

  localparam logic [1:0] MODE_RESERVED = 2'd3;
  localparam logic [7:0] LOCKCFG_RESET = 8'd112;  // 448 quiet cycles

  // WRITE DECODE
  logic write_ctrl, write_band, write_trim, write_status, write_lockcfg, write_clocks, write_window;
  logic refuse;

  always_comb begin
    write_ctrl    = 1'b0;
    write_band    = 1'b0;
    write_trim    = 1'b0;
    write_status  = 1'b0;
    write_lockcfg = 1'b0;
    write_clocks  = 1'b0;
    write_window  = 1'b0;
    refuse        = 1'b0;
    if (reg_we) begin
      case (reg_addr)
        CTRL:    if (reg_wdata[3:2] == MODE_RESERVED) refuse = 1'b1; else write_ctrl = 1'b1;
        BAND:    if (reg_wdata[7:4] != 4'd0) refuse = 1'b1; else write_band = 1'b1;
        TRIM:    if (reg_wdata[7:4] != 4'd0) refuse = 1'b1; else write_trim = 1'b1;
        STATUS:  write_status = 1'b1;
        LOCKCFG: if (reg_wdata == 8'd0) refuse = 1'b1; else write_lockcfg = 1'b1;
        CLOCKS:  write_clocks = 1'b1;
        WINDOW:  write_window = 1'b1;
        default: ;
      endcase
    end
  end

  // CONFIGURATION
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b0;
      restart       <= 1'b0;
      mode          <= 2'd0;
      band_override <= 1'b0;
      trim_override <= 1'b0;
      band_code     <= 4'd8;
      trim_code     <= 4'd8;
      lockcfg       <= LOCKCFG_RESET;
    end else begin
      restart <= write_ctrl & reg_wdata[1];
      if (write_ctrl) begin
        enable        <= reg_wdata[0];
        mode          <= reg_wdata[3:2];
        band_override <= reg_wdata[4];
        trim_override <= reg_wdata[5];
      end
      if (write_band)    band_code <= reg_wdata[3:0];
      if (write_trim)    trim_code <= reg_wdata[3:0];
      if (write_lockcfg) lockcfg   <= reg_wdata;
    end
  end

  // STICKY STATUS
  // An event in the same cycle as its write-one-to-clear wins, so no event is lost.
  logic timeout, refused, ref_stop, fb_stop;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lol     <= 1'b0;
      timeout <= 1'b0;
      refused  <= 1'b0;
      ref_stop <= 1'b0;
      fb_stop  <= 1'b0;
      window   <= 1'b0;
    end else if (restart) begin
      lol     <= 1'b0;
      timeout <= 1'b0;
      refused  <= refuse;
      ref_stop <= ref_lost_sync;
      fb_stop  <= 1'b0;
      window   <= 1'b0;
    end else begin
      lol     <= lol_event     | (lol     & ~(write_status & reg_wdata[1]));
      timeout <= timeout_event | (timeout & ~(write_status & reg_wdata[3]));
      refused <= refuse        | (refused & ~(write_status & reg_wdata[4]));
      ref_stop <= ref_lost_sync | (ref_stop & ~(write_clocks & reg_wdata[0]));
      fb_stop  <= fb_stop_event | (fb_stop  & ~(write_clocks & reg_wdata[1]));
      window   <= window_event  | (window   & ~(write_window & reg_wdata[2]));
    end
  end

  // READ
  always_comb begin
    case (reg_addr)
      CTRL:    reg_rdata = {2'b00, trim_override, band_override, mode, 1'b0, enable};
      BAND:    reg_rdata = {4'd0, band};
      TRIM:    reg_rdata = {4'd0, trim};
      STATUS:  reg_rdata = {state, refused, timeout, cal_fail, lol, locked};
      KCAL:    reg_rdata = kcal;
      LOCKCFG: reg_rdata = lockcfg;
      // The watchdog's own flop is read as well, since the sticky flop cannot be set
      // until the reference returns
      CLOCKS:  reg_rdata = {4'd0, single_fallback, ref_lost, fb_stop, ref_stop | ref_lost};
      WINDOW:  reg_rdata = {4'd0, armed, window, high_sync, low_sync};
      default: reg_rdata = 8'd0;
    endcase
  end

endmodule
