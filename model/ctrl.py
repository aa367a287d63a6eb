# ---------------------------------------------------------------------------------------------
# ctrl.py  bit-true model of the loop's logic, pll_ctrl
# ---------------------------------------------------------------------------------------------
"""rtl/pll_ctrl.sv bit for bit and cycle for cycle: LoopFilter is its filter alone, Controller
the whole logic, one clock(bb, div_count) per rising refb."""

FRACTION = 8                              # integrator fraction bits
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

    def __init__(self, alpha1=2, rho1=3, alpha2=1, rho2=2, shift_at=80, integ=None, fine=1024,
                 last_bb=0):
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
CTRL, GAIN, SHIFT, SLIP, OFFSET, BAND, FINE, BASE, STEP, STATUS, WORD, CAL = range(12)

# sequence states and calibration phases, numbered as in the RTL
S_WAIT, S_OFF, S_SKIP, S_HOLD, S_TIME, S_CALC, S_RUN, S_FAIL = range(8)
P_LOAD, P_SEARCH, P_END, P_HOME, P_HOME2, P_NB1, P_NB2, P_RETURN = range(8)
D_INTERP, D_FORM, D_HOP = range(3)

FAST, SLOW, NONE = 1, 3, 0                # slip directions as the RTL codes them


def gray(value):
    return value ^ (value >> 1)


def gray_to_binary(code):
    value = 0
    while code:
        value ^= code
        code >>= 1
    return value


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
        self.r_a1, self.r_r1, self.r_a2, self.r_r2 = 2, 3, 1, 2
        self.r_shift, self.r_near, self.r_limit, self.r_offset = 80, 32, 100, 300
        self.r_band, self.r_override, self.r_frac, self.r_fine, self.r_base = 32, 0, 0, 1024, 26200
        self.step_g = [0] * 6
        self.step_known = [0] * 6
        self.skip = 0

        self.state, self.phase, self.wait_cnt = S_WAIT, P_LOAD, 0
        self.byp_q, self.div_rst_q, self.cnt = 1, 1, 0
        self.ref_cnt = self.e_base = self.e_prev = self.sync1 = self.sync2 = 0
        self.bit_i = self.band_acc = self.home_band = self.point = 0
        self.est = self.w1 = self.w2 = self.w_home = self.w_nb = self.p1 = self.s1 = self.hops = 0

        self.integ, self.fine_q, self.band_q = 1024 << FRACTION, 1024, 32
        self.gear_q = self.last_bb = self.upd_cnt = self.hop_timer = self.out_cnt = self.rail_cnt = 0
        self.ratio = 65536

        self.lock_q = self.bb_prev = self.stable = self.changes = self.history = self.run_len = 0
        self.losses = self.cal_done_q = self.cal_fail_q = 0

        self.div_busy = self.div_step = self.div_quo = self.div_rem = self.div_den = 0
        self.div_use = D_INTERP
        self.div_neg = self.hop_up = self.hop_level = 0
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
            return self.step_g[0]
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

        # ---- slip timing
        div_seen = gray_to_binary(s.sync2)
        e = (div_seen - s.ref_cnt) & 255
        moved = e != s.e_prev
        e_diff = (e - s.e_base) & 255
        limit = (s.r_near if s.phase in (P_SEARCH, P_END)
                 else min(2 * s.r_limit, 255) if s.phase in (P_HOME2, P_NB2) else s.r_limit)
        timed_out = s.cnt >= 2 and e_diff == 0 and s.cnt - 1 >= limit
        timing_done = s.state == S_TIME and s.cnt >= 2 and (e_diff != 0 or timed_out)
        s_now = NONE if e_diff == 0 else SLOW if e_diff & 128 else FAST
        p_now = limit if e_diff == 0 else (s.cnt - 1) & 255

        num_s = 0 if s.s1 == NONE else -p_now if s.s1 == SLOW else p_now
        den_s = (0 if s_now == NONE else -s.p1 if s_now == SLOW else s.p1) - num_s
        span = (s.w2 - s.w1) & 2047

        # ---- lock detector
        change = bb != s.bb_prev
        changes_d = s.changes + change - (s.history >> 63 & 1)
        run_d = 1 if change else min(s.run_len + 1, 1023)
        stable_d = 0 if (s.state != S_RUN or moved) else min(s.stable + 1, 64)
        lock_set = s.state == S_RUN and not s.lock_q and stable_d == 64 and changes_d >= 8
        loss = s.state == S_RUN and s.lock_q and (moved or run_d >= 512)

        # ---- divider, last bit
        rem_shift = s.div_rem << 1 | s.div_quo >> 31
        quo_shift = s.div_quo << 1 & 0xFFFFFFFF
        div_q = quo_shift | 1 if rem_shift >= s.div_den else quo_shift
        hop_q = min(div_q, 2047)

        # ---- filter
        run_upd = s.state == S_RUN and not s.r_hold
        hop_apply = run_upd and s.div_busy and s.div_use == D_HOP and s.div_step == 1
        shift_down = run_upd and s.gear_q and (hop_apply or loss)
        shift_up = (run_upd and not s.gear_q and not hop_apply and not loss
                    and ((s.r_shift != 0 and s.upd_cnt == s.r_shift and s.hop_timer == 0) or s.hop_timer == 1))
        tracking = (s.gear_q and not shift_down) or shift_up
        alpha = s.r_a2 if tracking else s.r_a1
        rho = s.r_r2 if tracking else s.r_r1
        sign = -1 if bb else 1
        cont = ((1 << s.r_a1) - (1 << s.r_a2)) << FRACTION
        last = -1 if s.last_bb else 1
        i_cont = last * cont if shift_up else -last * cont if shift_down else 0
        i_hop = (hop_q if s.hop_up else -hop_q) << FRACTION if hop_apply else 0
        i_next = clamp(s.integ + sign * (1 << (FRACTION - rho)) + i_cont + i_hop, 0, INTEG_MAX)
        f_next = clamp((i_next >> FRACTION) + sign * (1 << alpha), 0, FINE_MAX)
        i_int = s.integ >> FRACTION

        # ---- drift tracking and fine rails
        outer_lo = s.fine_q < 256 and s.band_q != 63
        outer_hi = s.fine_q >= 1792 and s.band_q != 0
        drift_ok = run_upd and s.cal_done_q and s.r_drift and s.hop_timer == 0 and not s.div_busy
        out_same = s.out_cnt != 0 and s.hop_up == outer_lo
        out_cnt_d = 0 if not (drift_ok and (outer_lo or outer_hi)) else (s.out_cnt + 1) & 31 if out_same else 1
        hop_start = out_cnt_d == 16
        level_up = trailing_ones(s.band_q)
        level_dn = trailing_ones((s.band_q - 1) & 63)
        rail = i_int in (0, 2047)
        rail_hop = run_upd and not s.cal_done_q and rail and s.rail_cnt == 15
        hop_band = (s.band_q + 1 if i_int == 0 else s.band_q - 1) & 63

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
                for k in range(6):
                    if data >> 13 == 7 or data >> 13 == k:
                        x.step_g[k] = data & 8191
                        x.step_known[k] = 1
                x.skip = 1
                x.cal_done_q = 1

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
            if s.phase == P_LOAD:
                x.band_q, x.fine_q, x.integ = s.r_band, s.r_fine, s.r_fine << FRACTION | s.r_frac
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
                        x.interpolated(s.est)
                    else:
                        x.state, x.div_busy, x.div_step = S_CALC, 1, 20
                        x.div_quo = span * abs(num_s) << 12 & 0xFFFFFFFF
                        x.div_rem, x.div_den, x.div_use = 0, abs(den_s), D_INTERP
                        x.div_neg = int((num_s < 0) != (den_s < 0))

        elif s.state == S_CALC:
            if s.div_step == 1:
                q_word = min(div_q, 4095)
                x.interpolated(s.w1 + q_word if s.div_neg else s.w1 - q_word)

        elif s.state == S_RUN:
            if run_upd:
                x.integ, x.fine_q, x.last_bb = i_next, f_next, bb
                x.upd_cnt = min(s.upd_cnt + 1, 1023)
                if s.hop_timer:
                    x.hop_timer = s.hop_timer - 1
                if shift_up:
                    x.gear_q = 1
                if shift_down:
                    x.gear_q = 0
                if loss:
                    x.upd_cnt = 0
                x.out_cnt = out_cnt_d
                x.rail_cnt = min(s.rail_cnt + 1, 31) if rail else 0

                if hop_start:
                    level = level_up if outer_lo else level_dn
                    x.out_cnt, x.div_busy, x.div_step = 0, 1, 32
                    x.div_quo = (s.r_base + i_int) * s.step_g[level]
                    x.div_rem, x.div_den, x.div_use, x.hop_level = 0, s.ratio, D_HOP, level
                if out_cnt_d == 1:
                    x.hop_up = int(outer_lo)
                if hop_apply:
                    step = s.step_g[s.hop_level]
                    x.band_q = (s.band_q + 1 if s.hop_up else s.band_q - 1) & 63
                    x.ratio = (s.ratio + step if s.hop_up else s.ratio - step) & 0x3FFFF
                    x.hop_timer, x.out_cnt = 32, 0

                if rail_hop:
                    if s.hops == 3 or (i_int == 0 and s.band_q == 63) or (i_int != 0 and s.band_q == 0):
                        x.state, x.cal_fail_q = S_FAIL, 1
                    else:
                        x.hops = s.hops + 1
                        x.phase = P_HOME
                        x.two_point(hop_band, 1024)

            if lock_set and not s.cal_done_q and not s.div_busy and s.phase == P_RETURN:
                x.div_busy, x.div_step = 1, 32
                x.div_quo = abs(s.w_nb - i_int) << 16
                x.div_rem, x.div_den, x.div_use = 0, s.r_base + i_int, D_FORM
            if s.div_busy and s.div_use == D_FORM and s.div_step == 1:
                for k in range(6):
                    if not s.step_known[k]:
                        x.step_g[k] = min(div_q, 8191)
                x.cal_done_q, x.ratio = 1, 65536
            if not run_upd and s.div_busy and s.div_use == D_HOP:
                x.div_busy = 0

            if lock_set:
                x.lock_q = 1
            if loss:
                x.lock_q = 0
                x.losses = min(s.losses + 1, 63)

        if s.state != S_RUN:
            x.lock_q = 0

        # ---- restarts and power
        if power_down:
            x.state, x.byp_q, x.div_rst_q, x.lock_q, x.gear_q, x.div_busy = S_OFF, 1, 1, 0, 0, 0
        elif power_up or restart or n_new:
            x.state, x.phase = S_WAIT, P_LOAD
            x.wait_cnt = 0 if power_up else self.bias_wait & 127
            x.byp_q = int(bool(power_up))
            x.div_rst_q, x.lock_q, x.gear_q, x.div_busy, x.hops, x.cal_fail_q = 1, 0, 0, 0, 0, 0
            x.cal_done_q = int(bool(s.skip or wr_step))

        x.commit()
        return self.outputs()


class _Next:
    """The values a clock edge assigns, read from the state before it (non-blocking)."""

    def __init__(self, ctrl):
        object.__setattr__(self, "_ctrl", ctrl)
        object.__setattr__(self, "_new", {"step_g": list(ctrl.step_g), "step_known": list(ctrl.step_known)})

    def __setattr__(self, name, value):
        self._new[name] = int(value)

    def __getattr__(self, name):
        return self._new[name]

    def commit(self):
        self._ctrl.__dict__.update(self._new)

    # ---- the RTL's tasks
    def measure(self, band, fine):
        self.band_q, self.fine_q, self.state, self.cnt, self.div_rst_q = band & 63, fine, S_HOLD, 0, 1

    def two_point(self, band, est):
        s = self._ctrl
        low = est - s.r_offset if est > s.r_offset else 0
        high = min(est + s.r_offset, 2047)
        self.est, self.w1, self.w2, self.point = est, low, high, 0
        self.measure(band, low)

    def interpolated(self, w0):
        s = self._ctrl
        word = clamp(w0, 0, FINE_MAX)
        if s.phase == P_HOME:
            self.phase = P_HOME2
            self.two_point(s.band_q, word)
        elif s.phase == P_HOME2:
            self.w_home, self.home_band, self.phase = word, s.band_q, P_NB1
            up = (word < 1024 and s.band_q != 63) or s.band_q == 0
            self.two_point(s.band_q + 1 if up else s.band_q - 1, 1024)
        elif s.phase == P_NB1 and w0 == word:
            self.phase = P_NB2
            self.two_point(s.band_q, word)
        else:
            self.w_nb, self.phase, self.integ = w0, P_RETURN, s.w_home << FRACTION
            self.measure(s.home_band, s.w_home)

    def loop_start(self):
        self.state, self.gear_q, self.upd_cnt, self.hop_timer, self.out_cnt, self.rail_cnt = S_RUN, 0, 0, 0, 0, 0
