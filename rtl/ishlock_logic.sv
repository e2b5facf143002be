`timescale 1ns/1ps

module ishlock_logic (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        standby,

  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,

  input  logic [6:0]  gro_state,
  input  logic [5:0]  gro_count,
  input  logic        tdc_sign,
  input  logic        tdc_busy,

  output logic [4:0]  band,
  output logic [15:1] fine_thermometer,
  output logic [4:0]  fine_binary,
  output logic        bias_en,
  output logic        dco_en,
  output logic        ph_en,
  output logic        div_run,
  output logic        tdc_en,
  output logic        tdc_trim,
  output logic        tdc_reset,
  output logic [1:0]  ratio,
  output logic        lock,
  output logic        cal_fail
);

  logic        rst_sync_n;
  logic        core_clk;

  logic [4:0]  band_preset;
  logic [8:0]  fine_preset;
  logic [1:0]  ratio_setting;
  logic        ratio_pending;
  logic [9:0]  n_ref_preset;
  logic [9:0]  target;
  logic [3:0]  kp_shift_a;
  logic [3:0]  kp_shift_b;
  logic [3:0]  ki_shift_c;
  logic [3:0]  ki_shift_d;
  logic [3:0]  release_delay;
  logic        manual;
  logic [7:0]  boost_cycles;
  logic [7:0]  wake_wait;
  logic [7:0]  bias_wait;
  logic [9:0]  gain_target;

  logic        run_request;
  logic        standby_synced;
  logic        clock_enable;
  logic        codes_valid;

  logic [3:0]  state;
  logic        parked;
  logic        running;
  logic        manual_mode;
  logic        take;
  logic        update;
  logic        sequencer_take;
  logic        trim_take;
  logic        ratio_take;
  logic        codes_clear;
  logic        cal_failed;

  logic [15:0] gain;
  logic        gain_valid;
  logic        gain_settled;
  logic [9:0]  n_ref;

  logic [3:0]         ring_phase;
  logic [9:0]         position;
  logic [9:0]         stages;
  logic signed [17:0] phase_error;
  logic signed [18:0] error;
  logic signed [27:0] scaled_product;
  logic signed [18:0] scaled_error;
  logic               sample_sign;
  logic               sample_busy;

  logic [8:0]  fine;
  logic [8:0]  fine_next;
  logic [8:0]  fine_held;
  logic [8:0]  fine_preloaded;
  logic [18:0] integrator;
  logic        band_load;
  logic [4:0]  band_value;
  logic        fine_load;
  logic [8:0]  fine_value;
  logic        integrator_load;
  logic [8:0]  integrator_code;
  logic        integrator_preload;
  logic signed [10:0] drift;
  logic signed [23:0] preload_product;
  logic signed [31:0] preload_step;
  logic [1:0]  kp_boost;
  logic [1:0]  ki_boost;

  logic        trim_enable;
  logic [9:0]  n_ref_measured;
  logic        n_ref_valid;
  logic        trim_done;
  logic        trim_fail;

  logic        search_enable;
  logic        search_restart;
  logic        diff_valid;
  logic signed [11:0] diff;
  logic [4:0]  trial_band;
  logic [8:0]  trial_fine;
  logic        search_last;
  logic signed [14:0] gain_difference;

  logic        scale_start;
  logic [7:0]  gain_scale;
  logic [7:0]  scale_in_use;
  logic [11:0] preload_factor;
  logic        scale_busy;

  logic        locked;
  logic        lock_gained;
  logic        lock_lost;

  reset_sync reset_sync (
    .ref_clk    (ref_clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  // ungated: register port, synchronisers and wake
  reg_block reg_block (
    .ref_clk        (ref_clk),
    .rst_n          (rst_sync_n),
    .reg_addr       (reg_addr),
    .reg_wdata      (reg_wdata),
    .reg_write      (reg_write),
    .reg_rdata      (reg_rdata),
    .lock           (lock),
    .cal_fail       (cal_fail),
    .running        (running),
    .gain_valid     (gain_valid),
    .codes_valid    (codes_valid),
    .standby_synced (standby_synced),
    .state          (state),
    .fine           (fine),
    .band           (band),
    .gain           (gain),
    .gain_scale     (gain_scale),
    .ratio_take     (ratio_take),
    .band_preset    (band_preset),
    .fine_preset    (fine_preset),
    .ratio_setting  (ratio_setting),
    .ratio_pending  (ratio_pending),
    .n_ref          (n_ref_preset),
    .target         (target),
    .kp_shift_a     (kp_shift_a),
    .kp_shift_b     (kp_shift_b),
    .ki_shift_c     (ki_shift_c),
    .ki_shift_d     (ki_shift_d),
    .release_delay  (release_delay),
    .manual         (manual),
    .boost_cycles   (boost_cycles),
    .wake_wait      (wake_wait),
    .bias_wait      (bias_wait),
    .gain_target    (gain_target)
  );

  standby_ctrl standby_ctrl (
    .ref_clk        (ref_clk),
    .rst_n          (rst_sync_n),
    .standby        (standby),
    .parked         (parked),
    .gain_settled   (gain_settled),
    .lock_gained    (lock_gained),
    .codes_clear    (codes_clear),
    .ratio_pending  (ratio_pending),
    .run_request    (run_request),
    .standby_synced (standby_synced),
    .clock_enable   (clock_enable),
    .codes_valid    (codes_valid)
  );

  clock_gate clock_gate (
    .clock       (ref_clk),
    .enable      (clock_enable),
    .gated_clock (core_clk)
  );

  // gated in standby
  sequencer sequencer (
    .ref_clk            (core_clk),
    .rst_n              (rst_sync_n),
    .run_request        (run_request),
    .warm               (codes_valid && !manual),
    .manual             (manual),
    .gain_valid         (gain_valid),
    .gain_settled       (gain_settled),
    .release_delay      (release_delay),
    .bias_wait          (bias_wait),
    .wake_wait          (wake_wait),
    .boost_cycles       (boost_cycles),
    .gain_target        (gain_target),
    .ratio_setting      (ratio_setting),
    .ratio_pending      (ratio_pending),
    .band_preset        (band_preset),
    .fine_preset        (fine_preset),
    .sample_busy        (sample_busy),
    .sample_sign        (sample_sign),
    .phase_error        (phase_error),
    .band               (band),
    .fine_next          (fine_next),
    .fine_held          (fine_held),
    .fine_preloaded     (fine_preloaded),
    .trim_take          (trim_take),
    .trim_done          (trim_done),
    .trim_fail          (trim_fail),
    .trial_band         (trial_band),
    .trial_fine         (trial_fine),
    .search_last        (search_last),
    .gain_difference    (gain_difference),
    .scale_busy         (scale_busy),
    .lock               (locked),
    .lock_gained        (lock_gained),
    .lock_lost          (lock_lost),
    .bias_en            (bias_en),
    .dco_en             (dco_en),
    .tdc_reset          (tdc_reset),
    .div_run            (div_run),
    .tdc_en             (tdc_en),
    .tdc_trim           (tdc_trim),
    .ph_en              (ph_en),
    .ratio              (ratio),
    .cal_fail           (cal_failed),
    .state              (state),
    .parked             (parked),
    .running            (running),
    .manual_mode        (manual_mode),
    .take               (sequencer_take),
    .update             (update),
    .band_load          (band_load),
    .band_value         (band_value),
    .fine_load          (fine_load),
    .fine_value         (fine_value),
    .integrator_load    (integrator_load),
    .integrator_code    (integrator_code),
    .integrator_preload (integrator_preload),
    .drift              (drift),
    .kp_boost           (kp_boost),
    .ki_boost           (ki_boost),
    .ratio_take         (ratio_take),
    .trim_enable        (trim_enable),
    .search_enable      (search_enable),
    .search_restart     (search_restart),
    .diff_valid         (diff_valid),
    .diff               (diff),
    .scale_start        (scale_start),
    .codes_clear        (codes_clear)
  );

  assign take = sequencer_take;

  tdc_trim tdc_trim_control (
    .ref_clk        (core_clk),
    .rst_n          (rst_sync_n),
    .enable         (trim_enable),
    .sample_busy    (sample_busy),
    .stages         (stages),
    .take           (trim_take),
    .n_ref_measured (n_ref_measured),
    .n_ref_valid    (n_ref_valid),
    .done           (trim_done),
    .fail           (trim_fail)
  );

  assign n_ref = (n_ref_valid && !manual_mode) ? n_ref_measured : n_ref_preset;

  gain_divider gain_divider (
    .ref_clk      (core_clk),
    .rst_n        (rst_sync_n),
    .n_ref        (n_ref),
    .gain         (gain),
    .gain_valid   (gain_valid),
    .gain_settled (gain_settled)
  );

  tdc_decode tdc_decode (
    .ref_clk     (core_clk),
    .rst_n       (rst_sync_n),
    .gro_state   (gro_state),
    .gro_count   (gro_count),
    .tdc_sign    (tdc_sign),
    .tdc_busy    (tdc_busy),
    .take        (take),
    .busy_signed (!manual_mode),
    .gain        (gain),
    .ring_phase  (ring_phase),
    .position    (position),
    .stages      (stages),
    .phase_error (phase_error),
    .sample_sign (sample_sign),
    .sample_busy (sample_busy)
  );

  band_search band_search (
    .ref_clk         (core_clk),
    .rst_n           (rst_sync_n),
    .enable          (search_enable),
    .restart         (search_restart),
    .diff_valid      (diff_valid),
    .diff            (diff),
    .trial_band      (trial_band),
    .trial_fine      (trial_fine),
    .last            (search_last),
    .gain_difference (gain_difference)
  );

  gain_scale gain_scale_control (
    .ref_clk         (core_clk),
    .rst_n           (rst_sync_n),
    .start           (scale_start),
    .gain_difference (gain_difference),
    .gain_target     (gain_target),
    .scale           (gain_scale),
    .preload_factor  (preload_factor),
    .busy            (scale_busy)
  );

  // the PI filter acts on (error * GAIN_SCALE) >>> 6, unity 64 in a manual start
  assign error = 19'(phase_error) - $signed({9'd0, target});
  assign scale_in_use = manual_mode ? 8'd64 : gain_scale;
  assign scaled_product = error * $signed({1'b0, scale_in_use});
  assign scaled_error = 19'(scaled_product >>> 6);

  assign preload_product = drift * $signed({1'b0, preload_factor});
  assign preload_step = 32'(preload_product);

  pi_filter pi_filter (
    .ref_clk        (core_clk),
    .rst_n          (rst_sync_n),
    .load           (integrator_load),
    .load_code      (integrator_code),
    .preload        (integrator_preload),
    .preload_step   (preload_step),
    .update         (update),
    .error          (scaled_error),
    .kp_shift_a     (kp_shift_a),
    .kp_shift_b     (kp_shift_b),
    .ki_shift_c     (ki_shift_c),
    .ki_shift_d     (ki_shift_d),
    .kp_boost       (kp_boost),
    .ki_boost       (ki_boost),
    .fine_next      (fine_next),
    .fine_held      (fine_held),
    .fine_preloaded (fine_preloaded),
    .integrator     (integrator)
  );

  codes codes (
    .ref_clk          (core_clk),
    .rst_n            (rst_sync_n),
    .band_load        (band_load),
    .band_next        (band_value),
    .fine_load        (fine_load),
    .fine_next        (fine_value),
    .band             (band),
    .fine             (fine),
    .fine_thermometer (fine_thermometer),
    .fine_binary      (fine_binary)
  );

  lock_detect lock_detect (
    .ref_clk (core_clk),
    .rst_n   (rst_sync_n),
    .enable  (running),
    .update  (update),
    .error   (error),
    .lock    (locked),
    .gained  (lock_gained),
    .lost    (lock_lost)
  );

  assign lock = locked && running && !cal_failed;
  assign cal_fail = cal_failed;

endmodule
