// ---------------------------------------------------------------------------------------------
// pll_ctrl.sv  loop filter, calibration, lock, drift tracking and registers
// ---------------------------------------------------------------------------------------------
// Clocked by refb, half a reference period after each detector decision. bb = 1 when the divided
// edge came first (DCO fast). Band 0 is the fastest band. model/ctrl.py is the same logic in
// Python, cycle for cycle.

`timescale 1ns/1ps

module pll_ctrl #(
  parameter int BIAS_WAIT = 64               // reference cycles of bias filter bypass after en
) (
  input  logic        clk,                   // refb
  input  logic        rst_n,                 // asynchronous, active low
  input  logic        bb,                    // detector sign, 1 = DCO fast
  input  logic        div_clk,               // divided clock, feeds only the Gray counter
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [5:0]  band,
  output logic [10:0] fine,
  output logic [4:0]  n,
  output logic        div_rst,               // divider held while high, released on the rising ref
  output logic        en,
  output logic        byp,
  output logic        lock,
  output logic        gear,                  // 0 acquisition, 1 tracking
  output logic        cal_done,
  output logic        cal_fail
);

  // ------------------------------------------------------------------------------------------
  // constants
  // ------------------------------------------------------------------------------------------
  localparam int FW = 8;                     // integrator fraction bits
  localparam int IW = 11 + FW;
  localparam logic [IW-1:0] I_MAX = '1;

  localparam logic [3:0] A_CTRL = 4'd0, A_GAIN = 4'd1, A_SHIFT = 4'd2, A_SLIP = 4'd3,
                         A_OFFSET = 4'd4, A_BAND = 4'd5, A_FINE = 4'd6, A_BASE = 4'd7,
                         A_STEP = 4'd8, A_STATUS = 4'd9, A_WORD = 4'd10, A_CAL = 4'd11,
                         A_SLOPE = 4'd12;

  // drift tracking
  localparam logic [15:0] BASE_RESET  = 16'd20000;   // base current in fine LSB, typical dco fit
  localparam logic [11:0] SLOPE_RESET = 12'hF77;     // -137: step per LSB of drift, Q12 (tt, level 0)
  localparam int          HOP_LOW     = 256;         // words at which drift hops are taken
  localparam int          HOP_HIGH    = 1791;
  localparam logic [5:0]  HOP_TIMER   = 6'd32;       // acquisition updates after a hop
  localparam logic [5:0]  BOOST_END   = 6'd17;       // the first 16 of them boosted
  localparam int          PULL_SHIFT  = 2;           // proportional shift over alpha1 from a calibration to the lock flag
  localparam int          BLOCK       = 64;          // updates in a window block
  localparam int          AFTER       = 224;         // hop to the centre of the after window
  localparam int          SLOPE_SPAN  = 64;          // least drift between two measurements for a slope
  localparam logic [8:0]  ZERO_WINDOW = 9'd4;        // a change up to this cycle of a timing is the zero's
  localparam int          ZERO_FIRST  = 1;           // the two events' latencies, cycles
  localparam int          SLIP_FIRST  = 2;
  localparam logic [10:0] NB_GUESS    = 11'd600;     // a typical band step in LSB: the neighbour's first centre
  localparam logic [15:0] SINCE_MAX   = 16'hFFFF;    // no drift reference held

  // each carry level's capacitance step over bit 0's, Q8, and its reciprocal, Q24 (typical dco fit)
  function automatic logic [8:0] level_step(input logic [2:0] level);
    case (level)
      3'd0:    level_step = 9'd256;
      3'd1:    level_step = 9'd296;
      3'd2:    level_step = 9'd319;
      3'd3:    level_step = 9'd364;
      3'd4:    level_step = 9'd369;
      default: level_step = 9'd396;
    endcase
  endfunction

  function automatic logic [16:0] level_inverse(input logic [2:0] level);
    case (level)
      3'd0:    level_inverse = 17'd65536;
      3'd1:    level_inverse = 17'd56680;
      3'd2:    level_inverse = 17'd52593;
      3'd3:    level_inverse = 17'd46091;
      3'd4:    level_inverse = 17'd45467;
      default: level_inverse = 17'd42367;
    endcase
  endfunction

  typedef enum logic [2:0] {S_WAIT, S_OFF, S_SKIP, S_HOLD, S_TIME, S_CALC, S_RUN, S_FAIL} state_t;
  typedef enum logic [2:0] {P_LOAD, P_SEARCH, P_END, P_HOME, P_HOME2, P_NB1, P_NB2, P_RETURN} phase_t;
  typedef enum logic [2:0] {D_INTERP, D_FORM, D_BACK, D_RATE, D_SLOPE} use_t;

  // ------------------------------------------------------------------------------------------
  // divided-clock count: Gray code on div_clk, two flops into the reference domain
  // ------------------------------------------------------------------------------------------
  logic [7:0] div_count, div_gray, sync1, sync2, div_seen;

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      div_count <= '0;
      div_gray  <= '0;
    end else begin
      div_count <= div_count + 8'd1;
      div_gray  <= (div_count + 8'd1) ^ ((div_count + 8'd1) >> 1);
    end
  end

  function automatic logic [7:0] gray_to_binary(input logic [7:0] g);
    gray_to_binary[7] = g[7];
    for (int i = 6; i >= 0; i--) gray_to_binary[i] = gray_to_binary[i+1] ^ g[i];
  endfunction

  assign div_seen = gray_to_binary(sync2);

  // ------------------------------------------------------------------------------------------
  // state
  // ------------------------------------------------------------------------------------------
  // en, byp, div_rst and the sequence state are stored so that all-zero flops are their reset
  // values: a Verilator build in d_cosim starts from zeros and sees no reset edge unless the
  // clock runs during reset.

  // registers of the port
  logic [4:0]  r_n;
  logic        r_off, r_hold, r_drift;        // r_off: power-down, en low
  logic [2:0]  r_a1, r_r1, r_a2, r_r2;
  logic [9:0]  r_shift;
  logic [7:0]  r_near, r_limit;
  logic [9:0]  r_offset;
  logic [5:0]  r_band;
  logic        r_override;
  logic [7:0]  r_frac;
  logic [10:0] r_fine;
  logic [15:0] r_base;
  logic        skip;                         // steps preloaded: calibration skipped

  // hop steps, index level * 2 + direction (1: down)
  logic [11:0]        step [12];             // fine LSB at the hop word
  logic [11:0]        step_known;
  logic signed [15:0] step_drift [12];       // thermometer when measured
  logic signed [11:0] slope [6];             // step per LSB of drift, Q12

  // sequence
  state_t      state;
  phase_t      phase;
  logic [6:0]  wait_cnt;
  logic        bias_done, div_run;
  logic [8:0]  cnt;                          // cycles of a hold or a slip timing
  logic [7:0]  ref_cnt, e_base, e_prev;
  logic [2:0]  bit_i;
  logic [5:0]  band_acc, home_band;
  logic        point;                        // second point of a two-point timing
  logic        bracket;                      // both points slipped, to opposite sides
  logic [10:0] est, w1, w2, w_home;
  logic signed [13:0] w_nb;                  // may lie beyond the rails
  logic [7:0]  p1;
  logic [1:0]  s1;                           // slip direction: 01 fast, 11 slow, 00 none
  logic        ev, ev_zero;                  // a home point's first clean event seen, the zero's
  logic [8:0]  c_ev;                         // cnt at that event
  logic [1:0]  s_slip;                       // the first slip's direction
  logic [1:0]  hops;
  logic [5:0]  nb_band;
  logic [3:0]  cal_index, last_up, last_down;

  // loop
  logic [IW-1:0] integ;
  logic [10:0] fine_q;
  logic [5:0]  band_q;
  logic        gear_q, last_bb;
  logic [9:0]  upd_cnt;
  logic [5:0]  hop_timer;
  logic        pull;                         // after a calibration: boosted until the lock flag
  logic [4:0]  out_cnt, rail_cnt;
  logic [2:0]  a_prev;                       // alpha of the last update
  logic signed [15:0] hop_sum;               // preloads since calibration

  // settled word: 64-update blocks, and the step being relearned after a hop
  logic [5:0]  blk_cnt;
  logic [16:0] blk_acc, blk_a, blk_b;
  logic [2:0]  blk_n;
  logic        rl_on;
  logic [3:0]  rl_index;
  logic [17:0] rl_before, ref_word;          // 128 times the word
  logic [6:0]  rl_dist;
  logic [15:0] rl_count, since;
  logic signed [15:0] rl_drift;

  // lock detector
  logic        lock_q, bb_prev;
  logic [6:0]  stable, changes;
  logic [63:0] history;
  logic [9:0]  run_len;
  logic [5:0]  losses;
  logic        cal_done_q, cal_fail_q;

  // divider
  logic        div_busy;
  logic [5:0]  div_step;
  logic [31:0] div_quo;
  logic [19:0] div_rem;
  logic [19:0] div_den;
  use_t        div_use;
  logic        div_neg;                      // interpolation: the quotient is added to w1
  logic        hop_up;
  logic [2:0]  sl_level;

  // ------------------------------------------------------------------------------------------
  // register writes
  // ------------------------------------------------------------------------------------------
  logic wr_ctrl, wr_step, restart, n_new, power_down, power_up, override_off;

  assign wr_ctrl    = reg_we && reg_addr == A_CTRL;
  assign wr_step    = reg_we && reg_addr == A_STEP;
  // a restart or a new N during the bias wait lets the wait run on
  assign restart    = wr_ctrl && reg_wdata[15] && !r_off && reg_wdata[8] && state != S_WAIT;
  assign n_new      = wr_ctrl && reg_wdata[4:0] != r_n && !r_off && reg_wdata[8] && state != S_WAIT;
  assign power_down = wr_ctrl && !reg_wdata[8];
  assign power_up   = wr_ctrl && reg_wdata[8] && r_off;
  assign override_off = reg_we && reg_addr == A_BAND && !reg_wdata[7] && r_override && state == S_RUN;

  // ------------------------------------------------------------------------------------------
  // slip timing: e = divided edges - reference edges, compared with its value at the release
  // ------------------------------------------------------------------------------------------
  logic [7:0] e, e_diff;
  logic       moved, timed_out, timing_done;
  logic [7:0] limit;
  logic [1:0] s_now, slip_s;
  logic [7:0] p_now;
  logic       home_pt, zero_start, slip_start, zero_end, late_slip;
  logic [8:0] age;
  logic [9:0] p_slip;
  logic [7:0] p_slip_w;

  assign e           = div_seen - ref_cnt;
  assign moved       = e != e_prev;
  assign e_diff      = e - e_base;
  // the second round's points straddle the zero closely: they may wait twice as long
  assign limit       = (phase == P_SEARCH || phase == P_END) ? r_near :
                       (phase == P_HOME2 || phase == P_NB2) ? (r_limit[7] ? 8'd255 : {r_limit[6:0], 1'b0}) : r_limit;
  assign timed_out   = cnt >= 9'd2 && e_diff == '0 && cnt - 9'd1 >= {1'b0, limit};
  assign slip_s      = e_diff == '0 ? 2'b00 : e_diff[7] ? 2'b11 : 2'b01;
  // A point of the home word is timed over half a period between two clean events, so that the
  // divider's restart phase drops out: from the sign's change at the zero (where the phase starts
  // toward it) to the slip, or from the first slip to the sign's next change. The slip is seen two
  // cycles late and the sign at once (ZERO_FIRST, SLIP_FIRST). A point that first slips in the
  // second half of its bound, or whose second event has not come within it, keeps the slip's
  // time from the release, as the neighbour's points do.
  assign home_pt     = phase == P_HOME || phase == P_HOME2;
  assign age         = cnt - c_ev;
  assign zero_start  = home_pt && state == S_TIME && !ev && bb != bb_prev && cnt >= 9'd2 && cnt <= ZERO_WINDOW;
  assign late_slip   = cnt >= 9'd2 && e_diff != '0 && cnt - 9'd1 >= {2'b0, limit[7:1]};
  assign slip_start  = home_pt && state == S_TIME && !ev && !zero_start && cnt >= 9'd2 && e_diff != '0 &&
                       !late_slip;
  assign zero_end    = bb != bb_prev && age >= 9'd2;
  assign p_slip      = {1'b0, age} + 10'(SLIP_FIRST);
  assign p_slip_w    = p_slip[7:0];
  always_comb begin
    if (!home_pt) begin
      timing_done = state == S_TIME && cnt >= 9'd2 && (e_diff != '0 || timed_out);
      s_now       = slip_s;
      p_now       = e_diff == '0 ? limit : 8'(cnt - 9'd1);
    end else if (ev && ev_zero) begin
      timing_done = state == S_TIME && (e_diff != '0 || timed_out);
      s_now       = slip_s;
      p_now       = e_diff == '0 ? limit : age <= 9'(ZERO_FIRST + 1) ? 8'd1 :
                    age - 9'(ZERO_FIRST) > 9'd255 ? 8'd255 : 8'(age - 9'(ZERO_FIRST));
    end else if (ev) begin
      timing_done = state == S_TIME && (zero_end || cnt - 9'd1 >= {1'b0, limit});
      s_now       = s_slip;
      p_now       = !zero_end ? 8'(c_ev - 9'd1) : p_slip < {2'b0, limit} ? p_slip_w : limit;
    end else begin
      timing_done = state == S_TIME && (timed_out || (late_slip && !zero_start));
      s_now       = slip_s;
      p_now       = e_diff == '0 ? limit : 8'(cnt - 9'd1);
    end
  end

  // two-point result: w0 = w1 - (w2 - w1) * s1 * P2 / (s2 * P1 - s1 * P2)
  logic signed [10:0] num_s, den_s;
  logic [10:0]        num_mag, den_mag;
  logic               edge1, edge2;
  logic [1:0]         s1e, s2e;
  logic [8:0]         p1e, p2e;
  logic [10:0]        span;

  // s1 * P2, and s2 * P1 - s1 * P2
  // a point at a rail with no slip holds the zero inside: half its bound, against the other's sign
  assign edge1   = s1 == 2'b00 && s_now != 2'b00 && w1 == 11'd0;
  assign edge2   = s_now == 2'b00 && s1 != 2'b00 && w2 == 11'd2047;
  assign s1e     = edge1 ? (s_now == 2'b11 ? 2'b01 : 2'b11) : s1;
  assign p1e     = edge1 ? {p1, 1'b0} : {1'b0, p1};
  assign s2e     = edge2 ? (s1 == 2'b11 ? 2'b01 : 2'b11) : s_now;
  assign p2e     = edge2 ? {p_now, 1'b0} : {1'b0, p_now};
  assign num_s   = (s1e == 2'b00) ? '0 : (s1e == 2'b11) ? -$signed({2'b0, p2e}) : $signed({2'b0, p2e});
  assign den_s   = ((s2e == 2'b00) ? 11'sd0 : (s2e == 2'b11) ? -$signed({2'b0, p1e}) : $signed({2'b0, p1e})) - num_s;
  assign num_mag = num_s[10] ? 11'(-num_s) : 11'(num_s);
  assign den_mag = den_s[10] ? 11'(-den_s) : 11'(den_s);
  assign span    = w2 - w1;

  // ------------------------------------------------------------------------------------------
  // filter: I <- sat(I + s 2^(8-r) + continuity + hop step), fine <- clamp(I/2^8 + s 2^a)
  // ------------------------------------------------------------------------------------------
  logic        run_upd, loss, lock_set, shift_up, shift_down, hop, up;
  logic        tracking, boost, pulling;
  logic [2:0]  a_sh, r_sh;
  logic signed [IW+4:0] i_unit, i_step, i_cont, i_hop, i_sum, cont_lsb;
  logic [IW-1:0] i_next;
  logic signed [13:0] p_step, f_sum;
  logic [10:0] f_next, i_int;
  logic [11:0] q_word, preload;
  logic signed [14:0] nb_diff;

  assign run_upd    = state == S_RUN && !r_hold && !r_override;
  assign shift_down = run_upd && gear_q && (hop || loss);
  assign shift_up   = run_upd && !gear_q && !hop && !loss &&
                      ((r_shift != '0 && upd_cnt == r_shift && hop_timer == '0) || hop_timer == 6'd1);
  assign tracking   = (gear_q && !shift_down) || shift_up;
  assign boost      = !tracking && (hop || hop_timer > BOOST_END);
  assign pulling    = pull && !lock_q;
  assign a_sh       = tracking ? r_a2 :
                      boost ? (pulling ? (r_a1 > 3'(7 - PULL_SHIFT) ? 3'd7 : r_a1 + 3'(PULL_SHIFT))
                                       : (r_a1 == 3'd7 ? 3'd7 : r_a1 + 3'd1)) : r_a1;
  assign r_sh       = tracking ? r_r2 : boost ? (r_r1 > 3'd3 ? r_r1 - 3'd3 : 3'd0) : r_r1;

  // the divider's last step gives the quotient's low bit on this cycle
  logic [20:0] rem_shift;
  logic [31:0] quo_shift, div_q;
  logic        div_done;
  assign rem_shift = {div_rem, div_quo[31]};
  assign quo_shift = {div_quo[30:0], 1'b0};
  assign div_q     = rem_shift >= {1'b0, div_den} ? (quo_shift | 32'd1) : quo_shift;
  assign q_word    = div_q > 32'd4095 ? 12'd4095 : div_q[11:0];
  assign div_done  = div_busy && div_step == 6'd1;

  // a change of alpha adds its proportional step to I, so the word stays continuous
  assign i_unit   = (IW+5)'(1) <<< (4'(FW) - {1'b0, r_sh});
  assign i_step   = bb ? -i_unit : i_unit;
  assign cont_lsb = ((IW+5)'(1) <<< a_prev) - ((IW+5)'(1) <<< a_sh);
  assign i_cont   = last_bb ? -(cont_lsb <<< FW) : (cont_lsb <<< FW);
  assign i_hop    = !hop ? '0 : up ? $signed({12'b0, preload} <<< FW) : -$signed({12'b0, preload} <<< FW);
  assign i_sum    = $signed({5'b0, integ}) + i_step + i_cont + i_hop;
  assign i_next   = (i_sum < 0) ? '0 : (i_sum > $signed({5'b0, I_MAX})) ? I_MAX : i_sum[IW-1:0];

  assign p_step = bb ? -(14'sd1 <<< a_sh) : (14'sd1 <<< a_sh);
  assign f_sum  = $signed({3'b0, i_next[IW-1:FW]}) + p_step;
  assign f_next = (f_sum < 0) ? 11'd0 : (f_sum > 14'sd2047) ? 11'd2047 : f_sum[10:0];
  assign i_int  = integ[IW-1:FW];
  assign nb_diff = 15'(w_nb) - $signed({4'b0, i_int});

  // the calibration's step, carried from the home word to the hop words of both directions
  logic        nb_up;
  logic [11:0] nb_mag, back_mag;
  logic signed [14:0] back_diff;
  logic signed [19:0] back_sum;
  logic [19:0] back_den;
  assign nb_up     = nb_band == home_band + 6'd1;
  assign nb_mag    = (nb_diff[14] ? -nb_diff : nb_diff) > 15'sd4095 ? 12'd4095 : 12'(nb_diff[14] ? -nb_diff : nb_diff);
  assign back_diff = 15'(w_nb) - $signed({4'b0, w_home});
  assign back_mag  = (back_diff[14] ? -back_diff : back_diff) > 15'sd4095 ? 12'd4095 : 12'(back_diff[14] ? -back_diff : back_diff);
  assign back_sum  = $signed({4'b0, r_base}) + 20'(w_nb);
  assign back_den  = back_sum < 20'sd1 ? 20'd1 : back_sum;

  // ------------------------------------------------------------------------------------------
  // lock detector: e still for 64 cycles and at least eight sign changes in them
  // ------------------------------------------------------------------------------------------
  logic        change;
  logic [6:0]  changes_d, stable_d;
  logic [9:0]  run_d;

  assign change    = bb != bb_prev;
  assign changes_d = changes + {6'b0, change} - {6'b0, history[63]};
  assign run_d     = change ? 10'd1 : (run_len == '1 ? run_len : run_len + 10'd1);
  assign stable_d  = (state != S_RUN || moved) ? 7'd0 : (stable == 7'd64 ? stable : stable + 7'd1);
  assign lock_set  = state == S_RUN && !lock_q && stable_d == 7'd64 && changes_d >= 7'd8;
  assign loss      = state == S_RUN && lock_q && (moved || run_d >= 10'd512);

  // ------------------------------------------------------------------------------------------
  // drift tracking and fine rails
  // ------------------------------------------------------------------------------------------
  logic        outer_lo, outer_hi, drift_ok, out_same, rail, rail_hop, recal;
  logic [5:0]  hop_band;
  logic [2:0]  level;
  logic [3:0]  index, used;
  logic [4:0]  out_cnt_d;
  logic signed [15:0] therm;
  logic signed [16:0] drift_gap, span_d;
  logic signed [28:0] drift_corr;
  logic signed [17:0] carried;
  logic signed [44:0] scaled;

  function automatic logic [2:0] trailing_ones(input logic [5:0] b);
    trailing_ones = 3'd0;
    for (int i = 0; i < 6; i++) begin
      if (b[i] && trailing_ones == 3'(i)) trailing_ones = 3'(i + 1);
    end
    if (trailing_ones > 3'd5) trailing_ones = 3'd5;
  endfunction

  assign outer_lo  = fine_q < 11'd256 && band_q != 6'd63;
  assign outer_hi  = fine_q >= 11'd1792 && band_q != 6'd0;
  assign drift_ok  = run_upd && cal_done_q && r_drift && hop_timer == '0 && !div_busy;
  assign out_same  = out_cnt != '0 && (hop_up == outer_lo);
  assign out_cnt_d = !(drift_ok && (outer_lo || outer_hi)) ? 5'd0 : out_same ? out_cnt + 5'd1 : 5'd1;
  assign up        = outer_lo;
  assign level     = up ? trailing_ones(band_q) : trailing_ones(band_q - 6'd1);
  assign index     = {level, !up};

  // an unmeasured level takes the last step measured in its direction
  assign used        = step_known[index] ? index : up ? last_up : last_down;
  assign therm       = $signed({5'b0, i_int}) - hop_sum;
  assign drift_gap   = 17'(therm) - 17'(step_drift[used]);
  assign drift_corr  = slope[used[3:1]] * drift_gap;
  assign carried     = $signed({6'b0, step[used]}) + 18'(drift_corr >>> 12);
  assign scaled      = (carried * $signed({1'b0, level_step(level)})) * $signed({1'b0, level_inverse(used[3:1])});
  assign preload     = scaled < 0 ? 12'd0 : (scaled >>> 24) > 45'sd4095 ? 12'd4095 : 12'(scaled >>> 24);

  // a hop whose word would land in the new band's outer eighth is not taken
  logic fits;
  assign fits = up ? 13'(i_int) + 13'(preload) <= 13'(HOP_HIGH) : 13'(i_int) >= 13'(preload) + 13'(HOP_LOW);
  assign hop  = out_cnt_d == 5'd16 && fits;

  assign rail      = i_int == 11'd0 || i_int == 11'd2047;
  assign rail_hop  = run_upd && !cal_done_q && rail && rail_cnt == 5'd15;
  assign recal     = run_upd && cal_done_q && !skip && !lock_q && rail && rail_cnt == 5'd15;
  assign hop_band  = i_int == 11'd0 ? band_q + 6'd1 : band_q - 6'd1;

  // settled word before a hop: the mean of two blocks, 128 times the word
  logic        in_block, block_end, relearn, slope_new;
  logic [17:0] before_sum, after_sum;
  logic [6:0]  before_dist;
  logic signed [16:0] before_count;
  logic [16:0] closing;

  assign before_sum   = 18'(blk_a) + 18'(blk_b);
  assign before_dist  = 7'(BLOCK) + {1'b0, blk_cnt};
  assign before_count = $signed({1'b0, since}) - $signed({10'b0, before_dist});

  assign in_block  = run_upd && gear_q && !shift_down;
  assign block_end = in_block && blk_cnt == 6'(BLOCK - 1);
  assign closing   = blk_acc + 17'(i_int);
  assign after_sum = 18'(blk_b) + 18'(closing);
  assign relearn   = block_end && rl_on && blk_n == 3'd3 && !div_busy;

  // both windows carried to the hop at the drift rate since the last reference; the window
  // after the hop is the new reference
  logic signed [15:0] rate;
  logic signed [25:0] rate_move;
  logic signed [19:0] word_step, step_signed;
  logic [11:0]        learned;
  logic signed [12:0] step_change;
  logic [17:0]        ref_gap;

  assign rate        = div_neg ? -$signed({1'b0, div_q > 32'd32767 ? 15'd32767 : div_q[14:0]})
                               : $signed({1'b0, div_q > 32'd32767 ? 15'd32767 : div_q[14:0]});
  assign rate_move   = rate * $signed({17'b0, 9'(AFTER) + {2'b0, rl_dist}});
  assign word_step   = $signed({2'b0, ref_word}) - $signed({2'b0, rl_before}) - 20'(rate_move >>> 12);
  assign step_signed = (rl_index[0] ? -word_step : word_step) + 20'sd64;
  assign learned     = step_signed < 0 ? 12'd0 : (step_signed >>> 7) > 20'sd4095 ? 12'd4095 : 12'(step_signed >>> 7);
  assign span_d      = 17'(rl_drift) - 17'(step_drift[rl_index]);
  assign slope_new   = step_known[rl_index] && (span_d >= 17'(SLOPE_SPAN) || span_d <= -17'(SLOPE_SPAN));
  assign step_change = $signed({1'b0, learned}) - $signed({1'b0, step[rl_index]});
  assign ref_gap     = rl_before >= ref_word ? rl_before - ref_word : ref_word - rl_before;

  // ------------------------------------------------------------------------------------------
  // outputs
  // ------------------------------------------------------------------------------------------
  assign band     = r_override ? r_band : band_q;
  assign fine     = r_override ? r_fine : fine_q;
  assign n        = r_n;
  assign en       = !r_off;
  assign byp      = !bias_done;
  assign div_rst  = !div_run;
  assign lock     = lock_q;
  assign gear     = gear_q;
  assign cal_done = cal_done_q;
  assign cal_fail = cal_fail_q;

  always_comb begin
    case (reg_addr)
      A_CTRL:   reg_rdata = {5'b0, r_drift, r_hold, !r_off, 3'b0, r_n};
      A_GAIN:   reg_rdata = {4'b0, r_r2, r_a2, r_r1, r_a1};
      A_SHIFT:  reg_rdata = {6'b0, r_shift};
      A_SLIP:   reg_rdata = {r_limit, r_near};
      A_OFFSET: reg_rdata = {6'b0, r_offset};
      A_BAND:   reg_rdata = {r_frac, r_override, 1'b0, r_band};
      A_FINE:   reg_rdata = {5'b0, r_fine};
      A_BASE:   reg_rdata = r_base;
      A_STEP:   reg_rdata = {4'b0, step[0]};
      A_SLOPE:  reg_rdata = {4'b0, slope[0]};
      A_STATUS: reg_rdata = {losses, band_q, gear_q, cal_fail_q, cal_done_q, lock_q};
      A_WORD:   reg_rdata = {2'b0, state, fine_q};
      A_CAL:    reg_rdata = {5'b0, w_home};
      default:  reg_rdata = 16'd0;
    endcase
  end

  // ------------------------------------------------------------------------------------------
  // sequence, calibration, loop
  // ------------------------------------------------------------------------------------------
  // the start of a slip timing at (band, fine): hold the divider two cycles, then release
  task automatic measure(input logic [5:0] at_band, input logic [10:0] at_fine);
    band_q    <= at_band;
    fine_q    <= at_fine;
    state     <= S_HOLD;
    cnt       <= '0;
    div_run   <= 1'b0;
    ev        <= 1'b0;
  endtask

  // the first point of a two-point timing about est_in
  task automatic two_point(input logic [5:0] at_band, input logic [10:0] est_in);
    logic [10:0] low, high;
    low  = est_in > 11'(r_offset) ? est_in - 11'(r_offset) : 11'd0;
    high = {1'b0, est_in} + {1'b0, r_offset} > 12'd2047 ? 11'd2047 : est_in + 11'(r_offset);
    est   <= est_in;
    w1    <= low;
    w2    <= high;
    point <= 1'b0;
    measure(at_band, low);
  endtask

  // the word of zero error is known: time again about it, or go on with the calibration; a
  // first round whose points slipped to opposite sides (bracketed) is final
  task automatic interpolated(input logic signed [13:0] w0, input logic bracketed);
    logic [10:0] word;
    word = w0 < 0 ? 11'd0 : w0 > 14'sd2047 ? 11'd2047 : w0[10:0];
    if (phase == P_HOME && !bracketed) begin
      phase <= P_HOME2;
      two_point(band_q, word);
    end else if (phase == P_HOME || phase == P_HOME2) begin
      w_home    <= word;
      home_band <= band_q;
      phase     <= P_NB1;
      // the neighbour's first round is centred a typical band step from the home word
      if ((word < 11'd1024 && band_q != 6'd63) || band_q == 6'd0) begin
        nb_band   <= band_q + 6'd1;
        cal_index <= {trailing_ones(band_q), 1'b0};
        two_point(band_q + 6'd1, word > 11'd2047 - NB_GUESS ? 11'd2047 : word + NB_GUESS);
      end else begin
        nb_band   <= band_q - 6'd1;
        cal_index <= {trailing_ones(band_q - 6'd1), 1'b1};
        two_point(band_q - 6'd1, word < NB_GUESS ? 11'd0 : word - NB_GUESS);
      end
    end else begin                           // P_NB1, P_NB2
      // a neighbour word beyond a rail is kept as extrapolated: it still gives the step
      if (phase == P_NB1 && w0 == $signed({3'b0, word}) && !bracketed) begin
        phase <= P_NB2;
        two_point(band_q, word);
      end else begin
        w_nb  <= w0;
        phase <= P_RETURN;
        integ <= {w_home, 8'd0};
        measure(home_band, w_home);
      end
    end
  endtask

  // back to the acquisition gear, the word kept. After a calibration (or a release) the timed
  // word holds a frequency error: the loop pulls in, boosted at PULL_SHIFT, until the lock flag,
  // then the hop's acquisition follows and the gear shifts on the 32nd update after the flag
  task automatic loop_start();
    state     <= S_RUN;
    gear_q    <= 1'b0;
    upd_cnt   <= '0;
    hop_timer <= phase == P_RETURN ? HOP_TIMER : '0;
    pull      <= phase == P_RETURN;
    out_cnt   <= '0;
    rail_cnt  <= '0;
    a_prev    <= r_a1;
  endtask

  // steps and their thermometer dropped: a new calibration measures them again
  task automatic forget();
    step_known <= '0;
    hop_sum    <= '0;
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      r_n        <= 5'd20;
      r_off      <= 1'b0;
      r_hold     <= 1'b0;
      r_drift    <= 1'b1;
      r_a1       <= 3'd2;
      r_r1       <= 3'd1;
      r_a2       <= 3'd2;
      r_r2       <= 3'd2;
      r_shift    <= 10'd80;
      r_near     <= 8'd32;
      r_limit    <= 8'd100;
      r_offset   <= 10'd600;
      r_band     <= 6'd32;
      r_override <= 1'b0;
      r_frac     <= 8'd0;
      r_fine     <= 11'd1024;
      r_base     <= BASE_RESET;
      skip       <= 1'b0;
      for (int k = 0; k < 12; k++) begin
        step[k]       <= '0;
        step_drift[k] <= '0;
      end
      step_known <= '0;
      for (int k = 0; k < 6; k++) slope[k] <= SLOPE_RESET;

      state      <= S_WAIT;
      phase      <= P_LOAD;
      wait_cnt   <= '0;
      bias_done  <= 1'b0;
      div_run    <= 1'b0;
      cnt        <= '0;
      ev         <= 1'b0;
      ev_zero    <= 1'b0;
      c_ev       <= '0;
      s_slip     <= '0;
      ref_cnt    <= '0;
      e_base     <= '0;
      e_prev     <= '0;
      sync1      <= '0;
      sync2      <= '0;
      bit_i      <= '0;
      band_acc   <= '0;
      home_band  <= '0;
      point      <= 1'b0;
      bracket    <= 1'b0;
      est        <= '0;
      w1         <= '0;
      w2         <= '0;
      w_home     <= '0;
      w_nb       <= '0;
      p1         <= '0;
      s1         <= '0;
      hops       <= '0;
      nb_band    <= '0;
      cal_index  <= '0;
      last_up    <= '0;
      last_down  <= '0;

      integ      <= 19'(1024 << FW);
      fine_q     <= 11'd1024;
      band_q     <= 6'd32;
      gear_q     <= 1'b0;
      last_bb    <= 1'b0;
      upd_cnt    <= '0;
      hop_timer  <= '0;
      pull       <= 1'b0;
      out_cnt    <= '0;
      rail_cnt   <= '0;
      a_prev     <= 3'd2;
      hop_sum    <= '0;
      blk_cnt    <= '0;
      blk_acc    <= '0;
      blk_a      <= '0;
      blk_b      <= '0;
      blk_n      <= '0;
      rl_on      <= 1'b0;
      rl_index   <= '0;
      rl_before  <= '0;
      ref_word   <= '0;
      rl_dist    <= '0;
      rl_count   <= '0;
      since      <= SINCE_MAX;
      rl_drift   <= '0;

      lock_q     <= 1'b0;
      bb_prev    <= 1'b0;
      stable     <= '0;
      changes    <= '0;
      history    <= '0;
      run_len    <= '0;
      losses     <= '0;
      cal_done_q <= 1'b0;
      cal_fail_q <= 1'b0;

      div_busy   <= 1'b0;
      div_step   <= '0;
      div_quo    <= '0;
      div_rem    <= '0;
      div_den    <= '0;
      div_use    <= D_INTERP;
      div_neg    <= 1'b0;
      hop_up     <= 1'b0;
      sl_level   <= '0;
    end else begin
      // ---------------------------------------------------------------- every cycle
      sync1   <= div_gray;
      sync2   <= sync1;
      ref_cnt <= ref_cnt + 8'd1;
      e_prev  <= e;
      bb_prev <= bb;
      history <= {history[62:0], change};
      changes <= changes_d;
      run_len <= run_d;
      stable  <= stable_d;

      // ---------------------------------------------------------------- divider, one bit a cycle
      if (div_busy) begin
        div_rem  <= rem_shift >= {1'b0, div_den} ? 20'(rem_shift - {1'b0, div_den}) : rem_shift[19:0];
        div_quo  <= div_q;
        div_step <= div_step - 6'd1;
        if (div_step == 6'd1) div_busy <= 1'b0;
      end

      // ---------------------------------------------------------------- register port
      if (reg_we) begin
        case (reg_addr)
          A_CTRL: begin
            r_n     <= reg_wdata[4:0];
            r_off   <= !reg_wdata[8];
            r_hold  <= reg_wdata[9];
            r_drift <= reg_wdata[10];
          end
          A_GAIN: begin
            r_a1 <= reg_wdata[2:0];
            r_r1 <= reg_wdata[5:3];
            r_a2 <= reg_wdata[8:6];
            r_r2 <= reg_wdata[11:9];
          end
          A_SHIFT:  r_shift  <= reg_wdata[9:0];
          A_SLIP: begin
            r_near  <= reg_wdata[7:0];
            r_limit <= reg_wdata[15:8];
          end
          A_OFFSET: r_offset <= reg_wdata[9:0];
          A_BAND: begin
            r_band     <= reg_wdata[5:0];
            r_override <= reg_wdata[7];
            r_frac     <= reg_wdata[15:8];
          end
          A_FINE:   r_fine   <= reg_wdata[10:0];
          A_BASE:   r_base   <= reg_wdata;
          A_STEP: begin
            for (int k = 0; k < 12; k++) begin
              if ((reg_wdata[15:13] == 3'd7 || reg_wdata[15:13] == 3'(k >> 1)) && reg_wdata[12] == k[0]) begin
                step[k]       <= reg_wdata[11:0];
                step_known[k] <= 1'b1;
                step_drift[k] <= therm;
              end
            end
            skip       <= 1'b1;
            cal_done_q <= 1'b1;
          end
          A_SLOPE: begin
            for (int k = 0; k < 6; k++) begin
              if (reg_wdata[15:13] == 3'd7 || reg_wdata[15:13] == 3'(k)) slope[k] <= reg_wdata[11:0];
            end
          end
          default: ;
        endcase
      end

      // ---------------------------------------------------------------- sequence
      case (state)
        S_OFF: ;

        S_WAIT: begin
          band_q <= r_band;
          fine_q <= r_fine;
          integ  <= {r_fine, r_frac};
          if (wait_cnt == 7'(BIAS_WAIT)) begin
            bias_done <= 1'b1;
            if (skip || wr_step) begin
              phase     <= P_LOAD;
              state     <= S_SKIP;
              div_run   <= 1'b1;
            end else begin
              phase    <= P_SEARCH;
              bit_i    <= 3'd5;
              band_acc <= '0;
              measure(6'd32, 11'd1024);
            end
          end else begin
            wait_cnt <= wait_cnt + 7'd1;
          end
        end

        S_SKIP: begin
          // loaded steps hold at the preset word's temperature
          if (phase == P_LOAD) begin
            band_q <= r_band;
            fine_q <= r_fine;
            integ  <= {r_fine, r_frac};
            for (int k = 0; k < 12; k++) step_drift[k] <= $signed({5'b0, r_fine}) - hop_sum;
          end
          loop_start();
        end

        S_HOLD: begin
          cnt <= cnt + 9'd1;
          if (cnt == 9'd1) begin
            div_run   <= 1'b1;
            cnt       <= '0;
            if (phase == P_RETURN) state <= S_SKIP;
            else state <= S_TIME;
          end
        end

        S_TIME: begin
          cnt <= cnt + 9'd1;
          if (cnt == 9'd1) e_base <= e - 8'd1;
          if (zero_start || slip_start) begin
            ev      <= 1'b1;
            ev_zero <= zero_start;
            c_ev    <= cnt;
            s_slip  <= slip_s;
          end
          if (timing_done) begin
            case (phase)
              P_SEARCH: begin
                if (s_now == 2'b00) begin
                  phase <= P_HOME;
                  two_point(band_q, 11'd1024);
                end else begin
                  if (bit_i == 3'd0) begin
                    if ((s_now == 2'b01 ? band_q : band_acc) == 6'd0) begin
                      phase <= P_END;
                      measure(6'd0, 11'd2047);
                    end else if ((s_now == 2'b01 ? band_q : band_acc) == 6'd63) begin
                      phase <= P_END;
                      measure(6'd63, 11'd0);
                    end else begin
                      phase <= P_HOME;
                      two_point(s_now == 2'b01 ? band_q : band_acc, 11'd1024);
                    end
                  end else begin
                    bit_i <= bit_i - 3'd1;
                    band_acc <= s_now == 2'b01 ? band_q : band_acc;
                    measure((s_now == 2'b01 ? band_q : band_acc) | (6'd1 << (bit_i - 3'd1)), 11'd1024);
                  end
                end
              end
              P_END: begin
                if ((band_q == 6'd0 && s_now == 2'b11) || (band_q == 6'd63 && s_now == 2'b01)) begin
                  state      <= S_FAIL;
                  cal_fail_q <= 1'b1;
                  div_run    <= 1'b1;
                end else begin
                  phase <= P_HOME;
                  two_point(band_q, 11'd1024);
                end
              end
              default: begin                 // P_HOME, P_HOME2, P_NB1, P_NB2
                if (!point) begin
                  p1    <= p_now;
                  s1    <= s_now;
                  point <= 1'b1;
                  measure(band_q, w2);
                end else if (den_s == '0) begin
                  interpolated($signed({3'b0, est}), 1'b0);
                end else begin
                  // the product is below 2^20: twenty steps of the divider suffice
                  bracket  <= s1 != 2'b00 && s_now != 2'b00 && s1 != s_now;
                  state    <= S_CALC;
                  div_busy <= 1'b1;
                  div_step <= 6'd20;
                  div_quo  <= (32'(span) * 32'(num_mag)) << 12;
                  div_rem  <= '0;
                  div_den  <= 20'(den_mag);
                  div_use  <= D_INTERP;
                  div_neg  <= num_s[10] ^ den_s[10];
                end
              end
            endcase
          end
        end

        S_CALC: begin
          if (div_step == 6'd1) begin
            if (div_neg) interpolated($signed({3'b0, w1}) + $signed({2'b0, q_word}), bracket);
            else interpolated($signed({3'b0, w1}) - $signed({2'b0, q_word}), bracket);
          end
        end

        S_RUN: begin
          if (run_upd) begin
            integ   <= i_next;
            fine_q  <= f_next;
            last_bb <= bb;
            a_prev  <= a_sh;
            if (upd_cnt != '1) upd_cnt <= upd_cnt + 10'd1;
            // after a calibration the pull holds until the lock flag
            if (hop_timer != '0 && !pulling) hop_timer <= hop_timer - 6'd1;
            if (pull && lock_q) pull <= 1'b0;
            if (shift_up) gear_q <= 1'b1;
            if (shift_down) gear_q <= 1'b0;
            if (loss) upd_cnt <= '0;
            out_cnt  <= out_cnt_d;
            rail_cnt <= rail ? (rail_cnt == 5'd31 ? rail_cnt : rail_cnt + 5'd1) : 5'd0;
            if (out_cnt_d == 5'd1) hop_up <= outer_lo;
            if (since != SINCE_MAX) since <= since + 16'd1;

            // window blocks
            if (!in_block) begin
              blk_cnt <= '0;
              blk_acc <= '0;
              blk_n   <= '0;
            end else if (block_end) begin
              blk_cnt <= '0;
              blk_acc <= '0;
              blk_a   <= blk_b;
              blk_b   <= closing;
              if (blk_n != 3'd7) blk_n <= blk_n + 3'd1;
            end else begin
              blk_cnt <= blk_cnt + 6'd1;
              blk_acc <= closing;
            end

            // drift hop: the level's step, corrected by the drift since it was measured
            if (hop) begin
              band_q    <= up ? band_q + 6'd1 : band_q - 6'd1;
              hop_sum   <= up ? hop_sum + $signed({4'b0, preload}) : hop_sum - $signed({4'b0, preload});
              hop_timer <= HOP_TIMER;
              out_cnt   <= '0;
              rl_on     <= blk_n >= 3'd2 && since != SINCE_MAX && before_count > 0;
              rl_index  <= index;
              rl_before <= before_sum;
              rl_dist   <= before_dist;
              rl_count  <= before_count[15:0];
              rl_drift  <= $signed({5'b0, before_sum[17:7]}) - hop_sum;
            end else if (loss) begin
              rl_on <= 1'b0;
              since <= SINCE_MAX;
            end

            // window after the hop: the drift rate from the reference to the window before it
            if (relearn) begin
              rl_on    <= 1'b0;
              ref_word <= after_sum;
              since    <= 16'(BLOCK);
              div_busy <= 1'b1;
              div_step <= 6'd32;
              div_use  <= D_RATE;
              div_quo  <= {2'b0, ref_gap, 12'b0};
              div_rem  <= '0;
              div_den  <= {4'b0, rl_count};
              div_neg  <= rl_before < ref_word;
            end

            // a fine rail before the steps are formed: next band, timed again
            if (rail_hop) begin
              if (hops == 2'd3 || (i_int == 11'd0 && band_q == 6'd63) || (i_int != 11'd0 && band_q == 6'd0)) begin
                state      <= S_FAIL;
                cal_fail_q <= 1'b1;
              end else if (hop_band == nb_band) begin
                // the measured neighbour: its word is the home estimate
                hops  <= hops + 2'd1;
                phase <= P_HOME2;
                two_point(hop_band, w_nb < 0 ? 11'd0 : w_nb > 14'sd2047 ? 11'd2047 : w_nb[10:0]);
              end else begin
                hops  <= hops + 2'd1;
                phase <= P_HOME;
                two_point(hop_band, 11'd1024);
              end
            end

            // lost and railed after calibration: calibrate again
            if (recal) begin
              state      <= S_WAIT;
              phase      <= P_LOAD;
              wait_cnt   <= 7'(BIAS_WAIT);
              div_run    <= 1'b0;
              lock_q     <= 1'b0;
              gear_q     <= 1'b0;
              div_busy   <= 1'b0;
              hops       <= '0;
              cal_done_q <= 1'b0;
              forget();
            end
          end

          // steps of both directions from the neighbour's word and the settled home word
          if (lock_set && !cal_done_q && !div_busy && phase == P_RETURN) begin
            div_busy <= 1'b1;
            div_step <= 6'd32;
            div_use  <= D_FORM;
            div_quo  <= 32'(nb_mag) * 32'({16'b0, r_base} + (nb_up ? 32'(HOP_LOW) : 32'(HOP_HIGH)));
            div_rem  <= '0;
            div_den  <= 20'({4'b0, r_base} + 20'(i_int));
            w_home   <= i_int;
            ref_word <= {i_int, 7'b0};
            since    <= '0;
          end
          if (div_done && div_use == D_FORM) begin
            step[cal_index]       <= q_word;
            step_known[cal_index] <= 1'b1;
            step_drift[cal_index] <= $signed({5'b0, w_home}) - hop_sum;
            div_busy <= 1'b1;
            div_step <= 6'd32;
            div_use  <= D_BACK;
            div_quo  <= 32'(back_mag) * 32'({16'b0, r_base} + (nb_up ? 32'(HOP_HIGH) : 32'(HOP_LOW)));
            div_rem  <= '0;
            div_den  <= back_den;
          end
          if (div_done && div_use == D_BACK) begin
            step[cal_index ^ 4'd1]       <= q_word;
            step_known[cal_index ^ 4'd1] <= 1'b1;
            step_drift[cal_index ^ 4'd1] <= $signed({5'b0, w_home}) - hop_sum;
            last_up    <= cal_index[0] ? cal_index ^ 4'd1 : cal_index;
            last_down  <= cal_index[0] ? cal_index : cal_index ^ 4'd1;
            cal_done_q <= 1'b1;
          end

          // relearned step, and the level's slope from its last measurement
          if (div_done && div_use == D_RATE) begin
            step[rl_index]       <= learned;
            step_known[rl_index] <= 1'b1;
            step_drift[rl_index] <= rl_drift;
            if (rl_index[0]) last_down <= rl_index;
            else last_up <= rl_index;
            if (slope_new) begin
              div_busy <= 1'b1;
              div_step <= 6'd32;
              div_use  <= D_SLOPE;
              sl_level <= rl_index[3:1];
              div_quo  <= {8'b0, step_change < 0 ? 12'(-step_change) : 12'(step_change), 12'b0};
              div_rem  <= '0;
              div_den  <= span_d < 0 ? 20'(-span_d) : 20'(span_d);
              div_neg  <= (step_change < 0) != (span_d < 0);
            end
          end
          if (div_done && div_use == D_SLOPE)
            slope[sl_level] <= div_neg ? -(div_q > 32'd2047 ? 12'sd2047 : $signed(div_q[11:0]))
                                       : (div_q > 32'd2047 ? 12'sd2047 : $signed(div_q[11:0]));

          if (lock_set) lock_q <= 1'b1;
          if (loss) begin
            lock_q <= 1'b0;
            if (losses != '1) losses <= losses + 6'd1;
          end
        end

        default: ;                           // S_FAIL
      endcase

      if (state != S_RUN) lock_q <= 1'b0;

      // ---------------------------------------------------------------- override released
      // the loop goes on from the override code after a divider restart
      if (override_off) begin
        integ <= {r_fine, reg_wdata[15:8]};
        rl_on <= 1'b0;
        phase <= P_RETURN;
        measure(reg_wdata[5:0], r_fine);
      end

      // ---------------------------------------------------------------- restarts and power
      if (power_down) begin
        state     <= S_OFF;
        bias_done <= 1'b0;
        div_run   <= 1'b0;
        lock_q    <= 1'b0;
        gear_q    <= 1'b0;
        div_busy  <= 1'b0;
      end else if (power_up || restart || n_new) begin
        state      <= S_WAIT;
        phase      <= P_LOAD;
        wait_cnt   <= power_up ? 7'd0 : 7'(BIAS_WAIT);
        bias_done  <= !power_up;
        div_run    <= 1'b0;
        lock_q     <= 1'b0;
        gear_q     <= 1'b0;
        div_busy   <= 1'b0;
        hops       <= '0;
        cal_fail_q <= 1'b0;
        cal_done_q <= skip || wr_step;
        if (!(skip || wr_step)) forget();
      end
    end
  end

endmodule
