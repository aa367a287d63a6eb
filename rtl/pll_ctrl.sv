// pll_ctrl: ashbang loop filter and start-up sequencer (first loop).
//
// Clocked by clk = refb, the inverted reference: each rising clk comes half a reference period
// after the detector's decision on the rising ref, so a decision reaches the fine code half a
// period after it is taken (the architecture allows at most one period).
//
// This version holds:
//   - the start-up sequence: reset -> bias wait (byp high) -> divider release;
//   - en (dco and bias enable) high from power-up, in reset too: a reset of the controller
//     does not stop the bias or the oscillator; the register block will add the power-down bit;
//   - the proportional-integral bang-bang filter on the detector sign, in two gears;
//   - the gear shift with the continuity term, so the tuning word does not jump;
//   - presets for band, fine, integrator and N, taken from input pins.
// Still to come, each with its own ports: the lock detector (it adds the div_clk input, a Gray
// counter on the divided clock crossed by two flops), the band search and slip-timed frequency
// correction, drift tracking with band hops, and the register block that will replace the
// preset pins.
//
// Sign convention: bb = 1 when the divided edge came first (DCO fast), so s = -1 lowers the
// fine code; bb = 0 gives s = +1.
// Filter, once per reference cycle while running, with the gear's shifts a (alpha) and r (rho):
//   I    <- sat(I + s * 2^(8 - r))                 I: 11 integer + 8 fraction bits, 0 .. 2^19-1
//   fine <- clamp(floor(I / 2^8) + s * 2^a, 0, 2047)
// Gear shift, on the update whose count of earlier updates equals shift_at (shift_at = 0: never):
//   I    <- sat(I + s * 2^(8 - r2) + (2^a1 - 2^a2) * s_last * 2^8),  then a, r = a2, r2
// so for s = s_last the fine code keeps its value (up to the integrator's own carry) and for
// s = -s_last it moves by 2 * 2^a2.

`timescale 1ns/1ps

module pll_ctrl (
  input  logic        clk,          // refb
  input  logic        rst_n,        // asynchronous, active low
  input  logic        bb,           // detector sign: 1 = DCO fast
  input  logic [4:0]  n_set,        // divide ratio N (14..22)
  input  logic [5:0]  preset_band,
  input  logic [10:0] preset_fine,
  input  logic [18:0] preset_int,   // integrator preset, 11 integer + 8 fraction bits
  input  logic [9:0]  shift_at,     // filter updates in the acquisition gear before the shift; 0 = never
  input  logic [6:0]  bias_wait,    // reference cycles from en to the divider release (product: 64)
  input  logic [2:0]  alpha1,       // acquisition proportional step 2^alpha1 LSB
  input  logic [2:0]  rho1,         // acquisition integral step 2^-rho1 LSB
  input  logic [2:0]  alpha2,       // tracking proportional step
  input  logic [2:0]  rho2,         // tracking integral step
  output logic [5:0]  band,
  output logic [10:0] fine,
  output logic [4:0]  n,
  output logic        div_rst,      // divider held while high; released through a flop on ref
  output logic        en,           // dco and bias enable: high (power-down comes with the register block)
  output logic        byp,          // bias filter bypass: high from reset to the end of the bias wait
  output logic        gear          // 0 acquisition, 1 tracking
);

  localparam int unsigned FW = 8;                  // integrator fraction bits
  localparam int unsigned IW = 11 + FW;            // integrator width
  localparam logic [IW-1:0] I_MAX = '1;

  // Sequence. WAIT: bias filter bypassed, divider held, for bias_wait cycles.
  // SKIP: one cycle after the release. div_rst falls on a clk edge; the release flop passes it
  // on the next rising ref (R0), and the detector's decision at R0 still sees the held divider.
  // The divider's first edge comes N DCO periods after the release (plus the release flop's and
  // the divider's delays), i.e. near the next ref edge (R1), so
  // the decision at R0 (read on the first clk after the release) is the only meaningless one:
  // it is skipped, and the filter runs from the decision at R1 on.
  typedef enum logic [1:0] {S_WAIT, S_SKIP, S_RUN} state_t;

  state_t          state;
  logic            run;              // the first clock edge after reset has come
  logic            released;         // end of the bias wait reached: byp and div_rst low
  logic [6:0]      wait_cnt;
  logic [9:0]      upd_cnt;          // filter updates so far, held at its top
  logic            last_bb;          // sign of the previous update (for the continuity term)
  logic [IW-1:0]   integ;
  logic [10:0]     fine_q;
  logic [5:0]      band_q;
  logic [4:0]      n_q;

  // ---------------------------------------------------------------- filter arithmetic
  logic            shift_now;        // this update is the gear shift
  logic            g;                // gear whose gains this update uses
  logic [2:0]      a_sh, r_sh;
  logic signed [IW+3:0] i_unit, i_step, i_cont, i_sum;   // 23 bits signed: I +- 2^8 +- 127 * 2^8
  logic signed [IW+3:0] cont_lsb;                          // (2^a1 - 2^a2), in LSB
  logic [IW-1:0]   i_next;
  logic signed [13:0] p_step, f_sum;                       // floor(I) +- 2^7 at most
  logic [10:0]     f_next;

  assign shift_now = (gear == 1'b0) && (shift_at != '0) && (upd_cnt == shift_at);
  assign g         = gear | shift_now;
  assign a_sh      = g ? alpha2 : alpha1;
  assign r_sh      = g ? rho2 : rho1;

  // integral path: 2^(8 - r) in 1/256 LSB is 2^-r LSB
  assign i_unit   = (IW+4)'(1) <<< (4'(FW) - {1'b0, r_sh});
  assign i_step   = bb ? -i_unit : i_unit;
  assign cont_lsb = ((IW+4)'(1) <<< alpha1) - ((IW+4)'(1) <<< alpha2);
  assign i_cont   = shift_now ? (last_bb ? -(cont_lsb <<< FW) : (cont_lsb <<< FW)) : '0;
  assign i_sum    = $signed({4'b0, integ}) + i_step + i_cont;
  assign i_next   = (i_sum < 0) ? '0 : (i_sum > $signed({4'b0, I_MAX})) ? I_MAX : i_sum[IW-1:0];

  // proportional path on the integer part of the new integrator
  assign p_step = bb ? -(14'sd1 <<< a_sh) : (14'sd1 <<< a_sh);
  assign f_sum  = $signed({3'b0, i_next[IW-1:FW]}) + p_step;
  assign f_next = (f_sum < 0) ? 11'd0 : (f_sum > 14'sd2047) ? 11'd2047 : f_sum[10:0];

  // ---------------------------------------------------------------- registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= S_WAIT;
      run      <= 1'b0;
      released <= 1'b0;
      gear     <= 1'b0;
      wait_cnt <= '0;
      upd_cnt  <= '0;
      last_bb  <= 1'b0;
      integ    <= '0;
      fine_q   <= '0;
      band_q   <= '0;
      n_q      <= '0;
    end else begin
      run     <= 1'b1;
      case (state)
        S_WAIT: begin
          integ  <= preset_int;
          fine_q <= preset_fine;
          band_q <= preset_band;
          n_q    <= n_set;
          if (wait_cnt == bias_wait) begin
            released <= 1'b1;
            state    <= S_SKIP;
          end else begin
            wait_cnt <= wait_cnt + 7'd1;
          end
        end
        S_SKIP: begin
          state <= S_RUN;
        end
        default: begin                     // S_RUN
          integ   <= i_next;
          fine_q  <= f_next;
          last_bb <= bb;
          if (shift_now) gear <= 1'b1;
          if (upd_cnt != '1) upd_cnt <= upd_cnt + 10'd1;
        end
      endcase
    end
  end

  // Every register resets to 0, so a simulator that starts from all-zero state without a reset
  // edge (the cosim build) starts in the reset state too. The bias bypass and the divider reset
  // both end with the bias wait in this version: one flop drives both.
  assign byp     = ~released;
  assign div_rst = ~released;

  // In reset the clock may be stopped: the outputs show the presets until the first edge,
  // which loads the same values into the registers.
  assign fine = run ? fine_q : preset_fine;
  assign band = run ? band_q : preset_band;
  assign n    = run ? n_q    : n_set;
  assign en   = 1'b1;

endmodule
