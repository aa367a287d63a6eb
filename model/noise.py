# ---------------------------------------------------------------------------------------------
# noise.py  ring phase noise, detector jitter and loop bandwidths
# ---------------------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from model.ctrl import RESET_GAINS

F_REF = 50e6
F_OUT = 1.0e9
LATENCY = 0.5
# the logic's reset gains in LSB: alpha = 2^shift, rho = 2^-shift
GEARS = {"acquisition": dict(alpha=2.0 ** RESET_GAINS[0], rho=2.0 ** -RESET_GAINS[1]),
         "tracking": dict(alpha=2.0 ** RESET_GAINS[2], rho=2.0 ** -RESET_GAINS[3])}
BAND = (10e3, 25e6)
# groups of the starving current's common noise in the noise table, and the names the bench
# prints the free-running phase noise of each group under
COMMON = ("bias", "mirror", "dac", "other")
PRINTED = (("stages", "ring"), ("mirror", "mirror"), ("bias", "bias"), ("dac", "dac"), ("rest", "other"))
GRID = 600
# variance of the sign's quantisation error against its linear part, per decision
QUANTISATION = 1.0 - 2.0 / math.pi


# numpy 2 renamed trapz
trapezoid = getattr(np, "trapezoid", None) or np.trapz


class NoiseError(ValueError):
    pass


# ------------------------------------------------------------------------------ the ring
def isf_terms(phase, h, nmos_on, points=GRID):
    """Averages of the ISF over one cycle, split by the device that carries the node.

    phase in cycles, h in s/C (the later edges' shift per charge into the node), nmos_on: the
    stage's NMOS switch conducts (its input high). Returns <h^2 w> and <h w> for the NMOS and
    PMOS starving devices, w being 1 where that device drives the node.
    """
    phase, h = np.asarray(phase, float), np.asarray(h, float)
    nmos_on = np.asarray(nmos_on, bool)
    if phase.size < 8 or phase.shape != h.shape or phase.shape != nmos_on.shape:
        raise NoiseError("the ISF needs at least eight kicks, each with a phase and a device")
    if not np.all(np.isfinite(phase)) or not np.all(np.isfinite(h)) or np.any((phase < 0) | (phase >= 1)):
        raise NoiseError("ISF phases must lie in [0, 1) and every value must be finite")
    order = np.argsort(phase)
    phase, h, nmos_on = phase[order], h[order], nmos_on[order]
    if np.max(np.diff(np.concatenate([phase, [phase[0] + 1]]))) > 0.25:
        raise NoiseError("the kicks leave a quarter of the cycle unsampled")
    grid = (np.arange(points) + 0.5) / points
    on_grid = np.interp(grid, phase, h, period=1.0)
    nearest = np.argmin(np.abs(((grid[:, None] - phase[None, :]) + 0.5) % 1.0 - 0.5), axis=1)
    w_n = nmos_on[nearest].astype(float)
    w_p = 1.0 - w_n
    return dict(h2_n=float(np.mean(on_grid ** 2 * w_n)), h2_p=float(np.mean(on_grid ** 2 * w_p)),
                h_n=float(np.mean(on_grid * w_n)), h_p=float(np.mean(on_grid * w_p)))


def white_and_flicker(freq, psd):
    """Split a device's noise spectrum into its white floor and the rest (taken as flicker)."""
    freq, psd = np.asarray(freq, float), np.asarray(psd, float)
    if freq.size < 4 or freq.shape != psd.shape or np.any(np.diff(freq) <= 0) or np.any(psd < 0):
        raise NoiseError("a noise spectrum needs rising frequencies and non-negative densities")
    white = float(np.min(psd[freq >= freq[-1] / 10]))
    return white, np.clip(psd - white, 0.0, None)


def phase_walk_rate(f, f_sample=None):
    """(2 pi f)^2, or its sampled form (2 f_s sin(pi f / f_s))^2, which makes a random walk exact."""
    f = np.asarray(f, float)
    if f_sample is None:
        return (2 * math.pi * f) ** 2
    return (2 * f_sample * np.sin(math.pi * f / f_sample)) ** 2


def ring_sources(params, f, f_sample=None):
    """Time-deviation spectra of the free-running dco by source, s^2/Hz one-sided.

    ring: the three stages' own starving devices through the ISF (white part through <h^2 w>,
    slow part through <h w>); bias, mirror, dac, other: the starving current's common noise as
    frequency modulation, scaled by the measured frequency-per-current sensitivity.
    """
    isf, noise = params["isf"], params["noise"]
    terms = isf_terms(isf["phase"], isf["h_s_per_c"], isf["nmos_on"])
    freq = np.asarray(noise["freq_hz"], float)
    rate = phase_walk_rate(f, f_sample)
    out = {}
    ring = np.zeros_like(f, dtype=float)
    for device, h2, h1 in (("s_n", terms["h2_n"], terms["h_n"]), ("s_p", terms["h2_p"], terms["h_p"])):
        white, slow = white_and_flicker(freq, noise[device])
        diffusion = 3 * white / 2 * h2
        ring += 2 * diffusion / rate + 3 * h1 ** 2 * np.interp(f, freq, slow, right=0.0) / rate
    out["ring"] = ring
    sensitivity = params["sensitivity"]
    for group in COMMON:
        fm = sensitivity ** 2 * np.interp(f, freq, np.asarray(noise[f"y_{group}"], float))
        out[group] = fm / rate
    return out


def l_by_group(params, offset_hz=1e6, f_out=F_OUT):
    """Free-running phase noise of each group at one offset, dBc/Hz, keyed by its printed name."""
    free = ring_sources(params, np.array([float(offset_hz)]))
    return {name: float(l_dbc(free[key], f_out)[0]) for name, key in PRINTED}


def l_dbc(s_x, f0=F_OUT):
    """Single-sideband phase noise of a time-deviation spectrum at carrier f0."""
    return 10 * np.log10(np.maximum((2 * math.pi * f0) ** 2 * np.asarray(s_x) / 2, 1e-300))


def white_walk(params, period=1 / F_REF):
    """RMS walk of the ring's own white noise over one reference period (s).

    Flicker has no walk per cycle of its own (its variance grows without bound at low
    frequency); the loop's equivalent walk, which includes it, comes from analyse.
    """
    isf, noise = params["isf"], params["noise"]
    terms = isf_terms(isf["phase"], isf["h_s_per_c"], isf["nmos_on"])
    freq = np.asarray(noise["freq_hz"], float)
    white_n, _ = white_and_flicker(freq, noise["s_n"])
    white_p, _ = white_and_flicker(freq, noise["s_p"])
    diffusion = 3 * (white_n / 2 * terms["h2_n"] + white_p / 2 * terms["h2_p"])
    return math.sqrt(diffusion * period)


# ------------------------------------------------------------------------------ the loop
def open_loop(f, k_bb, u, alpha, rho, f_ref=F_REF, latency=LATENCY):
    """G(z) of the linearised loop on the detector's phase (seconds in, seconds out)."""
    z = np.exp(2j * math.pi * np.asarray(f, float) / f_ref)
    filt = alpha + rho / (1 - 1 / z)
    delay = latency / z + (1 - latency)
    return k_bb * u / f_ref * filt * delay / (z - 1)


def stable(k_bb, u, alpha, rho, f_ref=F_REF, latency=LATENCY):
    """Closed-loop poles inside the unit circle."""
    g = k_bb * u / f_ref
    # (z - 1)(z - 1) z + g ((alpha + rho) z - alpha) ((1 - latency) z + latency) = 0
    loop = np.polymul([alpha + rho, -alpha], [1 - latency, latency])
    char = np.polyadd(np.polymul(np.polymul([1, -1], [1, -1]), [1, 0]), g * loop)
    return bool(np.all(np.abs(np.roots(char)) < 1))


def detector_variance(sigma, f, s_ring, s_input, u, alpha, rho, f_ref=F_REF, latency=LATENCY):
    """Variance of the detector's input for an assumed sigma (s^2)."""
    k_bb = math.sqrt(2 / math.pi) / sigma
    g = open_loop(f, k_bb, u, alpha, rho, f_ref, latency)
    error = np.abs(1 / (1 + g)) ** 2
    closed = np.abs(g / (1 + g)) ** 2
    quantised = QUANTISATION / k_bb ** 2 * 2 / f_ref
    return float(trapezoid((s_ring + s_input) * error + quantised * closed, f))


def solve_sigma(f, s_ring, s_input, u, alpha, rho, f_ref=F_REF, latency=LATENCY):
    """The detector jitter that reproduces itself through the loop, by bisection in log sigma."""
    low, high = 1e-14, 1e-9

    def excess(sigma):
        return detector_variance(sigma, f, s_ring, s_input, u, alpha, rho, f_ref, latency) - sigma ** 2

    if excess(low) <= 0 or excess(high) >= 0:
        raise NoiseError("no self-consistent detector jitter between 0.01 ps and 1 ns")
    for _ in range(80):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def bandwidth_3db(k_bb, u, alpha, rho, f_ref=F_REF, latency=LATENCY):
    """Frequency where the closed loop's |H| last falls through -3 dB."""
    f = np.logspace(3, math.log10(f_ref / 2), 3000)
    g = open_loop(f, k_bb, u, alpha, rho, f_ref, latency)
    above = np.nonzero(np.abs(g / (1 + g)) >= 1 / math.sqrt(2))[0]
    return float(f[above[-1]]) if above.size else float("nan")


def detector_input_sigma(params):
    """Detector-input jitter of its own (s rms): receiver, detector input, divider, metastability."""
    edges, bbpd = params["edges"], params["bbpd"]
    # The divider's last stage has no noise run of its own; it is taken equal to the detector's
    # input inverter, a gate of the same size on the same edge. Inside the metastability window
    # the decision is taken as random, uniform over the window.
    parts = dict(rx=edges["rx_s"], bbpd_input=edges["pd_s"], div=edges["pd_s"],
                 metastability=bbpd["window_fs"] * 1e-15 / math.sqrt(12))
    return math.sqrt(sum(v ** 2 for v in parts.values())), parts


# ------------------------------------------------------------------------------ sign loop in time
def dco_noise_sequence(params, cycles, seed, f_ref=F_REF):
    """Seeded time deviation of the free-running dco at each reference edge (s), from its spectra.

    seed is an integer or a list of them (numpy's seed sequence), so that a run can draw its
    ring from a stream of its own.
    """
    count = 1 << int(math.ceil(math.log2(max(cycles, 16))))
    f = np.fft.rfftfreq(count, 1 / f_ref)[1:]
    s_x = sum(ring_sources(params, f, f_sample=f_ref).values())
    rng = np.random.default_rng(seed)
    spectrum = np.zeros(count // 2 + 1, complex)
    spectrum[1:] = np.sqrt(s_x * f_ref * count / 4) * (rng.normal(size=f.size) + 1j * rng.normal(size=f.size))
    return np.fft.irfft(spectrum, count)[:cycles]


class RingNoise:
    """The free-running ring's own noise in time: every source of its spectrum, flicker included.

    sequence(edges, seed) is the time deviation at `edges` successive reference edges, drawn
    from the spectrum on a grid of the next power of two. Frequencies below f_ref over that
    count are left out, so a longer run sees more of the flicker.
    """

    STREAM = 7                                  # keeps the ring's draws apart from the plant's

    def __init__(self, params, f_ref=F_REF, f_out=F_OUT):
        self.params, self.f_ref, self.f_out = params, f_ref, f_out
        sources = ring_sources(params, np.array([1e6]))
        if not all(np.all(np.isfinite(v)) and np.all(v >= 0) for v in sources.values()):
            raise NoiseError("the ring's spectrum is not finite and non-negative at 1 MHz")

    def sequence(self, edges, seed):
        if edges < 2:
            raise NoiseError("a noise sequence needs two edges or more")
        return dco_noise_sequence(self.params, edges, [self.STREAM, int(seed)], self.f_ref)

    def step_rms(self, edges):
        """Expected rms step of the time deviation from one reference edge to the next (s)."""
        count = 1 << int(math.ceil(math.log2(max(edges, 16))))
        f = np.fft.rfftfreq(count, 1 / self.f_ref)[1:]
        s_x = sum(ring_sources(self.params, f, f_sample=self.f_ref).values())
        step = s_x * (2 * np.sin(math.pi * f / self.f_ref)) ** 2
        return math.sqrt(float(np.sum(step)) * self.f_ref / count)

    def l_dbc(self, offset_hz):
        """Free-running single-sideband phase noise at an offset, every source (dBc/Hz)."""
        return float(l_dbc(sum(ring_sources(self.params, np.array([float(offset_hz)])).values()), self.f_out)[0])


def sign_loop_sigma(params, alpha, rho, u, own, cycles=1 << 18, seed=1, f_ref=F_REF, latency=LATENCY):
    """RMS detector input of the loop with a true sign detector, driven by the dco's seeded noise."""
    drift = np.diff(dco_noise_sequence(params, cycles + 1, seed, f_ref))
    rng = np.random.default_rng(seed + 1)
    own_noise = rng.normal(0.0, own, cycles)
    phase, integral, word_old = 0.0, 0.0, 0.0
    seen = np.empty(cycles)
    for k in range(cycles):
        seen[k] = phase + own_noise[k]
        sign = 1.0 if seen[k] > 0 else -1.0
        integral += rho * sign
        word = integral + alpha * sign
        phase += drift[k] - u / f_ref * (latency * word_old + (1 - latency) * word)
        word_old = word
    return float(np.std(seen[cycles // 20:]))


# ------------------------------------------------------------------------------ the analysis
def analyse(params, dco=None, temp_c=None, folder=None, f_ref=F_REF, f_out=F_OUT, latency=LATENCY, gears=GEARS):
    """Self-consistent detector jitter, both gears' bandwidths and the tracking gear's jitter.

    params is the result of model.fit.measure. With a fitted DcoModel the fine LSB is taken from
    it at the ISF's code and temp_c, else from the fine sweep. With a folder, the output phase
    noise by source goes to phase_noise.csv there.
    """
    u = params["u"]
    if dco is not None:
        code = params["isf"]
        temp = params["corner_temp_c"] if temp_c is None else temp_c
        u = dco.lsb_hz(code["band"], code["fine"], temp) / dco.freq(code["band"], code["fine"], temp)
    if not 0 < u < 1e-3:
        raise NoiseError(f"the fine LSB {u} is not a plausible share of the frequency")
    f = np.logspace(2, math.log10(f_ref / 2), GRID)
    sources = ring_sources(params, f, f_sample=f_ref)
    s_ring = sum(sources.values())
    sigma_own, own_parts = detector_input_sigma(params)
    s_input = np.full_like(f, 2 * sigma_own ** 2 / f_ref)
    result = dict(u=u, sigma_own_ps=sigma_own * 1e12, sigma_white_ps=sigma_own * 1e12,
                  walk_white_ps=white_walk(params, 1 / f_ref) * 1e12,
                  **{f"sigma_{name}_ps": value * 1e12 for name, value in own_parts.items()})

    for name, gear in gears.items():
        alpha, rho = gear["alpha"], gear["rho"]
        short = "acq" if name == "acquisition" else "track"
        sign_sigma = sign_loop_sigma(params, alpha, rho, u, sigma_own, f_ref=f_ref, latency=latency)
        # Where the ring walks faster than the linearised loop can follow, the jitter has no
        # self-consistent value; the loop is then linearised at the sign loop's own jitter.
        try:
            sigma = solve_sigma(f, s_ring, s_input, u, alpha, rho, f_ref, latency)
            result[f"sigma_solved_{short}"] = 1
        except NoiseError:
            sigma = sign_sigma
            result[f"sigma_solved_{short}"] = 0
        k_bb = math.sqrt(2 / math.pi) / sigma
        delta = alpha * u / f_ref
        result[f"sigma_det_{short}_ps"] = sigma * 1e12
        result[f"bw_{short}_mhz"] = k_bb * delta * f_ref / (2 * math.pi) / 1e6
        result[f"bw_{short}_3db_mhz"] = bandwidth_3db(k_bb, u, alpha, rho, f_ref, latency) / 1e6
        result[f"stable_{short}"] = stable(k_bb, u, alpha, rho, f_ref, latency)
        result[f"sigma_det_{short}_sign_loop_ps"] = sign_sigma * 1e12
        if name == "tracking":
            g = open_loop(f, k_bb, u, alpha, rho, f_ref, latency)
            error = np.abs(1 / (1 + g)) ** 2
            closed = np.abs(g / (1 + g)) ** 2
            closed_loop = {key: value * error for key, value in sources.items()}
            closed_loop["detector_input"] = s_input * closed
            closed_loop["quantisation"] = np.full_like(f, QUANTISATION / k_bb ** 2 * 2 / f_ref) * closed
            inside = (f >= BAND[0]) & (f <= BAND[1])
            rj = {key: math.sqrt(trapezoid(value[inside], f[inside])) for key, value in closed_loop.items()}
            result["rj_ps"] = math.sqrt(sum(v ** 2 for v in rj.values())) * 1e12
            result.update({f"rj_{key}_ps": value * 1e12 for key, value in rj.items()})
            result["sigma_det_ps"] = sigma * 1e12
            result["freq_hz"] = f
            result["l_free_dbc"] = {key: l_dbc(value, f_out) for key, value in sources.items()}
            result["l_closed_dbc"] = {key: l_dbc(value, f_out) for key, value in closed_loop.items()}
    free = ring_sources(params, np.array([1e6]))
    result["l_ring_1mhz_dbc"] = float(l_dbc(sum(free.values()), f_out)[0])
    result["l_ring_own_1mhz_dbc"] = float(l_dbc(free["ring"], f_out)[0])
    if folder is not None:
        total = 10 * np.log10(sum(10 ** (v / 10) for v in result["l_closed_dbc"].values()))
        write_table(Path(folder) / "phase_noise.csv", f, result["l_closed_dbc"], total)
    return result


def write_table(path, f, by_source, total):
    """Output phase noise by source in dBc/Hz, one row an offset."""
    names = list(by_source)
    with open(path, "w") as stream:
        stream.write(",".join(["offset_hz"] + names + ["total"]) + "\n")
        for k in range(len(f)):
            stream.write(",".join([f"{f[k]:.6g}"] + [f"{by_source[n][k]:.3f}" for n in names] + [f"{total[k]:.3f}"]) + "\n")


def main(argv=None):
    import argparse
    import json
    import sys
    parser = argparse.ArgumentParser(description="the noise analysis of a fit.json from model/fit.py")
    parser.add_argument("fit_json")
    args = parser.parse_args(argv)
    try:
        result = analyse(json.loads(open(args.fit_json).read()))
    except (NoiseError, KeyError, OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if isinstance(value, (bool, float, int)):
            print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
