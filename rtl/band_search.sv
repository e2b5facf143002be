`timescale 1ns/1ps

module band_search (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               restart,
  input  logic               diff_valid,
  input  logic signed [11:0] diff,
  output logic [4:0]         trial_band,
  output logic [8:0]         trial_fine,
  output logic               last,
  output logic signed [14:0] gain_difference
);

  localparam int SEARCH_BITS = 5;
  localparam int RESTARTS = 4;
  localparam logic [4:0] NEAREST_FIRST = 5'(SEARCH_BITS);
  localparam logic [4:0] GAIN_FIRST = 5'(SEARCH_BITS + 2 * RESTARTS);
  localparam logic [4:0] FINAL = 5'(SEARCH_BITS + 4 * RESTARTS - 1);
  localparam logic [8:0] FINE_MID = 9'd256;
  localparam logic [8:0] FINE_LOW = 9'd128;
  localparam logic [8:0] FINE_HIGH = 9'd384;

  logic [4:0]         index;
  logic [4:0]         band_found;
  logic [13:0]        faster_sum;
  logic [13:0]        slower_sum;
  logic signed [14:0] low_sum;
  logic signed [14:0] high_sum;
  logic [2:0]         bit_index;
  logic [11:0]        magnitude;
  logic [4:0]         band_after;

  assign bit_index = 3'(SEARCH_BITS - 1) - index[2:0];
  assign magnitude = diff < 0 ? 12'(-diff) : 12'(diff);

  // restart schedule
  always_comb begin
    trial_fine = FINE_MID;
    if (index < NEAREST_FIRST)
      trial_band = band_found | (5'd1 << bit_index);
    else if (index < NEAREST_FIRST + 5'(RESTARTS))
      trial_band = band_found;
    else if (index < GAIN_FIRST)
      trial_band = band_found + 5'd1;
    else begin
      trial_band = band_found;
      trial_fine = (index < GAIN_FIRST + 5'(RESTARTS)) ? FINE_LOW : FINE_HIGH;
    end
  end

  // a slow band gives a positive N T_DCO - T_REF, so only a negative one keeps the bit
  assign band_after = (index < NEAREST_FIRST && diff < 0) ? trial_band : band_found;

  assign last = enable && diff_valid && index == FINAL;
  assign gain_difference = low_sum - high_sum;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      index      <= 5'd0;
      band_found <= 5'd0;
      faster_sum <= 14'd0;
      slower_sum <= 14'd0;
      low_sum    <= 15'sd0;
      high_sum   <= 15'sd0;
    end else if (!enable || restart) begin
      index      <= 5'd0;
      band_found <= 5'd0;
      faster_sum <= 14'd0;
      slower_sum <= 14'd0;
      low_sum    <= 15'sd0;
      high_sum   <= 15'sd0;
    end else if (diff_valid && index != FINAL) begin
      band_found <= band_after;
      index      <= index + 5'd1;

      // the slowest band has no slower neighbour to compare
      if (index == NEAREST_FIRST - 5'd1 && band_after == 5'd31)
        index <= GAIN_FIRST;

      if (index >= NEAREST_FIRST && index < GAIN_FIRST) begin
        if (index < NEAREST_FIRST + 5'(RESTARTS))
          faster_sum <= faster_sum + {2'd0, magnitude};
        else
          slower_sum <= slower_sum + {2'd0, magnitude};
      end

      if (index == GAIN_FIRST - 5'd1 && slower_sum + {2'd0, magnitude} < faster_sum)
        band_found <= band_found + 5'd1;

      if (index >= GAIN_FIRST) begin
        if (index < GAIN_FIRST + 5'(RESTARTS))
          low_sum <= low_sum + 15'(diff);
        else
          high_sum <= high_sum + 15'(diff);
      end
    end else if (diff_valid) begin
      high_sum <= high_sum + 15'(diff);
    end

endmodule
