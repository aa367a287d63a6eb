// ---------------------------------------------------------------------------------------------
// pll_ctrl_tb.sv  self-checking Icarus bench of the loop filter and its sequence
// ---------------------------------------------------------------------------------------------
// Presets go in through the register port with a step preload, so calibration is skipped and
// drift tracking is off. Every update of the filter is checked against a reference model written
// from its equations. Prints "N passed, N failed" and ends with $fatal on a failure.
`timescale 1ns/1ps

module pll_ctrl_tb;

  localparam real TREF = 20.0;               // reference period, ns
  localparam int  WAIT = 8;                  // bias wait: the six preset writes land inside it

  logic        clk = 1'b0, rst_n, bb = 1'b0;     // rst_n unknown until power-up reset
  logic        div_clk = 1'b0, reg_we = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0, reg_rdata;
  logic [4:0]  n_set = 5'd20;
  logic [5:0]  preset_band = 6'd37;
  logic [10:0] preset_fine = 11'd1024;
  logic [18:0] preset_int = 19'(1024 << 8);
  logic [9:0]  shift_at = 10'd0;
  logic [2:0]  alpha1 = 3'd2, rho1 = 3'd1, alpha2 = 3'd1, rho2 = 3'd2;
  logic [5:0]  band;
  logic [10:0] fine;
  logic [4:0]  n;
  logic        div_rst, en, byp, lock, gear, cal_done, cal_fail;

  pll_ctrl #(.BIAS_WAIT(WAIT)) dut (.*);

  int passed = 0, failed = 0;

  // Icarus 13 can report $isunknown of a concatenation of known output nets as unknown: the
  // reduction XOR is x exactly when a bit is x or z.
  function automatic bit known(input logic [63:0] bits);
    return (^bits) !== 1'bx;
  endfunction

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0t ns: %s (fine %0d I %0d.%0d/256 gear %0d)", $time, what, fine,
               dut.integ >> 8, dut.integ & 8'hff, gear);
    end
  endtask

  // ------------------------------------------------------------------ reference model
  // The filter's equations, written independently of the RTL's arithmetic.
  longint m_i;        // integrator in 1/256 LSB
  int     m_fine, m_cnt;
  bit     m_gear, m_last_bb;

  function automatic void model_load();
    m_i = {preset_fine, preset_int[7:0]}; m_fine = preset_fine; m_cnt = 0; m_gear = 0; m_last_bb = 0;
  endfunction

  function automatic void model_update(input bit b);
    int s, a, r, s_last;
    bit shift;
    s      = b ? -1 : 1;
    s_last = m_last_bb ? -1 : 1;
    shift  = !m_gear && shift_at != 0 && m_cnt == shift_at;
    a      = (m_gear || shift) ? alpha2 : alpha1;
    r      = (m_gear || shift) ? rho2 : rho1;
    m_i    = m_i + s * (256 >> r);
    if (shift) m_i = m_i + ((1 << alpha1) - (1 << alpha2)) * s_last * 256;
    if (m_i < 0) m_i = 0;
    if (m_i > (2048 * 256 - 1)) m_i = 2048 * 256 - 1;
    m_fine = int'(m_i / 256) + s * (1 << a);
    if (m_fine < 0) m_fine = 0;
    if (m_fine > 2047) m_fine = 2047;
    if (shift) m_gear = 1;
    if (m_cnt < 1023) m_cnt++;
    m_last_bb = b;
  endfunction

  // ------------------------------------------------------------------ stimulus helpers
  always #(TREF / 2) clk = ~clk;

  // Present a sign half a period before the clk edge (as the detector does), take the edge,
  // and let the outputs settle.
  task automatic cycle(input bit b);
    @(negedge clk);
    bb = b;
    @(posedge clk);
    #1;
  endtask

  // The preset writes, one a clock from the first edge after reset: N with drift tracking off,
  // gains, shift count, band with the integrator's fraction, fine, and the step preload.
  function automatic logic [19:0] preset_write(input int k);
    case (k)
      0:       return {4'd0, 5'd0, 3'b001, 3'd0, n_set};
      1:       return {4'd1, 4'd0, rho2, alpha2, rho1, alpha1};
      2:       return {4'd2, 6'd0, shift_at};
      3:       return {4'd5, preset_int[7:0], 2'b00, preset_band};
      4:       return {4'd6, 5'd0, preset_fine};
      default: return {4'd8, 3'd7, 13'd1970};
    endcase
  endfunction

  // Reset, check the reset values with the clock running, release, write the presets in the bias
  // wait, go through the skipped decision (given a sign that must be ignored), load the model.
  task automatic start(input string name);
    logic [19:0] w;
    @(negedge clk);
    rst_n = 1'b0;
    #1;
    check(known({band, fine, n, div_rst, en, byp, lock, gear, cal_done, cal_fail, reg_rdata}),
          {name, ": no unknown bit in reset"});
    check(en == 1 && byp == 1 && div_rst == 1 && gear == 0 && lock == 0, {name, ": reset levels"});
    check(band == 6'd32 && fine == 11'd1024 && n == 5'd20, {name, ": reset codes"});
    repeat (2) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    for (int k = 0; k < 6; k++) begin
      w = preset_write(k);
      reg_we = 1'b1; reg_addr = w[19:16]; reg_wdata = w[15:0];
      @(posedge clk); #1;
      check(en == 1 && byp == 1 && div_rst == 1, {name, ": bias wait holds byp and div_rst"});
      @(negedge clk);
      reg_we = 1'b0;
    end
    repeat (WAIT - 6) begin
      @(posedge clk); #1;
      check(byp == 1 && div_rst == 1, {name, ": bias wait holds byp and div_rst"});
    end
    @(posedge clk); #1;                                  // edge WAIT + 1: release
    check(byp == 0 && div_rst == 0 && cal_done == 1, {name, ": release at the end of the bias wait"});
    check(fine == preset_fine && band == preset_band && n == n_set, {name, ": presets at release"});
    cycle(1'b1);                                         // decision at R0: skipped
    check(fine == preset_fine && dut.integ == {preset_fine, preset_int[7:0]}, {name, ": first decision skipped"});
    model_load();
  endtask

  // One filter update, checked against the model.
  task automatic step(input bit b, input string name);
    model_update(b);
    cycle(b);
    check(fine == 11'(m_fine) && dut.integ == 19'(m_i) && gear == m_gear, {name, ": model"});
  endtask

  int f_before;
  int seed = 12345;
  bit b, b_prev;
  int expect_move;

  initial begin
    // ---------------------------------------------------------------- power-up reset, no clock edge
    #1 rst_n = 1'b0;
    #2;
    check(known({band, fine, n, div_rst, en, byp, lock, gear, cal_done, cal_fail, reg_rdata}),
          "no unknown bit at power-up reset");
    check(en == 1 && byp == 1 && div_rst == 1 && gear == 0 && lock == 0, "power-up reset levels");
    check(band == 6'd32 && fine == 11'd1024 && n == 5'd20, "power-up reset codes");

    // ---------------------------------------------------------------- steps in both gears,
    // equal signs across the shift. alpha1 = 2 (4 LSB), rho1 = 1 (1/2), alpha2 = 1, rho2 = 2.
    preset_int = 19'((1024 << 8) + 128);                // 1024.5
    shift_at = 10'd4;
    start("steps");
    step(0, "steps"); check(dut.integ == 19'(1025 << 8) && fine == 11'd1029, "acquisition: +1/2 integral, +4 proportional");
    step(1, "steps"); check(dut.integ == 19'((1024 << 8) + 128) && fine == 11'd1020, "acquisition: -1/2 integral, -4 proportional");
    step(0, "steps");
    step(0, "steps"); check(fine == 11'd1029 && gear == 0, "last acquisition update");
    f_before = fine;
    step(0, "steps");
    check(gear == 1, "gear shifts after shift_at updates");
    check(dut.integ == 19'((1027 << 8) + 192), "shift: I + 1/4 + (4 - 2) LSB");
    check(fine == f_before, "equal signs across the shift: fine unchanged");
    step(1, "steps"); check(dut.integ == 19'((1027 << 8) + 128) && fine == 11'd1025, "tracking: -1/4 integral, -2 proportional");
    step(1, "steps"); check(dut.integ == 19'((1027 << 8) + 64) && fine == 11'd1025, "tracking: integral carry-free step");
    step(0, "steps"); check(dut.integ == 19'((1027 << 8) + 128) && fine == 11'd1029, "tracking: +1/4 integral, +2 proportional");

    // ---------------------------------------------------------------- flipped sign at the shift
    start("flip up-down");
    step(0, "flip up-down"); step(1, "flip up-down"); step(0, "flip up-down"); step(0, "flip up-down");
    f_before = fine;
    step(1, "flip up-down");
    check(gear == 1 && int'(fine) - f_before == -4, "flipped sign (+ then -): fine moves by -2 * 2^alpha2");

    preset_int = 19'((1024 << 8) + 128);
    start("flip down-up");
    step(1, "flip down-up"); step(0, "flip down-up"); step(1, "flip down-up"); step(1, "flip down-up");
    f_before = fine;
    step(0, "flip down-up");
    check(gear == 1 && int'(fine) - f_before == 4, "flipped sign (- then +): fine moves by +2 * 2^alpha2");

    // equal negative signs across the shift
    start("equal down");
    step(1, "equal down"); step(0, "equal down"); step(1, "equal down"); step(1, "equal down");
    f_before = fine;
    step(1, "equal down");
    check(gear == 1 && fine == f_before, "equal signs (- and -) across the shift: fine unchanged");

    // ---------------------------------------------------------------- saturation at 0
    preset_fine = 11'd2; preset_int = 19'(2 << 8); shift_at = 10'd0;
    start("low rail");
    repeat (12) step(1, "low rail");
    check(fine == 0 && dut.integ == 0, "saturation at 0: fine 0, I 0");
    step(0, "low rail");
    check(fine == 11'd4 && dut.integ == 19'd128, "leaves the low rail without wrapping");

    // ---------------------------------------------------------------- saturation at 2047
    preset_fine = 11'd2046; preset_int = 19'((2046 << 8) + 128);
    start("high rail");
    repeat (12) step(0, "high rail");
    check(fine == 11'd2047 && dut.integ == 19'h7ffff, "saturation at 2047: fine 2047, I at its top");
    step(1, "high rail");
    check(fine == 11'd2043 && dut.integ == 19'h7ffff - 19'd128, "leaves the high rail without wrapping");

    // ---------------------------------------------------------------- shift_at = 0: never shifts
    preset_fine = 11'd1024; preset_int = 19'(1024 << 8);
    start("never");
    for (int k = 0; k < 1100; k++) step(k[0], "never");
    check(gear == 0, "shift_at = 0: no shift in 1100 updates");

    // ---------------------------------------------------------------- other gains
    alpha1 = 3'd3; rho1 = 3'd2; alpha2 = 3'd0; rho2 = 3'd4;
    shift_at = 10'd50;
    preset_int = 19'((1100 << 8) + 37); preset_fine = 11'd1100;
    start("random");
    begin
      for (int k = 0; k < 400; k++) begin
        b = 1'($random(seed) & 1);
        f_before = fine;
        step(b, "random");
        if (k == 50) begin
          // the shift: equal signs keep the word, a flip moves it by 2 * 2^alpha2 (here 2),
          // each up to the integrator's own carry of one LSB
          expect_move = (b == b_prev) ? 0 : (b ? -2 : 2);
          check(gear == 1, "random: shift on update 50");
          check(int'(fine) - f_before - expect_move <= 1 && int'(fine) - f_before - expect_move >= -1,
                "random: word continuous across the shift");
        end
        b_prev = b;
      end
      check(gear == 1, "random: tracking at the end");
    end

    // ---------------------------------------------------------------- asynchronous reset mid-run
    @(negedge clk); #3;
    rst_n = 1'b0; #1;
    check(fine == 11'd1024 && band == 6'd32 && en == 1 && byp == 1 && div_rst == 1 && gear == 0,
          "asynchronous reset mid-cycle");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "pll_ctrl_tb: %0d failed", failed);
    $finish;
  end

endmodule
