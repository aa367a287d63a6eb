# ---------------------------------------------------------------------------------------------
# ctrl.py  bit-true model of the loop's logic, pll_ctrl
# ---------------------------------------------------------------------------------------------
"""rtl/pll_ctrl.sv bit for bit and cycle for cycle: LoopFilter is its filter alone, Controller
the whole logic, one clock(bb, div_count) per rising refb."""

FRACTION = 8                              # integrator fraction bits
# the GAIN register's reset shifts (alpha1, rho1, alpha2, rho2): acquisition 4 LSB and 1/2 LSB,
# tracking 4 LSB and 1/4 LSB; the RTL's reset values
RESET_GAINS = (2, 1, 2, 2)
INTEG_MAX = (1 << (11 + FRACTION)) - 1    # 11.8 bits
FINE_MAX = 2047


def clamp(value, low, high):
    return low if value < low else high if value > high else value


# ---------------------------------------------------------------------------------------------
# proportional-integral filter
# ---------------------------------------------------------------------------------------------
class LoopFilter:
    """The bang-bang filter and its gear shift, one update() per filter update.

    bb = 1 when the DCO is fast (s = -1). Integrator I has 8 fraction bits:
        I    <- sat(I + s * 2^(8 - rho))
        fine <- clamp(floor(I / 2^8) + s * 2^alpha, 0, 2047)
    On the update whose count of earlier updates equals shift_at (0: never) the tracking gains
    apply and I also takes (2^alpha1 - 2^alpha2) * s_last * 2^8, so the word stays continuous.
    """

    def __init__(self, alpha1=RESET_GAINS[0], rho1=RESET_GAINS[1], alpha2=RESET_GAINS[2], rho2=RESET_GAINS[3],
                 shift_at=80, integ=None, fine=1024, last_bb=0):
        self.alpha1, self.rho1, self.alpha2, self.rho2 = alpha1, rho1, alpha2, rho2
        self.shift_at = shift_at
        self.integ = (fine << FRACTION) if integ is None else integ
        self.fine = fine
        self.gear = 0
        self.count = 0                    # updates so far, held at 1023
        self.last_bb = last_bb

    def step(self, bb, gear=None):
        """The next (integ, fine, shift_now) for sign bb, without changing the state."""
        gear = self.gear if gear is None else gear
        shift_now = gear == 0 and self.shift_at != 0 and self.count == self.shift_at
        tracking = gear == 1 or shift_now
        alpha = self.alpha2 if tracking else self.alpha1
        rho = self.rho2 if tracking else self.rho1
        sign = -1 if bb else 1

        integ = self.integ + sign * (1 << (FRACTION - rho))
        if shift_now:
            last = -1 if self.last_bb else 1
            integ += ((1 << self.alpha1) - (1 << self.alpha2)) * last << FRACTION
        integ = clamp(integ, 0, INTEG_MAX)

        fine = clamp((integ >> FRACTION) + sign * (1 << alpha), 0, FINE_MAX)
        return integ, fine, shift_now

    def update(self, bb):
        self.integ, self.fine, shift_now = self.step(bb)
        if shift_now:
            self.gear = 1
        self.count = min(self.count + 1, 1023)
        self.last_bb = 1 if bb else 0
        return self.fine


# ---------------------------------------------------------------------------------------------
# the whole logic
# ---------------------------------------------------------------------------------------------
# register addresses
CTRL, GAIN, SHIFT, SLIP, OFFSET, BAND, FINE, BASE, STEP, STATUS, WORD, CAL, SLOPE = range(13)

# sequence states and calibration phases, numbered as in the RTL
S_WAIT, S_OFF, S_SKIP, S_HOLD, S_TIME, S_CALC, S_RUN, S_FAIL = range(8)
P_LOAD, P_SEARCH, P_END, P_HOME, P_HOME2, P_NB1, P_NB2, P_RETURN = range(8)
D_INTERP, D_FORM, D_BACK, D_RATE, D_SLOPE = range(5)

BASE_RESET = 20000                        # base current in fine LSB, typical dco fit
SLOPE_RESET = -137                        # step change per LSB of drift, Q12 (tt, level 0)
HOP_LOW, HOP_HIGH = 256, 1791             # words at which drift hops are taken
HOP_TIMER = 32                            # acquisition updates after a hop
BOOST = 16                                # of them in the boosted gear
PULL_SHIFT = 2                            # proportional shift over alpha1 from a calibration to the lock flag
BLOCK = 64                                # updates in a window block
AFTER = 224                               # hop to the centre of the after window
SLOPE_SPAN = 64                           # least drift between two measurements for a slope
SINCE_MAX = 65535                         # updates since the drift reference: none held

# each carry level's capacitance step over bit 0's, Q8, and its reciprocal, Q24 (typical dco fit)
LEVEL_STEP = (256, 296, 319, 364, 369, 396)
LEVEL_INVERSE = tuple(round((1 << 24) / k) for k in LEVEL_STEP)

FAST, SLOW, NONE = 1, 3, 0                # slip directions as the RTL codes them
ZERO_WINDOW = 4                           # a change up to this cycle of a timing is the zero's
ZERO_FIRST, SLIP_FIRST = 1, 2             # the two events' latencies, cycles
NB_GUESS = 600                            # a typical band step in LSB: the neighbour's first centre


def gray(value):
    return value ^ (value >> 1)


def gray_to_binary(code):
    value = 0
    while code:
        value ^= code
        code >>= 1
    return value


def wrap(value, bits):
    """Two's complement value of the low `bits` bits."""
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def trailing_ones(band):
    count = 0
    while count < 6 and band >> count & 1:
        count += 1
    return min(count, 5)


class Outputs(dict):
    """The logic's outputs after a clock edge, as attributes too."""
    __getattr__ = dict.__getitem__


class Controller:
    """rtl/pll_ctrl.sv: one clock() per rising refb."""

    def __init__(self, bias_wait=64):
        self.bias_wait = bias_wait
        self._write = None
        self.reset()

    # ---- reset values
    def reset(self, div_count=0):
        """Asynchronous reset; div_count is the plant's count of divided edges at the reset,
        where the Gray counter restarts."""
        self.div_zero = div_count
        self.r_n, self.r_en, self.r_hold, self.r_drift = 20, 1, 0, 1
        self.r_a1, self.r_r1, self.r_a2, self.r_r2 = RESET_GAINS
        self.r_shift, self.r_near, self.r_limit, self.r_offset = 80, 32, 100, 600
        self.r_band, self.r_override, self.r_frac, self.r_fine, self.r_base = 32, 0, 0, 1024, BASE_RESET
        self.step = [0] * 12                 # index level * 2 + direction (1: down)
        self.step_known = [0] * 12
        self.step_drift = [0] * 12           # thermometer when measured
        self.slope = [SLOPE_RESET] * 6
        self.skip = 0

        self.state, self.phase, self.wait_cnt = S_WAIT, P_LOAD, 0
        self.byp_q, self.div_rst_q, self.cnt = 1, 1, 0
        self.ref_cnt = self.e_base = self.e_prev = self.sync1 = self.sync2 = 0
        self.bit_i = self.band_acc = self.home_band = self.point = 0
        self.est = self.w1 = self.w2 = self.w_home = self.w_nb = self.p1 = self.s1 = self.hops = 0
        self.nb_band = self.cal_index = self.last_up = self.last_down = self.bracket = 0

        self.integ, self.fine_q, self.band_q = 1024 << FRACTION, 1024, 32
        self.gear_q = self.last_bb = self.upd_cnt = self.hop_timer = self.out_cnt = self.rail_cnt = 0
        self.pull = self.ev = self.ev_zero = self.c_ev = self.s_slip = 0
        self.a_prev = self.r_a1
        self.hop_sum = 0
        self.blk_cnt = self.blk_acc = self.blk_a = self.blk_b = self.blk_n = 0
        self.rl_on = self.rl_index = self.rl_before = self.rl_dist = self.rl_count = 0
        self.rl_drift = self.ref_word = 0
        self.since = SINCE_MAX

        self.lock_q = self.bb_prev = self.stable = self.changes = self.history = self.run_len = 0
        self.losses = self.cal_done_q = self.cal_fail_q = 0

        self.div_busy = self.div_step = self.div_quo = self.div_rem = self.div_den = 0
        self.div_use = D_INTERP
        self.div_neg = self.hop_up = self.sl_level = 0
        self._write = None

    # ---- register port
    def write(self, addr, data):
        """A write taken at the next clock edge."""
        self._write = (addr & 15, data & 0xFFFF)

    def read(self, addr):
        addr &= 15
        if addr == CTRL:
            return self.r_drift << 10 | self.r_hold << 9 | self.r_en << 8 | self.r_n
        if addr == GAIN:
            return self.r_r2 << 9 | self.r_a2 << 6 | self.r_r1 << 3 | self.r_a1
        if addr == SHIFT:
            return self.r_shift
        if addr == SLIP:
            return self.r_limit << 8 | self.r_near
        if addr == OFFSET:
            return self.r_offset
        if addr == BAND:
            return self.r_frac << 8 | self.r_override << 7 | self.r_band
        if addr == FINE:
            return self.r_fine
        if addr == BASE:
            return self.r_base
        if addr == STEP:
            return self.step[0]
        if addr == SLOPE:
            return self.slope[0] & 0xFFF
        if addr == STATUS:
            return (self.losses << 10 | self.band_q << 4 | self.gear_q << 3 | self.cal_fail_q << 2
                    | self.cal_done_q << 1 | self.lock_q)
        if addr == WORD:
            return self.state << 11 | self.fine_q
        if addr == CAL:
            return self.w_home
        return 0

    def outputs(self):
        return Outputs(band=self.r_band if self.r_override else self.band_q,
                       fine=self.r_fine if self.r_override else self.fine_q,
                       n=self.r_n, div_rst=self.div_rst_q, en=self.r_en, byp=self.byp_q, lock=self.lock_q,
                       gear=self.gear_q, cal_done=self.cal_done_q, cal_fail=self.cal_fail_q,
                       status=self.read(STATUS))

    # ---- one rising clk
    def clock(self, bb, div_count):
        """The clock edge: bb the detector's decision, div_count the divided edges before it."""
        bb = 1 if bb else 0
        write, self._write = self._write, None
        we = write is not None
        addr, data = write if we else (0, 0)
        s = self
        x = _Next(self)

        # ---- register writes
        wr_ctrl = we and addr == CTRL
        wr_step = we and addr == STEP
        restart = wr_ctrl and data >> 15 & 1 and s.r_en and data >> 8 & 1 and s.state != S_WAIT
        n_new = wr_ctrl and (data & 31) != s.r_n and s.r_en and data >> 8 & 1 and s.state != S_WAIT
        power_down = wr_ctrl and not data >> 8 & 1
        power_up = wr_ctrl and data >> 8 & 1 and not s.r_en
        release = we and addr == BAND and not data >> 7 & 1 and s.r_override and s.state == S_RUN

        # ---- slip timing
        div_seen = gray_to_binary(s.sync2)
        e = (div_seen - s.ref_cnt) & 255
        moved = e != s.e_prev
        e_diff = (e - s.e_base) & 255
        limit = (s.r_near if s.phase in (P_SEARCH, P_END)
                 else min(2 * s.r_limit, 255) if s.phase in (P_HOME2, P_NB2) else s.r_limit)
        timed_out = s.cnt >= 2 and e_diff == 0 and s.cnt - 1 >= limit
        slip_s = NONE if e_diff == 0 else SLOW if e_diff & 128 else FAST
        change = bb != s.bb_prev
        # A point of the home word is timed over half a period between two clean events, so that
        # the divider's restart phase drops out: from the sign's change at the zero (where the
        # phase starts toward it) to the slip, or from the first slip to the sign's next change.
        # The slip is seen two cycles late and the sign at once (ZERO_FIRST, SLIP_FIRST). A point
        # that first slips in the second half of its bound, or whose second event has not come
        # within it, keeps the slip's time from the release, as the neighbour's points do.
        home = s.phase in (P_HOME, P_HOME2)
        age = (s.cnt - s.c_ev) & 511
        zero_start = home and s.state == S_TIME and not s.ev and change and 2 <= s.cnt <= ZERO_WINDOW
        late_slip = s.cnt >= 2 and e_diff != 0 and s.cnt - 1 >= limit >> 1
        slip_start = home and s.state == S_TIME and not s.ev and not zero_start and s.cnt >= 2 and e_diff != 0 \
            and not late_slip
        zero_end = change and age >= 2
        if not home:
            timing_done = s.state == S_TIME and s.cnt >= 2 and (e_diff != 0 or timed_out)
            s_now = slip_s
            p_now = limit if e_diff == 0 else (s.cnt - 1) & 255
        elif s.ev and s.ev_zero:
            timing_done = s.state == S_TIME and (e_diff != 0 or timed_out)
            s_now = slip_s
            p_now = limit if e_diff == 0 else clamp(age - ZERO_FIRST, 1, 255)
        elif s.ev:
            timing_done = s.state == S_TIME and (zero_end or s.cnt - 1 >= limit)
            s_now = s.s_slip
            p_now = min(age + SLIP_FIRST, limit) if zero_end else (s.c_ev - 1) & 255
        else:
            timing_done = s.state == S_TIME and (timed_out or (late_slip and not zero_start))
            s_now = slip_s
            p_now = limit if e_diff == 0 else (s.cnt - 1) & 255

        # a point at a rail with no slip holds the zero inside: half its bound, against the other's sign
        edge1 = s.s1 == NONE and s_now != NONE and s.w1 == 0
        edge2 = s_now == NONE and s.s1 != NONE and s.w2 == FINE_MAX
        s1e = (FAST if s_now == SLOW else SLOW) if edge1 else s.s1
        p1e = 2 * s.p1 if edge1 else s.p1
        s2e = (FAST if s.s1 == SLOW else SLOW) if edge2 else s_now
        p2e = 2 * p_now if edge2 else p_now
        num_s = 0 if s1e == NONE else -p2e if s1e == SLOW else p2e
        den_s = (0 if s2e == NONE else -p1e if s2e == SLOW else p1e) - num_s
        span = (s.w2 - s.w1) & 2047

        # ---- lock detector
        changes_d = s.changes + change - (s.history >> 63 & 1)
        run_d = 1 if change else min(s.run_len + 1, 1023)
        stable_d = 0 if (s.state != S_RUN or moved) else min(s.stable + 1, 64)
        lock_set = s.state == S_RUN and not s.lock_q and stable_d == 64 and changes_d >= 8
        loss = s.state == S_RUN and s.lock_q and (moved or run_d >= 512)

        # ---- divider, last bit
        rem_shift = s.div_rem << 1 | s.div_quo >> 31
        quo_shift = s.div_quo << 1 & 0xFFFFFFFF
        div_q = quo_shift | 1 if rem_shift >= s.div_den else quo_shift
        div_done = s.div_busy and s.div_step == 1

        # ---- drift tracking and fine rails
        i_int = s.integ >> FRACTION
        run_upd = s.state == S_RUN and not s.r_hold and not s.r_override
        outer_lo = s.fine_q < 256 and s.band_q != 63
        outer_hi = s.fine_q >= 1792 and s.band_q != 0
        drift_ok = run_upd and s.cal_done_q and s.r_drift and s.hop_timer == 0 and not s.div_busy
        out_same = s.out_cnt != 0 and s.hop_up == outer_lo
        out_cnt_d = 0 if not (drift_ok and (outer_lo or outer_hi)) else (s.out_cnt + 1) & 31 if out_same else 1
        up = outer_lo
        level = trailing_ones(s.band_q) if up else trailing_ones((s.band_q - 1) & 63)
        index = level * 2 + (0 if up else 1)
        used = index if s.step_known[index] else s.last_up if up else s.last_down
        therm = wrap(i_int - s.hop_sum, 16)
        carried = s.step[used] + (s.slope[used >> 1] * wrap(therm - s.step_drift[used], 17) >> 12)
        preload = clamp(carried * LEVEL_STEP[level] * LEVEL_INVERSE[used >> 1] >> 24, 0, 4095)

        # a hop whose word would land in the new band's outer eighth is not taken
        fits = i_int + preload <= HOP_HIGH if up else i_int >= preload + HOP_LOW
        hop = out_cnt_d == 16 and fits
        rail = i_int in (0, 2047)
        rail_hop = run_upd and not s.cal_done_q and rail and s.rail_cnt == 15
        recal = run_upd and s.cal_done_q and not s.skip and not s.lock_q and rail and s.rail_cnt == 15
        hop_band = (s.band_q + 1 if i_int == 0 else s.band_q - 1) & 63

        # settled word before a hop: two blocks' mean, 2 * BLOCK times the word
        before = s.blk_a + s.blk_b
        before_dist = BLOCK + s.blk_cnt
        before_count = s.since - before_dist

        # ---- filter
        shift_down = run_upd and s.gear_q and (hop or loss)
        shift_up = (run_upd and not s.gear_q and not hop and not loss
                    and ((s.r_shift != 0 and s.upd_cnt == s.r_shift and s.hop_timer == 0) or s.hop_timer == 1))
        tracking = (s.gear_q and not shift_down) or shift_up
        boost = not tracking and (hop or s.hop_timer > HOP_TIMER - BOOST + 1)
        pulling = s.pull and not s.lock_q
        alpha = s.r_a2 if tracking else min(s.r_a1 + (PULL_SHIFT if pulling else 1), 7) if boost else s.r_a1
        rho = s.r_r2 if tracking else max(s.r_r1 - 3, 0) if boost else s.r_r1
        sign = -1 if bb else 1
        last = -1 if s.last_bb else 1
        i_cont = ((1 << s.a_prev) - (1 << alpha)) * last << FRACTION
        i_hop = (preload if up else -preload) << FRACTION if hop else 0
        i_next = clamp(s.integ + sign * (1 << (FRACTION - rho)) + i_cont + i_hop, 0, INTEG_MAX)
        f_next = clamp((i_next >> FRACTION) + sign * (1 << alpha), 0, FINE_MAX)

        # window blocks of the settled word, tracking updates only
        in_block = run_upd and s.gear_q and not shift_down
        block_end = in_block and s.blk_cnt == BLOCK - 1
        closing = s.blk_acc + i_int
        relearn = block_end and s.rl_on and s.blk_n == 3 and not s.div_busy

        # both windows carried to the hop at the drift rate since the last reference; the window
        # after the hop is the new reference
        rate = -min(div_q, 32767) if s.div_neg else min(div_q, 32767)
        word_step = s.ref_word - s.rl_before - (rate * (AFTER + s.rl_dist) >> 12)
        learned = clamp(((word_step if s.rl_index & 1 == 0 else -word_step) + 64) >> 7, 0, 4095)
        span_d = wrap(s.rl_drift - s.step_drift[s.rl_index], 17)
        slope_new = s.step_known[s.rl_index] and abs(span_d) >= SLOPE_SPAN

        # ---- every cycle
        x.sync1 = gray((div_count - s.div_zero) & 255)
        x.sync2 = s.sync1
        x.ref_cnt = (s.ref_cnt + 1) & 255
        x.e_prev = e
        x.bb_prev = bb
        x.history = (s.history << 1 | change) & (1 << 64) - 1
        x.changes = changes_d
        x.run_len = run_d
        x.stable = stable_d

        if s.div_busy:
            x.div_rem = (rem_shift - s.div_den if rem_shift >= s.div_den else rem_shift) & 0xFFFFF
            x.div_quo = div_q
            x.div_step = s.div_step - 1
            if s.div_step == 1:
                x.div_busy = 0

        # ---- register port
        if we:
            if addr == CTRL:
                x.r_n, x.r_en, x.r_hold, x.r_drift = data & 31, data >> 8 & 1, data >> 9 & 1, data >> 10 & 1
            elif addr == GAIN:
                x.r_a1, x.r_r1, x.r_a2, x.r_r2 = data & 7, data >> 3 & 7, data >> 6 & 7, data >> 9 & 7
            elif addr == SHIFT:
                x.r_shift = data & 1023
            elif addr == SLIP:
                x.r_near, x.r_limit = data & 255, data >> 8
            elif addr == OFFSET:
                x.r_offset = data & 1023
            elif addr == BAND:
                x.r_band, x.r_override, x.r_frac = data & 63, data >> 7 & 1, data >> 8
            elif addr == FINE:
                x.r_fine = data & 2047
            elif addr == BASE:
                x.r_base = data
            elif addr == STEP:
                for k in range(12):
                    if (data >> 13 == 7 or data >> 13 == k >> 1) and data >> 12 & 1 == k & 1:
                        x.step[k] = data & 4095
                        x.step_known[k] = 1
                        x.step_drift[k] = therm
                x.skip = 1
                x.cal_done_q = 1
            elif addr == SLOPE:
                for k in range(6):
                    if data >> 13 == 7 or data >> 13 == k:
                        x.slope[k] = wrap(data, 12)

        # ---- sequence
        if s.state == S_WAIT:
            x.band_q, x.fine_q, x.integ = s.r_band, s.r_fine, s.r_fine << FRACTION | s.r_frac
            if s.wait_cnt == self.bias_wait:
                x.byp_q = 0
                if s.skip or wr_step:
                    x.phase, x.state, x.div_rst_q = P_LOAD, S_SKIP, 0
                else:
                    x.phase, x.bit_i, x.band_acc = P_SEARCH, 5, 0
                    x.measure(32, 1024)
            else:
                x.wait_cnt = s.wait_cnt + 1

        elif s.state == S_SKIP:
            # loaded steps hold at the preset word's temperature
            if s.phase == P_LOAD:
                x.band_q, x.fine_q, x.integ = s.r_band, s.r_fine, s.r_fine << FRACTION | s.r_frac
                for k in range(12):
                    x.step_drift[k] = wrap(s.r_fine - s.hop_sum, 16)
            x.loop_start()

        elif s.state == S_HOLD:
            x.cnt = s.cnt + 1
            if s.cnt == 1:
                x.div_rst_q, x.cnt = 0, 0
                x.state = S_SKIP if s.phase == P_RETURN else S_TIME

        elif s.state == S_TIME:
            x.cnt = s.cnt + 1
            if s.cnt == 1:
                x.e_base = (e - 1) & 255
            if zero_start or slip_start:
                x.ev, x.ev_zero, x.c_ev, x.s_slip = 1, int(zero_start), s.cnt, slip_s
            if timing_done:
                chosen = s.band_q if s_now == FAST else s.band_acc
                if s.phase == P_SEARCH:
                    if s_now == NONE:
                        x.phase = P_HOME
                        x.two_point(s.band_q, 1024)
                    elif s.bit_i == 0:
                        if chosen == 0:
                            x.phase = P_END
                            x.measure(0, 2047)
                        elif chosen == 63:
                            x.phase = P_END
                            x.measure(63, 0)
                        else:
                            x.phase = P_HOME
                            x.two_point(chosen, 1024)
                    else:
                        x.bit_i = s.bit_i - 1
                        x.band_acc = chosen
                        x.measure(chosen | 1 << (s.bit_i - 1), 1024)
                elif s.phase == P_END:
                    if (s.band_q == 0 and s_now == SLOW) or (s.band_q == 63 and s_now == FAST):
                        x.state, x.cal_fail_q, x.div_rst_q = S_FAIL, 1, 0
                    else:
                        x.phase = P_HOME
                        x.two_point(s.band_q, 1024)
                else:
                    if not s.point:
                        x.p1, x.s1, x.point = p_now, s_now, 1
                        x.measure(s.band_q, s.w2)
                    elif den_s == 0:
                        x.interpolated(s.est, 0)
                    else:
                        # both points slipped, to opposite sides: the zero lies between them
                        x.bracket = int(s.s1 != NONE and s_now != NONE and s.s1 != s_now)
                        x.state, x.div_busy, x.div_step = S_CALC, 1, 20
                        x.div_quo = span * abs(num_s) << 12 & 0xFFFFFFFF
                        x.div_rem, x.div_den, x.div_use = 0, abs(den_s), D_INTERP
                        x.div_neg = int((num_s < 0) != (den_s < 0))

        elif s.state == S_CALC:
            if s.div_step == 1:
                q_word = min(div_q, 4095)
                x.interpolated(s.w1 + q_word if s.div_neg else s.w1 - q_word, s.bracket)

        elif s.state == S_RUN:
            if run_upd:
                x.integ, x.fine_q, x.last_bb, x.a_prev = i_next, f_next, bb, alpha
                x.upd_cnt = min(s.upd_cnt + 1, 1023)
                # after a calibration the pull holds until the lock flag
                if s.hop_timer and not pulling:
                    x.hop_timer = s.hop_timer - 1
                if s.pull and s.lock_q:
                    x.pull = 0
                if shift_up:
                    x.gear_q = 1
                if shift_down:
                    x.gear_q = 0
                if loss:
                    x.upd_cnt = 0
                x.out_cnt = out_cnt_d
                x.rail_cnt = min(s.rail_cnt + 1, 31) if rail else 0
                if out_cnt_d == 1:
                    x.hop_up = int(outer_lo)

                x.since = min(s.since + 1, SINCE_MAX) if s.since != SINCE_MAX else SINCE_MAX

                # window blocks
                if not in_block:
                    x.blk_cnt, x.blk_acc, x.blk_n = 0, 0, 0
                elif block_end:
                    x.blk_cnt, x.blk_acc, x.blk_a, x.blk_b = 0, 0, s.blk_b, closing
                    x.blk_n = min(s.blk_n + 1, 7)
                else:
                    x.blk_cnt, x.blk_acc = s.blk_cnt + 1, closing

                # drift hop: the level's step, corrected by the drift since it was measured
                if hop:
                    x.band_q = (s.band_q + 1 if up else s.band_q - 1) & 63
                    x.hop_sum = wrap(s.hop_sum + (preload if up else -preload), 16)
                    x.hop_timer, x.out_cnt = HOP_TIMER, 0
                    x.rl_on = int(s.blk_n >= 2 and s.since != SINCE_MAX and before_count > 0)
                    x.rl_index, x.rl_before, x.rl_dist, x.rl_count = index, before, before_dist, before_count
                    x.rl_drift = wrap((before >> 7) - s.hop_sum, 16)
                elif loss:
                    x.rl_on, x.since = 0, SINCE_MAX

                # window after the hop: the drift rate from the reference to the window before it
                if relearn:
                    x.rl_on, x.ref_word, x.since = 0, closing + s.blk_b, BLOCK
                    x.div_busy, x.div_step, x.div_use = 1, 32, D_RATE
                    x.div_quo, x.div_rem, x.div_den = min(abs(s.rl_before - s.ref_word), 0x3FFFF) << 12, 0, s.rl_count
                    x.div_neg = int(s.rl_before < s.ref_word)

                # a fine rail before the steps are formed: next band, timed again
                if rail_hop:
                    if s.hops == 3 or (i_int == 0 and s.band_q == 63) or (i_int != 0 and s.band_q == 0):
                        x.state, x.cal_fail_q = S_FAIL, 1
                    elif hop_band == s.nb_band:
                        x.hops = s.hops + 1
                        x.phase = P_HOME2
                        x.two_point(hop_band, clamp(s.w_nb, 0, FINE_MAX))
                    else:
                        x.hops = s.hops + 1
                        x.phase = P_HOME
                        x.two_point(hop_band, 1024)
                if recal:
                    x.recalibrate()

            # steps formed from the neighbour's word and the settled home word, both directions
            if lock_set and not s.cal_done_q and not s.div_busy and s.phase == P_RETURN:
                nb_up = s.nb_band == (s.home_band + 1) & 63
                x.div_busy, x.div_step, x.div_use = 1, 32, D_FORM
                x.div_quo = min(abs(s.w_nb - i_int), 4095) * (s.r_base + (HOP_LOW if nb_up else HOP_HIGH))
                x.div_rem, x.div_den = 0, s.r_base + i_int
                x.w_home, x.ref_word, x.since = i_int, i_int << 7, 0
            if div_done and s.div_use == D_FORM:
                nb_up = s.nb_band == (s.home_band + 1) & 63
                x.step[s.cal_index] = min(div_q, 4095)
                x.step_known[s.cal_index] = 1
                x.step_drift[s.cal_index] = wrap(s.w_home - s.hop_sum, 16)
                x.div_busy, x.div_step, x.div_use = 1, 32, D_BACK
                x.div_quo = min(abs(s.w_nb - s.w_home), 4095) * (s.r_base + (HOP_HIGH if nb_up else HOP_LOW))
                x.div_rem, x.div_den = 0, max(s.r_base + s.w_nb, 1)
            if div_done and s.div_use == D_BACK:
                back = s.cal_index ^ 1
                x.step[back] = min(div_q, 4095)
                x.step_known[back] = 1
                x.step_drift[back] = wrap(s.w_home - s.hop_sum, 16)
                x.last_up, x.last_down = (s.cal_index, back) if s.cal_index & 1 == 0 else (back, s.cal_index)
                x.cal_done_q = 1
            # relearned step, and the level's slope from its last measurement
            if div_done and s.div_use == D_RATE:
                x.step[s.rl_index] = learned
                x.step_known[s.rl_index] = 1
                x.step_drift[s.rl_index] = s.rl_drift
                if s.rl_index & 1:
                    x.last_down = s.rl_index
                else:
                    x.last_up = s.rl_index
                if slope_new:
                    step_change = learned - s.step[s.rl_index]
                    x.div_busy, x.div_step, x.div_use, x.sl_level = 1, 32, D_SLOPE, s.rl_index >> 1
                    x.div_quo, x.div_rem, x.div_den = abs(step_change) << 12, 0, abs(span_d)
                    x.div_neg = int((step_change < 0) != (span_d < 0))
            if div_done and s.div_use == D_SLOPE:
                x.slope[s.sl_level] = -min(div_q, 2047) if s.div_neg else min(div_q, 2047)

            if lock_set:
                x.lock_q = 1
            if loss:
                x.lock_q = 0
                x.losses = min(s.losses + 1, 63)

        if s.state != S_RUN:
            x.lock_q = 0

        # ---- override released: the loop goes on from the override code after a divider restart
        if release:
            x.integ, x.rl_on, x.phase = s.r_fine << FRACTION | data >> 8, 0, P_RETURN
            x.measure(data & 63, s.r_fine)

        # ---- restarts and power
        if power_down:
            x.state, x.byp_q, x.div_rst_q, x.lock_q, x.gear_q, x.div_busy = S_OFF, 1, 1, 0, 0, 0
        elif power_up or restart or n_new:
            x.state, x.phase = S_WAIT, P_LOAD
            x.wait_cnt = 0 if power_up else self.bias_wait & 127
            x.byp_q = int(bool(power_up))
            x.div_rst_q, x.lock_q, x.gear_q, x.div_busy, x.hops, x.cal_fail_q = 1, 0, 0, 0, 0, 0
            x.cal_done_q = int(bool(s.skip or wr_step))
            if not (s.skip or wr_step):
                x.forget()

        x.commit()
        return self.outputs()


class _Next:
    """The values a clock edge assigns, read from the state before it (non-blocking)."""

    LISTS = ("step", "step_known", "step_drift", "slope")

    def __init__(self, ctrl):
        object.__setattr__(self, "_ctrl", ctrl)
        object.__setattr__(self, "_new", {name: list(getattr(ctrl, name)) for name in self.LISTS})

    def __setattr__(self, name, value):
        self._new[name] = int(value)

    def __getattr__(self, name):
        return self._new[name]

    def commit(self):
        self._ctrl.__dict__.update(self._new)

    # ---- the RTL's tasks
    def measure(self, band, fine):
        self.band_q, self.fine_q, self.state, self.cnt, self.div_rst_q = band & 63, fine, S_HOLD, 0, 1
        self.ev = 0

    def two_point(self, band, est):
        s = self._ctrl
        low = est - s.r_offset if est > s.r_offset else 0
        high = min(est + s.r_offset, 2047)
        self.est, self.w1, self.w2, self.point = est, low, high, 0
        self.measure(band, low)

    def interpolated(self, w0, bracket):
        """A round's zero w0; bracket is set when its two points slipped to opposite sides. Such a
        first round is final; any other is timed again about its zero."""
        s = self._ctrl
        word = clamp(w0, 0, FINE_MAX)
        if s.phase == P_HOME and not bracket:
            self.phase = P_HOME2
            self.two_point(s.band_q, word)
        elif s.phase in (P_HOME, P_HOME2):
            self.w_home, self.home_band, self.phase = word, s.band_q, P_NB1
            up = (word < 1024 and s.band_q != 63) or s.band_q == 0
            nb = (s.band_q + 1 if up else s.band_q - 1) & 63
            level = trailing_ones(s.band_q if up else nb)
            self.nb_band, self.cal_index = nb, level * 2 + (0 if up else 1)
            self.two_point(nb, min(word + NB_GUESS, FINE_MAX) if up else max(word - NB_GUESS, 0))
        elif s.phase == P_NB1 and w0 == word and not bracket:
            self.phase = P_NB2
            self.two_point(s.band_q, word)
        else:
            self.w_nb, self.phase, self.integ = w0, P_RETURN, s.w_home << FRACTION
            self.measure(s.home_band, s.w_home)

    def loop_start(self):
        """The loop from its word. After a calibration (or a release) the timed word holds a
        frequency error: the loop pulls in, boosted at PULL_SHIFT, until the lock flag, then the
        hop's acquisition follows and the gear shifts on the 32nd update after the flag."""
        s = self._ctrl
        self.state, self.gear_q, self.upd_cnt, self.out_cnt, self.rail_cnt = S_RUN, 0, 0, 0, 0
        self.hop_timer = HOP_TIMER if s.phase == P_RETURN else 0
        self.pull = int(s.phase == P_RETURN)
        self.a_prev = s.r_a1

    def forget(self):
        """Steps and their thermometer dropped: a new calibration measures them again."""
        for k in range(12):
            self.step_known[k] = 0
        self.hop_sum = 0

    def recalibrate(self):
        s = self._ctrl
        self.state, self.phase, self.wait_cnt = S_WAIT, P_LOAD, s.bias_wait & 127
        self.div_rst_q, self.lock_q, self.gear_q, self.div_busy, self.hops, self.cal_done_q = 1, 0, 0, 0, 0, 0
        self.forget()
