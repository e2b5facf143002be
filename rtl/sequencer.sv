`timescale 1ns/1ps

module sequencer (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       run_request,
  input  logic       gain_valid,
  input  logic [3:0] release_delay,
  input  logic       sample_busy,
  output logic       bias_en,
  output logic       dco_en,
  output logic       tdc_reset,
  output logic       div_run,
  output logic       tdc_en,
  output logic       ph_en,
  output logic       preset,
  output logic       take,
  output logic       update,
  output logic       running
);

  localparam logic [2:0] IDLE     = 3'd0;
  localparam logic [2:0] START    = 3'd1;
  localparam logic [2:0] ARM      = 3'd2;
  localparam logic [2:0] BASELINE = 3'd3;
  localparam logic [2:0] RUN      = 3'd4;

  logic [2:0] state;
  logic [3:0] cycle;
  logic [3:0] release_cycle;
  logic       rebase;
  logic       tdc_arm;

  // the divider never starts while the TDC is still in reset
  assign release_cycle = (release_delay < 4'd2) ? 4'd2 : release_delay;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      cycle     <= 4'd0;
      rebase    <= 1'b0;
      bias_en   <= 1'b0;
      dco_en    <= 1'b0;
      tdc_reset <= 1'b0;
      div_run   <= 1'b0;
      tdc_arm   <= 1'b0;
      ph_en     <= 1'b0;
    end else if (!run_request) begin
      state     <= IDLE;
      cycle     <= 4'd0;
      rebase    <= 1'b0;
      bias_en   <= 1'b0;
      dco_en    <= 1'b0;
      tdc_reset <= 1'b0;
      div_run   <= 1'b0;
      tdc_arm   <= 1'b0;
      ph_en     <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state     <= START;
          cycle     <= 4'd1;
          bias_en   <= 1'b1;
          dco_en    <= 1'b1;
          tdc_reset <= 1'b1;
        end
        START: begin
          cycle <= cycle + 4'd1;
          if (cycle >= 4'd2)
            tdc_reset <= 1'b0;
          if (cycle >= release_cycle) begin
            div_run <= 1'b1;
            tdc_arm <= 1'b1;
            state   <= ARM;
          end
        end
        ARM:
          state <= BASELINE;
        BASELINE:
          if (!sample_busy && gain_valid) begin
            ph_en <= 1'b1;
            state <= RUN;
          end
        RUN:
          rebase <= sample_busy;
        default:
          state <= IDLE;
      endcase
    end

  // The PFD is armed on the falling edge after the divider's release, so the first window opens
  // on a REF edge. Armed just after a REF edge, it let the first DIV edge open a window that only
  // the next REF edge closed.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n)
      tdc_en <= 1'b0;
    else
      tdc_en <= tdc_arm && run_request;

  // Strobes for the sample taken on the last falling edge. A busy sample means
  // DIV is over half a period late, so the filter gets the largest late error
  // and the next reading is a new baseline.
  always_comb begin
    preset = (state == IDLE);
    running = (state == RUN);
    take = 1'b0;
    update = 1'b0;
    if (run_request) begin
      if (state == BASELINE)
        take = !sample_busy && gain_valid;
      else if (state == RUN) begin
        take = !sample_busy;
        update = sample_busy || !rebase;
      end
    end
  end

endmodule
