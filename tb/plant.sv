`timescale 1ps/1ps

module plant (
  input  logic        ref_clk,
  input  logic [4:0]  band,
  input  logic [15:1] fine_thermometer,
  input  logic [4:0]  fine_binary,
  input  logic        bias_en,
  input  logic        dco_en,
  input  logic        ph_en,
  input  logic        div_run,
  input  logic        tdc_en,
  input  logic        tdc_trim,
  input  logic        tdc_reset,
  input  logic [1:0]  ratio,
  output logic [6:0]  gro_state,
  output logic [5:0]  gro_count,
  output logic        tdc_sign,
  output logic        tdc_busy,
  output logic        div_clk
);

  localparam int BANDS = 32;
  localparam int TABLE_WORDS = 3 * BANDS + 4;
  localparam int RING_MODULUS = 896;
  localparam real PFD_DELAY = 20.0;
  localparam real DIVIDER_LATENCY = 150.0;
  localparam int HISTORY = 16;
  localparam int LOG_WINDOWS = 1024;

  // parameter file, one hex word a line: band frequencies (Hz) at FINE 0, 256 and 511 for bands
  // 0 to 31, then the TDC LSB (as), the reference frequency (Hz), the DCO wake time (fs) and the
  // ring's frequency with PH_EN low over that with PH_EN high (parts per 1e9)
  logic [63:0] words [0:TABLE_WORDS-1];
  real    band_hz [0:3*BANDS-1];
  real    lsb_ps;
  real    ref_period_ps;
  real    wake_ps;
  real    gated_factor;
  real    offset_ps = 0.0;
  bit     loaded = 0;

  // faults and disturbances, set by the bench's tasks
  real        drift = 0.0;
  real        frequency_scale = 1.0;
  real        dac_gain = 1.0;
  real        ring_speed = 1.0;
  logic [15:1] dead_segments = '0;

  initial begin
    string path;
    int offset_fs;
    if (!$value$plusargs("plant=%s", path)) begin
      $display("plant error: no +plant=FILE");
      $finish_and_return(2);
    end
    for (int i = 0; i < TABLE_WORDS; i++)
      words[i] = 'x;
    $readmemh(path, words);
    for (int i = 0; i < TABLE_WORDS; i++)
      if ((^words[i]) === 1'bx || words[i] == 0) begin
        $display("plant error: word %0d of %s is missing or zero", i, path);
        $finish_and_return(2);
      end
    for (int i = 0; i < 3 * BANDS; i++)
      band_hz[i] = real'(words[i]);
    lsb_ps = real'(words[3 * BANDS]) * 1e-6;
    ref_period_ps = 1e12 / real'(words[3 * BANDS + 1]);
    wake_ps = real'(words[3 * BANDS + 2]) * 1e-3;
    gated_factor = real'(words[3 * BANDS + 3]) * 1e-9;
    if ($value$plusargs("tdc_offset_fs=%d", offset_fs))
      offset_ps = offset_fs * 1e-3;
    loaded = 1;
  end

  task automatic set_drift(input real fraction);
    drift = fraction;
  endtask

  task automatic set_frequency_scale(input real factor);
    frequency_scale = factor;
  endtask

  // the DAC adds to the ring's base current, so its gain scales each band's curve about FINE 0
  task automatic set_dac_gain(input real factor);
    dac_gain = factor;
  endtask

  task automatic set_ring_speed(input real factor);
    ring_speed = factor;
  endtask

  task automatic set_dead_segments(input logic [15:1] mask);
    dead_segments = mask;
  endtask

  // DCO

  // quadratic through the band's three points, as the model interpolates
  function automatic real band_frequency(input int index, input real code);
    real f0, f1, f2;
    f0 = band_hz[3 * index];
    f1 = band_hz[3 * index + 1];
    f2 = band_hz[3 * index + 2];
    return f0 * (code - 256.0) * (code - 511.0) / ((0.0 - 256.0) * (0.0 - 511.0))
         + f1 * (code - 0.0) * (code - 511.0) / ((256.0 - 0.0) * (256.0 - 511.0))
         + f2 * (code - 0.0) * (code - 256.0) / ((511.0 - 0.0) * (511.0 - 256.0));
  endfunction

  // DAC code that the live segments and the binary bits make
  function automatic int dac_code(input logic [15:1] thermometer, input logic [4:0] binary);
    int code;
    code = binary;
    for (int i = 1; i <= 15; i++)
      if (thermometer[i] && !dead_segments[i])
        code += 32;
    return code;
  endfunction

  function automatic bit known(input logic [31:0] value);
    return (^value) !== 1'bx;
  endfunction

  // DCO cycles (phase), DIV edges at whole numbers of it
  real dco_phase = 0.0;
  real frequency = 0.0;
  real active_from = 0.0;
  real last_update = 0.0;
  real enabled_at = -1.0;
  real div_target = 0.0;
  bit  divider_running = 0;
  int  div_edges = 0;

  initial div_clk = 1'b0;

  // DCO per ps from the codes at this instant, 0 when off or unknown; the band table holds the
  // ring loaded by the phase path, and it runs faster while PH_EN is low
  function automatic real dco_per_ps();
    real base, load;
    if (!(bias_en === 1'b1 && dco_en === 1'b1))
      return 0.0;
    if (!known({band, fine_thermometer, fine_binary}))
      return 0.0;
    base = band_frequency(band, 0.0);
    load = (ph_en === 1'b1) ? 1.0 : gated_factor;
    return (base + dac_gain * (band_frequency(band, real'(dac_code(fine_thermometer, fine_binary))) - base))
           * frequency_scale * (1.0 + drift) * load * 1e-12;
  endfunction

  // Codes and enables change on REF edges, so the DCO's frequency is constant from one update
  // to the next and the DIV edges of the coming period can be scheduled at once.
  task automatic update();
    real now, horizon, edge_time;
    int n;
    now = $realtime;

    if (frequency > 0.0 && now > active_from)
      dco_phase += frequency * (now - (last_update > active_from ? last_update : active_from));
    last_update = now;

    if (bias_en === 1'b1 && dco_en === 1'b1) begin
      if (enabled_at < 0.0)
        enabled_at = now;
    end else
      enabled_at = -1.0;
    frequency = dco_per_ps();
    active_from = (enabled_at < 0.0) ? now : enabled_at + wake_ps;
    if (active_from < now)
      active_from = now;

    n = 14 + (known({30'd0, ratio}) ? ratio : 2);
    if (div_run === 1'b1) begin
      if (!divider_running) begin
        divider_running = 1;
        div_target = $ceil(dco_phase) + n - 1;
      end
    end else
      divider_running = 0;

    horizon = now + ref_period_ps;
    if (divider_running && frequency > 0.0)
      forever begin
        edge_time = active_from + (div_target - dco_phase) / frequency;
        if (edge_time >= horizon)
          break;
        div_clk <= #(edge_time - now + DIVIDER_LATENCY) 1'b1;
        div_clk <= #(edge_time - now + DIVIDER_LATENCY + 0.5 * n / frequency) 1'b0;
        div_target += n;
        div_edges++;
      end
  endtask

  always @(posedge ref_clk) begin
    #1;
    update();
  end

  // gated ring TDC

  real ring = 0.0;
  real opened = 0.0;
  bit  window = 0;
  bit  up = 0;
  bit  down = 0;
  bit  toggle = 0;
  int  windows = 0;
  real offsets [0:HISTORY-1];
  int  logged = 0;
  real logged_offset [0:LOG_WINDOWS-1];
  real logged_time [0:LOG_WINDOWS-1];

  // {s6..s0} after PHASE transitions from reset, as the taps present the ring
  function automatic logic [6:0] ring_state(input int phase);
    logic [6:0] flipped;
    for (int i = 0; i < 7; i++)
      flipped[i] = (phase <= 7) ? (i < phase) : !(i < phase - 7);
    return flipped ^ 7'b0101010;
  endfunction

  // s0's tap counts its rising edges, which come at transitions 1, 15, 29 and so on
  task automatic show_ring();
    show_position(ring);
  endtask

  task automatic show_position(input real position);
    int transitions;
    transitions = int'($floor(position - RING_MODULUS * $floor(position / RING_MODULUS)));
    gro_state = ring_state(transitions % 14);
    gro_count = 6'(((transitions + 13) / 14) % 64);
  endtask

  task automatic open_window();
    opened = $realtime;
    window = 1;
    tdc_busy = 1'b1;
  endtask

  task automatic close_window();
    if (window) begin
      // the ring runs on for the TDC's window offset while its gate shuts
      if ($realtime - opened + offset_ps > 0.0)
        ring += ($realtime - opened + offset_ps) * ring_speed / lsb_ps;
      ring -= RING_MODULUS * $floor(ring / RING_MODULUS);
      show_ring();
    end
    window = 0;
    tdc_busy = 1'b0;
  endtask

  task automatic record(input real offset);
    offsets[windows % HISTORY] = offset;
    windows++;
    if (logged < LOG_WINDOWS) begin
      logged_offset[logged] = offset;
      logged_time[logged] = $realtime;
      logged++;
    end
  endtask

  function automatic bit phase_run();
    return tdc_en === 1'b1 && tdc_reset !== 1'b1 && tdc_trim !== 1'b1;
  endfunction

  function automatic bit trim_run();
    return tdc_en === 1'b1 && tdc_reset !== 1'b1 && tdc_trim === 1'b1;
  endfunction

  initial begin
    tdc_sign = 1'b0;
    tdc_busy = 1'b0;
    show_ring();
  end

  always @(posedge tdc_reset) begin
    window = 0;
    tdc_busy = 1'b0;
    ring = 0.0;
    show_ring();
  end

  // hold clears the phase flops and the sign, the trim toggle is reset outside trim
  always @(tdc_en, tdc_trim, tdc_reset) begin
    if (!phase_run()) begin
      if (up ^ down)
        close_window();
      up = 0;
      down = 0;
      tdc_sign = 1'b0;
    end
    if (!trim_run()) begin
      if (toggle)
        close_window();
      toggle = 0;
    end
  end

  always @(posedge ref_clk) begin
    #(PFD_DELAY);
    if (trim_run()) begin
      toggle = !toggle;
      if (toggle)
        open_window();
      else
        close_window();
    end else if (phase_run()) begin
      tdc_sign = !down;
      up = 1;
      if (down) begin
        record(opened - $realtime);
        close_window();
        up = 0;
        down = 0;
      end else
        open_window();
    end
  end

  always @(posedge div_clk) begin
    #(PFD_DELAY);
    if (phase_run()) begin
      down = 1;
      if (up) begin
        record($realtime - opened);
        close_window();
        up = 0;
        down = 0;
      end else
        open_window();
    end
  end

  // A window still open when the logic samples shows the ring where it is running, so the
  // taps move just ahead of REF's falling edge.
  always @(posedge ref_clk) begin
    #(ref_period_ps / 2.0 - 5.0);
    if (window)
      show_position(ring + ($realtime - opened) * ring_speed / lsb_ps);
  end

  // mean |t_DIV - t_REF - target| over the last windows, -1 before there are enough
  function automatic real mean_phase_error(input real target_ps);
    real total;
    if (windows < HISTORY)
      return -1.0;
    total = 0.0;
    for (int i = 0; i < HISTORY; i++)
      total += (offsets[i] > target_ps) ? offsets[i] - target_ps : target_ps - offsets[i];
    return total / HISTORY;
  endfunction

  // Time of the window from which the mean |t_DIV - t_REF - target| over every SPAN consecutive
  // windows logged stays within LIMIT_PS, -1 when the last mean is still beyond it. The log starts
  // at clear_log, so the windows of an earlier lock are left out.
  task automatic clear_log();
    logged = 0;
  endtask

  function automatic real settled_time(input real target_ps, input real limit_ps, input int span);
    real total;
    int last_bad;
    if (logged < span)
      return -1.0;
    last_bad = -1;
    for (int last = span - 1; last < logged; last++) begin
      total = 0.0;
      for (int i = last - span + 1; i <= last; i++)
        total += (logged_offset[i] > target_ps) ? logged_offset[i] - target_ps : target_ps - logged_offset[i];
      if (total / span > limit_ps)
        last_bad = last;
    end
    if (last_bad == logged - 1)
      return -1.0;
    return logged_time[(last_bad < 0) ? span - 1 : last_bad + 1];
  endfunction

endmodule
