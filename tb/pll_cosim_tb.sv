// ---------------------------------------------------------------------------------------------
// pll_cosim_tb.sv  the d_cosim wrapper in Icarus, one line a clock
// ---------------------------------------------------------------------------------------------
// Drives the wrapper's input vector as logic_if does: a seeded random sign, one divided edge a
// clock once the divider runs. Prints the sign and count given to each clock edge and the output
// vector after it, for tests/test_logic_cosim.py to compare with the model.
`timescale 1ns/1ps

module pll_cosim_tb;

  parameter integer CYCLES = 200;
  parameter integer SEED   = 5;

  logic        clk = 1'b0, rst_n, bb = 1'b0, div_clk = 1'b0;
  logic [26:0] o;
  int          count = 0, seed = SEED;

  pll_cosim #(.N_SET(18), .PRESET_BAND(15), .PRESET_FINE(914), .PRESET_INT(914 * 256 + 77), .SHIFT_AT(20),
              .BIAS_WAIT(4), .ALPHA1(2), .RHO1(3), .ALPHA2(1), .RHO2(2)) dut (.i({clk, rst_n, bb, div_clk}), .o(o));

  initial begin
    #0.5 rst_n = 1'b0;
    #0.5 $display("reset %b", o);
    #29.2 rst_n = 1'b1;
    #0.8;
    for (int k = 0; k < CYCLES; k++) begin
      bb = 1'($random(seed));
      if (!o[4]) begin
        #2 div_clk = 1'b1;
        #1 div_clk = 1'b0;
        count++;
        #2;
      end else #5;
      #5 clk = 1'b1;
      #1 $display("edge %0d bb %0d count %0d o %b", k + 1, bb, count, o);
      #9 clk = 1'b0;
    end
    $finish;
  end

endmodule
