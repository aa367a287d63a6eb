# ---------------------------------------------------------------------------------------------
# test_logic.py  cocotb cases of pll_ctrl around the plant, against the model
# ---------------------------------------------------------------------------------------------
"""A case fails on its own expectations and on any difference from model/ctrl.py, which is
compared with the RTL's outputs and register read-back after every clock edge."""
import math
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import ctrl  # noqa: E402
from model.ctrl import Controller  # noqa: E402
from model.dco import DcoModel  # noqa: E402
from model.plant import Plant  # noqa: E402

F_REF = 50e6
HALF_NS = 10
OUTPUTS = ("band", "fine", "n", "div_rst", "en", "byp", "lock", "gear", "cal_done", "cal_fail")
READ_ADDRESSES = (ctrl.STATUS, ctrl.WORD, ctrl.CAL, ctrl.CTRL, ctrl.GAIN, ctrl.STEP, ctrl.BAND, ctrl.FINE)

# detector noise and the ring's own walk a reference cycle (architecture, "The loop")
SIGMA_PS = 2.0
WALK_PS = 3.6

# drift hops: the words of the outer eighth where they are taken, and their bounds
HOP_UP_WORD = 256
HOP_DOWN_WORD = 1792
PRELOAD_LSB = 6
PEAK_PS = 150


# ---------------------------------------------------------------------------------------------
# oscillator variants for the calibration's edge cases
# ---------------------------------------------------------------------------------------------
class ScaledDco:
    """A table's oscillator with every frequency scaled by one factor."""

    def __init__(self, dco, scale):
        self.dco, self.scale = dco, scale

    def freq(self, band, fine, temp_c=27.0):
        return self.scale * self.dco.freq(band, fine, temp_c)


class LawDco:
    """An oscillator that follows the law the drift tracking assumes, f = K (B + fine) / C(band)
    with K rising 0.1 %/C, on the typical table's bank weights: the hop arithmetic alone is
    judged, not the table's departure from the law."""

    def __init__(self, base, band, fine, target_hz, tc=1e-3):
        self.base, self.tc = base, tc
        self.weights = DcoModel.table("typical").weights(27.0)
        self.k = target_hz * self.cap(band) / (base + fine)

    def cap(self, band):
        return 1.0 + sum(w for i, w in enumerate(self.weights) if band >> i & 1)

    def freq(self, band, fine, temp_c=27.0):
        return self.k * (1.0 + self.tc * (temp_c - 27.0)) * (self.base + fine) / self.cap(band)


class GapDco:
    """A table's oscillator whose bands above `after` run slower by `factor`: a band step wider
    than half the fine span, so a search by the mid code can end one band too fast."""

    def __init__(self, dco, after, factor):
        self.dco, self.after, self.factor = dco, after, factor

    def freq(self, band, fine, temp_c=27.0):
        f = self.dco.freq(band, fine, temp_c)
        return f / self.factor if band > self.after else f


class NarrowDco:
    """A table's oscillator whose fine span is shrunk about the mid code by `share`, so a target
    between two bands lies in neither band's span."""

    def __init__(self, dco, share):
        self.dco, self.share = dco, share

    def freq(self, band, fine, temp_c=27.0):
        mid = self.dco.freq(band, 1024, temp_c)
        return mid * (self.dco.freq(band, fine, temp_c) / mid) ** self.share


class MovingStepDco:
    """f = K(T) (B(T) + fine) / C(band, T) on the typical table's bank weights with a seeded MIM
    mismatch sample, where the base current B and the bank fractions both move with temperature.
    The logic's own law holds B and the fractions still, so its steps in LSB are wrong by what
    they move: base_tc and bank_tc set the steps to move about 15 % over -40 to 125 C, and with
    tc the frequency at a fixed code moves about 0.1 %/C, the drift the ramp's budget is set for."""

    def __init__(self, band, fine, target_hz, temp_c, seed, base=26200, tc=5e-4, base_tc=6.6e-4, bank_tc=3.4e-4):
        self.base, self.tc, self.base_tc, self.bank_tc = base, tc, base_tc, bank_tc
        self.weights = DcoModel.table("typical").with_mismatch(seed).weights(27.0)
        self.k = 1.0
        self.k = target_hz / self.freq(band, fine, temp_c)

    def cap(self, band, temp_c=27.0):
        bank = sum(w for i, w in enumerate(self.weights) if band >> i & 1)
        return 1.0 + bank * (1.0 + self.bank_tc * (temp_c - 27.0))

    def freq(self, band, fine, temp_c=27.0):
        base = self.base * (1.0 + self.base_tc * (temp_c - 27.0))
        return self.k * (1.0 + self.tc * (temp_c - 27.0)) * (base + fine) / self.cap(band, temp_c)


# ---------------------------------------------------------------------------------------------
# plants of the calibration cases
# ---------------------------------------------------------------------------------------------
def zero_near_rail_dco():
    """N = 20 on band 14 at fine 50 of the typical table, the bands above it 2.5 % slower at
    their mid code than the target."""
    base = DcoModel.table("typical")
    n, band = 20, 14
    target = n * F_REF
    scaled = ScaledDco(base, target / base.freq(band, 50))
    return n, band, GapDco(scaled, band, scaled.freq(band + 1, 1024) / (0.975 * target))


def every_band_rails_dco():
    """N = 20 between bands 14 and 15 of the typical table, with a tenth of its fine span."""
    base = DcoModel.table("typical")
    n = 20
    narrow = NarrowDco(base, 0.1)
    return n, ScaledDco(narrow, n * F_REF / math.sqrt(narrow.freq(14, 1024) * narrow.freq(15, 1024)))


def rail_hop_dco():
    """N = 20 below band 15's fine 0 by 0.4 % on the drift law, the bands above it 2.5 % slower
    at their mid code than the target."""
    n, band, base = 20, 15, 26200
    target = n * F_REF
    law = LawDco(base, band, 0, 1.004 * target)
    return n, band, base, GapDco(law, band, law.freq(band + 1, 1024) / (0.975 * target))


# ---------------------------------------------------------------------------------------------
# the bench
# ---------------------------------------------------------------------------------------------
class Bench:
    def __init__(self, dut, name, plant=None):
        self.dut, self.name, self.plant = dut, name, plant
        self.model = Controller(bias_wait=64)
        self.count = 0                      # divided edges given to the RTL so far
        self.cycle = 0
        self.misses = []                    # expectations not met
        self.diffs = 0                      # cycles where RTL and model differ
        self.write_next = None
        self.out = None
        self.bb_force = None
        self.longest_run = 0
        self._run = 0
        self._last_bb = None
        self.watch = False                  # drift hops, phase and lock recorded from here on
        self.hops = []                      # (cycle, band before, band after, preload error in LSB)
        self.peak_s = 0.0
        self.unlocked = 0
        dut.clk.value = 0
        dut.rst_n.value = 1
        dut.bb.value = 0
        dut.div_clk.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0

    # ---- checks
    def expect(self, ok, what):
        if not ok:
            self.misses.append(f"cycle {self.cycle}: {what}")
            self.dut._log.error("%s, cycle %d: %s", self.name, self.cycle, what)
        return ok

    def rtl_outputs(self):
        values = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            values[name] = int(value) if value.is_resolvable else None
        return values

    def compare(self, addr):
        rtl = self.rtl_outputs()
        model = self.model.outputs()
        read = self.dut.reg_rdata.value
        rtl_read = int(read) if read.is_resolvable else None
        bad = [f"{k} rtl {rtl[k]} model {model[k]}" for k in OUTPUTS if rtl[k] != model[k]]
        if rtl_read != self.model.read(addr):
            bad.append(f"read {addr} rtl {rtl_read} model {self.model.read(addr)}")
        if bad:
            self.diffs += 1
            if self.diffs <= 5:
                self.dut._log.error("%s, cycle %d: %s", self.name, self.cycle, "; ".join(bad))
        self.out = model

    # ---- reset, writes and clocks
    async def reset(self, n=None):
        """Reset; with n, N is written on the first clock, inside the bias wait."""
        self.dut.rst_n.value = 0
        await Timer(2, unit="ns")
        known = self.rtl_outputs()
        self.expect(all(v is not None for v in known.values()), f"unknown output in reset: {known}")
        self.model.reset(div_count=self.count)
        await Timer(HALF_NS - 2, unit="ns")
        self.dut.rst_n.value = 1
        self.out = self.model.outputs()
        if n is not None:
            self.write(ctrl.CTRL, 0x0500 | n)
            await self.step()

    def write(self, addr, data):
        self.write_next = (addr, data)

    async def step(self):
        """One reference cycle: the plant (or the open-loop drive), then the clock edge."""
        dut, out = self.dut, self.out
        if self.plant is not None:
            if self.plant.n != out["n"]:
                self.plant.n = out["n"]
            bb, count = self.plant.cycle(out["band"], out["fine"], out["div_rst"])
        else:
            bb, count = 0, self.count + (0 if out["div_rst"] else 1)
        if self.bb_force is not None:
            bb = self.bb_force(self.cycle)
        bb = int(bb)
        self._run = self._run + 1 if bb == self._last_bb else 1
        self._last_bb = bb
        self.longest_run = max(self.longest_run, self._run)

        # inputs in the low half of the clock, divided edges as short pulses
        dut.bb.value = bb
        addr = READ_ADDRESSES[self.cycle % len(READ_ADDRESSES)]
        if self.write_next is not None:
            dut.reg_we.value = 1
            dut.reg_addr.value, dut.reg_wdata.value = self.write_next
            addr = self.write_next[0]
            self.model.write(*self.write_next)
            self.write_next = None
        else:
            dut.reg_we.value = 0
            dut.reg_addr.value = addr
        pulses = count - self.count
        for _ in range(pulses):
            dut.div_clk.value = 1
            await Timer(0.5, unit="ns")
            dut.div_clk.value = 0
            await Timer(0.5, unit="ns")
        self.count = count
        await Timer(HALF_NS - pulses, unit="ns")

        dut.clk.value = 1
        integ = self.model.integ if self.watch else None
        band = self.out["band"]
        self.model.clock(bb, count)
        await Timer(1, unit="ns")
        self.compare(addr)
        if self.watch:
            self.record(integ, band)
        dut.clk.value = 0
        dut.reg_we.value = 0
        await Timer(HALF_NS - 1, unit="ns")
        self.cycle += 1

    async def run(self, cycles, until=None):
        """Clock up to `cycles`; stop early once until(outputs) holds. Returns the cycles run."""
        for k in range(cycles):
            await self.step()
            if until is not None and until(self.out):
                return k + 1
        return None

    def record(self, integ, band):
        """Phase, lock and any band change of this cycle. A comparison with no divided edge near
        it counts as half a reference period of phase."""
        error = self.plant.phase_error_s
        self.peak_s = max(self.peak_s, 0.5 / F_REF if math.isnan(error) else abs(error))
        self.unlocked += self.out["lock"] == 0
        if self.out["band"] != band:
            dco, temp = self.plant.dco, self.plant.temp_c
            held = freq_at(dco, band, integ / (1 << ctrl.FRACTION), temp)
            error = self.model.integ / (1 << ctrl.FRACTION) - word_of(dco, self.out["band"], held, temp)
            self.hops.append((self.cycle, band, self.out["band"], error))
            if len(self.hops) <= 8:
                self.dut._log.info("%s, cycle %d: hop %d -> %d, preload error %+.1f LSB", self.name, self.cycle,
                                   band, self.out["band"], error)

    def freq_error(self):
        return self.plant.freq_hz / (self.plant.n * F_REF) - 1.0

    def verdict(self):
        self.expect(self.diffs == 0, f"RTL and model differ on {self.diffs} cycles")
        assert not self.misses, f"{self.name}: " + "; ".join(self.misses[:4])


def table_plant(table, n, seed, temp_c=27.0, dco=None):
    return Plant(dco or DcoModel.table(table), n, temp_c=temp_c, sigma_ps=SIGMA_PS, walk_ps=WALK_PS, seed=seed)


def freq_at(dco, band, word, temp_c=27.0):
    """The frequency at a fractional fine word, between the codes either side."""
    low = min(int(word), 2046)
    f_low, f_high = dco.freq(band, low, temp_c), dco.freq(band, low + 1, temp_c)
    return f_low + (word - low) * (f_high - f_low)


def word_of(dco, band, f_hz, temp_c=27.0):
    """The fractional fine word of band at f_hz, extrapolated by the end code's gain past a rail."""
    low, high = 0, 2047
    if f_hz < dco.freq(band, 0, temp_c):
        high = 1
    elif f_hz > dco.freq(band, 2047, temp_c):
        low = 2046
    else:
        while high - low > 1:
            mid = (low + high) // 2
            low, high = (mid, high) if dco.freq(band, mid, temp_c) < f_hz else (low, mid)
    f_low, f_high = dco.freq(band, low, temp_c), dco.freq(band, high, temp_c)
    return low + (f_hz - f_low) / (f_high - f_low)


def hop_step(dco, band, up, temp_c=27.0):
    """The step in LSB of a drift hop from band, at the word where it is taken."""
    here = HOP_UP_WORD if up else HOP_DOWN_WORD
    there = word_of(dco, band + 1 if up else band - 1, dco.freq(band, here, temp_c), temp_c)
    return round(there - here if up else here - there)


def level_steps(dco, band, hops, up=True, temp_c=27.0):
    """The steps of `hops` drift hops from band in one direction, keyed by (carry level, up), each
    taken from the table at its hop word (as a production test would load them)."""
    steps = {}
    for k in range(hops):
        here = band + k if up else band - k
        level = ctrl.trailing_ones(here if up else here - 1)
        steps.setdefault((level, up), hop_step(dco, here, up, temp_c))
    return steps


def step_word(level, up, lsb):
    """STEP register: level (7: every level), direction (1: hop to band - 1), step in LSB."""
    return level << 13 | (0 if up else 1) << 12 | lsb & 4095


async def preload(bench, band, fine, steps, shift_at=80):
    """Skip calibration: band and fine presets and the step preload during the bias wait."""
    bench.write(ctrl.BAND, band)
    await bench.step()
    bench.write(ctrl.FINE, fine)
    await bench.step()
    for (level, up), lsb in steps.items():
        bench.write(ctrl.STEP, step_word(level, up, lsb))
        await bench.step()
    bench.write(ctrl.SHIFT, shift_at)
    await bench.step()


async def ramp(bench, per_cycle, cycles, stop=None):
    """Move the plant's temperature by per_cycle a reference cycle; stop early once stop() holds."""
    for _ in range(cycles):
        bench.plant.temp_c += per_cycle
        await bench.step()
        if stop is not None and stop():
            return


def check_hops(bench, bands):
    """The drift hops seen while watching walk through `bands` (at least), each preloaded within
    PRELOAD_LSB, with lock kept and the phase within PEAK_PS."""
    walked = [bands[0]] + [after for _, _, after, _ in bench.hops]
    step = 1 if bands[-1] > bands[0] else -1
    shown = f"{walked[:8]}{' ...' if len(walked) > 8 else ''} ({len(walked) - 1} hops)"
    bench.expect(walked[:len(bands)] == bands and all(b - a == step for a, b in zip(walked, walked[1:])),
                 f"bands {shown}, expected {bands} first and every hop the same way")
    if bench.hops:
        cycle, before, after, error = max(bench.hops, key=lambda hop: abs(hop[3]))
        over = sum(abs(hop[3]) > PRELOAD_LSB for hop in bench.hops)
        bench.expect(not over, f"{over} of {len(bench.hops)} hops preloaded over {PRELOAD_LSB} LSB, the worst "
                     f"{error:+.1f} LSB ({before} -> {after}, cycle {cycle})")
    bench.expect(bench.unlocked == 0, f"lock flag low on {bench.unlocked} cycles of the ramp")
    bench.expect(bench.peak_s * 1e12 < PEAK_PS, f"peak phase error {bench.peak_s * 1e12:.0f} ps")


# ---------------------------------------------------------------------------------------------
# cold starts
# ---------------------------------------------------------------------------------------------
LOCK_BUDGET = 1000            # reference cycles from reset to the lock flag (20 us)
RAMP_CYCLES = 50000           # 165 C of the ramp (1 ms)
RELOCK_BUDGET = 2000          # from the override's release (40 us)


async def cold_start(dut, table, n, seed):
    plant = table_plant(table, n, seed)
    bench = Bench(dut, f"cold start {table} N={n}", plant)
    await bench.reset(n)
    cycles = await bench.run(LOCK_BUDGET, until=lambda o: o["lock"])
    if bench.expect(cycles is not None, f"no lock within {LOCK_BUDGET} cycles"):
        dut._log.info("%s: lock after %d cycles (%.1f us), band %d fine %d, home word %d, neighbour "
                      "word %d, rail hops %d", bench.name, cycles, cycles / F_REF * 1e6, bench.out["band"],
                      bench.out["fine"], bench.model.w_home, bench.model.w_nb, bench.model.hops)
        formed = await bench.run(200, until=lambda o: o["cal_done"])
        bench.expect(formed is not None, "steps not formed within 200 cycles of lock")
        await bench.run(300)
        bench.expect(bench.out["lock"] == 1, "lock lost within 500 cycles")
        bench.expect(abs(bench.freq_error()) < 5e-4, f"frequency {bench.freq_error() * 100:.3f} % off")
    bench.expect(bench.out["cal_fail"] == 0, "cal_fail raised")
    bench.verdict()


@cocotb.test()
async def cold_slow_n14(dut):
    await cold_start(dut, "slow", 14, 11)


@cocotb.test()
async def cold_slow_n20(dut):
    await cold_start(dut, "slow", 20, 12)


@cocotb.test()
async def cold_slow_n22(dut):
    await cold_start(dut, "slow", 22, 13)


@cocotb.test()
async def cold_typical_n14(dut):
    await cold_start(dut, "typical", 14, 21)


@cocotb.test()
async def cold_typical_n20(dut):
    await cold_start(dut, "typical", 20, 22)


@cocotb.test()
async def cold_typical_n22(dut):
    await cold_start(dut, "typical", 22, 23)


@cocotb.test()
async def cold_fast_n14(dut):
    await cold_start(dut, "fast", 14, 31)


@cocotb.test()
async def cold_fast_n20(dut):
    await cold_start(dut, "fast", 20, 32)


@cocotb.test()
async def cold_fast_n22(dut):
    await cold_start(dut, "fast", 22, 33)


# ---------------------------------------------------------------------------------------------
# calibration edge cases
# ---------------------------------------------------------------------------------------------
@cocotb.test()
async def search_one_band_off(dut):
    """A gap after the band the search ends on: the word rails, the loop hops and relocks."""
    base = DcoModel.table("typical")
    target = 20 * F_REF
    band, _ = sorted(base.lock_code(target))[-1]
    # band `band` at fine 0 just above the target, the next band's mid code 2.5 % below it
    scaled = ScaledDco(base, target * 1.004 / base.freq(band, 0))
    dco = GapDco(scaled, band, scaled.freq(band + 1, 1024) / (0.975 * target))
    bench = Bench(dut, "search one band off", table_plant("typical", 20, 41, dco=dco))
    await bench.reset()
    cycles = await bench.run(LOCK_BUDGET * 2, until=lambda o: o["lock"])
    bench.expect(cycles is not None, "no lock after the hop")
    bench.expect(bench.model.hops >= 1, "no hop from the fine rail")
    bench.expect(bench.out["band"] == band + 1, f"locked on band {bench.out['band']}, not {band + 1}")
    bench.expect(bench.out["cal_fail"] == 0, "cal_fail raised")
    bench.verdict()


@cocotb.test()
async def reachable_at_rail(dut):
    """The target needs band 0 near the top fine code: the end check passes, no cal_fail."""
    base = DcoModel.table("slow")
    target = 22 * F_REF
    dco = ScaledDco(base, target / base.freq(0, 1950))
    bench = Bench(dut, "reachable only at the rail", table_plant("slow", 22, 51, dco=dco))
    await bench.reset(22)
    cycles = await bench.run(LOCK_BUDGET, until=lambda o: o["lock"])
    bench.expect(cycles is not None, "no lock")
    bench.expect(bench.out["band"] == 0 and bench.out["fine"] > 1792, f"lock at {bench.out['band']}/{bench.out['fine']}")
    await bench.run(200)
    bench.expect(bench.out["cal_fail"] == 0, "cal_fail raised")
    bench.verdict()


@cocotb.test()
async def unreachable(dut):
    """Band 0 at the top code 2 % slow: cal_fail, and the logic settles there."""
    base = DcoModel.table("slow")
    target = 22 * F_REF
    dco = ScaledDco(base, 0.98 * target / base.freq(0, 2047))
    bench = Bench(dut, "unreachable", table_plant("slow", 22, 61, dco=dco))
    await bench.reset(22)
    cycles = await bench.run(LOCK_BUDGET, until=lambda o: o["cal_fail"])
    bench.expect(cycles is not None, "no cal_fail")
    word = (bench.out["band"], bench.out["fine"], bench.out["div_rst"])
    await bench.run(100)
    bench.expect((bench.out["band"], bench.out["fine"], bench.out["div_rst"]) == word, "outputs move after cal_fail")
    bench.expect(bench.out["cal_fail"] == 1 and bench.out["lock"] == 0, "cal_fail not held")
    bench.verdict()


@cocotb.test()
async def zero_near_rail(dut):
    """Band 14's zero 50 LSB above fine 0, the bands above it 2.5 % slower: the point at fine 0
    is 0.18 % slow and sees no slip in its window, and the calibration still locks on band 14."""
    n, band, dco = zero_near_rail_dco()
    bench = Bench(dut, "zero near the rail", table_plant("typical", n, 42, dco=dco))
    await bench.reset(n)
    cycles = await bench.run(LOCK_BUDGET, until=lambda o: o["lock"])
    bench.expect(cycles is not None, f"no lock within {LOCK_BUDGET} cycles")
    if cycles is not None:
        dut._log.info("%s: lock after %d cycles, band %d fine %d, home word %d", bench.name, cycles,
                      bench.out["band"], bench.out["fine"], bench.model.w_home)
        bench.expect(bench.out["band"] == band, f"locked on band {bench.out['band']}, not {band}")
        await bench.run(300)
        bench.expect(bench.out["lock"] == 1, "lock lost within 300 cycles")
        bench.expect(abs(bench.freq_error()) < 5e-4, f"frequency {bench.freq_error() * 100:.3f} % off")
    bench.expect(bench.out["cal_fail"] == 0, "cal_fail raised")
    bench.verdict()


@cocotb.test()
async def every_band_rails(dut):
    """Fine spans a tenth of the table's, the target between bands 14 and 15: the word rails on
    every band, and cal_fail follows the third rail hop."""
    n, dco = every_band_rails_dco()
    bench = Bench(dut, "every band rails", table_plant("typical", n, 43, dco=dco))
    await bench.reset(n)
    cycles = await bench.run(2 * LOCK_BUDGET, until=lambda o: o["cal_fail"] or o["lock"])
    bench.expect(cycles is not None and bench.out["cal_fail"] == 1, f"no cal_fail within {2 * LOCK_BUDGET} cycles")
    bench.expect(bench.out["lock"] == 0, f"lock on band {bench.out['band']} fine {bench.out['fine']}")
    bench.expect(bench.model.hops == 3, f"cal_fail after {bench.model.hops} rail hops, not 3")
    word = (bench.out["band"], bench.out["fine"], bench.out["div_rst"])
    still = True
    for _ in range(200):
        await bench.step()
        still &= (bench.out["band"], bench.out["fine"], bench.out["div_rst"]) == word
    bench.expect(still, "outputs move after cal_fail")
    bench.expect(bench.out["cal_fail"] == 1 and bench.out["lock"] == 0, "cal_fail not held")
    bench.verdict()


async def end_check_63(dut, name, scale_of, seed):
    base = DcoModel.table("typical")
    n = 14
    dco = ScaledDco(base, scale_of(base, n * F_REF))
    bench = Bench(dut, name, table_plant("typical", n, seed, dco=dco))
    await bench.reset(n)
    cycles = await bench.run(LOCK_BUDGET, until=lambda o: o["lock"] or o["cal_fail"])
    return bench, cycles


@cocotb.test()
async def end_63_reachable(dut):
    """Band 63 at mid code still fast, its zero at fine 150: the end check at fine 0 sees no
    fast slip, and the loop locks on band 63."""
    bench, cycles = await end_check_63(dut, "band 63 reachable", lambda base, f: f / base.freq(63, 150), 52)
    bench.expect(cycles is not None and bench.out["lock"] == 1, f"no lock within {LOCK_BUDGET} cycles")
    bench.expect(bench.out["band"] == 63, f"lock on band {bench.out['band']}, not 63")
    await bench.run(200)
    bench.expect(bench.out["cal_fail"] == 0, "cal_fail raised")
    bench.expect(abs(bench.freq_error()) < 5e-4, f"frequency {bench.freq_error() * 100:.3f} % off")
    bench.verdict()


@cocotb.test()
async def end_63_unreachable(dut):
    """Band 63 at fine 0 2 % fast: the end check raises cal_fail, and the logic settles there."""
    bench, cycles = await end_check_63(dut, "band 63 unreachable", lambda base, f: 1.02 * f / base.freq(63, 0), 62)
    bench.expect(cycles is not None and bench.out["cal_fail"] == 1, f"no cal_fail within {LOCK_BUDGET} cycles")
    word = (bench.out["band"], bench.out["fine"], bench.out["div_rst"])
    await bench.run(100)
    bench.expect((bench.out["band"], bench.out["fine"], bench.out["div_rst"]) == word, "outputs move after cal_fail")
    bench.expect(bench.out["cal_fail"] == 1 and bench.out["lock"] == 0, "cal_fail not held")
    bench.verdict()


@cocotb.test()
async def rail_hop_then_drift_hop(dut):
    """The search ends on band 15, whose fine 0 is 0.4 % fast; the word rails, the loop hops to
    band 16 and locks near its top code. Heating then walks the word down to the outer eighth,
    and the drift hop to band 17 uses the step from band 16, timed after the rail hop."""
    n, band, base, dco = rail_hop_dco()
    plant = table_plant("typical", n, 44, dco=dco)
    bench = Bench(dut, "rail hop then drift hop", plant)
    await bench.reset(n)
    bench.write(ctrl.BASE, base)
    await bench.step()
    cycles = await bench.run(2 * LOCK_BUDGET, until=lambda o: o["lock"])
    bench.expect(cycles is not None, f"no lock within {2 * LOCK_BUDGET} cycles")
    bench.expect(bench.model.hops >= 1, "no hop from the fine rail")
    bench.expect(bench.out["band"] == band + 1, f"locked on band {bench.out['band']}, not {band + 1}")
    if cycles is not None:
        formed = await bench.run(200, until=lambda o: o["cal_done"])
        bench.expect(formed is not None, "steps not formed within 200 cycles of lock")

        # 4 ppm a cycle until the hop, then 1,500 cycles more
        bench.watch = True
        await ramp(bench, 0.004, 16000, stop=lambda: bench.hops)
        await ramp(bench, 0.004, 1500)
        dut._log.info("%s: temperature %.1f C, peak phase error %.0f ps", bench.name, plant.temp_c,
                      bench.peak_s * 1e12)
        check_hops(bench, [band + 1, band + 2])
    bench.expect(bench.out["cal_fail"] == 0, "cal_fail raised")
    bench.verdict()


# ---------------------------------------------------------------------------------------------
# drift tracking
# ---------------------------------------------------------------------------------------------
@cocotb.test()
async def two_hops_one_direction(dut):
    """Heating from a low lock word: the word falls to the outer eighth twice, two hops up."""
    target = 20 * F_REF
    band, base = 14, 26200
    dco = LawDco(base, band, 300, target)
    plant = table_plant("typical", 20, 71, dco=dco)
    bench = Bench(dut, "two hops in one direction", plant)
    await bench.reset()
    bench.write(ctrl.BASE, base)
    await bench.step()
    await preload(bench, band, 300, level_steps(dco, band, 4))
    cycles = await bench.run(1500, until=lambda o: o["lock"])
    bench.expect(cycles is not None, "no lock before the ramp")
    # 4 ppm a cycle, a little above the 165 C/ms ramp at 0.1 %/C
    bands, peak = [bench.out["band"]], 0.0
    for _ in range(8500):
        plant.temp_c += 0.004
        await bench.step()
        if not math.isnan(plant.phase_error_s):
            peak = max(peak, abs(plant.phase_error_s))
        if bench.out["band"] != bands[-1]:
            bands.append(bench.out["band"])
    dut._log.info("%s: bands %s, temperature %.1f C, peak phase error %.0f ps, losses %d", bench.name,
                  bands, plant.temp_c, peak * 1e12, bench.model.losses)
    bench.expect(len(bands) >= 3 and all(b2 == b1 + 1 for b1, b2 in zip(bands, bands[1:])),
                 f"bands {bands}: not two hops up")
    bench.expect(bench.out["lock"] == 1 and bench.model.losses == 0, "lock lost in the ramp")
    bench.verdict()


@cocotb.test()
async def two_hops_down(dut):
    """Cooling from a high lock word: the word rises to the outer eighth twice, two hops down,
    the second across the 15/16 carry."""
    n, band, base = 20, 17, 26200
    dco = LawDco(base, band, 1650, n * F_REF)
    plant = table_plant("typical", n, 72, dco=dco)
    bench = Bench(dut, "two hops down", plant)
    await bench.reset(n)
    bench.write(ctrl.BASE, base)
    await bench.step()
    await preload(bench, band, 1650, level_steps(dco, band, 2, up=False))
    cycles = await bench.run(1500, until=lambda o: o["lock"])
    bench.expect(cycles is not None, "no lock before the ramp")
    bench.watch = True
    await ramp(bench, -0.004, 9000)
    dut._log.info("%s: temperature %.1f C, peak phase error %.0f ps", bench.name, plant.temp_c, bench.peak_s * 1e12)
    check_hops(bench, [band, band - 1, band - 2])
    bench.verdict()


async def moving_steps_ramp(dut, name, band, fine, start_c, end_c, bands, seed):
    """Cold start at start_c on the MovingStepDco, then the specification's ramp, 165 C in a
    millisecond, to end_c from the lock flag."""
    n, base = 20, 26200
    dco = MovingStepDco(band, fine, n * F_REF, start_c, seed)
    plant = table_plant("typical", n, seed, temp_c=start_c, dco=dco)
    bench = Bench(dut, name, plant)
    await bench.reset(n)
    bench.write(ctrl.BASE, base)
    await bench.step()
    cycles = await bench.run(LOCK_BUDGET, until=lambda o: o["lock"])
    bench.expect(cycles is not None, f"no lock within {LOCK_BUDGET} cycles")
    bench.expect(bench.out["band"] == band, f"cold start on band {bench.out['band']}, not {band}")
    if cycles is not None:
        bench.watch = True
        steps = round(abs(end_c - start_c) / 165.0 * RAMP_CYCLES)
        await ramp(bench, (end_c - start_c) / steps, steps)
        dut._log.info("%s: temperature %.1f C, %d hops, peak phase error %.0f ps", bench.name, plant.temp_c,
                      len(bench.hops), bench.peak_s * 1e12)
        check_hops(bench, bands)
    bench.expect(bench.out["cal_fail"] == 0, "cal_fail raised")
    bench.verdict()


@cocotb.test()
async def ramp_up_moving_steps(dut):
    """-40 to 125 C from a cold start on band 18 at fine 650, its neighbour timed above it: about
    seven hops up, the first two at carry levels 0 and 2."""
    await moving_steps_ramp(dut, "ramp up, moving steps", 18, 650, -40.0, 125.0, [18, 19, 20], 73)


@cocotb.test()
async def ramp_down_moving_steps(dut):
    """125 to -40 C from a cold start on band 18 at fine 1400, its neighbour timed below it: about
    seven hops down, the first two at carry levels 1 and 0."""
    await moving_steps_ramp(dut, "ramp down, moving steps", 18, 1400, 125.0, -40.0, [18, 17, 16], 74)

# ---------------------------------------------------------------------------------------------
# lock detector
# ---------------------------------------------------------------------------------------------
async def locked_bench(dut, name, seed, shift_at=80):
    dco = DcoModel.table("typical")
    target = 20 * F_REF
    band, fine = sorted(dco.lock_code(target), key=lambda c: abs(c[1] - 1024))[0]
    bench = Bench(dut, name, table_plant("typical", 20, seed, dco=dco))
    await bench.reset()
    await preload(bench, band, fine, level_steps(dco, band, 1), shift_at)
    cycles = await bench.run(1500, until=lambda o: o["lock"])
    bench.expect(cycles is not None, "no lock from the preset")
    return bench


@cocotb.test()
async def long_run_not_flagged(dut):
    """A 3 ns detector offset step: a long run of equal signs with e still, lock kept."""
    bench = await locked_bench(dut, "long legal run", 81)
    await bench.run(100)
    bench.longest_run = 0
    bench.plant.offset += 3e-9
    dropped = await bench.run(1500, until=lambda o: not o["lock"])
    dut._log.info("%s: longest run %d", bench.name, bench.longest_run)
    bench.expect(bench.longest_run >= 64, f"longest run only {bench.longest_run}")
    bench.expect(dropped is None, "lock flag dropped on a legal run")
    bench.verdict()


@cocotb.test()
async def n_write_reacquires(dut):
    """N written in lock: the lock drops, the search runs again, lock at the new N."""
    plant = table_plant("typical", 20, 91)
    bench = Bench(dut, "N written in lock", plant)
    await bench.reset()
    cycles = await bench.run(LOCK_BUDGET, until=lambda o: o["lock"])
    bench.expect(cycles is not None, "no first lock")
    await bench.run(50)
    bench.write(ctrl.CTRL, 0x0500 | 22)
    await bench.step()
    bench.expect(bench.out["lock"] == 0 and bench.out["n"] == 22, "lock kept or N not taken")
    cycles = await bench.run(LOCK_BUDGET, until=lambda o: o["lock"])
    bench.expect(cycles is not None, "no lock at N = 22")
    if cycles is not None:
        bench.expect(bench.model.phase == ctrl.P_RETURN, "relock without the calibration")
        await bench.run(100)
        bench.expect(abs(bench.freq_error()) < 5e-4, f"frequency {bench.freq_error() * 100:.3f} % off at N = 22")
    bench.verdict()


# ---------------------------------------------------------------------------------------------
# register controls
# ---------------------------------------------------------------------------------------------
@cocotb.test()
async def hold_freezes_word(dut):
    bench = await locked_bench(dut, "hold", 101)
    await bench.run(50)
    bench.write(ctrl.CTRL, 0x0700 | 20)
    await bench.step()
    word = (bench.out["band"], bench.out["fine"])
    frozen = True
    for _ in range(300):
        await bench.step()
        frozen &= (bench.out["band"], bench.out["fine"]) == word
    bench.expect(frozen, "word moved under hold")
    bench.write(ctrl.CTRL, 0x0500 | 20)
    await bench.step()
    moved = await bench.run(20, until=lambda o: o["fine"] != word[1])
    bench.expect(moved is not None, "word still frozen after hold cleared")
    bench.verdict()


@cocotb.test()
async def override_in_lock(dut):
    """BAND and FINE written with the override at the locked code, held while the temperature
    moves 1.8 C: the logic's band and word stay put. On release the loop goes on from that code
    and relocks on the same band at the word of N f_ref."""
    bench = await locked_bench(dut, "override in lock", 121)
    plant = bench.plant
    await bench.run(200)
    band, fine = bench.out["band"], bench.out["fine"]
    bench.write(ctrl.FINE, fine)
    await bench.step()
    bench.write(ctrl.BAND, 0x80 | band)
    await bench.step()
    await bench.step()
    inside = (bench.model.read(ctrl.STATUS) >> 4 & 63, bench.model.read(ctrl.WORD) & 2047)
    held, still = True, True
    # 23 LSB on this band, within the sign path's reach of about 45 from a held code
    for _ in range(3000):
        plant.temp_c += 0.0006
        await bench.step()
        held &= (bench.out["band"], bench.out["fine"]) == (band, fine)
        still &= (bench.model.read(ctrl.STATUS) >> 4 & 63, bench.model.read(ctrl.WORD) & 2047) == inside
    walked = (bench.model.read(ctrl.STATUS) >> 4 & 63, bench.model.read(ctrl.WORD) & 2047)
    bench.expect(held, f"outputs left the override code {band}/{fine}")
    bench.expect(still, f"band and word inside the logic walked from {inside} to {walked} under the override")

    # release at the same code, the temperature now still
    bench.write(ctrl.BAND, band)
    await bench.step()
    cycles = await bench.run(RELOCK_BUDGET, until=lambda o: o["lock"])
    bench.expect(cycles is not None, f"no relock within {RELOCK_BUDGET} cycles of the release")
    if cycles is not None:
        await bench.run(200)
        word = bench.model.integ / (1 << ctrl.FRACTION)
        exact = word_of(plant.dco, bench.out["band"], plant.n * F_REF, plant.temp_c)
        dut._log.info("%s: relock after %d cycles on band %d, word %.1f against %.1f", bench.name, cycles,
                      bench.out["band"], word, exact)
        bench.expect(bench.out["band"] == band, f"relock on band {bench.out['band']}, not {band}")
        bench.expect(abs(word - exact) <= 8, f"relock at word {word:.1f}, {word - exact:+.1f} LSB off N f_ref")
        bench.expect(bench.out["lock"] == 1, "lock lost within 200 cycles of the relock")
    bench.expect(bench.out["cal_fail"] == 0, "cal_fail raised")
    bench.verdict()


@cocotb.test()
async def power_down_and_restart(dut):
    bench = await locked_bench(dut, "power-down and restart", 111)
    bench.write(ctrl.CTRL, 0x0400 | 20)
    await bench.step()
    bench.expect(bench.out["en"] == 0 and bench.out["div_rst"] == 1 and bench.out["byp"] == 1
                 and bench.out["lock"] == 0, "power-down levels")
    await bench.run(50)
    bench.expect(bench.out["en"] == 0, "en came back on its own")
    bench.write(ctrl.CTRL, 0x0500 | 20)
    await bench.step()
    bypass = 0
    for _ in range(80):
        await bench.step()
        bypass += bench.out["byp"]
    bench.expect(bypass == 64, f"bias bypass {bypass} cycles after power-up, not 64")
    cycles = await bench.run(1500, until=lambda o: o["lock"])
    bench.expect(cycles is not None, "no lock after power-up")
    bench.write(ctrl.CTRL, 0x8500 | 20)
    await bench.step()
    bench.expect(bench.out["lock"] == 0 and bench.out["div_rst"] == 1, "restart did not restart")
    cycles = await bench.run(1500, until=lambda o: o["lock"])
    bench.expect(cycles is not None, "no lock after restart")
    bench.verdict()


# ---------------------------------------------------------------------------------------------
# gear shift continuity, open loop
# ---------------------------------------------------------------------------------------------
@cocotb.test()
async def shift_continuity(dut):
    """Signs before and at the shift: equal (both signs) keep the word, flipped move it by 2 * 2^a2
    (a2 at its reset value)."""
    bench = Bench(dut, "gear shift continuity")
    flip = 2 << Controller().r_a2
    cases = {(0, 0): 0, (1, 1): 0, (0, 1): -flip, (1, 0): flip}
    for (before, at), move in cases.items():
        await bench.reset()
        # integrator at 1000 + 3/8: no carry of its own within these seven updates
        await preload(bench, 0x60 << 8 | 20, 1000, {(7, True): 1970}, shift_at=6)
        released = await bench.run(100, until=lambda o: not o["div_rst"])
        bench.expect(released is not None, "no release")
        await bench.step()                      # the skipped decision
        signs = iter([0, 1, 0, 1, 0, before, at])
        bench.bb_force = lambda cycle: next(signs)
        history = []
        for _ in range(7):
            await bench.step()
            history.append((bench.out["fine"], bench.out["gear"]))
        bench.bb_force = None
        fine_before, gear_before = history[5]
        fine_at, gear_at = history[6]
        bench.expect(gear_before == 0 and gear_at == 1, f"signs {before},{at}: gear {gear_before} -> {gear_at}")
        bench.expect(fine_at - fine_before == move,
                     f"signs {before},{at}: fine {fine_before} -> {fine_at}, expected a move of {move}")
    bench.verdict()
