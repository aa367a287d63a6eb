// ---------------------------------------------------------------------------------------------
// pll_cosim.v  pll_ctrl as one d_cosim instance, presets loaded
// ---------------------------------------------------------------------------------------------
// A Verilator build may reorder a module's ports, so the wrapper has one input vector and one
// output vector, listed most significant bit first in spice/logic_if.spice. Each stays within the
// 32 bits the shim sets and reads with one shift. en leaves inverted (en_n): d_cosim's outputs
// are 0 at the operating point, and the inverter in logic_if then gives the cells en high.
//
// After reset the wrapper writes the presets through the register port, one write a clock, in
// the first six clocks of the bias wait. The step preload sets cal_done, so the logic skips
// calibration and releases the divider after BIAS_WAIT clocks, as the loop bench expects. The
// integrator's integer part is the fine preset: PRESET_INT supplies its fraction bits only.
// Until the writes are done the wrapper puts the presets on the band and fine pins itself, so
// the oscillator never sees the register block's reset band (32) between the operating point
// (codes 0, all plates off) and the presets: a plate switched on and off again there settles
// back over microseconds and would start the loop off its preset frequency.
// The loop decks start from an operating point at which the bias is already settled. With
// BIAS_SETTLED the wrapper keeps byp low as it stands after the bias wait: closing and opening
// the filter switch again would kick vbp, which then relaxes over the filter's microseconds.
`timescale 1ns/1ps

module pll_cosim #(
  parameter integer N_SET       = 20,
  parameter integer PRESET_BAND = 0,
  parameter integer PRESET_FINE = 1024,
  parameter integer PRESET_INT  = 262144,  // 1024.0 in 11.8 bits
  parameter integer SHIFT_AT    = 120,
  parameter integer BIAS_WAIT   = 64,      // at least 4: the step preload must land before it ends
  parameter integer ALPHA1      = 2,
  parameter integer RHO1        = 1,
  parameter integer ALPHA2      = 2,
  parameter integer RHO2        = 2,
  parameter integer STEP_LSB    = 600,     // band step in fine LSB at the hop word, every level up
  parameter integer BIAS_SETTLED = 0       // 1: byp held low, the bias already released
) (
  input  [3:0]  i,   // {clk (refb), rst_n, bb, div_clk}
  output [26:0] o    // {band[5:0], fine[10:0], n[4:0], div_rst, en_n, byp, gear, lock}
);

  wire        clk = i[3];
  wire        rst_n = i[2];
  wire        en;
  reg  [2:0]  step;
  reg  [3:0]  addr;
  reg  [15:0] data;
  wire [15:0] rdata;

  // preset writes: band and fraction, fine, step (cal_done), N, gains, shift
  always @(posedge clk or negedge rst_n)
    if (!rst_n) step <= 3'd0;
    else if (step != 3'd6) step <= step + 3'd1;

  always @(*) begin
    case (step)
      3'd0:    begin addr = 4'd5; data = {PRESET_INT[7:0], 2'b00, PRESET_BAND[5:0]}; end
      3'd1:    begin addr = 4'd6; data = {5'd0, PRESET_FINE[10:0]}; end
      3'd2:    begin addr = 4'd8; data = {3'd7, 1'b0, STEP_LSB[11:0]}; end
      3'd3:    begin addr = 4'd0; data = {5'd0, 3'b101, 3'd0, N_SET[4:0]}; end
      3'd4:    begin addr = 4'd1; data = {4'd0, RHO2[2:0], ALPHA2[2:0], RHO1[2:0], ALPHA1[2:0]}; end
      default: begin addr = 4'd2; data = {6'd0, SHIFT_AT[9:0]}; end
    endcase
  end

  wire [5:0]  band;
  wire [10:0] fine;
  wire        byp;
  wire        loading = step != 3'd6;

  pll_ctrl #(.BIAS_WAIT(BIAS_WAIT)) u_ctrl (
    .clk(clk), .rst_n(rst_n), .bb(i[1]), .div_clk(i[0]),
    .reg_we(loading), .reg_addr(addr), .reg_wdata(data), .reg_rdata(rdata),
    .band(band), .fine(fine), .n(o[9:5]),
    .div_rst(o[4]), .en(en), .byp(byp), .lock(o[0]), .gear(o[1]),
    .cal_done(), .cal_fail()
  );

  assign o[3] = ~en;
  assign o[2] = (BIAS_SETTLED != 0) ? 1'b0 : byp;
  assign o[26:21] = loading ? PRESET_BAND[5:0] : band;
  assign o[20:10] = loading ? PRESET_FINE[10:0] : fine;

endmodule
