// ---------------------------------------------------------------------------------------------
// pll_ctrl_reset_tb.sv  unknown output bits of pll_ctrl after reset
// ---------------------------------------------------------------------------------------------
// Counts x/z bits on every output, every register read included, in reset with no clock edge,
// then for a few clocks after reset with known inputs. Prints "reset_unknown_bits = N".
`timescale 1ns/1ps

module pll_ctrl_reset_tb;

  logic        clk = 1'b0, rst_n, bb = 1'b0, div_clk = 1'b0, reg_we = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [5:0]  band;
  logic [10:0] fine;
  logic [4:0]  n;
  logic        div_rst, en, byp, lock, gear, cal_done, cal_fail;

  pll_ctrl dut (.*);

  int unknown = 0;

  function automatic int count_unknown(input logic [63:0] bits);
    int c = 0;
    for (int i = 0; i < 64; i++) if ($isunknown(bits[i])) c++;
    return c;
  endfunction

  // every output bit, and the read-back of all sixteen addresses
  task automatic sweep(input string label);
    int earlier;
    earlier = unknown;
    unknown += count_unknown({27'd0, band, fine, n, div_rst, en, byp, lock, gear, cal_done, cal_fail});
    for (int a = 0; a < 16; a++) begin
      reg_addr = a[3:0];
      #1;
      unknown += count_unknown({48'd0, reg_rdata});
    end
    if (unknown != earlier) $display("%0d unknown bits %s", unknown - earlier, label);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #2 sweep("in reset, no clock edge");
    repeat (2) begin #10 clk = 1'b1; #10 clk = 1'b0; end
    sweep("in reset, clock running");
    rst_n = 1'b1;
    for (int k = 0; k < 8; k++) begin
      #5 div_clk = 1'b1; #1 div_clk = 1'b0;
      #4 clk = 1'b1; #1;
      sweep($sformatf("after clock %0d", k + 1));
      #9 clk = 1'b0;
    end
    $display("reset_unknown_bits = %0d", unknown);
    $finish;
  end

endmodule
