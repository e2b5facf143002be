`timescale 1ns/1ps

module reg_block (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,

  input  logic        lock,
  input  logic        cal_fail,
  input  logic        running,
  input  logic        gain_valid,
  input  logic [8:0]  fine,
  input  logic [4:0]  band,
  input  logic [15:0] gain,

  output logic [4:0]  band_preset,
  output logic [8:0]  fine_preset,
  output logic [1:0]  ratio,
  output logic [9:0]  n_ref,
  output logic [9:0]  target,
  output logic [3:0]  kp_shift_a,
  output logic [3:0]  kp_shift_b,
  output logic [3:0]  ki_shift_c,
  output logic [3:0]  ki_shift_d,
  output logic [3:0]  release_delay
);

  localparam logic [3:0] ADDR_BAND    = 4'd0;
  localparam logic [3:0] ADDR_FINE    = 4'd1;
  localparam logic [3:0] ADDR_RATIO   = 4'd2;
  localparam logic [3:0] ADDR_NREF    = 4'd3;
  localparam logic [3:0] ADDR_TARGET  = 4'd4;
  localparam logic [3:0] ADDR_GAINS   = 4'd5;
  localparam logic [3:0] ADDR_RELEASE = 4'd6;
  localparam logic [3:0] ADDR_STATUS  = 4'd8;
  localparam logic [3:0] ADDR_CODES   = 4'd9;
  localparam logic [3:0] ADDR_GAIN    = 4'd10;

  // Reset gains at the loop's design point. The model and the benches parse these
  // four lines, so their names and the sized decimal form must stay.
  localparam logic [3:0] KP_SHIFT_A_RESET = 4'd1;
  localparam logic [3:0] KP_SHIFT_B_RESET = 4'd3;
  localparam logic [3:0] KI_SHIFT_C_RESET = 4'd5;
  localparam logic [3:0] KI_SHIFT_D_RESET = 4'd0;

  // writable presets
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      band_preset   <= 5'd16;
      fine_preset   <= 9'd256;
      ratio         <= 2'd2;
      n_ref         <= 10'd330;
      target        <= 10'd24;
      kp_shift_a    <= KP_SHIFT_A_RESET;
      kp_shift_b    <= KP_SHIFT_B_RESET;
      ki_shift_c    <= KI_SHIFT_C_RESET;
      ki_shift_d    <= KI_SHIFT_D_RESET;
      release_delay <= 4'd4;
    end else if (reg_write) begin
      case (reg_addr)
        ADDR_BAND:    band_preset   <= reg_wdata[4:0];
        ADDR_FINE:    fine_preset   <= reg_wdata[8:0];
        ADDR_RATIO:   ratio         <= reg_wdata[1:0];
        ADDR_NREF:    n_ref         <= reg_wdata[9:0];
        ADDR_TARGET:  target        <= reg_wdata[9:0];
        ADDR_GAINS:   {ki_shift_d, ki_shift_c, kp_shift_b, kp_shift_a} <= reg_wdata;
        ADDR_RELEASE: release_delay <= reg_wdata[3:0];
        default: ;
      endcase
    end

  // read back
  always_comb
    case (reg_addr)
      ADDR_BAND:    reg_rdata = {11'd0, band_preset};
      ADDR_FINE:    reg_rdata = {7'd0, fine_preset};
      ADDR_RATIO:   reg_rdata = {14'd0, ratio};
      ADDR_NREF:    reg_rdata = {6'd0, n_ref};
      ADDR_TARGET:  reg_rdata = {6'd0, target};
      ADDR_GAINS:   reg_rdata = {ki_shift_d, ki_shift_c, kp_shift_b, kp_shift_a};
      ADDR_RELEASE: reg_rdata = {12'd0, release_delay};
      ADDR_STATUS:  reg_rdata = {12'd0, gain_valid, running, cal_fail, lock};
      ADDR_CODES:   reg_rdata = {2'd0, band, fine};
      ADDR_GAIN:    reg_rdata = gain;
      default:      reg_rdata = 16'd0;
    endcase

endmodule
