`timescale 1ns/1ps

module sequencer (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               run_request,
  input  logic               warm,
  input  logic               manual,
  input  logic               gain_valid,
  input  logic               gain_settled,
  input  logic [3:0]         release_delay,
  input  logic [7:0]         bias_wait,
  input  logic [7:0]         wake_wait,
  input  logic [7:0]         boost_cycles,
  input  logic [9:0]         gain_target,
  input  logic [1:0]         ratio_setting,
  input  logic               ratio_pending,
  input  logic [4:0]         band_preset,
  input  logic [8:0]         fine_preset,
  input  logic               sample_busy,
  input  logic               sample_sign,
  input  logic signed [17:0] phase_error,
  input  logic [4:0]         band,
  input  logic [8:0]         fine_next,
  input  logic [8:0]         fine_held,
  input  logic [8:0]         fine_preloaded,
  input  logic               trim_take,
  input  logic               trim_done,
  input  logic               trim_fail,
  input  logic [4:0]         trial_band,
  input  logic [8:0]         trial_fine,
  input  logic               search_last,
  input  logic signed [14:0] gain_difference,
  input  logic               scale_busy,
  input  logic               lock,
  input  logic               lock_gained,
  input  logic               lock_lost,

  output logic               bias_en,
  output logic               dco_en,
  output logic               tdc_reset,
  output logic               div_run,
  output logic               tdc_en,
  output logic               tdc_trim,
  output logic               ph_en,
  output logic [1:0]         ratio,
  output logic               cal_fail,
  output logic [3:0]         state,
  output logic               parked,
  output logic               running,
  output logic               manual_mode,
  output logic               take,
  output logic               update,
  output logic               band_load,
  output logic [4:0]         band_value,
  output logic               fine_load,
  output logic [8:0]         fine_value,
  output logic               integrator_load,
  output logic [8:0]         integrator_code,
  output logic               integrator_preload,
  output logic signed [10:0] drift,
  output logic [1:0]         kp_boost,
  output logic [1:0]         ki_boost,
  output logic               ratio_take,
  output logic               trim_enable,
  output logic               search_enable,
  output logic               search_restart,
  output logic               diff_valid,
  output logic signed [11:0] diff,
  output logic               scale_start,
  output logic               codes_clear
);

  localparam logic [3:0] IDLE     = 4'd0;
  localparam logic [3:0] START    = 4'd1;
  localparam logic [3:0] ARM      = 4'd2;
  localparam logic [3:0] BASELINE = 4'd3;
  localparam logic [3:0] RUN      = 4'd4;
  localparam logic [3:0] BIAS     = 4'd5;
  localparam logic [3:0] TRIM     = 4'd6;
  localparam logic [3:0] SEARCH   = 4'd7;
  localparam logic [3:0] SCALE    = 4'd8;
  localparam logic [3:0] WAKE     = 4'd9;
  localparam logic [3:0] PRELOAD  = 4'd10;
  localparam logic [3:0] FAIL     = 4'd11;

  localparam logic [8:0] FINE_MID = 9'd256;
  localparam logic [8:0] FINE_TOP = 9'd511;
  localparam logic [7:0] TDC_RESET_CYCLES = 8'd2;
  localparam logic [7:0] SEARCH_RELEASE = 8'd4;
  localparam logic [6:0] RAIL_CYCLES = 7'd64;
  localparam logic [4:0] RANGE_CYCLES = 5'd16;
  localparam logic signed [17:0] READING_LIMIT = 18'sd1023;

  // registered state
  logic [7:0]  cycle;
  logic        rebase;
  logic        tdc_arm;
  logic        waking;
  logic        acquire;
  logic [7:0]  boost_left;
  logic        failed_once;
  logic        neighbour_tried;
  logic [6:0]  rail_count;
  logic [4:0]  range_count;
  logic        check_band;
  logic [4:0]  band_before;
  logic signed [17:0] reading_first;
  logic        busy_first;
  logic        sign_first;
  logic        preload_bad;
  logic [7:0]  wait_limit;

  // next values
  logic [3:0]  state_next;
  logic [7:0]  cycle_next;
  logic        rebase_next;
  logic        tdc_arm_next;
  logic        bias_en_next;
  logic        dco_en_next;
  logic        tdc_reset_next;
  logic        div_run_next;
  logic        tdc_trim_next;
  logic        ph_en_next;
  logic        cal_fail_next;
  logic        manual_mode_next;
  logic        waking_next;
  logic        acquire_next;
  logic [7:0]  boost_left_next;
  logic        failed_once_next;
  logic        neighbour_tried_next;
  logic [6:0]  rail_count_next;
  logic [4:0]  range_count_next;
  logic        check_band_next;
  logic [4:0]  band_before_next;
  logic signed [17:0] reading_first_next;
  logic        busy_first_next;
  logic        sign_first_next;
  logic        preload_bad_next;
  logic [7:0]  wait_limit_next;

  logic [7:0]  release_cycle;
  logic [7:0]  wake_cycle;
  logic [7:0]  bias_cycle;
  logic signed [17:0] reading_step;
  logic        railed;

  // the divider never starts while the TDC is still in reset
  assign release_cycle = (release_delay < 4'd2) ? 8'd2 : {4'd0, release_delay};
  assign wake_cycle = (wake_wait < TDC_RESET_CYCLES) ? TDC_RESET_CYCLES : wake_wait;
  assign bias_cycle = (bias_wait < TDC_RESET_CYCLES) ? TDC_RESET_CYCLES : bias_wait;

  assign parked = (state == IDLE);
  assign running = (state == RUN);
  assign trim_enable = (state == TRIM);
  assign search_enable = (state == SEARCH);

  // N T_DCO - T_REF from the two readings of a restart. A busy reading is more than T/2 off,
  // so its size is lost, but SIGN still tells a window that REF opened (DIV late, DCO slow)
  // from one that DIV opened before the sample (DCO fast). The first busy reading decides.
  assign reading_step = phase_error - reading_first;
  always_comb
    if (busy_first)
      diff = sign_first ? 12'sd1024 : -12'sd1024;
    else if (sample_busy)
      diff = sample_sign ? 12'sd1024 : -12'sd1024;
    else if (reading_step > READING_LIMIT)
      diff = 12'sd1024;
    else if (reading_step < -READING_LIMIT)
      diff = -12'sd1024;
    else
      diff = 12'(reading_step);

  assign drift = (reading_step > READING_LIMIT) ? 11'sd1023
               : (reading_step < -READING_LIMIT) ? -11'sd1023 : 11'(reading_step);

  assign railed = (fine_next == 9'd0 || fine_next == FINE_TOP) && !lock;

  always_comb begin
    state_next           = state;
    cycle_next           = cycle;
    rebase_next          = rebase;
    tdc_arm_next         = tdc_arm;
    bias_en_next         = bias_en;
    dco_en_next          = dco_en;
    tdc_reset_next       = tdc_reset;
    div_run_next         = div_run;
    tdc_trim_next        = tdc_trim;
    ph_en_next           = ph_en;
    cal_fail_next        = cal_fail;
    manual_mode_next     = manual_mode;
    waking_next          = waking;
    acquire_next         = acquire;
    boost_left_next      = boost_left;
    failed_once_next     = failed_once;
    neighbour_tried_next = neighbour_tried;
    rail_count_next      = rail_count;
    range_count_next     = range_count;
    check_band_next      = check_band;
    band_before_next     = band_before;
    reading_first_next   = reading_first;
    busy_first_next      = busy_first;
    sign_first_next      = sign_first;
    preload_bad_next     = preload_bad;
    wait_limit_next      = wait_limit;

    take               = 1'b0;
    update             = 1'b0;
    band_load          = 1'b0;
    band_value         = band;
    fine_load          = 1'b0;
    fine_value         = fine_next;
    integrator_load    = 1'b0;
    integrator_code    = FINE_MID;
    integrator_preload = 1'b0;
    kp_boost           = 2'd0;
    ki_boost           = 2'd0;
    ratio_take         = 1'b0;
    search_restart     = 1'b0;
    diff_valid         = 1'b0;
    scale_start        = 1'b0;
    codes_clear        = 1'b0;

    if (!run_request && ph_en) begin
      // PH_EN falls a REF period ahead of DCO_EN, so each phase's latch closes on a running ring
      // and no phase is left high when the ring stops
      ph_en_next = 1'b0;
    end else if (!run_request) begin
      // Standby parks the DCO, divider, TDC and phases, and holds the gated ring in reset. The bias
      // stays on once started, so its filtered nodes never restart from a rail at the wake.
      state_next     = IDLE;
      cycle_next     = 8'd0;
      rebase_next    = 1'b0;
      dco_en_next    = 1'b0;
      tdc_reset_next = 1'b1;
      div_run_next   = 1'b0;
      tdc_arm_next   = 1'b0;
      tdc_trim_next  = 1'b0;
      ph_en_next     = 1'b0;
      waking_next    = 1'b0;

      // a manual start shows the presets while idle, as the loop bench expects from time zero
      if (manual) begin
        band_load       = 1'b1;
        band_value      = band_preset;
        fine_load       = 1'b1;
        fine_value      = fine_preset;
        integrator_load = 1'b1;
        integrator_code = fine_preset;
      end
    end else begin
      case (state)
        IDLE: begin
          cycle_next       = 8'd1;
          bias_en_next     = 1'b1;
          dco_en_next      = 1'b1;
          tdc_reset_next   = 1'b1;
          manual_mode_next = manual;
          ratio_take       = 1'b1;
          acquire_next     = 1'b0;
          boost_left_next  = 8'd0;
          rail_count_next  = 7'd0;
          range_count_next = 5'd0;
          if (manual) begin
            state_next      = START;
            cal_fail_next   = 1'b0;
            band_load       = 1'b1;
            band_value      = band_preset;
            fine_load       = 1'b1;
            fine_value      = fine_preset;
            integrator_load = 1'b1;
            integrator_code = fine_preset;
          end else if (warm) begin
            // the proportional term is not held, so FINE restarts from the integrator
            state_next  = WAKE;
            waking_next = 1'b1;
            fine_load   = 1'b1;
            fine_value  = fine_held;
          end else begin
            state_next           = BIAS;
            cal_fail_next        = 1'b0;
            failed_once_next     = 1'b0;
            neighbour_tried_next = 1'b0;
            check_band_next      = 1'b0;
            wait_limit_next      = bias_cycle;
            codes_clear          = 1'b1;
            band_load            = 1'b1;
            band_value           = band_preset;
            fine_load            = 1'b1;
            fine_value           = FINE_MID;
            integrator_load      = 1'b1;
          end
        end

        BIAS: begin
          cycle_next = cycle + 8'd1;
          if (cycle >= TDC_RESET_CYCLES)
            tdc_reset_next = 1'b0;
          if (cycle >= wait_limit) begin
            // the PFD's trim toggle runs only while TDC_EN is high
            state_next    = TRIM;
            cycle_next    = 8'd0;
            tdc_trim_next = 1'b1;
            tdc_arm_next  = 1'b1;
          end
        end

        TRIM: begin
          take = trim_take;
          if (trim_done) begin
            tdc_trim_next = 1'b0;
            tdc_arm_next  = 1'b0;
            if (trim_fail)
              fail_step();
            else
              enter_search();
          end
        end

        // one restart every seven cycles: stop and reset, codes, release, baseline, two readings
        SEARCH: begin
          cycle_next = cycle + 8'd1;
          case (cycle)
            8'd1: begin
              band_load  = 1'b1;
              band_value = trial_band;
              fine_load  = 1'b1;
              fine_value = trial_fine;
            end
            8'd2:
              tdc_reset_next = 1'b0;
            SEARCH_RELEASE:
              if (gain_settled) begin
                div_run_next = 1'b1;
                tdc_arm_next = 1'b1;
              end else
                cycle_next = cycle;
            8'd5:
              take = 1'b1;
            8'd6: begin
              take               = 1'b1;
              reading_first_next = phase_error;
              busy_first_next    = sample_busy;
              sign_first_next    = sample_sign;
            end
            8'd7: begin
              take           = 1'b1;
              diff_valid     = 1'b1;
              div_run_next   = 1'b0;
              tdc_arm_next   = 1'b0;
              tdc_reset_next = 1'b1;
              cycle_next     = 8'd1;
              if (ratio_pending) begin
                ratio_take     = 1'b1;
                search_restart = 1'b1;
              end else if (search_last) begin
                state_next     = SCALE;
                cycle_next     = 8'd0;
                tdc_reset_next = 1'b0;
              end
            end
            default: ;
          endcase
        end

        // a D4 under GAIN_TARGET (D under a quarter of it) fails, the wrong sign included
        SCALE: begin
          cycle_next = cycle + 8'd1;
          if (ratio_pending)
            enter_search();
          else if (cycle == 8'd0) begin
            if (check_band && band == band_before)
              fail_step();
            else if (gain_difference < $signed({5'd0, gain_target}))
              fail_step();
            else
              scale_start = 1'b1;
          end else if (!scale_busy)
            launch();
        end

        START: begin
          cycle_next = cycle + 8'd1;
          if (ratio_pending && !manual_mode)
            enter_search();
          else if (ratio_pending)
            restart_manual();
          else begin
            if (cycle >= TDC_RESET_CYCLES)
              tdc_reset_next = 1'b0;
            if (cycle >= release_cycle) begin
              div_run_next = 1'b1;
              tdc_arm_next = 1'b1;
              state_next   = ARM;
            end
          end
        end

        WAKE: begin
          cycle_next = cycle + 8'd1;
          if (ratio_pending) begin
            waking_next = 1'b0;
            enter_search();
          end else begin
            if (cycle >= TDC_RESET_CYCLES)
              tdc_reset_next = 1'b0;
            if (cycle >= wake_cycle) begin
              div_run_next = 1'b1;
              tdc_arm_next = 1'b1;
              state_next   = ARM;
            end
          end
        end

        ARM:
          state_next = BASELINE;

        BASELINE:
          if (!sample_busy && gain_valid) begin
            take = 1'b1;
            if (waking) begin
              state_next       = PRELOAD;
              cycle_next       = 8'd0;
              preload_bad_next = 1'b0;
            end else begin
              ph_en_next = 1'b1;
              state_next = RUN;
            end
          end

        // first difference discarded, then the drift over four cycles into the integrator
        PRELOAD: begin
          take        = 1'b1;
          cycle_next  = cycle + 8'd1;
          if (sample_busy)
            preload_bad_next = 1'b1;
          if (cycle == 8'd1)
            reading_first_next = phase_error;
          if (ratio_pending) begin
            waking_next = 1'b0;
            enter_search();
          end else if (cycle == 8'd5) begin
            integrator_preload = !(preload_bad || sample_busy);
            fine_load          = 1'b1;
            fine_value         = (preload_bad || sample_busy) ? fine_held : fine_preloaded;
            ph_en_next         = 1'b1;
            boost_left_next    = boost_cycles;
            waking_next        = 1'b0;
            rebase_next        = sample_busy;
            state_next         = RUN;
          end
        end

        RUN: begin
          rebase_next = sample_busy;
          take        = !sample_busy;
          update      = sample_busy || !rebase;
          fine_load   = update;
          fine_value  = fine_next;
          if (!manual_mode) begin
            kp_boost = (boost_left != 8'd0 || acquire) ? 2'd1 : 2'd0;
            ki_boost = (boost_left != 8'd0) ? 2'd2 : acquire ? 2'd1 : 2'd0;
          end

          if (update) begin
            if (boost_left != 8'd0)
              boost_left_next = boost_left - 8'd1;
            rail_count_next = railed ? rail_count + 7'd1 : 7'd0;
            range_count_next = sample_busy ? range_count + 5'd1 : 5'd0;
          end
          if (lock_gained) begin
            acquire_next         = 1'b0;
            failed_once_next     = 1'b0;
            neighbour_tried_next = 1'b0;
          end
          if (lock_lost && !manual_mode)
            acquire_next = 1'b1;

          if (manual_mode) begin
            if (ratio_pending)
              restart_manual();
          end else if (ratio_pending) begin
            check_band_next = 1'b0;
            enter_search();
          end else if (update && sample_busy && range_count == RANGE_CYCLES - 5'd1) begin
            // out of range too long: search again, and the same band again fails
            check_band_next  = 1'b1;
            band_before_next = band;
            enter_search();
          end else if (update && railed && rail_count == RAIL_CYCLES - 7'd1) begin
            if (neighbour_tried)
              fail_step();
            else if (fine_next == FINE_TOP && band == 5'd0)
              fail_step();
            else if (fine_next == 9'd0 && band == 5'd31)
              fail_step();
            else begin
              // the top rail wants a faster band, which is the lower number
              neighbour_tried_next = 1'b1;
              band_load            = 1'b1;
              band_value           = (fine_next == FINE_TOP) ? band - 5'd1 : band + 5'd1;
              codes_clear          = 1'b1;
              launch();
            end
          end
        end

        FAIL: begin
          div_run_next   = 1'b0;
          tdc_arm_next   = 1'b0;
          tdc_reset_next = 1'b0;
          tdc_trim_next  = 1'b0;
          ph_en_next     = 1'b0;
        end

        default:
          state_next = IDLE;
      endcase
    end
  end

  // band search from its first step, the divider stopped and the pending ratio taken
  task automatic enter_search();
    state_next       = SEARCH;
    cycle_next       = 8'd1;
    div_run_next     = 1'b0;
    tdc_arm_next     = 1'b0;
    tdc_reset_next   = 1'b1;
    tdc_trim_next    = 1'b0;
    ph_en_next       = 1'b0;
    acquire_next     = 1'b0;
    boost_left_next  = 8'd0;
    ratio_take       = ratio_pending;
    search_restart   = 1'b1;
    codes_clear      = 1'b1;
  endtask

  // acquisition from FINE mid-scale with doubled gains
  task automatic launch();
    state_next       = START;
    cycle_next       = 8'd1;
    div_run_next     = 1'b0;
    tdc_arm_next     = 1'b0;
    tdc_reset_next   = 1'b1;
    ph_en_next       = 1'b0;
    acquire_next     = 1'b1;
    boost_left_next  = 8'd0;
    rail_count_next  = 7'd0;
    range_count_next = 5'd0;
    fine_load        = 1'b1;
    fine_value       = FINE_MID;
    integrator_load  = 1'b1;
    integrator_code  = FINE_MID;
  endtask

  task automatic restart_manual();
    state_next      = START;
    cycle_next      = 8'd1;
    div_run_next    = 1'b0;
    tdc_arm_next    = 1'b0;
    tdc_reset_next  = 1'b1;
    ph_en_next      = 1'b0;
    ratio_take      = 1'b1;
    band_load       = 1'b1;
    band_value      = band_preset;
    fine_load       = 1'b1;
    fine_value      = fine_preset;
    integrator_load = 1'b1;
    integrator_code = fine_preset;
  endtask

  // the first failure restarts calibration from the trim, the second stops it
  task automatic fail_step();
    div_run_next     = 1'b0;
    tdc_arm_next     = 1'b0;
    tdc_trim_next    = 1'b0;
    ph_en_next       = 1'b0;
    acquire_next     = 1'b0;
    check_band_next  = 1'b0;
    codes_clear      = 1'b1;
    if (failed_once) begin
      state_next     = FAIL;
      cal_fail_next  = 1'b1;
      tdc_reset_next = 1'b0;
    end else begin
      state_next           = BIAS;
      cycle_next           = 8'd1;
      failed_once_next     = 1'b1;
      neighbour_tried_next = 1'b0;
      wait_limit_next      = TDC_RESET_CYCLES;
      tdc_reset_next       = 1'b1;
    end
  endtask

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state           <= IDLE;
      cycle           <= 8'd0;
      rebase          <= 1'b0;
      tdc_arm         <= 1'b0;
      bias_en         <= 1'b0;
      dco_en          <= 1'b0;
      tdc_reset       <= 1'b1;
      div_run         <= 1'b0;
      tdc_trim        <= 1'b0;
      ph_en           <= 1'b0;
      ratio           <= 2'd2;
      cal_fail        <= 1'b0;
      manual_mode     <= 1'b0;
      waking          <= 1'b0;
      acquire         <= 1'b0;
      boost_left      <= 8'd0;
      failed_once     <= 1'b0;
      neighbour_tried <= 1'b0;
      rail_count      <= 7'd0;
      range_count     <= 5'd0;
      check_band      <= 1'b0;
      band_before     <= 5'd0;
      reading_first   <= 18'sd0;
      busy_first      <= 1'b0;
      sign_first      <= 1'b0;
      preload_bad     <= 1'b0;
      wait_limit      <= TDC_RESET_CYCLES;
    end else begin
      state           <= state_next;
      cycle           <= cycle_next;
      rebase          <= rebase_next;
      tdc_arm         <= tdc_arm_next;
      bias_en         <= bias_en_next;
      dco_en          <= dco_en_next;
      tdc_reset       <= tdc_reset_next;
      div_run         <= div_run_next;
      tdc_trim        <= tdc_trim_next;
      ph_en           <= ph_en_next;
      cal_fail        <= cal_fail_next;
      manual_mode     <= manual_mode_next;
      waking          <= waking_next;
      acquire         <= acquire_next;
      boost_left      <= boost_left_next;
      failed_once     <= failed_once_next;
      neighbour_tried <= neighbour_tried_next;
      rail_count      <= rail_count_next;
      range_count     <= range_count_next;
      check_band      <= check_band_next;
      band_before     <= band_before_next;
      reading_first   <= reading_first_next;
      busy_first      <= busy_first_next;
      sign_first      <= sign_first_next;
      preload_bad     <= preload_bad_next;
      wait_limit      <= wait_limit_next;
      if (ratio_take)
        ratio <= ratio_setting;
    end

  // The PFD is armed on the falling edge after the divider's release, so the first window opens
  // on a REF edge. Armed just after a REF edge, it let the first DIV edge open a window that only
  // the next REF edge closed.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n)
      tdc_en <= 1'b0;
    else
      tdc_en <= tdc_arm && run_request;

endmodule
