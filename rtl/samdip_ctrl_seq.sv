// Start-up sequencer, band search, gain calibration and lock watch.
module samdip_ctrl_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       restart,
  input  logic [1:0] mode,
  input  logic       band_override,
  input  logic       trim_override,
  input  logic [3:0] band_code,
  input  logic [3:0] trim_code,
  input  logic [7:0] lockcfg,
  input  logic [3:0] edges,        // feedback edges, both polarities, of one cycle
  input  logic       far_sync,
  input  logic       ref_lost_sync,
  output logic [2:0] state,
  output logic       pd,
  output logic       fast,
  output logic [3:0] band,
  output logic [3:0] trim,
  output logic       dual,
  output logic       pump_en,
  output logic       preset,
  output logic [1:0] plev,
  output logic       locked,
  output logic       cal_fail,
  output logic [7:0] kcal,
  output logic       lol_event,
  output logic       timeout_event,
  output logic       fb_stop_event,
  output logic       single_fallback,
  output logic       ref_hold
);

  // STATES
  localparam logic [2:0] OFF   = 3'd0;
  localparam logic [2:0] BIAS  = 3'd1;
  localparam logic [2:0] BAND  = 3'd2;
  localparam logic [2:0] KCAL  = 3'd3;
  localparam logic [2:0] ACQ   = 3'd4;
  localparam logic [2:0] TRACK = 3'd5;
  localparam logic [2:0] FAIL  = 3'd6;

  // LADDER LEVELS AND MODES
  // The high level (2) of the ladder is not used by the sequence.
  localparam logic [1:0] MID  = 2'd0;
  localparam logic [1:0] LOW  = 2'd1;

  localparam logic [1:0] MODE_DUAL   = 2'd1;
  localparam logic [1:0] MODE_SINGLE = 2'd2;

  // TIMES IN REFERENCE CYCLES, LESS ONE
  localparam logic [12:0] BIAS_END         = 13'd199;
  localparam logic [12:0] BAND_SETTLE_END  = 13'd47;
  localparam logic [12:0] BAND_WINDOW_END  = 13'd255;
  localparam logic [12:0] KCAL_SETTLE_END  = 13'd253;
  localparam logic [12:0] KCAL_WINDOW_END  = 13'd8191;
  localparam logic [12:0] ACQ_PRESET_END   = 13'd127;
  localparam logic [12:0] ACQ_TIMEOUT_END  = 13'd1999;
  localparam logic [12:0] TRACK_WINDOW_END = 13'd255;

  // TARGETS IN FEEDBACK HALF CYCLES
  // Both edges are counted, which halves the quantisation of every window.
  localparam logic [15:0] BAND_TARGET = 16'd512;
  localparam logic [15:0] KCAL_TARGET = 16'd16384;
  localparam logic [7:0]  BAND_MISS   = 8'd5;    // one band step is about 4.8
  localparam logic [7:0]  LOL_MISS    = 8'd4;    // two feedback cycles
  localparam logic [2:0]  FB_QUIET_LIMIT = 3'd4;
  localparam logic [7:0]  KCAL_MIN    = 8'd67;
  localparam logic [7:0]  KCAL_MAX    = 8'd194;

  // TRIM TABLE
  // trim = 8 + round(ln(D0/D) / ln(1.065)) with D0 = 110.592 half cycles (55.296 cycles),
  // the mid less the low count over 8192 cycles at Kvco 150 MHz/V and 1.8 V. Each threshold
  // is floor(110.592 * 1.065^(7.5 - k)), and the trim is the lowest k whose threshold D
  // exceeds, or 15.
  localparam logic [119:0] THRESHOLDS = {
    8'd73,  8'd78,  8'd83,  8'd88,  8'd94,  8'd100, 8'd107, 8'd114,
    8'd121, 8'd129, 8'd137, 8'd146, 8'd156, 8'd166, 8'd177
  };

  function automatic logic [3:0] trim_for(input logic [7:0] measured);
    logic [3:0] result;
    result = 4'd15;
    for (int k = 14; k >= 0; k--)
      if (measured > THRESHOLDS[8*k +: 8]) result = 4'(k);
    return result;
  endfunction

  // BAND RECOUNT
  // A count of 256 cycles is the true count rounded either way, so a count of exactly 512
  // can come from a band up to one half cycle (0.2 step) either side of 3.2 GHz, and a miss
  // of exactly BAND_MISS can lie either side of the FAIL threshold. Such a band is counted
  // again over 2048 cycles, where a half cycle is 0.78 MHz.
  localparam logic [2:0]  RECOUNT_STEP       = 3'd5;
  localparam logic [12:0] RECOUNT_WINDOW_END = 13'd2047;
  localparam logic [15:0] RECOUNT_TARGET     = 16'd4096;
  localparam logic [7:0]  RECOUNT_MISS       = 8'd40;    // BAND_MISS on the recount's scale

  // JUDGEMENT
  // Each count is held for two cycles after its window, and the decision reads its error from
  // registers at the end of the second, which keeps the count, its error and the decision in
  // separate cycles at the slow corner. The settling times are two cycles short of 50 and 256,
  // so BAND and KCAL keep their lengths, and a TRACK window starts every 258 cycles.
  localparam logic [12:0] JUDGE_END = 13'd1;

  // ACQ SWITCH POINTS
  // Dual mode pulls the frequency in and the rising edge alone settles the phase, since a
  // duty error holds the dual-mode lock point off zero by half the falling edge's offset.
  localparam logic [14:0] PULLIN_QUIET   = 15'd8;     // far low in a row that ends the pull-in
  localparam logic [7:0]  WINDOW_END     = 8'd127;    // held-count window, 128 cycles
  localparam logic [9:0]  WINDOW_HELD    = 10'd256;   // feedback half cycles over the window
  localparam logic [7:0]  OFFSET_FAR_MIN = 8'd96;     // far high in three quarters of a held window

  // STATE REGISTERS
  logic        settling, settling_n;
  logic        judging, judging_n;
  logic [2:0]  state_n;
  logic [12:0] timer, timer_n;
  logic [14:0] count, count_n;
  logic [2:0]  step, step_n;
  logic [3:0]  band_cal, band_cal_n, best_band, best_band_n;
  logic [7:0]  best_error, best_error_n;
  logic        above_found, above_found_n;
  logic [3:0]  above_band, above_band_n;
  logic [7:0]  above_error, above_error_n;
  logic [3:0]  trim_cal, trim_cal_n;
  logic [14:0] count_low, count_low_n;
  logic [7:0]  kcal_n;
  logic [1:0]  near_level, near_level_n;
  logic [1:0]  far_run, far_run_n;
  logic        pulled_in, pulled_in_n;
  logic [7:0]  window_cycles, window_cycles_n;
  logic [9:0]  window_edges, window_edges_n;
  logic [7:0]  window_far, window_far_n;
  logic        window_held, window_held_n;
  logic        single_fallback_n;
  logic [2:0]  fb_quiet, fb_quiet_n;

  // ERROR REGISTERS
  logic [7:0]  band_error, band_error_n;      // distance of the held count from its target
  logic [7:0]  kcal_error, kcal_error_n;      // the same in units of 32 half cycles
  logic        at_or_above, at_or_above_n;
  logic [7:0]  kcal_sat, kcal_sat_n;          // mid less low count, held within 0 to 255

  // WINDOW ARITHMETIC
  logic        timer_done;
  logic [15:0] count_wide, offset, error_wide, difference;
  logic [14:0] count_sum;
  logic [7:0]  error_now;
  logic        better, above_better, too_fast;
  logic [9:0]  window_sum;
  logic [7:0]  window_far_sum;
  logic        held_now;

  always_comb begin
    if (judging) timer_done = (timer == JUDGE_END);
    else case (state)
      BIAS:    timer_done = (timer == BIAS_END);
      BAND:    timer_done = settling ? (timer == BAND_SETTLE_END)
                          : (step == RECOUNT_STEP) ? (timer == RECOUNT_WINDOW_END) : (timer == BAND_WINDOW_END);
      KCAL:    timer_done = settling ? (timer == KCAL_SETTLE_END) : (timer == KCAL_WINDOW_END);
      ACQ:     timer_done = (timer == ACQ_TIMEOUT_END);
      TRACK:   timer_done = (timer == TRACK_WINDOW_END);
      default: timer_done = (timer == 13'd0);
    endcase

    count_wide = {1'b0, count} + ((state == ACQ) ? 16'd1 : {12'd0, edges});
    count_sum  = count_wide[15] ? 15'h7fff : count_wide[14:0];

    // ERROR OF THE HELD COUNT
    offset     = {1'b0, count} - ((state == KCAL) ? KCAL_TARGET
                                   : (state == BAND && step == RECOUNT_STEP) ? RECOUNT_TARGET : BAND_TARGET);
    error_wide = offset[15] ? -offset : offset;
    at_or_above_n = !offset[15];
    band_error_n  = (error_wide > 16'd255) ? 8'hff : error_wide[7:0];
    // KCAL's window is 32 times BAND's, so its error in units of 32 half cycles is on
    // BAND's scale, and the ladder levels compare with the mid count from BAND.
    kcal_error_n  = (error_wide[15:5] > 11'd255) ? 8'hff : error_wide[12:5];
    difference    = {1'b0, count} - {1'b0, count_low};
    kcal_sat_n    = difference[15] ? 8'd0 : (difference > 16'd255) ? 8'd255 : difference[7:0];

    // DECISION TERMS
    too_fast   = at_or_above && (band_error != 8'd0);
    error_now  = (state == KCAL) ? kcal_error : band_error;
    better     = (error_now < best_error);
    above_better = at_or_above && (!above_found || band_error < above_error);

    window_sum = window_edges + {6'd0, edges};
    window_far_sum = window_far + {7'd0, far_sync};
    held_now   = (window_sum >= WINDOW_HELD - 10'd1) && (window_sum <= WINDOW_HELD + 10'd1);
  end

  // NEXT STATE
  logic enter, calibrate, resume;
  logic pulling_in, offset_only, window_done, quiet_done;
  logic [3:0] final_band, chosen_band;
  logic [7:0] final_error, chosen_error;

  always_comb begin
    state_n       = state;
    settling_n    = settling;
    judging_n     = judging && !timer_done;
    timer_n       = timer + 13'd1;
    count_n       = count;
    step_n        = step;
    band_cal_n    = band_cal;
    best_band_n   = best_band;
    best_error_n  = best_error;
    above_found_n = above_found;
    above_band_n  = above_band;
    above_error_n = above_error;
    trim_cal_n    = trim_cal;
    count_low_n   = count_low;
    kcal_n        = kcal;
    near_level_n  = near_level;
    far_run_n     = far_run;
    pulled_in_n   = pulled_in;
    window_cycles_n = 8'd0;
    window_edges_n  = 10'd0;
    window_far_n    = 8'd0;
    window_held_n   = window_held;
    single_fallback_n = single_fallback;
    fb_quiet_n    = 3'd0;
    lol_event     = 1'b0;
    timeout_event = 1'b0;
    fb_stop_event = 1'b0;
    enter         = 1'b0;
    calibrate     = 1'b0;
    resume        = 1'b0;

    // Automatic mode pulls in on both edges until the switch point. Forced dual mode leaves
    // dual only for a duty offset, and single mode never enters it.
    pulling_in  = (mode != MODE_DUAL) && (mode != MODE_SINGLE) && !pulled_in && !single_fallback;
    offset_only = (mode == MODE_DUAL) && !single_fallback;
    window_done = (window_cycles == WINDOW_END);
    quiet_done  = !far_sync && (count_sum >= {5'd0, lockcfg, 2'b00});

    final_band  = better ? band_cal : best_band;
    final_error = better ? band_error : best_error;

    // The band kept is the one nearest 3.2 GHz among those at or above it at the mid
    // preset, so the loop locks between the low and the mid preset, where KCAL measures
    // Kvco. Only when no band reaches 3.2 GHz is the nearest kept.
    chosen_band  = above_better ? band_cal : above_found ? above_band : final_band;
    chosen_error = above_better ? band_error : above_found ? above_error : final_error;

    if (restart || !enable) begin
      state_n      = enable ? BIAS : OFF;
      settling_n   = 1'b0;
      judging_n    = 1'b0;
      timer_n      = 13'd0;
      count_n      = 15'd0;
      step_n       = 3'd0;
      band_cal_n   = 4'd8;
      best_band_n  = 4'd8;
      best_error_n = 8'hff;
      above_found_n = 1'b0;
      above_band_n  = 4'd8;
      above_error_n = 8'hff;
      trim_cal_n   = 4'd8;
      count_low_n  = 15'd0;
      kcal_n       = 8'd0;
      near_level_n = MID;
      far_run_n    = 2'd0;
      pulled_in_n  = 1'b0;
      window_held_n = 1'b0;
      single_fallback_n = 1'b0;
    end else begin
      // FEEDBACK WATCH
      if (state == BAND || state == KCAL || state == ACQ || state == TRACK)
        fb_quiet_n = (edges != 4'd0) ? 3'd0 : (fb_quiet == FB_QUIET_LIMIT) ? fb_quiet : fb_quiet + 3'd1;

      // STOPPED CLOCKS
      // A stopped reference leaves no count to trust, so BAND and KCAL start again. ACQ and
      // TRACK wait in ACQ with the pump held and vctrl on C1, and resume without the preset
      // unless the preset was still running.
      if (ref_lost_sync && (state == BAND || state == KCAL)) begin
        calibrate = 1'b1;
        enter     = 1'b1;
        state_n   = band_override ? (trim_override ? ACQ : KCAL) : BAND;
      end else if (ref_lost_sync && (state == ACQ || state == TRACK)) begin
        lol_event = (state == TRACK);
        resume    = (state == TRACK) || !settling;
        enter     = 1'b1;
        state_n   = ACQ;
      end else if (fb_quiet == FB_QUIET_LIMIT) begin
        fb_stop_event = 1'b1;
        enter         = 1'b1;
        state_n       = FAIL;
      end else case (state)
        OFF: begin
          state_n = BIAS;
          enter   = 1'b1;
        end

        BIAS: if (timer_done) begin
          calibrate = 1'b1;
          enter     = 1'b1;
          state_n   = band_override ? (trim_override ? ACQ : KCAL) : BAND;
        end

        // Successive approximation from the top bit, then the untried neighbour of
        // the last trial. The trials then hold the two bands about 3.2 GHz.
        BAND: if (settling) begin
          if (timer_done) begin
            settling_n = 1'b0;
            timer_n    = 13'd0;
            count_n    = 15'd0;
          end
        end else if (!judging) begin
          count_n = count_sum;
          if (timer_done) begin
            judging_n = 1'b1;
            timer_n   = 13'd0;
          end
        end else begin
          if (timer_done && step == RECOUNT_STEP) begin
            // A band recounted for its 512 that falls below 3.2 GHz gives way to the next
            // faster band. That band's count was not kept, so KCAL's counts choose the ACQ
            // preset level. A band recounted for its miss fails beyond RECOUNT_MISS.
            if (best_error == 8'd0 && !at_or_above && band_cal != 4'd0) begin
              band_cal_n   = band_cal - 4'd1;
              best_error_n = 8'hff;
            end
            enter   = 1'b1;
            state_n = (best_error != 8'd0 && band_error > RECOUNT_MISS) ? FAIL : trim_override ? ACQ : KCAL;
          end else if (timer_done) begin
            best_band_n  = final_band;
            best_error_n = final_error;
            if (above_better) begin
              above_found_n = 1'b1;
              above_band_n  = band_cal;
              above_error_n = band_error;
            end
            settling_n   = 1'b1;
            timer_n      = 13'd0;
            step_n       = step + 3'd1;
            case (step)
              3'd0: band_cal_n = {too_fast, 3'b100};
              3'd1: band_cal_n = {band_cal[3], too_fast, 2'b10};
              3'd2: band_cal_n = {band_cal[3:2], too_fast, 1'b1};
              3'd3: band_cal_n = too_fast ? band_cal + 4'd1 : band_cal - 4'd1;
              default: ;
            endcase
            if (step == 3'd4 || (step == 3'd3 && too_fast && band_cal == 4'd15)) begin
              band_cal_n   = chosen_band;
              best_error_n = chosen_error;
              near_level_n = MID;
              // Only band 0 or 15 can be the nearest and miss by BAND_MISS, since a band step
              // (under 7 half cycles) is less than twice BAND_MISS, so the band recounted for
              // its miss is the nearest.
              if (chosen_error == 8'd0 || final_error == BAND_MISS) begin
                step_n = RECOUNT_STEP;
              end else begin
                enter   = 1'b1;
                state_n = (final_error > BAND_MISS) ? FAIL : trim_override ? ACQ : KCAL;
              end
            end
          end
        end

        // Low ladder level first, then mid
        KCAL: if (settling) begin
          if (timer_done) begin
            settling_n = 1'b0;
            timer_n    = 13'd0;
            count_n    = 15'd0;
          end
        end else if (!judging) begin
          count_n = count_sum;
          if (timer_done) begin
            judging_n = 1'b1;
            timer_n   = 13'd0;
          end
        end else begin
          if (timer_done) begin
            if (better) begin
              near_level_n = step[0] ? MID : LOW;
              best_error_n = kcal_error;
            end
            if (step == 3'd0) begin
              count_low_n = count;
              step_n      = 3'd1;
              settling_n  = 1'b1;
              timer_n     = 13'd0;
            end else begin
              kcal_n     = kcal_sat;
              trim_cal_n = trim_for(kcal_sat);
              enter      = 1'b1;
              state_n    = (kcal_sat < KCAL_MIN || kcal_sat > KCAL_MAX) ? FAIL : ACQ;
            end
          end
        end

        // Preset, pull-in, then the quiet count on the rising edge, kept in count
        ACQ: begin
          if (settling) begin
            if (timer == ACQ_PRESET_END) settling_n = 1'b0;
          end else begin
            count_n         = far_sync ? 15'd0 : count_sum;
            window_cycles_n = window_cycles + 8'd1;
            window_edges_n  = window_sum;
            window_far_n    = window_far_sum;
          end

          // PULL-IN EXITS
          // A held count means the frequency is in, whatever far does. In forced dual mode a
          // held window with far high in most cycles is a duty offset, judged only after a
          // first held window so that the pull-in transient does not count.
          if (!settling && window_done) begin
            window_cycles_n = 8'd0;
            window_edges_n  = 10'd0;
            window_far_n    = 8'd0;
            window_held_n   = held_now;
            if (held_now && pulling_in) begin
              pulled_in_n = 1'b1;
              count_n     = 15'd0;
            end
            if (held_now && window_held && offset_only && window_far_sum >= OFFSET_FAR_MIN) begin
              single_fallback_n = 1'b1;
              count_n           = 15'd0;
            end
          end
          if (!settling && pulling_in && !far_sync && count_sum >= PULLIN_QUIET) begin
            pulled_in_n = 1'b1;
            count_n     = 15'd0;
          end

          // ACQ END
          // On a timeout in dual mode at a held frequency the rising edge gets its own
          // full timeout before the sequence recalibrates.
          if (!settling && !pulling_in && quiet_done) begin
            state_n = TRACK;
            enter   = 1'b1;
          end else if (timer_done && dual && window_held && !single_fallback) begin
            single_fallback_n = 1'b1;
            pulled_in_n       = 1'b1;
            count_n           = 15'd0;
            timer_n           = 13'd0;
          end else if (timer_done) begin
            timeout_event = 1'b1;
            calibrate     = 1'b1;
            enter         = 1'b1;
            state_n       = band_override ? (trim_override ? ACQ : KCAL) : BAND;
          end
        end

        TRACK: begin
          far_run_n = far_sync ? ((far_run == 2'd3) ? 2'd3 : far_run + 2'd1) : 2'd0;
          if (!judging) begin
            count_n = count_sum;
            if (timer_done) begin
              judging_n = 1'b1;
              timer_n   = 13'd0;
            end
          end else if (timer_done) begin
            timer_n = 13'd0;
            count_n = 15'd0;
          end
          if ((far_sync && far_run == 2'd3) || (judging && timer_done && band_error >= LOL_MISS)) begin
            lol_event  = 1'b1;
            resume     = 1'b1;
            enter      = 1'b1;
            state_n    = ACQ;
          end
        end

        FAIL: ;

        default: begin
          state_n = OFF;
          enter   = 1'b1;
        end
      endcase

      // STATE ENTRY
      if (enter) begin
        judging_n  = 1'b0;
        timer_n    = 13'd0;
        count_n    = 15'd0;
        step_n     = 3'd0;
        far_run_n  = 2'd0;
        pulled_in_n   = 1'b0;
        window_held_n = 1'b0;
        settling_n = (state_n == ACQ) ? !resume : 1'b1;
        if (state_n == BAND) begin
          band_cal_n    = 4'd8;
          best_band_n   = 4'd8;
          above_found_n = 1'b0;
          above_band_n  = 4'd8;
          above_error_n = 8'hff;
        end
        if (calibrate) begin
          near_level_n = MID;
          best_error_n = 8'hff;
          single_fallback_n = 1'b0;
        end
      end
    end
  end

  // OUTPUTS
  // Every output is a flop, so the analog blocks see no decode glitch. While the reference
  // is lost the pump is held and the preset stays off, so vctrl holds on C1.
  logic pd_n, fast_n, dual_n, pump_en_n, preset_n, pump_wanted;
  logic [1:0] plev_n;

  always_comb begin
    pd_n        = (state_n == OFF);
    fast_n      = (state_n == BIAS);
    pump_wanted = (state_n == TRACK) || (state_n == ACQ && !settling_n);
    pump_en_n   = pump_wanted && !ref_lost_sync;
    preset_n    = !pump_wanted;
    dual_n      = pump_en_n && !single_fallback_n
               && (mode == MODE_DUAL || (mode != MODE_SINGLE && state_n == ACQ && !pulled_in_n));
    case (state_n)
      KCAL:    plev_n = step_n[0] ? MID : LOW;
      ACQ:     plev_n = near_level_n;
      default: plev_n = MID;
    endcase
  end

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= OFF;
      settling   <= 1'b0;
      judging    <= 1'b0;
      timer      <= 13'd0;
      count      <= 15'd0;
      step       <= 3'd0;
      band_cal   <= 4'd8;
      best_band  <= 4'd8;
      best_error <= 8'hff;
      above_found <= 1'b0;
      above_band  <= 4'd8;
      above_error <= 8'hff;
      trim_cal   <= 4'd8;
      count_low  <= 15'd0;
      kcal       <= 8'd0;
      near_level <= MID;
      far_run    <= 2'd0;
      pulled_in  <= 1'b0;
      window_cycles <= 8'd0;
      window_edges <= 10'd0;
      window_far <= 8'd0;
      window_held <= 1'b0;
      single_fallback <= 1'b0;
      fb_quiet   <= 3'd0;
      band_error <= 8'd0;
      kcal_error <= 8'd0;
      at_or_above <= 1'b0;
      kcal_sat   <= 8'd0;
      ref_hold   <= 1'b0;
      pd         <= 1'b1;
      fast       <= 1'b0;
      band       <= 4'd8;
      trim       <= 4'd8;
      dual       <= 1'b0;
      pump_en    <= 1'b0;
      preset     <= 1'b1;
      plev       <= MID;
      locked     <= 1'b0;
      cal_fail   <= 1'b0;
    end else begin
      state      <= state_n;
      settling   <= settling_n;
      judging    <= judging_n;
      timer      <= timer_n;
      count      <= count_n;
      step       <= step_n;
      band_cal   <= band_cal_n;
      best_band  <= best_band_n;
      best_error <= best_error_n;
      above_found <= above_found_n;
      above_band  <= above_band_n;
      above_error <= above_error_n;
      trim_cal   <= trim_cal_n;
      count_low  <= count_low_n;
      kcal       <= kcal_n;
      near_level <= near_level_n;
      far_run    <= far_run_n;
      pulled_in  <= pulled_in_n;
      window_cycles <= window_cycles_n;
      window_edges <= window_edges_n;
      window_far <= window_far_n;
      window_held <= window_held_n;
      single_fallback <= single_fallback_n;
      fb_quiet   <= fb_quiet_n;
      band_error <= band_error_n;
      kcal_error <= kcal_error_n;
      at_or_above <= at_or_above_n;
      kcal_sat   <= kcal_sat_n;
      ref_hold   <= ref_lost_sync;
      pd         <= pd_n;
      fast       <= fast_n;
      band       <= band_override ? band_code : band_cal_n;
      trim       <= trim_override ? trim_code : trim_cal_n;
      dual       <= dual_n;
      pump_en    <= pump_en_n;
      preset     <= preset_n;
      plev       <= plev_n;
      locked     <= (state_n == TRACK);
      cal_fail   <= (state_n == FAIL);
    end
  end

endmodule
