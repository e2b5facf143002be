`timescale 1ns/1ps

module tdc_trim (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       sample_busy,
  input  logic [9:0] stages,
  output logic       take,
  output logic [9:0] n_ref_measured,
  output logic       n_ref_valid,
  output logic       done,
  output logic       fail
);

  // the gated ring gives 282 (ss_hot) to 528 (ff_cold) stages in one REF period
  // and the window leaves about 30 % on each side; a count that wraps the 896
  // positions of the ring and counter reads 896 short, below NREF_MIN
  localparam logic [9:0] NREF_MIN = 10'd200;
  localparam logic [9:0] NREF_MAX = 10'd700;
  localparam int WINDOWS = 8;
  localparam logic [4:0] CYCLE_LIMIT = 5'd24;

  logic        based;
  logic        open_window;
  logic [3:0]  windows;
  logic [12:0] sum;
  logic [4:0]  cycles;
  logic        closing;
  logic        out_of_window;
  logic [12:0] sum_next;

  assign closing = enable && based && open_window && !sample_busy;
  assign out_of_window = stages < NREF_MIN || stages > NREF_MAX;
  assign sum_next = sum + {3'd0, stages};

  // first quiet sample is the baseline, then every window that closes is counted
  assign take = enable && (!based ? !sample_busy : closing);
  assign done = closing && (out_of_window || windows == 4'(WINDOWS - 1))
             || enable && cycles == CYCLE_LIMIT;
  assign fail = closing && out_of_window || enable && cycles == CYCLE_LIMIT;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      based          <= 1'b0;
      open_window    <= 1'b0;
      windows        <= 4'd0;
      sum            <= 13'd0;
      cycles         <= 5'd0;
      n_ref_measured <= 10'd0;
      n_ref_valid    <= 1'b0;
    end else if (!enable) begin
      based       <= 1'b0;
      open_window <= 1'b0;
      windows     <= 4'd0;
      sum         <= 13'd0;
      cycles      <= 5'd0;
    end else begin
      cycles <= cycles + 5'd1;
      if (!based)
        based <= !sample_busy;
      else if (sample_busy)
        open_window <= 1'b1;
      else if (open_window) begin
        open_window <= 1'b0;
        windows     <= windows + 4'd1;
        sum         <= sum_next;
        if (windows == 4'(WINDOWS - 1) && !out_of_window) begin
          n_ref_measured <= 10'((sum_next + 13'd4) >> 3);
          n_ref_valid    <= 1'b1;
        end
      end
    end

endmodule
