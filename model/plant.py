# ---------------------------------------------------------------------------------------------
# plant.py  oscillator, divider and detector, one reference cycle a call
# ---------------------------------------------------------------------------------------------
import math

import numpy as np

T_CQ_PS = 220.0                # release flop, ref to rst at the div cell (restart bench, tt)
T_CKDIV_PS = 336.0             # div cell, ck to the first divided edge (restart bench, tt)


class Plant:
    """Oscillator, divider and detector in the phase domain, one reference cycle a call.

    Rising reference edges are at k T. Call k holds the code the logic set on its clock edge at
    k T - T/2 (refb), the detector decides at k T, and the logic's next edge is at k T + T/2, so
    a decision reaches the code half a reference period after it is taken.

    div_rst passes the release flop on the rising reference, and its assertion holds the divider
    low from k T. Its release at k T reaches the div cell t_cq later; the cell counts ring edges
    from the next one, and its first divided edge follows the N-th of them by t_ckdiv. With the
    ring's phase theta_r at k T (rising edges at whole cycles) the first divided edge is at phase
        ceil(theta_r + f t_cq) + N - 1 + f t_ckdiv,
    so it lands anywhere within a ring period, as the ring runs free against the reference. The
    div cell's release setup is not modelled. T_CQ_PS and T_CKDIV_PS are the restart bench's
    figures at tt; the model bench gives each corner's own.

    The detector samples the divided clock at k T + offset + noise: bb = 1 (divided edge first)
    when the phase error, divided edge minus reference edge, is at most offset + noise. Within
    half the metastability window of a transition the outcome is a coin toss. ring_s is the
    free-running ring's time deviation at each reference edge (positive: later edges), one value
    more than the run has cycles; walk_ps is instead a white walk a reference cycle, for benches
    that give the ring one figure. kick_ps moves the ring's phase at every band change (positive:
    later edges). The plant's own draws come from its seeded generator.
    """

    def __init__(self, dco, n, temp_c=27.0, sigma_ps=0.0, offset_ps=0.0, window_ps=0.0, kick_ps=0.0,
                 seed=1, f_ref=50e6, walk_ps=0.0, duty=None, ring_s=None, t_cq_ps=T_CQ_PS,
                 t_ckdiv_ps=T_CKDIV_PS):
        if not 1 <= n <= 64:
            raise ValueError(f"divide ratio {n} out of range")
        self.dco, self.n, self.temp_c = dco, int(n), float(temp_c)
        self.sigma = sigma_ps * 1e-12
        self.offset = offset_ps * 1e-12
        self.window = window_ps * 1e-12
        self.kick = kick_ps * 1e-12
        self.walk = walk_ps * 1e-12              # white walk per reference cycle
        if not (t_cq_ps >= 0 and t_ckdiv_ps >= 0):
            raise ValueError("the restart's delays must be zero or more")
        self.t_cq, self.t_ckdiv = t_cq_ps * 1e-12, t_ckdiv_ps * 1e-12
        self.ring = None if ring_s is None else np.asarray(ring_s, dtype=float)
        if self.ring is not None and (self.ring.ndim != 1 or self.ring.size < 2 or not np.all(np.isfinite(self.ring))):
            raise ValueError("the ring's noise sequence needs two finite values or more")
        self.period = 1.0 / f_ref
        self.high_cycles = (self.n // 2 if duty is None else duty * self.n)   # divided clock high time, DCO cycles
        self.rng = np.random.default_rng(seed)

        self.k = 0                               # index of the next comparison
        self.theta = 0.0                         # DCO phase at the start of the call
        self.running = False                     # divider counting (div_rst released)
        self.next_edge = math.inf                # theta of the next divided rising edge
        self.rising = []                         # recent divided rising edges (s)
        self.div_count = 0
        self.band = None
        self.freq_hz = math.nan
        self.phase_error_s = math.nan
        self.hops = 0
        self.metastable = 0

    # ---- setting the divider's state directly
    def preset(self, error_s=0.0, band=None, fine=None):
        """Run the divider as if in lock: the divided edge at the next comparison comes error_s
        after the reference edge (late when positive), at the frequency of (band, fine)."""
        f = self.dco.freq(band if band is not None else 0, fine if fine is not None else 0, self.temp_c)
        start = self.k * self.period - self.period / 2
        self.running = True
        self.next_edge = self.theta + f * (self.k * self.period + error_s - start)
        self.band = band

    # ---- one reference cycle
    def cycle(self, band, fine, div_rst):
        """Apply (band, fine, div_rst) from the last logic edge; return (bb, div_count) as the
        logic reads them at its next edge."""
        start = self.k * self.period - self.period / 2
        compare = self.k * self.period
        end = compare + self.period / 2
        f = self.dco.freq(band, fine, self.temp_c)

        # ring jitter and the hop kick move the ring's phase at the start of the call
        if self.ring is not None:
            if self.k + 1 >= self.ring.size:
                raise ValueError(f"the ring's noise sequence ends at cycle {self.k}")
            self.theta -= (self.ring[self.k + 1] - self.ring[self.k]) * f
        if self.walk:
            self.theta -= self.rng.normal() * self.walk * f
        if self.band is not None and band != self.band:
            self.theta -= self.kick * f
            self.hops += 1
        self.band = band

        # divided edges up to the comparison, the release flop at the comparison, then the rest
        self._edges(f, start, compare)
        if div_rst and self.running:
            self.running, self.next_edge = False, math.inf
            self.rising.clear()
        elif not div_rst and not self.running:
            self.running = True
            released = self.theta + f * (compare - start)
            self.next_edge = math.ceil(released + f * self.t_cq) + self.n - 1 + f * self.t_ckdiv
        self._edges(f, compare, end)
        bb = self._decide(f, compare)
        self.phase_error_s = self._nearest(compare)

        self.theta += f * self.period
        if self.theta > 1e6:
            self.theta -= 1e6
            self.next_edge -= 1e6
        self.freq_hz = f
        self.k += 1
        return bb, self.div_count

    def _edges(self, f, t_from, t_to):
        if not self.running:
            return
        start = self.k * self.period - self.period / 2
        limit = self.theta + f * (t_to - start)
        while self.next_edge <= limit:
            self.rising.append(start + (self.next_edge - self.theta) / f)
            self.div_count += 1
            self.next_edge += self.n
        if len(self.rising) > 8:
            del self.rising[:-8]

    def _decide(self, f, compare):
        if not self.running:
            return 0
        noise = self.rng.normal() * self.sigma if self.sigma else 0.0
        sample = compare + self.offset + noise
        last = max((t for t in self.rising if t <= sample), default=None)
        if last is None:
            return 0
        fall = last + self.high_cycles / f
        if self.window:
            nearest = min(abs(sample - last), abs(sample - fall),
                          min((abs(t - sample) for t in self.rising if t > sample), default=math.inf))
            if nearest < self.window / 2:
                self.metastable += 1
                return int(self.rng.random() < 0.5)
        return 1 if sample < fall else 0

    def _nearest(self, compare):
        if not self.rising:
            return math.nan
        nearest = min(self.rising, key=lambda t: abs(t - compare))
        return nearest - compare if abs(nearest - compare) <= self.period / 2 else math.nan


class LinearDco:
    """A DCO of constant gain about one code: f = f0 + kdco * (fine - fine0), band ignored."""

    def __init__(self, f0_hz, kdco_hz_per_lsb, fine0=1024):
        self.f0, self.kdco, self.fine0 = float(f0_hz), float(kdco_hz_per_lsb), int(fine0)

    def freq(self, band, fine, temp_c=27.0):
        return self.f0 + self.kdco * (fine - self.fine0)
