// pll_cosim: pll_ctrl as one ngspice d_cosim instance (Verilator, built by tools/build_cosim.sh).
//
// A Verilator build may reorder a module's ports, so the wrapper has one input vector and one output
// vector. d_cosim lists a vector's nodes most significant bit first:
//   adut [clk rst_n bb] [band5 .. band0 fine10 .. fine0 n4 .. n0 div_rst en_n byp gear] null dut
// en leaves inverted (en_n), and spice/logic_if.spice drives the pin through an inverter: d_cosim's
// outputs are all 0 at the operating point, before the library is first evaluated, so the
// operating point then sees en high, as the logic has it from power-up.
// The vectors are at most 32 bits wide: the shim sets and reads each bit with a 32-bit shift.
//
// The presets and gains are integer parameters (their low bits are used), set when the library
// is built (verilator -GNAME=VALUE), since 70 more input bits would not fit one vector; the
// register block, once it lands, will load them through the reference-domain register port.
`timescale 1ns/1ps

module pll_cosim #(
  parameter integer N_SET       = 20,
  parameter integer PRESET_BAND = 0,
  parameter integer PRESET_FINE = 1024,
  parameter integer PRESET_INT  = 262144,  // 1024.0 in 11.8 bits
  parameter integer SHIFT_AT    = 120,
  parameter integer BIAS_WAIT   = 64,
  parameter integer ALPHA1      = 2,       // acquisition: 4 LSB
  parameter integer RHO1        = 1,       //              1/2 LSB
  parameter integer ALPHA2      = 1,       // tracking:    2 LSB
  parameter integer RHO2        = 2        //              1/4 LSB
) (
  input  [2:0]  i,   // {clk (refb), rst_n, bb}
  output [25:0] o    // {band[5:0], fine[10:0], n[4:0], div_rst, en_n, byp, gear}
);

  wire en;

  pll_ctrl u_ctrl (
    .clk(i[2]), .rst_n(i[1]), .bb(i[0]),
    .n_set(N_SET[4:0]), .preset_band(PRESET_BAND[5:0]), .preset_fine(PRESET_FINE[10:0]),
    .preset_int(PRESET_INT[18:0]), .shift_at(SHIFT_AT[9:0]), .bias_wait(BIAS_WAIT[6:0]),
    .alpha1(ALPHA1[2:0]), .rho1(RHO1[2:0]), .alpha2(ALPHA2[2:0]), .rho2(RHO2[2:0]),
    .band(o[25:20]), .fine(o[19:9]), .n(o[8:4]),
    .div_rst(o[3]), .en(en), .byp(o[1]), .gear(o[0])
  );

  assign o[2] = ~en;

endmodule
