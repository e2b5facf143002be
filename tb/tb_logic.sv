`timescale 1ps/1fs

module tb_logic;

  localparam real REF_PERIOD = 4000.0;
  localparam real PFD_DELAY = 20.0;
  localparam real DCO_CENTER = 4.04e-3;
  localparam real DCO_GAIN = 3.0e-4;
  localparam real DIVIDER_START = 0.1;
  localparam real BAND_STEP = 0.05;

  localparam logic [3:0] ADDR_BAND    = 4'd0;
  localparam logic [3:0] ADDR_FINE    = 4'd1;
  localparam logic [3:0] ADDR_RATIO   = 4'd2;
  localparam logic [3:0] ADDR_NREF    = 4'd3;
  localparam logic [3:0] ADDR_TARGET  = 4'd4;
  localparam logic [3:0] ADDR_GAINS   = 4'd5;
  localparam logic [3:0] ADDR_RELEASE = 4'd6;
  localparam logic [3:0] ADDR_CONTROL = 4'd7;
  localparam logic [3:0] ADDR_STATUS  = 4'd8;
  localparam logic [3:0] ADDR_CODES   = 4'd9;
  localparam logic [3:0] ADDR_GAIN    = 4'd10;
  localparam logic [3:0] ADDR_BOOST   = 4'd11;
  localparam logic [3:0] ADDR_WAITS   = 4'd12;
  localparam logic [3:0] ADDR_GAIN_TARGET = 4'd13;
  localparam logic [3:0] ADDR_MEASURED = 4'd14;
  localparam logic [3:0] ADDR_UNUSED  = 4'd15;
  localparam integer WATCHDOG_CYCLES = 20000;

  // ring state after 0..13 transitions from reset, written {s6..s0}
  function automatic logic [6:0] ring_state(input integer transitions);
    case (transitions % 14)
      0:  return 7'b0101010;
      1:  return 7'b0101011;
      2:  return 7'b0101001;
      3:  return 7'b0101101;
      4:  return 7'b0100101;
      5:  return 7'b0110101;
      6:  return 7'b0010101;
      7:  return 7'b1010101;
      8:  return 7'b1010100;
      9:  return 7'b1010110;
      10: return 7'b1010010;
      11: return 7'b1011010;
      12: return 7'b1001010;
      default: return 7'b1101010;
    endcase
  endfunction

  real    stage_delay = 12.0;
  real    drift_factor = 1.0;
  bit     use_bands = 1'b0;
  bit     trim_toggle = 1'b0;

  integer failures = 0;
  integer unknown_outputs = 0;
  integer checks = 0;

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        standby = 1'b1;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_write = 1'b0;
  wire  [15:0] reg_rdata;

  logic        use_model = 1'b0;
  logic [6:0]  drive_state = 7'b0101010;
  logic [5:0]  drive_count = 6'd0;
  logic        drive_sign = 1'b0;
  logic        drive_busy = 1'b0;
  logic [6:0]  model_state = 7'b0101010;
  logic [5:0]  model_count = 6'd0;
  logic        model_sign = 1'b0;
  logic        model_busy = 1'b0;

  wire  [6:0]  gro_state = use_model ? model_state : drive_state;
  wire  [5:0]  gro_count = use_model ? model_count : drive_count;
  wire         tdc_sign = use_model ? model_sign : drive_sign;
  wire         tdc_busy = use_model ? model_busy : drive_busy;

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

  // decode and divider on their own, driven directly
  logic [6:0]         unit_state = 7'b0101010;
  logic [5:0]         unit_count = 6'd0;
  logic               unit_sign = 1'b0;
  logic               unit_busy = 1'b0;
  logic               unit_take = 1'b0;
  logic               unit_busy_signed = 1'b0;
  logic [15:0]        unit_gain = 16'd3177;
  wire  [3:0]         unit_phase;
  wire  [9:0]         unit_position;
  wire  [9:0]         unit_stages;
  wire  signed [17:0] unit_error;
  wire                unit_sample_sign, unit_sample_busy;
  logic [9:0]         unit_n_ref = 10'd330;
  wire  [15:0]        unit_divided;
  wire                unit_divided_valid;

  tdc_decode unit_decode (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .gro_state   (unit_state),
    .gro_count   (unit_count),
    .tdc_sign    (unit_sign),
    .tdc_busy    (unit_busy),
    .take        (unit_take),
    .busy_signed (unit_busy_signed),
    .gain        (unit_gain),
    .ring_phase  (unit_phase),
    .position    (unit_position),
    .stages      (unit_stages),
    .phase_error (unit_error),
    .sample_sign (unit_sample_sign),
    .sample_busy (unit_sample_busy)
  );

  gain_divider unit_divider (
    .ref_clk    (ref_clk),
    .rst_n      (rst_n),
    .n_ref      (unit_n_ref),
    .gain       (unit_divided),
    .gain_valid (unit_divided_valid)
  );

  always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

  function automatic integer fine_of(input logic [15:1] thermometer, input logic [4:0] binary);
    integer segments;
    segments = 0;
    for (int i = 1; i <= 15; i++)
      segments += thermometer[i];
    for (int i = 1; i <= 15; i++)
      if (thermometer[i] != (i <= segments))
        return -1;
    return 32 * segments + binary;
  endfunction

  integer fine;
  always @* fine = fine_of(fine_thermometer, fine_binary);

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0d ps: %s", $time, what);
    end
  endtask

  // No unknown output once reset has been applied. The reduction XOR is X
  // when any bit is X or Z; it stands in for $isunknown, which Icarus reads
  // as true inside an if.
  wire [55:0] outputs = {reg_rdata, band, fine_thermometer, fine_binary, bias_en, dco_en, ph_en,
                         div_run, tdc_en, tdc_trim, tdc_reset, ratio, lock, cal_fail};

  always @(ref_clk)
    if ($time > 0 && (^outputs) === 1'bx) begin
      unknown_outputs++;
      $display("UNKNOWN at %0d ps: outputs %b", $time, outputs);
    end

  // behavioural TDC: PFD window, gated ring of stage_delay stages, counter of s0's rising edges
  localparam logic [1:0] PFD_IDLE = 2'd0, PFD_REF = 2'd1, PFD_DIV = 2'd2;
  logic [1:0] pfd_state = PFD_IDLE;
  real        window_open;
  real        ring_position = 0.0;
  real        window_widths [$];
  bit         window_signs [$];
  logic       div_clk = 1'b0;

  task automatic show_ring();
    integer transitions;
    transitions = $rtoi(ring_position);
    model_state = ring_state(transitions);
    model_count = 6'(((transitions + 13) / 14) % 64);
  endtask

  task automatic close_window(input bit late);
    real width;
    width = $realtime - window_open;
    ring_position += width / stage_delay;
    show_ring();
    model_sign = late;
    model_busy = 1'b0;
    window_widths.push_back(width);
    window_signs.push_back(late);
    pfd_state = PFD_IDLE;
  endtask

  always @(posedge ref_clk) begin
    #(PFD_DELAY);
    if (tdc_reset) begin
      ring_position = 0.0;
      show_ring();
    end
    if (tdc_trim && tdc_en && !tdc_reset) begin
      // trim: a toggle on REF opens one whole period every other period
      trim_toggle = !trim_toggle;
      if (trim_toggle) begin
        window_open = $realtime;
        model_busy = 1'b1;
      end else
        close_window(1'b1);
    end else if (tdc_en) begin
      trim_toggle = 1'b0;
      if (pfd_state == PFD_IDLE) begin
        // SIGN is DIV sampled by REF, so a window that REF opens reads late at once
        pfd_state = PFD_REF;
        window_open = $realtime;
        model_busy = 1'b1;
        model_sign = 1'b1;
      end else if (pfd_state == PFD_DIV)
        close_window(1'b0);
    end else begin
      trim_toggle = 1'b0;
      pfd_state = PFD_IDLE;
      model_busy = 1'b0;
    end
  end

  always @(posedge div_clk) begin
    #(PFD_DELAY);
    if (tdc_en) begin
      if (pfd_state == PFD_IDLE) begin
        pfd_state = PFD_DIV;
        window_open = $realtime;
        model_busy = 1'b1;
      end else if (pfd_state == PFD_REF)
        close_window(1'b1);
    end
  end

  // behavioural DCO and divider: DIV edges where the divided phase crosses an integer
  real div_phase = 0.0;

  always @(posedge ref_clk) begin
    real frequency;
    real crossing;
    #1;
    if (!use_model || !div_run) begin
      div_phase = DIVIDER_START;
    end else begin
      frequency = DCO_CENTER * drift_factor * (1.0 + DCO_GAIN * (fine - 256)) / (14 + ratio);
      if (use_bands)
        frequency = frequency * ((1.0 + BAND_STEP) ** (10 - integer'(band)));
      crossing = $floor(div_phase) + 1.0;
      while (crossing < div_phase + frequency * REF_PERIOD) begin
        div_clk <= #((crossing - div_phase) / frequency) 1'b1;
        div_clk <= #((crossing - div_phase + 0.5) / frequency) 1'b0;
        crossing += 1.0;
      end
      div_phase += frequency * REF_PERIOD;
    end
  end

  task automatic write_register(input logic [3:0] address, input logic [15:0] value);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] value);
    @(negedge ref_clk);
    reg_addr = address;
    #1;
    value = reg_rdata;
  endtask

  task automatic program_presets(input integer n_ref, input integer band_preset, input integer fine_preset);
    write_register(ADDR_NREF, 16'(n_ref));
    write_register(ADDR_BAND, 16'(band_preset));
    write_register(ADDR_FINE, 16'(fine_preset));
    write_register(ADDR_RATIO, 16'd2);
    write_register(ADDR_TARGET, 16'd24);
    write_register(ADDR_GAINS, 16'h0521);
    write_register(ADDR_RELEASE, 16'd4);
    write_register(ADDR_CONTROL, 16'd1);
  endtask

  // ring seen after TRANSITIONS stage transitions since reset
  task automatic drive_ring(input integer transitions, input bit late, input bit busy);
    drive_state = ring_state(transitions);
    drive_count = 6'(((transitions + 13) / 14) % 64);
    drive_sign = late;
    drive_busy = busy;
  endtask

  // one reading: drive after a rising edge, sampled on the falling edge, used on the next rising edge
  task automatic reading(input integer transitions, input bit late, input bit busy,
                         input integer expected_fine, input integer expected_integrator,
                         input string what);
    #1000;
    drive_ring(transitions, late, busy);
    @(posedge ref_clk);
    #100;
    check(fine == expected_fine, $sformatf("%s: FINE %0d, expected %0d", what, fine, expected_fine));
    if (expected_integrator >= 0)
      check(dut.integrator == expected_integrator,
            $sformatf("%s: integrator %0d, expected %0d", what, dut.integrator, expected_integrator));
  endtask

  task automatic decode_case(input logic [6:0] state, input integer count,
                             input integer expected_phase, input integer expected_position,
                             input string what);
    @(posedge ref_clk);
    unit_state = state;
    unit_count = 6'(count);
    @(negedge ref_clk);
    #1;
    check(unit_phase == expected_phase && unit_position == expected_position,
          $sformatf("decode %s: p %0d position %0d, expected %0d and %0d",
                    what, unit_phase, unit_position, expected_phase, expected_position));
  endtask

  task automatic difference_case(input integer previous_transitions, input integer transitions,
                                 input bit late, input integer expected_stages,
                                 input integer expected_error, input string what);
    @(posedge ref_clk);
    unit_state = ring_state(previous_transitions);
    unit_count = 6'(((previous_transitions + 13) / 14) % 64);
    unit_take = 1'b1;
    @(posedge ref_clk);
    #1;
    unit_take = 1'b0;
    unit_state = ring_state(transitions);
    unit_count = 6'(((transitions + 13) / 14) % 64);
    unit_sign = late;
    @(negedge ref_clk);
    #1;
    check(unit_stages == expected_stages && unit_error == expected_error,
          $sformatf("difference %s: D %0d e %0d, expected %0d and %0d",
                    what, unit_stages, unit_error, expected_stages, expected_error));
  endtask

  task automatic divider_case(input integer n_ref, input integer expected_gain);
    @(negedge ref_clk);
    unit_n_ref = 10'(n_ref);
    repeat (8) @(posedge ref_clk);
    #1;
    check(unit_divided_valid && unit_divided == expected_gain,
          $sformatf("gain for N_ref %0d is %0d, expected %0d", n_ref, unit_divided, expected_gain));
  endtask

  initial begin
    repeat (WATCHDOG_CYCLES) @(posedge ref_clk);
    $display("FAIL watchdog: %0d REF cycles without the end of the bench", WATCHDOG_CYCLES);
    $display("failures = %0d", failures + 1);
    $finish_and_return(1);
  end

  task automatic expect_register(input logic [3:0] address, input logic [15:0] expected, input string what);
    logic [15:0] value;
    read_register(address, value);
    check(value == expected, $sformatf("%s: address %0d reads %h, expected %h", what, address, value, expected));
  endtask

  // register map: read back, field widths, ignored writes, the unused address
  task automatic register_checks();
    logic [15:0] value;
    standby = 1'b1;
    rst_n = 1'b0;
    repeat (2) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);

    expect_register(ADDR_BAND, 16'd16, "BAND reset");
    expect_register(ADDR_FINE, 16'd256, "FINE reset");
    expect_register(ADDR_RATIO, 16'd2, "RATIO reset");
    expect_register(ADDR_NREF, 16'd330, "NREF reset");
    expect_register(ADDR_TARGET, 16'd24, "TARGET reset");
    expect_register(ADDR_GAINS, {dut.reg_block.KI_SHIFT_D_RESET, dut.reg_block.KI_SHIFT_C_RESET,
                                 dut.reg_block.KP_SHIFT_B_RESET, dut.reg_block.KP_SHIFT_A_RESET}, "GAINS reset");
    expect_register(ADDR_RELEASE, 16'd4, "RELEASE reset");
    expect_register(ADDR_CONTROL, 16'd0, "CONTROL reset, the IP calibrates itself");
    expect_register(ADDR_BOOST, {8'd0, dut.reg_block.BOOST_CYCLES_RESET}, "BOOST reset");
    expect_register(ADDR_WAITS, {dut.reg_block.WAKE_WAIT_RESET, dut.reg_block.BIAS_WAIT_RESET}, "WAITS reset");
    expect_register(ADDR_GAIN_TARGET, {6'd0, dut.reg_block.GAIN_TARGET_RESET}, "GAIN_TARGET reset");
    expect_register(ADDR_MEASURED, 16'd64, "MEASURED reset, unity scale");
    expect_register(ADDR_UNUSED, 16'd0, "unused address");

    // every field written with all ones keeps only its own bits
    write_register(ADDR_BAND, 16'hFFFF);
    write_register(ADDR_FINE, 16'hFFFF);
    write_register(ADDR_NREF, 16'hFFFF);
    write_register(ADDR_TARGET, 16'hFFFF);
    write_register(ADDR_GAINS, 16'hFEDC);
    write_register(ADDR_RELEASE, 16'hFFFF);
    write_register(ADDR_CONTROL, 16'hFFFE);
    write_register(ADDR_BOOST, 16'hFFFF);
    write_register(ADDR_WAITS, 16'hA55A);
    write_register(ADDR_GAIN_TARGET, 16'hFFFF);
    write_register(ADDR_UNUSED, 16'hFFFF);
    expect_register(ADDR_BAND, 16'd31, "BAND width");
    expect_register(ADDR_FINE, 16'd511, "FINE width");
    expect_register(ADDR_NREF, 16'd1023, "NREF width");
    expect_register(ADDR_TARGET, 16'd1023, "TARGET width");
    expect_register(ADDR_GAINS, 16'hFEDC, "GAINS read back");
    expect_register(ADDR_RELEASE, 16'd15, "RELEASE width");
    expect_register(ADDR_CONTROL, 16'd0, "CONTROL keeps bit 0 only");
    expect_register(ADDR_BOOST, 16'd255, "BOOST width");
    expect_register(ADDR_WAITS, 16'hA55A, "WAITS read back");
    expect_register(ADDR_GAIN_TARGET, 16'd1023, "GAIN_TARGET width");
    expect_register(ADDR_UNUSED, 16'd0, "unused address after a write");

    // writes out of range leave the register as it was
    write_register(ADDR_RELEASE, 16'd3);
    write_register(ADDR_RELEASE, 16'd1);
    write_register(ADDR_RELEASE, 16'd0);
    expect_register(ADDR_RELEASE, 16'd3, "RELEASE below 2 ignored");
    write_register(ADDR_BOOST, 16'd7);
    write_register(ADDR_BOOST, 16'h0100);
    expect_register(ADDR_BOOST, 16'd7, "BOOST of 0 ignored");
    write_register(ADDR_GAIN_TARGET, 16'd90);
    write_register(ADDR_GAIN_TARGET, 16'hFC00);
    expect_register(ADDR_GAIN_TARGET, 16'd90, "GAIN_TARGET of 0 ignored");
    write_register(ADDR_CONTROL, 16'd1);
    expect_register(ADDR_CONTROL, 16'd1, "CONTROL manual set");

    // a RATIO write that changes it is pending until a start takes it
    expect_register(ADDR_STATUS, 16'b1001000, "STATUS in standby");
    write_register(ADDR_RATIO, 16'd2);
    expect_register(ADDR_STATUS, 16'b1001000, "RATIO rewritten unchanged sets no flag");
    write_register(ADDR_RATIO, 16'hFFFD);
    expect_register(ADDR_RATIO, 16'd1, "RATIO width");
    expect_register(ADDR_STATUS, 16'b1101000, "RATIO pending in standby");
    check(ratio == 2'd2, "divider ratio unchanged in standby");
    standby = 1'b0;
    @(posedge dco_en);
    #1;
    check(ratio == 2'd1, $sformatf("ratio taken at the start, %0d", ratio));
    expect_register(ADDR_STATUS, 16'h0100 | 16'b1000, "pending cleared at the start, state START");
    expect_register(ADDR_CODES, {2'd0, 5'd31, 9'd511}, "CODES from the presets");
  endtask

  integer start_cycle;
  integer cycle = 0;
  always @(posedge ref_clk) cycle++;

  integer trims = 0;
  always @(posedge tdc_trim) trims++;

  // wait for a condition, at most LIMIT REF cycles; returns the cycles taken or -1
  task automatic wait_for_lock(input integer limit, output integer taken);
    taken = -1;
    for (int i = 0; i < limit; i++) begin
      @(posedge ref_clk);
      #1;
      if (lock) begin
        taken = i + 1;
        return;
      end
    end
  endtask

  task automatic wait_for_fail(input integer limit, output integer taken);
    taken = -1;
    for (int i = 0; i < limit; i++) begin
      @(posedge ref_clk);
      #1;
      if (cal_fail) begin
        taken = i + 1;
        return;
      end
    end
  endtask

  // the calibrated path around the behavioural TDC and a DCO of 32 bands 5 % apart
  task automatic calibration_checks();
    logic [15:0] value;
    integer      taken;
    integer      first;
    integer      held_band;
    integer      held_integrator;
    integer      before_exit;

    standby = 1'b1;
    rst_n = 1'b0;
    repeat (2) @(posedge ref_clk);
    rst_n = 1'b1;
    use_model = 1'b1;
    use_bands = 1'b1;
    stage_delay = 12.0;
    drift_factor = 1.0;
    repeat (4) @(posedge ref_clk);
    trims = 0;

    // cold start: bias wait, trim, band search, gain measurement and acquisition
    @(negedge ref_clk);
    standby = 1'b0;
    @(posedge dco_en);
    first = cycle;
    @(posedge tdc_trim);
    check(cycle - first == 25, $sformatf("trim starts %0d cycles after DCO_EN", cycle - first));
    wait_for_lock(3000, taken);
    $display("cold start: lock %0d cycles after DCO_EN, band %0d, FINE %0d", cycle - first, band, fine);
    check(taken > 0, "cold start locks");
    check(band == 10, $sformatf("band search finds band 10, got %0d", band));
    check(fine >= 210 && fine <= 235, $sformatf("FINE near 223 after the cold start, got %0d", fine));
    read_register(ADDR_GAIN, value);
    check(value == 16'd3148, $sformatf("GAIN from the trimmed N_ref 333 reads %0d", value));
    read_register(ADDR_MEASURED, value);
    check(value >= 16'd60 && value <= 16'd72, $sformatf("GAIN_SCALE reads %0d, near 66", value));
    read_register(ADDR_STATUS, value);
    check(value[4] && value[0] && !value[1], $sformatf("STATUS after lock %b", value));
    check(trims == 1, $sformatf("one trim, %0d", trims));
    repeat (100) @(posedge ref_clk);
    #1;
    check(lock, "lock holds");

    // standby holds the codes and the integrator
    @(negedge ref_clk);
    standby = 1'b1;
    // two synchroniser stages, PH_EN a cycle ahead of DCO_EN, then the clock stops
    repeat (3) @(posedge ref_clk);
    #1;
    check(!ph_en && dco_en, "PH_EN falls a cycle ahead of DCO_EN");
    repeat (2) @(posedge ref_clk);
    #1;
    held_band = band;
    held_integrator = dut.integrator;
    check(bias_en && !dco_en && !div_run && !tdc_en && !ph_en && !lock, "standby keeps the bias and drops the other enables and LOCK");
    check(dut.core_clk == 1'b0, "logic clock gated in standby");
    drift_factor = 1.01;
    repeat (20) @(posedge ref_clk);
    #1;
    check(band == held_band && dut.integrator == held_integrator, "band and integrator held in standby");

    // warm exit after a 1 % drift: wake wait, baseline, preload and the boosted loop
    @(negedge ref_clk);
    standby = 1'b0;
    @(posedge dco_en);
    first = cycle;
    #1;
    check(fine == (held_integrator + 512) >> 10, $sformatf("FINE from the held integrator, %0d", fine));
    @(posedge div_run);
    check(cycle - first == dut.reg_block.WAKE_WAIT_RESET,
          $sformatf("divider released %0d cycles after DCO_EN", cycle - first));
    @(posedge ph_en);
    #1;
    $display("warm exit: preload moves FINE from %0d to %0d at cycle %0d", (held_integrator + 512) >> 10, fine,
             cycle - first);
    check(fine < ((held_integrator + 512) >> 10) - 20, "preload lowers FINE for a faster DCO");
    wait_for_lock(400, taken);
    $display("warm exit: lock %0d cycles after DCO_EN", cycle - first);
    check(taken > 0 && cycle - first < 150, "warm exit locks within 150 cycles");
    check(trims == 1, "warm exit without a trim");

    // a RATIO write in lock: pending, band search with the divider stopped, lock again
    write_register(ADDR_RATIO, 16'd1);
    @(posedge ref_clk);
    #1;
    check(!lock && ratio == 2'd1 && !div_run, $sformatf("RATIO taken with the divider stopped, lock %b", lock));
    read_register(ADDR_STATUS, value);
    check(!value[5] && !value[4] && value[11:8] == 4'd7, $sformatf("STATUS in the new search %b", value));
    wait_for_lock(3000, taken);
    $display("RATIO 1: lock after %0d cycles in band %0d, FINE %0d", taken, band, fine);
    check(taken > 0 && band == 12, $sformatf("RATIO 1 locks in band 12, got %0d", band));

    // a gated ring too slow for the trim window fails twice and sets CAL_FAIL
    standby = 1'b1;
    rst_n = 1'b0;
    repeat (2) @(posedge ref_clk);
    rst_n = 1'b1;
    stage_delay = 30.0;
    trims = 0;
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    standby = 1'b0;
    wait_for_fail(400, taken);
    check(taken > 0 && trims == 2, $sformatf("CAL_FAIL after %0d cycles and %0d trims", taken, trims));
    held_band = band;
    repeat (50) @(posedge ref_clk);
    #1;
    check(cal_fail && !lock && band == held_band && !div_run, "CAL_FAIL holds the codes with LOCK low");
    read_register(ADDR_STATUS, value);
    check(value[1] && !value[0] && value[11:8] == 4'd11, $sformatf("STATUS after the failure %b", value));
    // targets near the ends of the band range: the first trial band runs at twice the target
    // period (every reading busy and late) or at half of it (the first DIV edge before the PFD is armed)
    cold_lock_case(0.67, 2);
    cold_lock_case(2.65, 30);

    stage_delay = 12.0;
    drift_factor = 1.0;
    use_bands = 1'b0;
  endtask

  task automatic cold_lock_case(input real scale, input integer expected_band);
    integer taken;
    standby = 1'b1;
    rst_n = 1'b0;
    repeat (2) @(posedge ref_clk);
    rst_n = 1'b1;
    stage_delay = 12.0;
    drift_factor = scale;
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    standby = 1'b0;
    wait_for_lock(3000, taken);
    $display("DCO scaled by %.2f: lock after %0d cycles in band %0d, FINE %0d", scale, taken, band, fine);
    check(taken > 0 && band == expected_band && !cal_fail,
          $sformatf("DCO scaled by %.2f locks in band %0d, got %0d", scale, expected_band, band));
  endtask

  initial begin
    logic [15:0] value;
    real         mean_width;
    integer      late_windows;
    integer      first_fine;

    // reset asserted from X at time 0, so the asynchronous reset acts at once
    rst_n = 1'b0;

    // reset holds every output low and known
    repeat (3) @(posedge ref_clk);
    #1;
    check({bias_en, dco_en, ph_en, div_run, tdc_en, tdc_trim, lock, cal_fail} == 8'd0 && tdc_reset,
          "enables low and TDC_RESET high in reset");

    // ring phase and position, hand-worked
    rst_n = 1'b1;
    decode_case(7'b0101010,  0,  0,   0, "reset state");
    decode_case(7'b0101011,  1,  1,   1, "p 1");
    decode_case(7'b0101001,  1,  2,   2, "p 2");
    decode_case(7'b0101101,  1,  3,   3, "p 3");
    decode_case(7'b0100101,  1,  4,   4, "p 4");
    decode_case(7'b0110101,  1,  5,   5, "p 5");
    decode_case(7'b0010101,  1,  6,   6, "p 6");
    decode_case(7'b1010101,  1,  7,   7, "p 7");
    decode_case(7'b1010100,  1,  8,   8, "p 8");
    decode_case(7'b1010110,  1,  9,   9, "p 9");
    decode_case(7'b1010010,  1, 10,  10, "p 10");
    decode_case(7'b1011010,  1, 11,  11, "p 11");
    decode_case(7'b1001010,  1, 12,  12, "p 12");
    decode_case(7'b1101010,  1, 13,  13, "p 13");
    decode_case(7'b0101010,  1,  0,  14, "one ring cycle");
    decode_case(7'b0101000,  1,  2,  16, "p 2, s0's tap not yet over its threshold");
    decode_case(7'b1010111,  6,  9,  79, "p 9, s0's tap not yet under its threshold");
    decode_case(7'b0101011,  6,  1,  71, "p 1 after five cycles");
    decode_case(7'b0101101, 63,  3, 871, "p 3 with the count at 63");
    decode_case(7'b1010100,  0,  8, 890, "p 8 with the count wrapped");
    decode_case(7'b0101011,  0,  1, 883, "p 1 with the count wrapped");
    decode_case(7'b1101010,  0, 13, 895, "last position");
    decode_case(7'b0101010,  0,  0,   0, "position 896 wraps to 0");

    // differences and scaled error, gain 3177 for N_ref 330
    difference_case(100, 108, 1'b1,   8,   24, "8 stages late");
    difference_case(100, 108, 1'b0,   8,  -25, "8 stages early");
    difference_case(890, 901, 1'b0,  11,  -35, "wrap through 896");
    difference_case(100, 430, 1'b1, 330, 1023, "a whole period");
    difference_case(5,     5, 1'b1,   0,    0, "no stages");
    @(posedge ref_clk);
    unit_busy = 1'b1;
    @(negedge ref_clk);
    #1;
    check(unit_error == 512, $sformatf("busy reading gives 512, got %0d", unit_error));
    @(posedge ref_clk);
    unit_sign = 1'b0;
    @(negedge ref_clk);
    #1;
    check(unit_error == 512, $sformatf("busy early reading without its sign gives 512, got %0d", unit_error));
    unit_busy_signed = 1'b1;
    #1;
    check(unit_error == -512, $sformatf("busy early reading with its sign gives -512, got %0d", unit_error));
    @(posedge ref_clk);
    unit_sign = 1'b1;
    @(negedge ref_clk);
    #1;
    check(unit_error == 512, $sformatf("busy late reading with its sign gives 512, got %0d", unit_error));
    unit_busy_signed = 1'b0;
    unit_busy = 1'b0;

    // gain from N_ref
    divider_case(330, 3177);
    divider_case(333, 3148);
    divider_case(1023, 1025);
    divider_case(17, 61680);
    divider_case(16, 65535);
    divider_case(0, 65535);

    // registers
    program_presets(330, 10, 256);
    read_register(ADDR_GAINS, value);
    check(value == 16'h0521, $sformatf("GAINS reads %h", value));
    read_register(ADDR_NREF, value);
    check(value == 16'd330, $sformatf("NREF reads %0d", value));
    repeat (8) @(posedge ref_clk);
    read_register(ADDR_GAIN, value);
    check(value == 16'd3177, $sformatf("GAIN reads %0d", value));
    read_register(ADDR_STATUS, value);
    check(value == 16'b1001000, $sformatf("STATUS reads %b", value));
    check(bias_en == 1'b0, "idle in standby");

    // start-up: all enables and the codes, cycle by cycle
    drive_ring(100, 1'b1, 1'b0);
    @(negedge ref_clk);
    standby = 1'b0;
    @(posedge dco_en);
    start_cycle = cycle;
    #1;
    check(bias_en && dco_en && tdc_reset && !div_run && !tdc_en && !ph_en, "bias_en, dco_en and tdc_reset rise together");
    check(fine == 256 && band == 10 && ratio == 2, "codes from the presets at start");
    @(posedge ref_clk);
    #1;
    check(tdc_reset, "tdc_reset high for a second cycle");
    @(posedge ref_clk);
    #1;
    check(!tdc_reset, "tdc_reset low after two cycles");
    @(posedge div_run);
    check(cycle - start_cycle == 4, $sformatf("div_run %0d cycles after dco_en", cycle - start_cycle));
    @(posedge tdc_en);
    check(cycle - start_cycle == 4 && !ref_clk, $sformatf("tdc_en %0d cycles after dco_en", cycle - start_cycle));
    @(posedge ref_clk);

    // baseline reading 100 is discarded, then hand-worked PI steps (Kp 0.75, Ki 1/32)
    @(posedge ref_clk);
    #100;
    check(ph_en, "ph_en once the loop runs");
    check(fine == 256 && dut.integrator == 262144, "baseline reading leaves FINE at the preset");
    reading(114, 1'b1, 1'b0, 271, 262752, "14 stages late");
    reading(114, 1'b1, 1'b0, 238, 261984, "no stages");
    reading(136, 1'b0, 1'b0, 183, 259008, "22 stages early");
    reading(136, 1'b0, 1'b1, 511, 259008, "busy reading holds the integrator at the rail");
    reading(300, 1'b1, 1'b0, 511, 259008, "baseline after busy");
    reading(308, 1'b1, 1'b0, 253, 259008, "on target");

    // beyond a rail FINE clamps and the integrator holds
    for (int i = 0; i < 20; i++)
      reading(308, 1'b1, 1'b1, 511, -1, "repeated busy");
    check(dut.integrator == 259008, $sformatf("integrator held at the high rail, %0d", dut.integrator));
    reading(400, 1'b1, 1'b0, 511, 259008, "baseline before the early run");

    for (int i = 1; i <= 20; i++)
      reading(400 + 300 * i, 1'b0, 1'b0, 0, -1, "300 stages early");
    check(dut.integrator == 259008, $sformatf("integrator held at the low rail, %0d", dut.integrator));
    reading(6414, 1'b1, 1'b0, 268, 259616, "recovery from the low rail");

    // reset in the middle of a run
    #700;
    rst_n = 1'b0;
    #1;
    check({bias_en, dco_en, ph_en, div_run, tdc_en} == 5'd0 && tdc_reset && fine == 0,
          "reset clears enables and codes and sets TDC_RESET at once");
    standby = 1'b1;
    repeat (2) @(posedge ref_clk);
    #700;
    rst_n = 1'b1;

    // closed loop around the behavioural TDC and DCO, 1 % fast at the preset
    use_model = 1'b1;
    program_presets(333, 10, 256);
    repeat (8) @(posedge ref_clk);
    @(negedge ref_clk);
    standby = 1'b0;
    @(posedge ph_en);
    first_fine = fine;
    repeat (600) @(posedge ref_clk);
    #100;
    mean_width = 0.0;
    late_windows = 0;
    for (int i = window_widths.size() - 16; i < window_widths.size(); i++) begin
      mean_width += window_widths[i] / 16.0;
      late_windows += window_signs[i];
    end
    $display("closed loop: FINE %0d to %0d, last 16 windows %.1f ps, %0d late", first_fine, fine,
             mean_width, late_windows);
    check(fine >= 218 && fine <= 228, $sformatf("FINE settles near 223, got %0d", fine));
    check(late_windows == 16, "DIV late in every settled window");
    check(mean_width > 81.75 && mean_width < 105.75,
          $sformatf("settled window %.1f ps, expected 93.75 +- 12", mean_width));

    // standby holds the codes, and a manual exit starts again from the presets
    @(negedge ref_clk);
    standby = 1'b1;
    // two synchroniser stages, PH_EN a cycle ahead of DCO_EN, then the clock stops
    repeat (5) @(posedge ref_clk);
    #1;
    first_fine = fine;
    check(bias_en && !dco_en && !div_run && !tdc_en && !ph_en && tdc_reset && !tdc_trim,
          "standby keeps the bias and TDC_RESET and drops every other enable");
    check(dut.core_clk == 1'b0 && dut.clock_enable == 1'b0, "logic clock gated in standby");
    repeat (4) @(posedge ref_clk);
    #1;
    check(first_fine == 256 && fine == 256 && band == 10, $sformatf("manual standby shows the presets, FINE %0d", fine));
    @(negedge ref_clk);
    standby = 1'b0;
    @(posedge dco_en);
    #1;
    check(fine == 256 && band == 10 && tdc_reset && !div_run, "manual exit reloads the presets");
    repeat (3) @(posedge ref_clk);
    #1;
    check(!div_run, "manual exit waits RELEASE cycles");
    @(posedge ref_clk);
    #1;
    check(div_run, "manual exit releases the divider");

    register_checks();
    calibration_checks();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish_and_return((failures != 0 || unknown_outputs != 0) ? 1 : 0);
  end

endmodule
