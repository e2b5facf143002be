`timescale 1ns/1ps

module lock_detect (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               update,
  input  logic signed [18:0] error,
  output logic               lock,
  output logic               gained,
  output logic               lost
);

  localparam logic signed [18:0] LOCK_WINDOW = 19'sd8;
  localparam logic signed [18:0] LOSS_LIMIT = 19'sd64;
  localparam logic [5:0] LOCK_CYCLES = 6'd32;
  localparam logic [2:0] LOSS_CYCLES = 3'd4;

  logic [5:0] settled_count;
  logic [2:0] excess_count;
  logic       in_window;
  logic       out_of_limit;

  assign in_window = error >= -LOCK_WINDOW && error <= LOCK_WINDOW;
  assign out_of_limit = error < -LOSS_LIMIT || error > LOSS_LIMIT;

  assign gained = enable && update && !lock && in_window && settled_count == LOCK_CYCLES - 6'd1;
  assign lost = enable && update && lock && out_of_limit && excess_count == LOSS_CYCLES - 3'd1;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      lock    <= 1'b0;
      settled_count  <= 6'd0;
      excess_count <= 3'd0;
    end else if (!enable) begin
      lock    <= 1'b0;
      settled_count  <= 6'd0;
      excess_count <= 3'd0;
    end else if (update) begin
      settled_count  <= (in_window && !lock && !gained) ? settled_count + 6'd1 : 6'd0;
      excess_count <= (out_of_limit && lock && !lost) ? excess_count + 3'd1 : 3'd0;
      if (gained)
        lock <= 1'b1;
      else if (lost)
        lock <= 1'b0;
    end

endmodule
