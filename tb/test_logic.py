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
        self.model.clock(bb, count)
        await Timer(1, unit="ns")
        self.compare(addr)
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

    def freq_error(self):
        return self.plant.freq_hz / (self.plant.n * F_REF) - 1.0

    def verdict(self):
        self.expect(self.diffs == 0, f"RTL and model differ on {self.diffs} cycles")
        assert not self.misses, f"{self.name}: " + "; ".join(self.misses[:4])


def table_plant(table, n, seed, temp_c=27.0, dco=None):
    return Plant(dco or DcoModel.table(table), n, temp_c=temp_c, sigma_ps=SIGMA_PS, walk_ps=WALK_PS, seed=seed)


def fine_at(dco, band, f_hz, temp_c=27.0):
    """The fine code of band whose frequency is nearest f_hz from below, or None out of its span."""
    if not dco.freq(band, 0, temp_c) <= f_hz <= dco.freq(band, 2047, temp_c):
        return None
    low, high = 0, 2047
    while high - low > 1:
        mid = (low + high) // 2
        low, high = (mid, high) if dco.freq(band, mid, temp_c) < f_hz else (low, mid)
    return low


def level_steps(dco, band, hops, up=True, temp_c=27.0, base=26200):
    """The step register's values, Q16 of the home band's capacitance, for the carry levels of
    `hops` hops from `band`, each measured on the table where both bands of the hop overlap
    (as a production test would load them). Levels not crossed take level 0's value."""
    ratio, table = 65536, {}
    for k in range(hops):
        low = band + k if up else band - k - 1
        f = 0.5 * (max(dco.freq(low, 0, temp_c), dco.freq(low + 1, 0, temp_c))
                   + min(dco.freq(low, 2047, temp_c), dco.freq(low + 1, 2047, temp_c)))
        a, z = fine_at(dco, low, f, temp_c), fine_at(dco, low + 1, f, temp_c)
        level = ctrl.trailing_ones(low)
        here = a if up else z
        g = round((z - a) * ratio / (base + here))
        table.setdefault(level, g)
        ratio += table[level] if up else -table[level]
    return [table.get(level, table[ctrl.trailing_ones(band if up else band - 1)]) for level in range(6)]


async def preload(bench, band, fine, steps, shift_at=80):
    """Skip calibration: band and fine presets and the step preload during the bias wait."""
    bench.write(ctrl.BAND, band)
    await bench.step()
    bench.write(ctrl.FINE, fine)
    await bench.step()
    for level, g in enumerate(steps):
        bench.write(ctrl.STEP, level << 13 | g)
        await bench.step()
    bench.write(ctrl.SHIFT, shift_at)
    await bench.step()


# ---------------------------------------------------------------------------------------------
# cold starts
# ---------------------------------------------------------------------------------------------
LOCK_BUDGET = 3000            # reference cycles from reset (60 us)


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
    await preload(bench, band, 300, level_steps(dco, band, 4, base=base))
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
    """Signs before and at the shift: equal (both signs) keep the word, flipped move it by 2 * 2^a2."""
    bench = Bench(dut, "gear shift continuity")
    cases = {(0, 0): 0, (1, 1): 0, (0, 1): -4, (1, 0): 4}
    for (before, at), move in cases.items():
        await bench.reset()
        # integrator at 1000 + 3/8: no carry of its own within these seven updates
        await preload(bench, 0x60 << 8 | 20, 1000, [1970] * 6, shift_at=6)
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
