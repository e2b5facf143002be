`timescale 1ps/1ps

module tb_calibration;

  localparam logic [3:0] ADDR_BAND        = 4'd0;
  localparam logic [3:0] ADDR_FINE        = 4'd1;
  localparam logic [3:0] ADDR_RATIO       = 4'd2;
  localparam logic [3:0] ADDR_NREF        = 4'd3;
  localparam logic [3:0] ADDR_TARGET      = 4'd4;
  localparam logic [3:0] ADDR_GAINS       = 4'd5;
  localparam logic [3:0] ADDR_RELEASE     = 4'd6;
  localparam logic [3:0] ADDR_CONTROL     = 4'd7;
  localparam logic [3:0] ADDR_STATUS      = 4'd8;
  localparam logic [3:0] ADDR_CODES       = 4'd9;
  localparam logic [3:0] ADDR_GAIN        = 4'd10;
  localparam logic [3:0] ADDR_BOOST       = 4'd11;
  localparam logic [3:0] ADDR_WAITS       = 4'd12;
  localparam logic [3:0] ADDR_GAIN_TARGET = 4'd13;
  localparam logic [3:0] ADDR_MEASURED    = 4'd14;
  localparam logic [3:0] ADDR_UNUSED      = 4'd15;

  localparam int STATUS_LOCK          = 0;
  localparam int STATUS_CAL_FAIL      = 1;
  localparam int STATUS_CODES_VALID   = 4;
  localparam int STATUS_RATIO_PENDING = 5;
  localparam int STATUS_STANDBY       = 6;

  localparam logic [3:0] STATE_SCALE = 4'd8;
  localparam logic [3:0] STATE_FAIL  = 4'd11;

  // bounds in REF cycles
  localparam int COLD_LOCK_CYCLES = 750;
  localparam int RELOCK_WATCH_CYCLES = 128;
  localparam int CAL_FAIL_CYCLES = 4000;
  localparam int STEP_CYCLES = 400;
  localparam int WAKE_CYCLES = 200;
  localparam int STANDBY_CYCLES = 20;
  localparam int RESET_EDGES = 64;

  localparam real PHASE_ERROR_LIMIT_PS = 20.0;
  // relock from the fall of STANDBY to a mean phase error of 20 ps over 8 windows, which then holds
  localparam real RELOCK_LIMIT_PS = 250000.0;
  localparam int SETTLE_WINDOWS = 8;
  // the segment that FINE 256 switches on, where band search reads and acquisition starts
  localparam int DEAD_SEGMENT = 8;
  // the sequencer's floor under the bias and wake waits
  localparam int WAIT_FLOOR = 2;
  localparam real TARGET_RESET = 24.0;
  // a DCO 0.2 % off moves DIV by 8 ps a cycle, so no lock window of 32 cycles can pass
  localparam real REACH_MARGIN = 0.002;
  // a ring this many stages a reference period wraps the 6-bit counter to 44
  localparam real OVERFLOW_STAGES = 940.0;

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        standby = 1'b0;
  logic [3:0]  reg_addr = ADDR_STATUS;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_write = 1'b0;
  wire  [15:0] reg_rdata;

  wire  [6:0]  gro_state;
  wire  [5:0]  gro_count;
  wire         tdc_sign, tdc_busy, div_clk;
  wire  [4:0]  band;
  wire  [15:1] fine_thermometer;
  wire  [4:0]  fine_binary;
  wire         bias_en, dco_en, ph_en, div_run, tdc_en, tdc_trim, tdc_reset, lock, cal_fail;
  wire  [1:0]  ratio;

  ishlock_logic dut (
    .ref_clk          (ref_clk),
    .rst_n            (rst_n),
    .standby          (standby),
    .reg_addr         (reg_addr),
    .reg_wdata        (reg_wdata),
    .reg_write        (reg_write),
    .reg_rdata        (reg_rdata),
    .gro_state        (gro_state),
    .gro_count        (gro_count),
    .tdc_sign         (tdc_sign),
    .tdc_busy         (tdc_busy),
    .band             (band),
    .fine_thermometer (fine_thermometer),
    .fine_binary      (fine_binary),
    .bias_en          (bias_en),
    .dco_en           (dco_en),
    .ph_en            (ph_en),
    .div_run          (div_run),
    .tdc_en           (tdc_en),
    .tdc_trim         (tdc_trim),
    .tdc_reset        (tdc_reset),
    .ratio            (ratio),
    .lock             (lock),
    .cal_fail         (cal_fail)
  );

  plant plant (
    .ref_clk          (ref_clk),
    .band             (band),
    .fine_thermometer (fine_thermometer),
    .fine_binary      (fine_binary),
    .bias_en          (bias_en),
    .dco_en           (dco_en),
    .ph_en            (ph_en),
    .div_run          (div_run),
    .tdc_en           (tdc_en),
    .tdc_trim         (tdc_trim),
    .tdc_reset        (tdc_reset),
    .ratio            (ratio),
    .gro_state        (gro_state),
    .gro_count        (gro_count),
    .tdc_sign         (tdc_sign),
    .tdc_busy         (tdc_busy),
    .div_clk          (div_clk)
  );

  // REF

  real period;

  initial begin
    wait (plant.loaded);
    period = plant.ref_period_ps;
    forever #(period / 2.0) ref_clk = ~ref_clk;
  end

  // observed events

  int trim_starts = 0;
  int div_starts = 0;
  int lock_falls = 0;

  always @(posedge tdc_trim) trim_starts++;
  always @(posedge div_run) div_starts++;
  always @(negedge lock) lock_falls++;

  function automatic int fine_of(input logic [15:1] thermometer, input logic [4:0] binary);
    int segments;
    segments = 0;
    for (int i = 1; i <= 15; i++)
      segments += (thermometer[i] === 1'b1);
    for (int i = 1; i <= 15; i++)
      if (thermometer[i] !== (i <= segments))
        return -1;
    if ((^binary) === 1'bx)
      return -1;
    return 32 * segments + binary;
  endfunction

  int fine;
  always @* fine = fine_of(fine_thermometer, fine_binary);

  // reg_addr rests on STATUS, so reg_rdata shows it between accesses, from the first rising edge
  // after an access in case the read-back is registered
  wire [15:0] status = reg_rdata;
  wire codes_valid = status[STATUS_CODES_VALID] === 1'b1 && reg_addr == ADDR_STATUS;
  wire ratio_pending = status[STATUS_RATIO_PENDING] === 1'b1 && reg_addr == ADDR_STATUS;

  // cases

  int failures = 0;
  int cases = 0;
  int case_index = 0;
  string case_name;
  string case_reason;
  bit case_failed;
  string only_case = "";
  int part = 0;
  int parts = 1;

  function automatic bit selected(input string name);
    bit chosen;
    chosen = (only_case != "") ? (name == only_case) : (case_index % parts == part);
    case_index++;
    return chosen;
  endfunction

  task automatic start_case(input string name);
    case_name = name;
    case_reason = "";
    case_failed = 0;
  endtask

  task automatic fail(input string reason);
    if (!case_failed)
      case_reason = reason;
    case_failed = 1;
  endtask

  task automatic check(input bit condition, input string reason);
    if (!condition)
      fail(reason);
  endtask

  task automatic end_case();
    cases++;
    if (case_failed) begin
      failures++;
      $display("case %s fail: %s", case_name, case_reason);
    end else
      $display("case %s pass", case_name);
  endtask

  task automatic tick();
    @(posedge ref_clk);
    #100;
  endtask

  task automatic ticks(input int count);
    repeat (count) tick();
  endtask

  // Waits skip once the case has failed, so a timeout does not cost every later bound too.
  `define WAIT_UNTIL(condition, limit, what) \
    if (!case_failed) begin \
      int waited; \
      waited = 0; \
      while (!(condition) && waited < (limit)) begin \
        tick(); \
        waited++; \
      end \
      if (!(condition)) \
        fail($sformatf("%s not within %0d cycles", what, limit)); \
    end

  // a wait that CAL_FAIL ends early, as a failure of its own
  `define WAIT_STEP(condition, limit, what) \
    `WAIT_UNTIL((condition) || cal_fail === 1'b1, limit, what) \
    if (!case_failed && cal_fail === 1'b1) \
      fail($sformatf("CAL_FAIL before %s", what));

  // LOCK within LIMIT cycles; CAL_FAIL on the way ends the wait
  task automatic wait_lock(input int limit, input string what);
    `WAIT_UNTIL(lock === 1'b1 || cal_fail === 1'b1, limit, what)
    if (!case_failed && lock !== 1'b1)
      fail($sformatf("CAL_FAIL before %s", what));
  endtask

  // register port

  task automatic write_register(input logic [3:0] address, input logic [15:0] value);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
    reg_addr = ADDR_STATUS;
    tick();
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] value);
    @(negedge ref_clk);
    reg_addr = address;
    tick();
    value = reg_rdata;
    @(negedge ref_clk);
    reg_addr = ADDR_STATUS;
    tick();
  endtask

  task automatic set_standby(input bit value);
    @(negedge ref_clk);
    standby = value;
  endtask

  // fresh reset with STANDBY high, healthy plant, then a cold start at 14 + RATIO_CODE
  task automatic power_up(input int ratio_code);
    @(negedge ref_clk);
    standby = 1'b1;
    reg_write = 1'b0;
    reg_addr = ADDR_STATUS;
    rst_n = 1'b0;
    plant.set_drift(0.0);
    plant.set_frequency_scale(1.0);
    plant.set_dac_gain(1.0);
    plant.set_ring_speed(1.0);
    plant.set_dead_segments('0);
    ticks(3);
    @(negedge ref_clk);
    rst_n = 1'b1;
    ticks(2);
    if (ratio_code != 2)
      write_register(ADDR_RATIO, 16'(ratio_code));
    ticks(2);
    set_standby(1'b0);
  endtask

  // window at which the decoded error equals TARGET, the trim window carrying the offset too
  function automatic real target_ps();
    return TARGET_RESET * (period + plant.offset_ps) / 1024.0 - plant.offset_ps;
  endfunction

  task automatic check_phase_error();
    real error;
    if (case_failed)
      return;
    plant.windows = 0;
    `WAIT_UNTIL(plant.windows >= 16, 40, "16 TDC windows")
    if (case_failed)
      return;
    error = plant.mean_phase_error(target_ps());
    check(error >= 0.0 && error <= PHASE_ERROR_LIMIT_PS,
          $sformatf("mean phase error %.1f ps", error));
  endtask

  task automatic check_locked(input int ratio_code);
    if (case_failed)
      return;
    check(lock === 1'b1, "LOCK low");
    check(codes_valid, "CODES_VALID clear in lock");
    check(ratio === 2'(ratio_code), $sformatf("RATIO output %0d, expected %0d", ratio, ratio_code));
    check_phase_error();
    check(lock === 1'b1, "LOCK fell after lock");
  endtask

  task automatic cold_lock(input int ratio_code);
    int trims;
    trims = trim_starts;
    `WAIT_UNTIL(trim_starts > trims, STEP_CYCLES, "TDC trim")
    wait_lock(COLD_LOCK_CYCLES, "LOCK");
    check_locked(ratio_code);
  endtask

  // calibration steps, recognised from the outputs alone

  typedef enum {BIAS_WAIT, TRIM, SEARCH_1, SEARCH_2, SEARCH_3, SEARCH_4, SEARCH_5, NEAREST, GAIN,
                ACQUIRE, LOCKED} step_t;

  function automatic string step_name(input step_t step);
    case (step)
      BIAS_WAIT: return "bias_wait";
      TRIM:      return "trim";
      SEARCH_1:  return "search_1";
      SEARCH_2:  return "search_2";
      SEARCH_3:  return "search_3";
      SEARCH_4:  return "search_4";
      SEARCH_5:  return "search_5";
      NEAREST:   return "nearest";
      GAIN:      return "gain";
      ACQUIRE:   return "acquire";
      default:   return "lock";
    endcase
  endfunction

  // from a cold start just released, run on to STEP
  task automatic reach_step(input step_t step);
    int trims, starts;
    trims = trim_starts;
    `WAIT_STEP(dco_en === 1'b1, WAKE_CYCLES, "DCO_EN")
    if (step == BIAS_WAIT) begin
      ticks(2);
      check(trim_starts == trims, "trim began within two cycles of DCO_EN");
      return;
    end
    `WAIT_STEP(trim_starts > trims, STEP_CYCLES, "TDC trim")
    if (step == TRIM) begin
      ticks(4);
      check(tdc_trim === 1'b1, "trim shorter than four cycles");
      return;
    end
    `WAIT_STEP(tdc_trim === 1'b0, STEP_CYCLES, "end of trim")
    starts = div_starts;
    if (step >= SEARCH_1 && step <= NEAREST) begin
      `WAIT_STEP(div_starts >= starts + int'(step) - int'(SEARCH_1) + 1, STEP_CYCLES,
                  $sformatf("divider restart %0d", int'(step) - int'(SEARCH_1) + 1))
      ticks(3);
      check(fine == 256, $sformatf("FINE %0d during band search", fine));
      return;
    end
    `WAIT_STEP(fine == 128 || fine == 384, STEP_CYCLES, "FINE at 128 or 384")
    if (step == GAIN) begin
      ticks(1);
      return;
    end
    `WAIT_STEP(fine != 128 && fine != 384 && fine != 256, STEP_CYCLES, "end of the gain measurement")
    if (step == ACQUIRE) begin
      ticks(4);
      check(lock === 1'b0, "LOCK within four cycles of acquisition");
      return;
    end
    wait_lock(COLD_LOCK_CYCLES, "LOCK");
    ticks(8);
  endtask

  // standby held with the codes kept or dropped as CODES_VALID says; HELD returns the codes
  // read in standby
  task automatic hold_standby(input bit expect_held, output logic [15:0] held);
    logic [15:0] running, late;
    read_register(ADDR_CODES, running);
    set_standby(1'b1);
    ticks(4);
    read_register(ADDR_CODES, held);
    ticks(STANDBY_CYCLES);
    check({dco_en, div_run, tdc_en, ph_en} === 4'd0 && bias_en === 1'b1 && tdc_reset === 1'b1,
          "an enable high, or the bias or TDC_RESET low, in standby");
    check(status[STATUS_STANDBY] === 1'b1, "STATUS standby bit clear in standby");
    check(lock === 1'b0, "LOCK high in standby");
    if (expect_held) begin
      read_register(ADDR_CODES, late);
      check(late === held, $sformatf("CODES %h late in standby, %h early", late, held));
      check(held[13:9] === running[13:9] && held[8:0] <= int'(running[8:0]) + 8 &&
            int'(held[8:0]) + 8 >= running[8:0],
            $sformatf("CODES %h in standby, %h before", held, running));
    end
  endtask

  task automatic expect_cold_start(input int ratio_code);
    int trims;
    trims = trim_starts;
    set_standby(1'b0);
    `WAIT_UNTIL(trim_starts > trims, WAKE_CYCLES, "cold start (trim) after standby")
    wait_lock(COLD_LOCK_CYCLES, "LOCK after the cold start");
    check_locked(ratio_code);
  endtask

  task automatic expect_relock(input int ratio_code, input logic [15:0] held);
    int trims;
    real released, settled;
    trims = trim_starts;
    set_standby(1'b0);
    released = $realtime;
    plant.clear_log();
    ticks(RELOCK_WATCH_CYCLES);
    settled = plant.settled_time(target_ps(), PHASE_ERROR_LIMIT_PS, SETTLE_WINDOWS);
    if (settled < 0.0)
      fail($sformatf("mean phase error beyond %.0f ps %0d cycles after STANDBY fell", PHASE_ERROR_LIMIT_PS,
                     RELOCK_WATCH_CYCLES));
    else begin
      $display("relock %s %.1f ns", case_name, (settled - released) / 1000.0);
      check(settled - released <= RELOCK_LIMIT_PS,
            $sformatf("relock to a %.0f ps mean took %.1f ns", PHASE_ERROR_LIMIT_PS, (settled - released) / 1000.0));
    end
    check(lock === 1'b1, $sformatf("LOCK low %0d cycles after STANDBY fell", RELOCK_WATCH_CYCLES));
    check(trim_starts == trims, "trim in a relock");
    check(band === held[13:9], $sformatf("band %0d after the relock, %0d held", band, held[13:9]));
    check_locked(ratio_code);
  endtask

  task automatic standby_case(input step_t step);
    logic [15:0] codes;
    bit after_lock;
    start_case({"standby_at_", step_name(step)});
    power_up(2);
    reach_step(step);
    after_lock = (step == LOCKED);
    if (!case_failed)
      check(codes_valid == after_lock,
            $sformatf("CODES_VALID %0d at %s", codes_valid, step_name(step)));
    if (!case_failed) begin
      hold_standby(after_lock, codes);
      if (after_lock)
        expect_relock(2, codes);
      else
        expect_cold_start(2);
    end
    end_case();
  endtask

  task automatic lock_at_ratio_one(input int limit);
    `WAIT_UNTIL(lock === 1'b1 && !ratio_pending && ratio === 2'd1 || cal_fail === 1'b1, limit,
                "LOCK at the new ratio")
    check(cal_fail !== 1'b1, "CAL_FAIL before LOCK at the new ratio");
    check_locked(1);
  endtask

  localparam int IN_STANDBY = -1;
  localparam int IN_WAKE = -2;
  localparam int IN_RELOCK = -3;
  localparam int IN_SCALE = -4;
  localparam int IN_FAIL = -5;

  // RATIO from 2 to 1 written at STEP (a calibration step, or one of the standby codes above)
  task automatic ratio_write_case(input string step_label, input int step);
    logic [15:0] value;
    logic [15:0] codes;
    int falls;
    start_case({"ratio_write_", step_label});
    power_up(2);
    if (step == IN_SCALE) begin
      `WAIT_STEP(status[11:8] === STATE_SCALE, COLD_LOCK_CYCLES, "the GAIN_SCALE division")
      write_register(ADDR_RATIO, 16'd1);
      lock_at_ratio_one(2 * COLD_LOCK_CYCLES);
    end else if (step == IN_FAIL) begin
      plant.set_ring_speed(0.0);
      expect_cal_fail();
      if (!case_failed) begin
        write_register(ADDR_RATIO, 16'd1);
        ticks(16);
        read_register(ADDR_STATUS, value);
        check(value[STATUS_RATIO_PENDING] === 1'b1 && value[11:8] === STATE_FAIL,
              $sformatf("STATUS %h after a RATIO write in FAIL", value));
        check(ratio === 2'd2, $sformatf("RATIO output %0d in FAIL after the write", ratio));
        check(cal_fail === 1'b1 && lock === 1'b0, "CAL_FAIL cleared or LOCK set by a RATIO write");
        plant.set_ring_speed(1.0);
        set_standby(1'b1);
        ticks(STANDBY_CYCLES);
        expect_cold_start(1);
      end
    end else if (step < 0) begin
      cold_lock(2);
      if (!case_failed)
        hold_standby(1'b1, codes);
      if (step == IN_STANDBY) begin
        write_register(ADDR_RATIO, 16'd1);
        read_register(ADDR_STATUS, value);
        check(value[STATUS_CODES_VALID] === 1'b0, "CODES_VALID kept after a RATIO write in standby");
        expect_cold_start(1);
      end else begin
        // within the wake wait, or in the relock that follows it
        set_standby(1'b0);
        ticks(step == IN_WAKE ? 3 : 12);
        write_register(ADDR_RATIO, 16'd1);
        lock_at_ratio_one(2 * COLD_LOCK_CYCLES);
      end
    end else begin
      reach_step(step_t'(step));
      falls = lock_falls;
      write_register(ADDR_RATIO, 16'd1);
      if (step_t'(step) == LOCKED) begin
        ticks(8);
        check(lock_falls > falls, "LOCK held after a RATIO write in lock");
        check(!codes_valid, "CODES_VALID held after a RATIO write in lock");
      end
      lock_at_ratio_one(2 * COLD_LOCK_CYCLES);
    end
    read_register(ADDR_RATIO, value);
    check(value === 16'd1, $sformatf("RATIO reads %h", value));
    end_case();
  endtask

  // the ratio whose output lies furthest from every band's reach with the thermometer segments
  // dead, -1 when none lies beyond REACH_MARGIN
  function automatic int unreachable_ratio();
    real target, low, high, gap, nearest, widest;
    int chosen;
    chosen = -1;
    widest = REACH_MARGIN;
    for (int n = 14; n <= 17; n++) begin
      target = n * 1e12 / period;
      nearest = 1.0;
      for (int b = 0; b < 32; b++) begin
        low = plant.band_frequency(b, 0.0);
        high = plant.band_frequency(b, 31.0);
        gap = (target < low) ? (low - target) / target : (target > high) ? (target - high) / target : 0.0;
        if (gap < nearest)
          nearest = gap;
      end
      if (nearest > widest) begin
        widest = nearest;
        chosen = n - 14;
      end
    end
    return chosen;
  endfunction

  // Frequency factor that puts 14 + RATIO_CODE times f_ref midway between two bands at the DAC
  // gain given, moved by the band search's measurement error so that the farther band is kept:
  // the faster one when DOWN, so FINE must fall, else the slower one.
  function automatic real step_scale(input int ratio_code, input real gain, input bit down);
    real target, middle, error, best, distance;
    real mids [0:31];
    int nearest, faster;
    target = (14 + ratio_code) * 1e12 / period;
    nearest = 0;
    best = 1e9;
    for (int b = 0; b < 32; b++) begin
      mids[b] = plant.band_frequency(b, 0.0) + gain * (plant.band_frequency(b, 256.0) - plant.band_frequency(b, 0.0));
      distance = $ln(mids[b] / target);
      if (distance < 0.0)
        distance = -distance;
      if (distance < best) begin
        best = distance;
        nearest = b;
      end
    end
    faster = (mids[nearest] >= target) ? nearest : nearest - 1;
    if (faster < 0)
      faster = 0;
    if (faster > 30)
      faster = 30;
    middle = $sqrt(mids[faster] * mids[faster + 1]);
    error = 2.0 * plant.lsb_ps / period;
    return target / (down ? middle * (1.0 - error) : middle * (1.0 + error));
  endfunction

  task automatic expect_cal_fail();
    logic [15:0] codes_before, codes_after;
    logic [4:0] band_before;
    int fine_before;
    `WAIT_UNTIL(cal_fail === 1'b1, CAL_FAIL_CYCLES, "CAL_FAIL")
    if (case_failed)
      return;
    check(lock === 1'b0, "LOCK high with CAL_FAIL");
    read_register(ADDR_CODES, codes_before);
    band_before = band;
    fine_before = fine;
    ticks(64);
    read_register(ADDR_CODES, codes_after);
    check(codes_after === codes_before, $sformatf("CODES moved from %h to %h after CAL_FAIL",
                                                  codes_before, codes_after));
    check(band === band_before && fine == fine_before, "BAND or FINE moved after CAL_FAIL");
    check(codes_before === {2'd0, band, 9'(fine)}, "CODES differ from the codes driven");
    check(cal_fail === 1'b1 && lock === 1'b0, "CAL_FAIL cleared or LOCK set while held");
  endtask

  // register writes out of range: address, value, the value read back (or kept when KEEP)

  localparam int OUT_OF_RANGE_WRITES = 19;

  task automatic out_of_range_entry(input int k, output logic [3:0] address, output logic [15:0] value,
                                    output logic [15:0] expected, output bit keep);
    keep = 0;
    expected = 16'd0;
    case (k)
      0:  begin address = ADDR_BAND;        value = 16'hffd3; expected = 16'h0013; end
      1:  begin address = ADDR_FINE;        value = 16'hfe2a; expected = 16'h002a; end
      2:  begin address = ADDR_RATIO;       value = 16'hfffd; expected = 16'h0001; end
      3:  begin address = ADDR_NREF;        value = 16'hfd55; expected = 16'h0155; end
      4:  begin address = ADDR_TARGET;      value = 16'hfc30; expected = 16'h0030; end
      // every GAINS value is in range, a shift of 0 removing its term
      5:  begin address = ADDR_GAINS;       value = 16'h0000; expected = 16'h0000; end
      6:  begin address = ADDR_RELEASE;     value = 16'hfff1; keep = 1; end
      7:  begin address = ADDR_RELEASE;     value = 16'hfff7; expected = 16'h0007; end
      8:  begin address = ADDR_CONTROL;     value = 16'hfffe; expected = 16'h0000; end
      9:  begin address = ADDR_STATUS;      value = 16'hffff; keep = 1; end
      10: begin address = ADDR_CODES;       value = 16'hffff; keep = 1; end
      11: begin address = ADDR_GAIN;        value = 16'hffff; keep = 1; end
      12: begin address = ADDR_BOOST;       value = 16'hff00; keep = 1; end
      13: begin address = ADDR_BOOST;       value = 16'hff1e; expected = 16'h001e; end
      // below the floor of two cycles, stored as written
      14: begin address = ADDR_WAITS;       value = 16'h0100; expected = 16'h0100; end
      15: begin address = ADDR_GAIN_TARGET; value = 16'hfc00; keep = 1; end
      16: begin address = ADDR_GAIN_TARGET; value = 16'hfc5a; expected = 16'h005a; end
      17: begin address = ADDR_MEASURED;    value = 16'hffff; keep = 1; end
      default: begin address = ADDR_UNUSED; value = 16'hffff; keep = 1; end
    endcase
  endtask

  function automatic bit writable(input logic [3:0] address);
    return address <= ADDR_CONTROL || address == ADDR_BOOST || address == ADDR_WAITS ||
           address == ADDR_GAIN_TARGET;
  endfunction

  logic [15:0] register_reads [0:15];

  // Each read goes through a local variable, because Icarus left X in elements 8 to 15 of a
  // module-level array bound directly as the output argument.
  task automatic read_all();
    logic [15:0] value;
    for (int address = 0; address < 16; address++) begin
      read_register(4'(address), value);
      register_reads[address] = value;
    end
  endtask

  // A write to a read-only address must leave all sixteen unchanged. A write to a register may
  // move the read-only ones (NREF sets the TDC gain in use, RATIO the pending flag), so only the
  // registers and the unused address are compared then.
  task automatic out_of_range_write(input int k);
    logic [15:0] earlier [0:15];
    logic [15:0] later [0:15];
    logic [15:0] value, expected, wanted;
    logic [3:0] address;
    bit keep;
    out_of_range_entry(k, address, value, expected, keep);
    read_all();
    for (int i = 0; i < 16; i++)
      earlier[i] = register_reads[i];
    write_register(address, value);
    read_all();
    for (int i = 0; i < 16; i++)
      later[i] = register_reads[i];
    for (int other = 0; other < 16; other++) begin
      if (writable(address) && !writable(4'(other)) && other != ADDR_UNUSED)
        continue;
      wanted = (other == address && !keep) ? expected : earlier[other];
      check(later[other] === wanted, $sformatf("address %0d reads %h after %h written to address %0d, expected %h",
                                               other, later[other], value, address, wanted));
    end
  endtask

  // REF edges from the rise of DCO_EN to that of TDC_TRIM (bias wait) or DIV_RUN (wake wait),
  // against the sequencer's floor
  task automatic check_wait(input bit wake);
    int cycles;
    string name;
    name = wake ? "wake" : "bias";
    `WAIT_UNTIL(dco_en === 1'b1, WAKE_CYCLES, $sformatf("the start of the %s wait", name))
    cycles = 0;
    while ((wake ? div_run : tdc_trim) !== 1'b1 && cycles < WAKE_CYCLES) begin
      tick();
      cycles++;
    end
    check(cycles == WAIT_FLOOR, $sformatf("%s wait of %0d cycles with WAITS 0x0100", name, cycles));
  endtask

  // reset test

  localparam int OTHER_OUTPUTS = 40;
  bit unknown_other [0:OTHER_OUTPUTS-1];
  bit unknown_read [0:15][0:15];
  int unknown_outputs = 0;

  wire [OTHER_OUTPUTS-1:0] other_outputs = {band, fine_thermometer, fine_binary, bias_en, dco_en,
                                            ph_en, div_run, tdc_en, tdc_trim, tdc_reset, ratio,
                                            lock, cal_fail};

  function automatic bit unknown(input logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  task automatic sample_outputs();
    logic [3:0] resting;
    for (int i = 0; i < OTHER_OUTPUTS; i++)
      if (unknown(other_outputs[i]))
        unknown_other[i] = 1;
    for (int i = 0; i < 16; i++)
      if (unknown(reg_rdata[i]))
        unknown_read[reg_addr][i] = 1;
    resting = reg_addr;
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #10;
      for (int i = 0; i < 16; i++)
        if (unknown(reg_rdata[i]))
          unknown_read[address][i] = 1;
    end
    reg_addr = resting;
  endtask

  // Icarus starts every flop at X, and RST_N goes from X to 0 at time 0, so the outputs must
  // become known from the reset alone. The address rests on a new register each cycle, so a
  // registered read-back is covered too.
  task automatic reset_test();
    int edges;
    rst_n = 1'b0;
    wait (plant.loaded);
    repeat (3) begin
      @(posedge ref_clk);
      #100;
      sample_outputs();
    end
    @(negedge ref_clk);
    rst_n = 1'b1;
    for (edges = 0; edges < RESET_EDGES; edges++) begin
      @(posedge ref_clk);
      #100;
      sample_outputs();
      @(negedge ref_clk);
      #100;
      sample_outputs();
      reg_addr = 4'(edges + 1);
    end
    reg_addr = ADDR_STATUS;
    for (int i = 0; i < OTHER_OUTPUTS; i++)
      unknown_outputs += unknown_other[i];
    for (int address = 0; address < 16; address++)
      for (int i = 0; i < 16; i++)
        unknown_outputs += unknown_read[address][i];
  endtask

  initial begin
    logic [15:0] value;
    logic [15:0] codes;
    int dead_ratio;
    step_t step;

    void'($value$plusargs("case=%s", only_case));
    void'($value$plusargs("part=%d", part));
    void'($value$plusargs("parts=%d", parts));

    reset_test();
    $display("unknown_outputs = %0d", unknown_outputs);

    // cold lock at each ratio
    for (int code = 0; code < 4; code++)
      if (selected($sformatf("cold_lock_n%0d", 14 + code))) begin
        start_case($sformatf("cold_lock_n%0d", 14 + code));
        power_up(code);
        cold_lock(code);
        end_case();
      end

    // calibration that cannot succeed
    if (selected("cal_fail_dead_dac")) begin
      start_case("cal_fail_dead_dac");
      dead_ratio = unreachable_ratio();
      if (dead_ratio < 0)
        fail("every ratio is within reach with the thermometer segments dead");
      else begin
        power_up(dead_ratio);
        plant.set_dead_segments('1);
        expect_cal_fail();
      end
      end_case();
    end

    // one thermometer segment dead, the lock and a relock after 1 % drift still in reach
    if (selected("dead_dac_segment")) begin
      logic [15:1] mask;
      start_case("dead_dac_segment");
      mask = '0;
      mask[DEAD_SEGMENT] = 1'b1;
      power_up(2);
      plant.set_dead_segments(mask);
      cold_lock(2);
      if (!case_failed) begin
        hold_standby(1'b1, codes);
        plant.set_drift(0.01);
        expect_relock(2, codes);
      end
      end_case();
    end

    if (selected("cal_fail_dead_ring")) begin
      start_case("cal_fail_dead_ring");
      power_up(2);
      plant.set_ring_speed(0.0);
      expect_cal_fail();
      end_case();
    end

    if (selected("cal_fail_counter_overflow")) begin
      start_case("cal_fail_counter_overflow");
      power_up(2);
      plant.set_ring_speed(OVERFLOW_STAGES * plant.lsb_ps / period);
      expect_cal_fail();
      end_case();
    end

    // standby at each step of calibration and in lock
    step = step.first();
    forever begin
      if (selected({"standby_at_", step_name(step)}))
        standby_case(step);
      if (step == step.last())
        break;
      step = step.next();
    end

    // standby during a recalibration after a RATIO change
    if (selected("standby_in_recalibration")) begin
      start_case("standby_in_recalibration");
      power_up(2);
      cold_lock(2);
      write_register(ADDR_RATIO, 16'd3);
      `WAIT_UNTIL(!codes_valid, 16, "CODES_VALID clear after a RATIO change")
      if (!case_failed) begin
        ticks(4);
        hold_standby(1'b0, codes);
        expect_cold_start(3);
      end
      end_case();
    end

    // ratio change of one, standby, 1 % drift, relock at the new ratio
    if (selected("ratio_change_standby_drift")) begin
      start_case("ratio_change_standby_drift");
      power_up(2);
      cold_lock(2);
      write_register(ADDR_RATIO, 16'd1);
      ticks(4);
      lock_at_ratio_one(COLD_LOCK_CYCLES);
      if (!case_failed) begin
        hold_standby(1'b1, codes);
        plant.set_drift(0.01);
        expect_relock(1, codes);
      end
      end_case();
    end

    // relock at the worst point of a band step, DAC gain 20 % low, 1 % drift toward the far rail
    for (int down = 1; down >= 0; down--)
      if (selected(down ? "relock_step_down" : "relock_step_up")) begin
        start_case(down ? "relock_step_down" : "relock_step_up");
        power_up(2);
        plant.set_dac_gain(0.8);
        plant.set_frequency_scale(step_scale(2, 0.8, down));
        cold_lock(2);
        if (!case_failed) begin
          hold_standby(1'b1, codes);
          plant.set_drift(down ? 0.01 : -0.01);
          expect_relock(2, codes);
        end
        end_case();
      end

    // a RATIO write in every sequencer state
    if (selected("ratio_write_standby"))
      ratio_write_case("standby", IN_STANDBY);
    if (selected("ratio_write_wake"))
      ratio_write_case("wake", IN_WAKE);
    if (selected("ratio_write_relock"))
      ratio_write_case("relock", IN_RELOCK);
    if (selected("ratio_write_scale"))
      ratio_write_case("scale", IN_SCALE);
    if (selected("ratio_write_fail"))
      ratio_write_case("fail", IN_FAIL);
    step = step.first();
    forever begin
      if (selected({"ratio_write_", step_name(step)}))
        ratio_write_case(step_name(step), int'(step));
      if (step == step.last())
        break;
      step = step.next();
    end

    // a 3 % frequency step in lock, LOCK lost and regained
    if (selected("loss_of_lock")) begin
      start_case("loss_of_lock");
      power_up(2);
      cold_lock(2);
      @(negedge ref_clk);
      plant.set_drift(0.03);
      `WAIT_UNTIL(lock === 1'b0, 16, "LOCK low after a 3 % step")
      wait_lock(COLD_LOCK_CYCLES, "LOCK after the step");
      check_locked(2);
      end_case();
    end

    // reset in lock and in standby
    if (selected("reset_in_lock")) begin
      start_case("reset_in_lock");
      power_up(2);
      cold_lock(2);
      @(posedge ref_clk);
      #700;
      rst_n = 1'b0;
      #1;
      check({bias_en, dco_en, ph_en, div_run, tdc_en, lock, cal_fail} === 7'd0 && tdc_reset === 1'b1,
            "an enable or status output high, or TDC_RESET low, in reset");
      ticks(2);
      @(negedge ref_clk);
      rst_n = 1'b1;
      read_register(ADDR_STATUS, value);
      check(value[STATUS_CODES_VALID] === 1'b0 && value[STATUS_LOCK] === 1'b0,
            $sformatf("STATUS %h after reset", value));
      `WAIT_UNTIL(trim_starts > 0 && tdc_trim === 1'b1, STEP_CYCLES, "cold start after reset")
      wait_lock(COLD_LOCK_CYCLES, "LOCK after reset");
      check_locked(2);
      end_case();
    end

    if (selected("reset_in_standby")) begin
      start_case("reset_in_standby");
      power_up(2);
      cold_lock(2);
      if (!case_failed)
        hold_standby(1'b1, codes);
      @(negedge ref_clk);
      rst_n = 1'b0;
      ticks(2);
      @(negedge ref_clk);
      rst_n = 1'b1;
      ticks(2);
      read_register(ADDR_STATUS, value);
      check(value[STATUS_CODES_VALID] === 1'b0, "CODES_VALID kept through reset");
      check(value[STATUS_STANDBY] === 1'b1, "STATUS standby bit clear after reset in standby");
      check(bias_en === 1'b0, "BIAS_EN high in standby after reset");
      expect_cold_start(2);
      end_case();
    end

    // register block
    if (selected("register_reset")) begin
      start_case("register_reset");
      power_up(2);
      read_register(ADDR_BAND, value);
      check(value === 16'd16, $sformatf("BAND reads %h", value));
      read_register(ADDR_FINE, value);
      check(value === 16'd256, $sformatf("FINE reads %h", value));
      read_register(ADDR_RATIO, value);
      check(value === 16'd2, $sformatf("RATIO reads %h", value));
      read_register(ADDR_TARGET, value);
      check(value === 16'd24, $sformatf("TARGET reads %h", value));
      read_register(ADDR_RELEASE, value);
      check(value === 16'd4, $sformatf("RELEASE reads %h", value));
      read_register(ADDR_CONTROL, value);
      check(value[0] === 1'b0, $sformatf("CONTROL reads %h", value));
      read_register(ADDR_BOOST, value);
      check(value === 16'd40, $sformatf("BOOST reads %h", value));
      end_case();
    end

    // a write beyond the field or range of every register, every other register watched
    if (selected("register_out_of_range")) begin
      logic [15:0] reset_values [0:15];
      start_case("register_out_of_range");
      power_up(2);
      set_standby(1'b1);
      ticks(8);
      read_all();
      for (int i = 0; i < 16; i++)
        reset_values[i] = register_reads[i];
      for (int k = 0; k < OUT_OF_RANGE_WRITES; k++)
        out_of_range_write(k);

      // the waits below their floor, in a cold start and a wake
      for (int address = 0; address < 16; address++)
        if (writable(4'(address)))
          write_register(4'(address), reset_values[address]);
      write_register(ADDR_WAITS, 16'h0100);
      set_standby(1'b0);
      check_wait(1'b0);
      wait_lock(COLD_LOCK_CYCLES, "LOCK with the waits at their floor");
      check_locked(2);
      if (!case_failed) begin
        hold_standby(1'b1, codes);
        fork
          expect_relock(2, codes);
          check_wait(1'b1);
        join
      end
      end_case();
    end

    if (selected("register_unused")) begin
      start_case("register_unused");
      power_up(2);
      read_register(ADDR_UNUSED, value);
      check(value === 16'd0, $sformatf("address 15 reads %h", value));
      write_register(ADDR_UNUSED, 16'hffff);
      read_register(ADDR_UNUSED, value);
      check(value === 16'd0, $sformatf("address 15 reads %h after a write", value));
      end_case();
    end

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
