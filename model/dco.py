# ---------------------------------------------------------------------------------------------
# dco.py  the oscillator as equations, fitted to its benches
# ---------------------------------------------------------------------------------------------
import json
import math
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

BANDS = 64
BAND_BITS = 6
FINE_MAX = 2047
TABLES = Path(__file__).resolve().parent / "tables.json"

# kit MIM matching: sigma(dC/C) = A / sqrt(area in um2); every ring node has its own bank
MIM_MATCH = 0.028
UNIT_AREA_UM2 = 1.0
NODES = 3

# table names and the corner each stands for
PROCESS = {"slow": "ss", "typical": "tt", "fast": "ff"}
SUPPLY = {"slow": 1.71, "typical": 1.80, "fast": 1.89}

SHAPE = ("t_fixed", "t_cap", "gain")      # fitted at every temperature
BANK = ("power",) + tuple(f"w{i}" for i in range(BAND_BITS))


class DcoError(ValueError):
    """The points do not hold a fit, or a table is missing."""


def _band_bits(band):
    band = np.asarray(band, dtype=int)
    if np.any((band < 0) | (band >= BANDS)):
        raise DcoError(f"band outside 0..{BANDS - 1}")
    return (band[..., None] >> np.arange(BAND_BITS)) & 1


def _lagrange(temps, values, temp_c):
    """Interpolate values (one row a temperature node) at temp_c through every node."""
    if len(temps) == 1:
        return values[0]
    out = 0.0
    for j, tj in enumerate(temps):
        weight = 1.0
        for m, tm in enumerate(temps):
            if m != j:
                weight *= (temp_c - tm) / (tj - tm)
        out = out + weight * values[j]
    return out


class DcoModel:
    """The ring's period at a band, fine code and temperature:

        P = t_fixed + t_cap * (1 + sum_i bit_i(band) * w_i)^power / (1 + gain * fine_eff(fine))

    t_cap * (1 + b) is the starved stages' charge time, b the band bank's capacitance in units of
    the fixed node capacitance (w_i the weight of band bit i), over the starving current, base
    plus gain * fine of it. t_fixed is the delay that neither the bank nor the starving current
    sets, and power absorbs the swing's slight growth with load. fine_eff adds the DAC's
    measured excess steps above its major carries.

    The parameters are fitted at each temperature of the points, and the log of the period is
    interpolated between those temperatures (linear through two, quadratic through three).
    """

    def __init__(self, temps, params, dac_steps=None, source="", supply=None):
        self.temps = [float(t) for t in temps]
        self.params = np.asarray(params, dtype=float)         # rows: temperatures; columns: SHAPE + BANK
        if self.params.shape != (len(self.temps), len(SHAPE) + len(BANK)):
            raise DcoError("one parameter row a temperature is needed")
        if len(set(self.temps)) != len(self.temps):
            raise DcoError("temperatures repeat")
        self.dac_steps = {int(c): float(s) for c, s in (dac_steps or {}).items()}
        self.source = source
        self.supply = supply
        self._cache = {}

    # ---- interpolation weights of the temperature nodes
    def node_weights(self, temp_c):
        key = round(float(temp_c), 6)
        weights = self._cache.get(key)
        if weights is None:
            weights = [float(w) for w in _lagrange(self.temps, np.eye(len(self.temps)), float(temp_c))]
            if len(self._cache) > 4096:
                self._cache.clear()
            self._cache[key] = weights
        return weights

    def at(self, temp_c):
        """The parameter row of the nearest temperature node."""
        return self.params[int(np.argmin(np.abs(np.asarray(self.temps) - temp_c)))]

    def weights(self, temp_c=27.0):
        return self.at(temp_c)[len(SHAPE) + 1:]

    def bank_errors(self, temp_c=27.0):
        """Each band bit's weight against the binary multiple of bit 0's, as a fraction."""
        w = self.weights(temp_c)
        return w / (w[0] * 2.0 ** np.arange(BAND_BITS)) - 1.0

    def fine_eff(self, fine):
        fine = np.asarray(fine, dtype=float)
        if np.any((fine < 0) | (fine > FINE_MAX)):
            raise DcoError(f"fine code outside 0..{FINE_MAX}")
        out = fine.copy()
        for carry, step in self.dac_steps.items():
            out = out + step * (fine >= carry)
        return out

    # ---- the equations
    def period(self, band, fine, temp_c=27.0):
        bits = _band_bits(band)
        eff = self.fine_eff(fine)
        log_period = 0.0
        for weight, row in zip(self.node_weights(temp_c), self.params):
            t_fixed, t_cap, gain, power = row[:4]
            log_period = log_period + weight * np.log(t_fixed + t_cap * (1.0 + bits @ row[4:]) ** power / (1.0 + gain * eff))
        return np.exp(log_period)

    def freq(self, band, fine, temp_c=27.0):
        """Frequency in Hz; band, fine and temp_c may be arrays of one shape."""
        if np.ndim(band) == 0 and np.ndim(fine) == 0 and np.ndim(temp_c) == 0:
            return self._freq_scalar(int(band), int(fine), float(temp_c))
        temp = np.broadcast_to(np.asarray(temp_c, dtype=float), np.broadcast(band, fine, temp_c).shape)
        if np.all(temp == temp.flat[0]):
            return 1.0 / self.period(band, fine, float(temp.flat[0]))
        flat = [self._freq_scalar(int(b), int(f), float(t))
                for b, f, t in zip(*(np.broadcast_to(x, temp.shape).ravel() for x in (band, fine, temp_c)))]
        return np.array(flat).reshape(temp.shape)

    def _freq_scalar(self, band, fine, temp_c):
        # the plant calls this once a reference cycle, so it stays in plain floats
        if not 0 <= band < BANDS or not 0 <= fine <= FINE_MAX:
            raise DcoError(f"code outside the range: band {band}, fine {fine}")
        eff = fine
        for carry, step in self.dac_steps.items():
            if fine >= carry:
                eff += step
        log_period = 0.0
        for weight, row in zip(self.node_weights(temp_c), self.params):
            b = 0.0
            for i in range(BAND_BITS):
                if band >> i & 1:
                    b += row[4 + i]
            log_period += weight * math.log(row[0] + row[1] * (1.0 + b) ** row[3] / (1.0 + row[2] * eff))
        return math.exp(-log_period)

    def lsb_hz(self, band, fine, temp_c=27.0):
        """Local gain of one fine LSB, Hz (kdco), from the codes either side."""
        low, high = max(fine - 8, 0), min(fine + 8, FINE_MAX)
        return (self.freq(band, high, temp_c) - self.freq(band, low, temp_c)) / (high - low)

    def lock_code(self, target_hz, temp_c=27.0):
        """Every (band, fine) whose fine span holds the target, fine by bisection (monotonic DAC)."""
        found = []
        for band in range(BANDS):
            low, high = self.freq(band, 0, temp_c), self.freq(band, FINE_MAX, temp_c)
            if not low <= target_hz <= high:
                continue
            a, z = 0, FINE_MAX
            while z - a > 1:
                mid = (a + z) // 2
                if self.freq(band, mid, temp_c) < target_hz:
                    a = mid
                else:
                    z = mid
            best = min((a, z), key=lambda f: abs(self.freq(band, f, temp_c) - target_hz))
            found.append((band, best))
        return found

    # ---- mismatch
    def with_mismatch(self, seed, unit_area_um2=UNIT_AREA_UM2):
        """A copy whose band bits carry a seeded MIM mismatch sample.

        Bit i is 2^i units on each of the three nodes; one node's bit has sigma
        MIM_MATCH / sqrt(2^i * unit area), and the ring sees the mean of the three nodes.
        """
        rng = np.random.default_rng(seed)
        area = unit_area_um2 * 2.0 ** np.arange(BAND_BITS)
        sigma = MIM_MATCH / np.sqrt(area)
        error = rng.normal(0.0, 1.0, (NODES, BAND_BITS)) * sigma
        scale = 1.0 + error.mean(axis=0)
        params = self.params.copy()
        params[:, len(SHAPE) + 1:] *= scale
        out = DcoModel(self.temps, params, self.dac_steps, f"{self.source}, MIM mismatch seed {seed}", self.supply)
        out.mismatch = scale - 1.0
        return out

    # ---- fitting
    @classmethod
    def fit(cls, points, dac_steps=None, source="", supply=None):
        """Fit to measured (band, fine, temp_c, f_hz) points.

        A temperature whose points hold the whole fit gets it: two fine codes or more and bands
        that set every bank bit alone (0, 1, 2, 4, 8, 16, 32) plus one with several bits set, ten
        distinct codes at least. Any other temperature holds the shape of the best-covered
        temperature's bank: with six codes or more over three bands or more it refits t_fixed,
        t_cap, gain, power and the bank's scale, else t_fixed, t_cap and gain alone, which two
        bands at two fine codes hold.
        """
        rows = np.array([(int(p["band"]), int(p["fine"]), float(p["temp_c"]), float(p["f_hz"])) if isinstance(p, dict)
                         else tuple(float(x) for x in p) for p in points], dtype=float)
        if rows.ndim != 2 or rows.shape[0] == 0:
            raise DcoError("no points")
        if np.any(~np.isfinite(rows)) or np.any(rows[:, 3] <= 0):
            raise DcoError("a point's frequency is not a positive number")
        temps = sorted(set(rows[:, 2]))
        groups = {t: rows[rows[:, 2] == t] for t in temps}
        main = max(temps, key=lambda t: (len(set(groups[t][:, 0])), len(groups[t])))
        full = cls._fit_one(groups[main], None)
        params = []
        for t in temps:
            if t == main:
                params.append(full)
            elif cls._holds_bank(groups[t]):
                params.append(cls._fit_one(groups[t], None))
            else:
                params.append(cls._fit_one(groups[t], full))
        model = cls(temps, params, dac_steps, source, supply)
        model.residuals = {t: model._residual(groups[t]) for t in temps}
        return model

    @staticmethod
    def _holds_bank(group):
        seen = set(group[:, 0].astype(int).tolist())
        return ({1 << i for i in range(BAND_BITS)} | {0}) < seen and len(set(group[:, 1].tolist())) >= 2 \
            and len(set(map(tuple, group[:, :2].tolist()))) >= len(SHAPE) + len(BANK)

    @staticmethod
    def _fit_one(group, held):
        band, fine, f_hz = group[:, 0].astype(int), group[:, 1], group[:, 3]
        bits = _band_bits(band)
        if held is None:
            singles = {1 << i for i in range(BAND_BITS)}
            seen = set(band.tolist())
            if not singles <= seen or 0 not in seen:
                raise DcoError(f"the bank fit needs bands 0 and {sorted(singles)}; the points have {sorted(seen)}")
            if len(set(fine.tolist())) < 2:
                raise DcoError("the fit needs two fine codes")
            if len(set(map(tuple, group[:, :2].tolist()))) < len(SHAPE) + len(BANK):
                raise DcoError(f"{len(group)} points do not hold {len(SHAPE) + len(BANK)} parameters")
        elif len(set(fine.tolist())) < 2 or len(set(band.tolist())) < 2:
            raise DcoError("a temperature needs two bands at two fine codes")

        # solved in scaled units (times in periods of the fastest point, gain in 1e-4) so that
        # every unknown is of order one
        f_top = f_hz.max()
        scale = np.r_[1.0 / f_top, 1.0 / f_top, 1e-4, np.ones(1 + BAND_BITS)]

        def period(x):
            t_fixed, t_cap, gain, power = x[:4] * scale[:4]
            return t_fixed + t_cap * (1.0 + bits @ x[4:]) ** power / (1.0 + gain * fine)

        if held is None:
            x0 = np.r_[0.1, 0.9, 0.4, 1.0, 0.04 * 2.0 ** np.arange(BAND_BITS)]
            low = np.r_[0.0, 0.0, 0.0, 0.5, np.zeros(BAND_BITS)]
            high = np.r_[np.inf, np.inf, 10.0, 2.0, np.full(BAND_BITS, np.inf)]
            done = least_squares(lambda x: np.log(period(x) * f_hz), x0, bounds=(low, high), max_nfev=50000)
            x = done.x * scale
        elif len(set(band.tolist())) >= 3 and len(set(map(tuple, group[:, :2].tolist()))) >= 6:
            # the bank's shape held, its scale and the power free: spans at three bands or more
            # fix how the band capacitance and the fixed delay share the period at this temperature
            bank = np.asarray(held[4:], dtype=float)
            y0 = np.r_[np.asarray(held[:4], dtype=float) / scale[:4], 1.0]
            done = least_squares(lambda y: np.log(period(np.r_[y[:4], bank * y[4]]) * f_hz), y0,
                                 bounds=([0.0, 0.0, 0.0, 0.5, 0.2], [np.inf, np.inf, 10.0, 2.0, 5.0]), max_nfev=50000)
            x = np.r_[done.x[:4] * scale[:4], bank * done.x[4]]
        else:
            rest = np.asarray(held[3:], dtype=float)
            y0 = np.asarray(held[:3], dtype=float) / scale[:3]
            done = least_squares(lambda y: np.log(period(np.r_[y, rest]) * f_hz), y0,
                                 bounds=([0.0, 0.0, 0.0], [np.inf, np.inf, 10.0]), max_nfev=50000)
            x = np.r_[done.x * scale[:3], rest]
        if not done.success:
            raise DcoError(f"the fit did not converge: {done.message}")
        return x

    def _residual(self, group):
        f = np.array([self._freq_scalar(int(b), int(c), t) for b, c, t, _ in group])
        error = f / group[:, 3] - 1.0
        return {"rms_pct": float(np.sqrt(np.mean(error ** 2)) * 100), "max_pct": float(np.abs(error).max() * 100)}

    # ---- storage
    def to_dict(self):
        return {"temps_c": self.temps, "columns": list(SHAPE + BANK), "params": self.params.tolist(),
                "dac_steps": {str(c): s for c, s in self.dac_steps.items()}, "source": self.source,
                "supply_v": self.supply}

    @classmethod
    def from_dict(cls, data):
        if data.get("columns") != list(SHAPE + BANK):
            raise DcoError("the stored model's columns are not this model's")
        return cls(data["temps_c"], data["params"], {int(c): s for c, s in data.get("dac_steps", {}).items()},
                   data.get("source", ""), data.get("supply_v"))

    @classmethod
    def table(cls, name, path=TABLES):
        """The model of the slow, typical or fast table (model/tables.json)."""
        if name not in PROCESS:
            raise DcoError(f"table must be one of {', '.join(PROCESS)}, not {name!r}")
        path = Path(path)
        if not path.is_file():
            raise DcoError(f"{path} is missing (python3 model/tables.py writes it)")
        data = json.loads(path.read_text())
        if name not in data.get("models", {}):
            raise DcoError(f"{path} holds no {name} model")
        model = cls.from_dict(data["models"][name])
        model.residuals = data["models"][name].get("residuals")
        return model

    def __repr__(self):
        return f"DcoModel({self.source or 'fitted'}, temps {self.temps})"


def corner_table(corner):
    """The table name for a corner's process letter pair (tt, ss, ff)."""
    process = corner.split("_")[0]
    for name, letters in PROCESS.items():
        if letters == process:
            return name
    raise DcoError(f"no table for corner {corner!r}")


def span_check(model, temp_c, low_hz=0.7e9, high_hz=1.1e9):
    """True when every frequency of low..high lies in some band's fine span."""
    grid = np.linspace(low_hz, high_hz, 81)
    spans = [(model.freq(b, 0, temp_c), model.freq(b, FINE_MAX, temp_c)) for b in range(BANDS)]
    return all(any(a <= f <= z for a, z in spans) for f in grid)
