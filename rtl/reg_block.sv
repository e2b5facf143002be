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
  input  logic        codes_valid,
  input  logic        standby_synced,
  input  logic [3:0]  state,
  input  logic [8:0]  fine,
  input  logic [4:0]  band,
  input  logic [15:0] gain,
  input  logic [7:0]  gain_scale,
  input  logic        ratio_take,

  output logic [4:0]  band_preset,
  output logic [8:0]  fine_preset,
  output logic [1:0]  ratio_setting,
  output logic        ratio_pending,
  output logic [9:0]  n_ref,
  output logic [9:0]  target,
  output logic [3:0]  kp_shift_a,
  output logic [3:0]  kp_shift_b,
  output logic [3:0]  ki_shift_c,
  output logic [3:0]  ki_shift_d,
  output logic [3:0]  release_delay,
  output logic        manual,
  output logic [7:0]  boost_cycles,
  output logic [7:0]  wake_wait,
  output logic [7:0]  bias_wait,
  output logic [9:0]  gain_target
);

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

  // Reset values at the loop's design point. The model and the benches parse these
  // lines, so their names and the sized decimal form must stay.
  localparam logic [3:0] KP_SHIFT_A_RESET = 4'd1;
  localparam logic [3:0] KP_SHIFT_B_RESET = 4'd3;
  localparam logic [3:0] KI_SHIFT_C_RESET = 4'd5;
  localparam logic [3:0] KI_SHIFT_D_RESET = 4'd0;
  localparam logic [7:0] BOOST_CYCLES_RESET = 8'd40;
  localparam logic [7:0] BIAS_WAIT_RESET = 8'd25;
  localparam logic [7:0] WAKE_WAIT_RESET = 8'd10;
  localparam logic [9:0] GAIN_TARGET_RESET = 10'd85;

  logic writing;

  assign writing = reg_write && reg_addr == ADDR_RATIO;

  // writable registers
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      band_preset   <= 5'd16;
      fine_preset   <= 9'd256;
      ratio_setting <= 2'd2;
      n_ref         <= 10'd330;
      target        <= 10'd24;
      kp_shift_a    <= KP_SHIFT_A_RESET;
      kp_shift_b    <= KP_SHIFT_B_RESET;
      ki_shift_c    <= KI_SHIFT_C_RESET;
      ki_shift_d    <= KI_SHIFT_D_RESET;
      release_delay <= 4'd4;
      manual        <= 1'b0;
      boost_cycles  <= BOOST_CYCLES_RESET;
      wake_wait     <= WAKE_WAIT_RESET;
      bias_wait     <= BIAS_WAIT_RESET;
      gain_target   <= GAIN_TARGET_RESET;
    end else if (reg_write) begin
      case (reg_addr)
        ADDR_BAND:    band_preset   <= reg_wdata[4:0];
        ADDR_FINE:    fine_preset   <= reg_wdata[8:0];
        ADDR_RATIO:   ratio_setting <= reg_wdata[1:0];
        ADDR_NREF:    n_ref         <= reg_wdata[9:0];
        ADDR_TARGET:  target        <= reg_wdata[9:0];
        ADDR_GAINS:   {ki_shift_d, ki_shift_c, kp_shift_b, kp_shift_a} <= reg_wdata;
        ADDR_RELEASE:
          if (reg_wdata[3:0] >= 4'd2)
            release_delay <= reg_wdata[3:0];
        ADDR_CONTROL: manual        <= reg_wdata[0];
        ADDR_BOOST:
          if (reg_wdata[7:0] != 8'd0)
            boost_cycles <= reg_wdata[7:0];
        ADDR_WAITS:   {wake_wait, bias_wait} <= reg_wdata;
        ADDR_GAIN_TARGET:
          if (reg_wdata[9:0] != 10'd0)
            gain_target <= reg_wdata[9:0];
        default: ;
      endcase
    end

  // a write in the cycle the sequencer takes the ratio keeps the flag, so the
  // newer value is taken at the next safe point
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      ratio_pending <= 1'b0;
    else if (writing && reg_wdata[1:0] != ratio_setting)
      ratio_pending <= 1'b1;
    else if (ratio_take)
      ratio_pending <= 1'b0;

  // read back
  always_comb
    case (reg_addr)
      ADDR_BAND:        reg_rdata = {11'd0, band_preset};
      ADDR_FINE:        reg_rdata = {7'd0, fine_preset};
      ADDR_RATIO:       reg_rdata = {14'd0, ratio_setting};
      ADDR_NREF:        reg_rdata = {6'd0, n_ref};
      ADDR_TARGET:      reg_rdata = {6'd0, target};
      ADDR_GAINS:       reg_rdata = {ki_shift_d, ki_shift_c, kp_shift_b, kp_shift_a};
      ADDR_RELEASE:     reg_rdata = {12'd0, release_delay};
      ADDR_CONTROL:     reg_rdata = {15'd0, manual};
      ADDR_STATUS:      reg_rdata = {4'd0, state, 1'b0, standby_synced, ratio_pending, codes_valid,
                                     gain_valid, running, cal_fail, lock};
      ADDR_CODES:       reg_rdata = {2'd0, band, fine};
      ADDR_GAIN:        reg_rdata = gain;
      ADDR_BOOST:       reg_rdata = {8'd0, boost_cycles};
      ADDR_WAITS:       reg_rdata = {wake_wait, bias_wait};
      ADDR_GAIN_TARGET: reg_rdata = {6'd0, gain_target};
      ADDR_MEASURED:    reg_rdata = {8'd0, gain_scale};
      default:          reg_rdata = 16'd0;
    endcase

endmodule
