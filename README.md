# ashbang

ashbang is the core clock generator of a many-core accelerator. It is a bang-bang digital PLL
with gear shifting on SKY130 that takes a 50 MHz reference to 0.7–1.1 GHz (integer N = 14–22,
N = 20 gives 1.0 GHz), and it is built to hold lock while the junction swings from −40 to
125 °C on a 1.8 V ± 5 % supply. It ships as drop-in IP: transistor-level analog cells (xschem),
the loop's logic in SystemVerilog, a Python loop model fitted to the cells at each corner, and
benches in plain ngspice. The datasheet is not built yet.

A sense-amplifier flip-flop decides at each reference edge whether the divided clock came early
or late. A proportional-integral filter with shift gains turns that sign into an 11-bit fine
code for a current-starved ring oscillator, whose coarse band is a 6-bit MIM bank. After a
band search and a two-point frequency correction, the loop acquires in a fast gear and shifts
to a quiet tracking gear, adding (α1 − α2)·s_last to the integrator at the instant of the shift
so that the tuning word stays continuous. In lock it follows temperature drift by hopping bands
with a preloaded step.

## 1. Block diagram

```
                   +------+ refb (logic clock)
 ref_in ---------->|  rx  |--------------------------------------------+
 (50 ohm, 1 pF)    +------+                                            |
                      | ref                                            v
                      v clk                                 +---------------------+
                 +---------+ q (sign)                       |    pll_ctrl (SV)    |<--> registers
        div ---->|  bbpd   |------------------------------->|  PI filter, gears,  |     (ref domain)
        divb --->|  (SAFF) |                        div --->|  band search, slip  |
                 +---------+                   (Gray count) |  timing, lock, hops |---> lock
                      ^ div, divb                           +--+-------+-------+--+
                 +---------+    ck    +----------------+       |       |       |
                 |   div   |<---------|      dco       |<------+       |       |
                 |  (TSPC) |          |  starved ring, |  band, fine   |       |
                 +---------+          |  MIM bank,     |  en           |       |
                      ^               |  fine DAC      |               |       |
                      |               +----------------+               |       |
                      |                  ^ vbp, vbn   | ckb            |       |
                      |             +---------+   +--------+           |       |
                      |             |  bias   |   |  obuf  |---> clk_out (100 fF)
                      |             | (beta-m)|   +--------+           |       |
                      |             +---------+                        |       |
                      |                  ^ en, byp                     |       |
                      |                  +-----------------------------+       |
                      +---- n, rst (rst released by a flop on ref) ------------+
```

## 2. Results

Every figure below is from ngspice on the schematic netlists (kit models, junction areas on,
estimated wire loads) or from the loop model fitted to them at the same corner; none is from an
extracted layout, since no layout is drawn yet. "CI" is `.ci/run` on a clean clone on
2026-12-20 (commit 243ed64, whose cells are today's); "design run" names the command, run on
2026-12-21 with the commit given (the loop bench with `python3 benches/loop.py --corner C`, the
model's ss figures with `python3 benches/model.py --corner ss_125C_1v71 --fit-json` on that CI's
block results). The loop figures of this table come from design runs of the loop bench on the
commits named, taken while other simulations shared the machine, so their CPU times are high.
Corners are given as tt / ss (125 °C, 1.71 V) / ff (−40 °C, 1.89 V).

| Figure (row) | Limit | Result | Source and run |
|---|---|---|---|
| locked cycles at the end of the settling run (lock_typical, lock_corners) | ≥ 40 | met: 123 / 116 / 132 (flag at cycle 108 / 115 / 99, within ± 50 ps from cycle 45 / 67 / 44, limit cycle 18.1 / 18.6 / 21.7 ps p-p over the last 64) | schematic, `loop` run L (transistor receiver, detector and logic interface, oscillator and divider behavioural and fitted in the bench, 230 cycles), run on the run S and fit point of the design runs below with the bench of commit 80906f6 |
| run L's repeat of run S (stands in within 5 ps over 10 cycles) | ≤ 5 ps | 3.1 / 3.4 / 3.2 ps over the first 10 cycles; run S's codes held for 14 / 21 / 35 cycles | schematic, `loop` runs S and L's repeat, as above |
| period jitter p-p, tracking gear (period_jitter) | ≤ 8 ps | met: 0.88 ps at tt (T/200, `make loop` of a79a5c1); 0.99 ps at T/100 against 0.94 ps at T/200 on one run B (design runs); ss and ff not run at T/100 yet | schematic, `loop` run B (10 cycles) |
| model against transistors on a 60 ps step (model_match) | ≤ 20 % | met: 7.7 / 6.2 / 0.0 % (zero crossing 13 / 21 / 14 cycles against the model's 12 / 20 / 14, settling 38 / 16 / 10 against 39 / 15 / 10); 18.4 % at tt on fine 903 | schematic and model, `loop` run S: at tt the clean-clone `.ci/run` of 0da478a (fine 904, measured with the bench of that commit from its run folder), at ss and ff design runs (fine 404 and 1016, the codes that run's search also found), at tt on fine 903 `make loop` of a79a5c1 |
| ring at fixed code in the loop against the code points (10 ppm asked) | — | **not met**: starts +36 / −16 / −17 ppm, drifts −13 / −73 / +14 ppm/µs | schematic, `loop` run S, as above |
| analog supply power at 1.0 GHz (power, with the logic) | ≤ 22 mW | 3.26 mW at tt analog only; the logic's part needs the flow | schematic, `loop` run B of `make loop` (a79a5c1) |
| cold start to the lock flag, worst of N = 14, 20, 22 (cold_start) | ≤ 20 µs | **not met**: 24.0 / no lock / 12.0 µs | model, `model` bench, CI; ss design run |
| gear-shift excursion (gear_excursion) | ≤ 0.2 % | **not met**: 2.00 / 2.94 / 0.020 % | model, `model` bench, CI; ss design run |
| 165 °C ramp in 1 ms: unlocks, peak phase, hops | 0, ≤ 150 ps, ≥ 1 | **not met**: 1, lost, 2 / 6, lost, 0 / 0, 96.9 ps, 0 | model, `model` bench, CI; ss design run |
| acquisition bandwidth (bw_acquisition) | ≤ 5 MHz | met: 0.82 / 0.0032 / 4.97 MHz | model, `model` bench, CI; ss design run |
| tracking bandwidth (bw_tracking_typical, bw_tracking) | 0.7–1.4 at tt, 0.5–2 MHz | **not met**: 0.110 / 0.00053 / 1.90 MHz | model, `model` bench, CI; ss design run |
| random jitter 10 kHz–25 MHz at 1.0 GHz (random_jitter) | ≤ 15 ps at tt | **not met**: 86.9 ps, an estimate from device noise and simulated sensitivities (flicker noise of the starving current) | model, `model` bench, CI |
| hop phase kick (R2-4) | — | 157 / 249 / 100 ps, always an advance | schematic, `benches/hop.sp` in the `model` bench, CI |
| logic bench: failures, cases, unknown bits after reset (logic_*) | 0, ≥ 8, 0 | met: 0 failures in 18 cases, 0 unknown bits | RTL in Icarus around the bit-true model, `logic` bench, CI |
| lowest band frequency (range_low) | ≤ 0.7 GHz at 12 points | met: highest 0.677 GHz at ff −40 °C 1.89 V | schematic, `dco` bench, CI (3 corners × −40, 125 °C × 1.71, 1.89 V) |
| highest band frequency (range_high) | ≥ 1.1 GHz at 12 points | met: lowest 1.145 GHz at ss −40 °C 1.71 V | schematic, `dco` bench, CI |
| least band overlap (band_overlap) | ≥ 25 % at 12 points | met: 31.1 % (ss 125 °C 1.71 V) to 65.8 %, no inverted band step | schematic, `dco` bench, CI |
| starving devices' saturation margin at 1.71 V (own row starving_headroom) | ≥ 150 mV | **not met**: −244 to −340 mV at the six 1.71 V points | schematic, `dco` bench, CI |
| supply pushing at the loop's code | — | −1.9 to 100 %/V | schematic, `dco` bench, CI |
| fine DAC carries, 30 mismatch samples (own row dac_carry) | ≤ 5 LSB at 3σ | met: 3.77 LSB (mean 1.37, σ 0.80) | schematic, `dac` bench, CI |
| div/divb skew (own row div_skew) | ± 5 ps | met: −4.9 to +4.69 ps, both temperature ends | schematic, `div` bench, CI |
| detector offset (own row bbpd_offset) | ± 10 ps | met: −0.91 / −8.69 / +6.79 ps | schematic, `bbpd` bench, CI |
| vbp error at the end of the bias wait (own row bias_settle) | ≤ 1 mV | met: 0.0004 / 0.022 / 0.0004 mV | schematic, `bias` bench, CI |
| CPU a corner, one thread a run | loop ≤ 25, model ≤ 15, dco ≤ 40 for 12 points, faults ≤ 30 (aims) | **over** for the loop: code search 8.4-10.8 (a sweep and three points), fit point 2.2-3.0, run S 23.3-26.9, run B 27 at T/200 and 15.5 at T/100, run L with its repeat 5-6, so about 55-60 a corner; dco 4.0-5.7 a point (58 for 12, 3.2 times less than the old bench side by side); div about 1 and bbpd about 0.7 a run (57 and 12 before) | design runs of 2026-12-21 at a load of 10-20 processes on 8 cores, so every figure is high by an unknown factor |
| CI wall time and CPU of `signoff run` | ≤ 45 min on 8 cores, ≤ 230 CPU-min | **not measured on today's benches**: the clean-clone `.ci/run` of commit 0da478a started at 12:49 shared the machine with other simulations and had not ended when the session did. The last whole run (2026-12-21, commit 54b23e2) took 6112 s | `.ci/run`, which now prints both |

The plots are `doc/plots/tuning.png` (band spans, `dco` bench, an earlier CI run),
`doc/plots/lock.png` (run L at tt of the table: phase error, the ± 50 ps window, the lock flag and the gear shift), and the model's
`doc/plots/model_phase_noise.png`, `model_cold_start.png` and `model_ramp.png` (model bench at
tt, a design run), all written by `tools/plots.py`. What is not met or not built stands in
`signoff/pending`, with its figure, its cause and the attempts made.

## 3. Commands

    make          # the main job: the whole loop on transistors at tt_27C_1v80, N = 20 (run A, about 1 h)
    make test     # the tests: pytest, then `signoff run signoff/ashbang.toml`, then the pending list

`make` is `make loop`: run A, the whole loop on transistors from a 300 ps step through the gear
shift, beside the sign-off's runs S, B and L, four simulations at once. Other targets:
`make logic` (the logic bench), `make model CORNER=...` (the model bench at one corner, with its
plots), `make dco CORNER=...` (the band table at the corner's four temperature and supply
points), `make loop CORNER=... N=...`, `make dac|bias|div|rx|bbpd|obuf CORNER=...` (block
benches), `make div_sweep|bbpd_sweep CORNER=...` (the divider's counts, duty, release setup and
highest rate, and the detector's resolution, window and power, which no sign-off row reads),
`make swaps` (the behavioural loop with each block swapped for its cells, tt), `make plots`,
`make netlists` and `make cosim`. The corners are `tt_27C_1v80`, `ss_125C_1v71` and
`ff_m40C_1v89`. A wrong corner or N is refused before anything is built.

## 4. What it needs

- `signoff`, the project's sign-off command, installed on this kind of machine. `make test`
  runs it whole. Only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means
  that every failure stands in `signoff/pending`.
- ngspice (with d_cosim and vlnggen), Verilator, xschem, Icarus Verilog, the SKY130 kit under
  `$PDK_ROOT`, and Python 3 with the packages of `requirements.txt` (cocotb among them). `.ci/run`
  installs the Python packages and fails if a tool is missing.

On a new machine the Python packages are installed first, since the tests import numpy, scipy,
matplotlib and cocotb:

    python3 -m pip install -r requirements.txt
    make test

## 5. How the IP is judged

`signoff run signoff/ashbang.toml` runs these benches at the three corners of the locked limits
(`tt_27C_1v80`, `ss_125C_1v71`, `ff_m40C_1v89`), the logic bench once.

| bench | what it runs | figures |
|---|---|---|
| `dco` | bias, oscillator, divider and buffer at the corner's four temperature and supply points; bands 0-8, both bands of every carry, band 63 at fine 0 and the loop's band simulated, the bands between fitted and checked against simulated ones; the loop's code at vdd and vdd + 20 mV | f_min_ghz, f_max_ghz, overlap_min_pct (simulated pairs), tc_pct_per_c, u_ppm, pushing_pct_per_v, sat_margin_mv, fit_error_pct |
| `loop` | one simulation at a time: the code search (one transient through three bands, then fine code points), a fit point (gain, DAC delay, pin load, divider delay); run S (60 ps step in the tracking gear, 40 cycles, transistors); run B (11 cycles in lock, the last 10 read at T/100, transistors); run L's repeat of run S and run L (the settling run: 300 ps step, acquisition α 4 LSB ρ 1/8, shift at 80 updates, 150 tracking cycles, seeded 3.6 ps reference jitter, oscillator and divider behavioural and fitted in the same bench) | lock_cycles (L), pj_pp_ps and supply_power_mw (B), model_error_pct (S against the model), start_error_ppm and drift_ppm_per_us (S), l_vs_s_ps, count and sign errors, CPU time of each run |
| `model` | block runs at the corner (oscillator points at −40, 27 and 125 °C, DAC steps, detector window, ISF kicks, `.noise`, band hops), the model fitted to them, then its cold starts and 165 °C ramp with seeded noise | cold_start_us, gear_excursion_pct, ramp_unlocks, ramp_phase_ps, ramp_hops, bw_acq_mhz, bw_track_mhz, rj_ps |
| `logic` | cocotb cases around the bit-true model in Icarus, and the Icarus reset test | failures, cases, reset_unknown_bits |
| `dac` | bias and fine DAC at the operating point, 30 seeded mismatch samples at tt | carry_step_lsb |
| `div`, `bbpd`, `bias` | block benches loaded as in the loop | skew_ps, offset_ps, vbp_err_mv |

Every analog block in runs S, B and A runs as its transistor cell, the logic runs in d_cosim
through Verilator, and its outputs reach the cells through sky130_fd_sc_hd cells at transistor
level, each through an estimated 15 fF route to its pin. A cycle counts as locked when the
detector's phase error (ref at the bbpd clock pin against div at its input) is within ± 50 ps and
the logic's lock flag is high. The flag needs e unchanged for 64 cycles and eight sign changes in
that window. Devices are silent in a transient run, so the reference of runs A and L carries
seeded white jitter of 3.6 ps (the ring's walk per reference cycle at −92 dBc/Hz) to give the
detector the dither the rule is built for.

The whole transistor loop takes 45-65 CPU-minutes a corner, over the specification's 30, so the
specification's two runs stand in for it at every corner: run L, the settling run, with the
oscillator as d_osc and the divider as a counter (receiver, detector and the logic's interface
stay transistors), and run B on transistors for the count and the sign. Run L's oscillator takes
the frequency at fixed code that run S measures, and the gain, the DAC's delay and the pins' load
that the fit point measures; its divider takes the div cell's ck-to-div delay and edge and starts
on the ring edge the div cell counted first in run S. Before run L stands in, its repeat of run S
must hold run S's codes for ten cycles or more and follow run S's phase error within 5 ps while
it does. Every run starts from an operating point with the bias released (byp low) and the three
ring nodes held low, and has a length fixed before it starts. Run A is the main job, `make loop`.

Random jitter, the bandwidths and the temperature ramp are model figures. The model reads its
parameters from the block runs made in the same bench at the same corner, and ngspice has no
periodic noise analysis, so rj_ps is an estimate from device noise and the simulated impulse
sensitivity.

## 6. Registers

The register port is in the reference domain and works before lock. Writing N re-acquires.

| addr | name | fields (reset value) |
|---|---|---|
| 0 | CTRL | [4:0] N (20), [8] en (1), [9] hold (0), [10] drift tracking (1), [15] restart (write 1) |
| 1 | GAIN | [2:0] α1 (2), [5:3] ρ1 (3), [8:6] α2 (1), [11:9] ρ2 (2), as shifts |
| 2 | SHIFT | [9:0] acquisition updates before the gear shift (80; 0 never) |
| 3 | SLIP | [7:0] search "near" limit (32), [15:8] slip-timing limit (100) |
| 4 | OFFSET | [9:0] two-point offset (300 LSB) |
| 5 | BAND | [5:0] band preset or override (32), [7] override (0), [15:8] integrator fraction (0) |
| 6 | FINE | [10:0] fine preset or override (1024) |
| 7 | BASE | base of the total word W = BASE + fine (26200) |
| 8 | STEP | [12:0] hop step as a share of the home band's capacitance, [15:13] carry level; a write sets cal_done and skips calibration |
| 9 | STATUS | read: [0] lock, [1] cal_done, [2] cal_fail, [3] gear, [9:4] band, [15:10] loss count |
| 10 | WORD | read: [10:0] fine, [13:11] sequence state |
| 11 | CAL | read: [10:0] calibrated home word |

## 7. Layout of the repository

`cells/` xschem leaf cells · `spice/` the hand-written levels above them (`pll_analog.spice`,
`logic_if.spice`) · `rtl/` SystemVerilog · `tb/` cocotb bench and Icarus benches · `benches/`
ngspice decks and command benches · `model/` the loop model, its fits and measurements ·
`tools/` netlisting, corner headers, bench runners and plots · `signoff/` configuration, locked
limits, pending list · `tests/` pytest and the planted faults · `doc/` design review, failure
notes, plots.

## 8. Changes to the architecture's ports

- `bias` has one port more than the architecture's table: `vdd vss en byp vbp vbn`. `byp` closes
  the switch across the filter resistor (DR-6) from reset to the end of the bias wait. Only the
  logic knows when the wait ends, so the logic drives it.
- `pll_ctrl` adds `gear`, `cal_done` and `cal_fail` to the architecture's ports. In the
  transistor loop the co-simulation wrapper `rtl/pll_cosim.v` writes the presets (band, fine,
  integrator, gains, shift, a step preload that sets cal_done, N) through the register port on
  the first clocks after reset, from build parameters, because ngspice's Verilator shim carries
  at most 32 bits a vector. Until those writes are done it holds the presets on the band and
  fine pins itself, so the oscillator goes from codes 0 at the operating point straight to the
  presets and never sees the register block's reset band.
- `en` is high from reset until the power-down bit is written. At the transistor level the
  logic's `en` reaches the cells through an inverter (`logic_if.spice`), so that the operating
  point, at which d_cosim's outputs are all 0, already has the bias and oscillator running.
