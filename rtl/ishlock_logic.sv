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

  logic [4:0]  band_preset;
  logic [8:0]  fine_preset;
  logic [9:0]  n_ref_preset;
  logic [9:0]  target;
  logic [3:0]  kp_shift_a;
  logic [3:0]  kp_shift_b;
  logic [3:0]  ki_shift_c;
  logic [3:0]  ki_shift_d;
  logic [3:0]  release_delay;

  logic        run_request;
  logic        clock_enable;
  logic        hold_codes;
  logic        wake;

  logic        preset;
  logic        take;
  logic        update;
  logic        running;

  logic [15:0] gain;
  logic        gain_valid;
  logic [9:0]  n_ref;

  logic [3:0]         ring_phase;
  logic [9:0]         position;
  logic [9:0]         stages;
  logic signed [17:0] phase_error;
  logic signed [18:0] error;
  logic               sample_sign;
  logic               sample_busy;

  logic [8:0]  fine;
  logic [8:0]  fine_next;
  logic [18:0] integrator;

  logic        search_active;
  logic        band_load;
  logic [4:0]  band_next;
  logic        div_restart;
  logic        search_done;

  logic [9:0]  n_ref_measured;
  logic        n_ref_valid;
  logic        trim_done;
  logic        trim_fail;

  logic        loss;
  logic        codes_valid;
  logic        acquire;

  reset_sync reset_sync (
    .ref_clk    (ref_clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  reg_block reg_block (
    .ref_clk       (ref_clk),
    .rst_n         (rst_sync_n),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_write     (reg_write),
    .reg_rdata     (reg_rdata),
    .lock          (lock),
    .cal_fail      (cal_fail),
    .running       (running),
    .gain_valid    (gain_valid),
    .fine          (fine),
    .band          (band),
    .gain          (gain),
    .band_preset   (band_preset),
    .fine_preset   (fine_preset),
    .ratio         (ratio),
    .n_ref         (n_ref_preset),
    .target        (target),
    .kp_shift_a    (kp_shift_a),
    .kp_shift_b    (kp_shift_b),
    .ki_shift_c    (ki_shift_c),
    .ki_shift_d    (ki_shift_d),
    .release_delay (release_delay)
  );

  standby_ctrl standby_ctrl (
    .ref_clk      (ref_clk),
    .rst_n        (rst_sync_n),
    .standby      (standby),
    .codes_valid  (codes_valid),
    .run_request  (run_request),
    .clock_enable (clock_enable),
    .hold_codes   (hold_codes),
    .wake         (wake)
  );

  sequencer sequencer (
    .ref_clk       (ref_clk),
    .rst_n         (rst_sync_n),
    .run_request   (run_request),
    .gain_valid    (gain_valid),
    .release_delay (release_delay),
    .sample_busy   (sample_busy),
    .bias_en       (bias_en),
    .dco_en        (dco_en),
    .tdc_reset     (tdc_reset),
    .div_run       (div_run),
    .tdc_en        (tdc_en),
    .ph_en         (ph_en),
    .preset        (preset),
    .take          (take),
    .update        (update),
    .running       (running)
  );

  tdc_trim tdc_trim_control (
    .ref_clk        (ref_clk),
    .rst_n          (rst_sync_n),
    .start          (1'b0),
    .sample_busy    (sample_busy),
    .stages         (stages),
    .trim_mode      (tdc_trim),
    .n_ref_measured (n_ref_measured),
    .n_ref_valid    (n_ref_valid),
    .done           (trim_done),
    .fail           (trim_fail)
  );

  assign n_ref = n_ref_valid ? n_ref_measured : n_ref_preset;

  gain_divider gain_divider (
    .ref_clk    (ref_clk),
    .rst_n      (rst_sync_n),
    .n_ref      (n_ref),
    .gain       (gain),
    .gain_valid (gain_valid)
  );

  tdc_decode tdc_decode (
    .ref_clk     (ref_clk),
    .rst_n       (rst_sync_n),
    .gro_state   (gro_state),
    .gro_count   (gro_count),
    .tdc_sign    (tdc_sign),
    .tdc_busy    (tdc_busy),
    .take        (take),
    .gain        (gain),
    .ring_phase  (ring_phase),
    .position    (position),
    .stages      (stages),
    .phase_error (phase_error),
    .sample_sign (sample_sign),
    .sample_busy (sample_busy)
  );

  assign error = 19'(phase_error) - $signed({9'd0, target});

  band_search band_search (
    .ref_clk     (ref_clk),
    .rst_n       (rst_sync_n),
    .start       (1'b0),
    .sample_sign (sample_sign),
    .sample_busy (sample_busy),
    .stages      (stages),
    .band        (band),
    .active      (search_active),
    .band_load   (band_load),
    .band_next   (band_next),
    .div_restart (div_restart),
    .done        (search_done)
  );

  pi_filter pi_filter (
    .ref_clk     (ref_clk),
    .rst_n       (rst_sync_n),
    .preset      (preset),
    .update      (update),
    .error       (error),
    .kp_shift_a  (kp_shift_a),
    .kp_shift_b  (kp_shift_b),
    .ki_shift_c  (ki_shift_c),
    .ki_shift_d  (ki_shift_d),
    .fine_preset (fine_preset),
    .fine_next   (fine_next),
    .integrator  (integrator)
  );

  codes codes (
    .ref_clk          (ref_clk),
    .rst_n            (rst_sync_n),
    .preset           (preset),
    .band_preset      (band_preset),
    .fine_preset      (fine_preset),
    .band_load        (band_load),
    .band_next        (band_next),
    .fine_load        (update),
    .fine_next        (fine_next),
    .band             (band),
    .fine             (fine),
    .fine_thermometer (fine_thermometer),
    .fine_binary      (fine_binary)
  );

  lock_detect lock_detect (
    .ref_clk     (ref_clk),
    .rst_n       (rst_sync_n),
    .enable      (running),
    .update      (update),
    .error       (error),
    .lock        (lock),
    .loss        (loss),
    .codes_valid (codes_valid),
    .acquire     (acquire)
  );

  assign cal_fail = trim_fail;

endmodule
