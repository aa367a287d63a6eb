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
band search and a two-point frequency correction, the loop acquires in a gear with a strong
integral path (after a calibration it pulls in at a boosted step until the lock flag) and shifts to the tracking
gear, adding (α1 − α2)·s_last to the integrator at the instant of the shift so that the tuning
word stays continuous; at the reset gains the shift halves the integral step. In lock it follows temperature drift by hopping bands
with a preloaded step, kept for each carry level and direction, corrected by the word's drift
since it was measured and relearned after every hop.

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
estimated wire loads, 25 fF on each ring node) or from the loop model fitted to them at the same
corner; none is from an extracted layout, since no layout is drawn yet. "Run" is `signoff run
signoff/ashbang.toml` on the working tree at commit d2be045 on 2026-12-22 (8 cores, no other
runs on the machine); its figures are read from that run's logs under `build/signoff/ashbang/`.
The model bench's figures ("model run") are from a clean-clone `.ci/run` of 5a82cbb, which
corrected the noise and DAC-step benches' replicas of the starving devices; that run was stopped
once its model, loop, dco and duty benches had run, and those three other benches gave the same
figures as the run at d2be045. The clean-clone `.ci/run` of a3c744e repeated every figure and added the plate bench's.
The logic's present gains and calibration came after those runs: "CI of 7c82e70" is the
clean-clone `.ci/run` of 7c82e70 on 2026-12-23 (SIGNOFF OPEN, 422 tests passed), which gave the
model, loop and logic figures so marked and repeated every other figure of the table. "CI of
5656bd3" is the clean-clone `.ci/run` of 5656bd3 on 2026-12-24 (SIGNOFF OPEN, 422 tests passed):
the circuit and logic of 7c82e70 with the own row duty_mismatch_slow; it gave that row's figure
and repeated every other row's figure of the CI of 7c82e70. "CI of 7373fd6" is the clean-clone
`.ci/run` of 7373fd6 on 2026-12-24 (SIGNOFF OPEN, 438 tests passed): the model's plant restarts
the divider as the cells do, and the logic times its home word between clean events and pulls in
to the lock flag; it gave the model and logic figures so marked and repeated every other row's
figure of the CIs of 7c82e70 and 5656bd3. Corners are given as tt / ss (125 °C, 1.71 V) / ff
(−40 °C, 1.89 V).

| Figure (row) | Limit | Result | Source and run |
|---|---|---|---|
| locked cycles at the end of the settling run (lock_typical, lock_corners) | ≥ 40 | **not met**: 101 at ss; no figure at tt and ff, where run L's repeat of run S was 12.4 / 7.2 ps off (5 asked), so run L does not stand in; the off band plates' creep after the code search (lock flag at cycle 140 / 130 / 118 in run L) | schematic, `loop` runs S, L and L's repeat, CI of 7c82e70 |
| run L's repeat of run S (stands in within 5 ps over 10 cycles, run S's codes held 10 or more) | ≤ 5 ps | **not met** at tt and ff: 12.4 / 3.1 / 7.2 ps | schematic, `loop` runs S and L's repeat, CI of 7c82e70 |
| period jitter p-p, tracking gear (period_jitter) | ≤ 8 ps | met: 1.10 / 3.84 / 1.95 ps at T/100 (the architecture's bench asks T/200) | schematic, `loop` run B (10 cycles in lock), CI of 7c82e70 |
| run B's count and correction signs (own row loop_count_sign) | 0 | met: 0 / 0 / 0 | schematic, `loop` run B, CI of 7c82e70 |
| model against transistors on a 60 ps step (model_match) | ≤ 20 % | **not met** at ss: 12.2 / 36.0 / 13.5 % | schematic and model, `loop` run S (band 15 / 7 / 30), CI of 7c82e70 |
| ring at fixed code in the loop against the code points (10 ppm asked) | — | **not met**: starts −14.9 / +8.3 / −8.3 ppm, drifts +117.6 / +61.4 / +30.9 ppm/µs | schematic, `loop` run S, CI of 7c82e70 |
| analog supply power at 1.0 GHz (power, with the logic) | ≤ 22 mW | 3.77 mW at tt, analog only (3.21 / 4.55 mW at ss / ff); the logic's part needs the flow | schematic, `loop` run B, CI of 7c82e70 |
| cold start to the lock flag, worst of N = 14, 20, 22 and seeds 1–30 of the ring's noise (cold_start) | ≤ 20 µs | met: 9.16 / 14.62 / 9.08 µs (the stretch row's 10 µs met at tt and ff), on a plant that restarts the divider as the cells do | model on the ring's own seeded noise, `model` bench, CI of 7373fd6 |
| calibration, bias wait to the end of the neighbour's timing (8 µs asked) | — | 367 / 634 / 356 cycles (7.3 / 12.7 / 7.1 µs); **not met** at ss | model, `model` bench, CI of 7373fd6 |
| gear-shift excursion (gear_excursion) | ≤ 0.2 % | **not met**: 0.274 / 1.043 / 0.190 % | model, `model` bench, CI of 7373fd6 |
| 165 °C ramp in 1 ms across level 0 and the worst carry: unlocks, peak phase, hops | 0, ≤ 150 ps, ≥ 1 | hops met (4 / 2 / 4); **not met**: 0 / 3 / 0 unlocks, 4.75 ns / lock lost / 0.33 ns | model, `model` bench, CI of 7373fd6 |
| worst hop preload error in those ramps (own row ramp_preload_error_lsb) | ≤ 6 LSB | **not met**: 80 / 295 / 33 LSB, at first crossings of carry levels the calibration did not measure | model, `model` bench, CI of 7373fd6 |
| acquisition bandwidth (bw_acquisition) | ≤ 5 MHz | met: 2.13 / 1.45 / 3.01 MHz | model, `model` bench, CI of 7c82e70 |
| tracking bandwidth (bw_tracking_typical, bw_tracking) | 0.7–1.4 at tt, 0.5–2 MHz | **not met**: 1.88 / 1.28 / 2.69 MHz, over the bounds at tt and ff | model, `model` bench, CI of 7c82e70 |
| random jitter 10 kHz–25 MHz at 1.0 GHz (random_jitter) | ≤ 15 ps at tt | met: 11.4 ps (the stretch row's 12 ps met), an estimate from device noise and simulated sensitivities; L(1 MHz) by group at tt: stages −99.8, mirror −86.8, bias −94.0, DAC −106.8, total −85.8 dBc/Hz | model, `model` bench, CI of 7c82e70 |
| fine LSB at tt, band 16, mid code (own row fine_lsb_typical) | 24.5–49 ppm | met: 43.5 ppm (36.1 / 49.7 ppm at ss / ff); the model's fit within 9.0 / 4.4 / 2.2 % of its measured points | schematic, the `model` bench's oscillator points, model run |
| fine LSB as a share of the starving current at mid code (own row dac_lsb_share) | 35–70 ppm | met: 58.7 ppm at tt | schematic, `dac` bench, run |
| hop phase kick, worst of every carry level both ways (R2-4, RV4-2) | 50 ps (architecture) | 50 / 68 / 58 ps; by level 0–5 at tt 27 / 38 / 42 / 50 / 50 / 27 ps | schematic, `benches/hop.sp` in the `model` bench, model run |
| logic bench: failures, cases, unknown bits after reset (logic_*) | 0, ≥ 8, 0 | **not met**: 4 listed misses in 27 cases (rail_hop_then_drift_hop, two_hops_down, ramp_up_moving_steps, ramp_down_moving_steps; `signoff/pending` gives each cause); 0 unknown bits; the RTL equal to the bit-true model on every cycle of every case | RTL in Icarus around the bit-true model, `logic` bench, CI of 7373fd6 |
| lowest band frequency (range_low) | ≤ 0.7 GHz at 12 points | met: highest 0.662 GHz at ff 125 °C 1.89 V | schematic, 25 fF a ring node, `dco` bench, run (3 corners × −40, 125 °C × 1.71, 1.89 V) |
| highest band frequency (range_high) | ≥ 1.1 GHz at 12 points | met: lowest 1.171 GHz at ss −40 °C 1.71 V | schematic, 25 fF a ring node, `dco` bench, run |
| least band overlap (band_overlap) | ≥ 25 % at 12 points | met: 40.4 % (ss 125 °C 1.71 V) to 71.5 % | schematic, 25 fF a ring node, `dco` bench, run |
| each carry level's hop step over −40…125 °C | — | +7 to +22 % at level 0, −4 to −14 % at level 5 (about 1 % needed by the ramps) | schematic, `dco` bench, run |
| output duty cycle at 1.1 GHz (duty_corners, duty_mismatch, own row duty_mismatch_slow) | 45–55 % | met: 49.5 / 48.4 / 49.8 %; 46.3 to 52.6 % at 3σ over 30 samples at tt. **Not met** at ss: 44.2 to 52.7 % at 3σ over 30 samples, the tap inverter's mismatch on a nominal 1.6 points low | schematic, `duty` bench (bias, dco, obuf into 100 fF), run; at ss CI of 5656bd3 |
| off band plates' history: band 15 from band 16 and from band 14, read 0.1 and 1 µs after each step (own row plate_history, RV3-9) | ≤ 3 LSB | **not met**: 15.2 / 22.8 / 10.0 LSB (the way from above 13.1 / 19.3 / 8.7 LSB slow 0.1 µs after its step); the keepers only lift a released plate. A bleed on every plate read 1.26 / 0.15 LSB but moved the fine path's delay to 2.29 ns at ss, over the loop bench's 2 ns (not adopted) | schematic, `plate` bench, clean-clone CI of a3c744e (the bleed: design runs at tt and ss) |
| starving devices' saturation margin at 1.71 V, at each stage output's mid-rail crossing (own row starving_headroom) | ≥ 150 mV | **not met**: PMOS −42 to −153 mV, NMOS +69 to +233 mV at the six 1.71 V points | schematic, `dco` bench, run |
| fine DAC carries, 30 mismatch samples (own row dac_carry) | ≤ 5 LSB at 3σ | met: 3.77 LSB | schematic, `dac` bench, run |
| div/divb skew (own row div_skew) | ± 5 ps | met: −4.9 to +4.69 ps, both temperature ends | schematic, `div` bench, run |
| detector offset (own row bbpd_offset) | ± 10 ps | met: −0.90 / −8.71 / +6.78 ps | schematic, `bbpd` bench, run |
| vbp error at the end of the bias wait (own row bias_settle) | ≤ 1 mV | met: 0.0004 / 0.022 / 0.0004 mV | schematic, `bias` bench, run |
| CPU a corner, one thread a run | loop ≤ 25, model ≤ 15, dco ≤ 40 for 12 points, faults ≤ 30 (aims) | loop 19.1 / 17.8 / 23.5 (code search 3.5 / 2.7 / 5.0, run S 8.5 / 8.0 / 10.6, run B at T/100 4.3 / 4.4 / 5.3, run L with its probes and repeat 1.7 / 1.6 / 1.6); model 11.8 / 10.2 / 11.1 (model run); **dco 49.8 for 12 points**, over its aim, since each point now runs the carry lists at both temperature ends; duty 21.4 for 33 runs; plate 3.3 / 3.0 / 11.1 (clean-clone CI of a3c744e). **On the machine of the CI of 7c82e70 every bench took 2.2-3.3 times these**: loop 54.6 / 46.9 / 60.8 (code search, which the logic does not touch, 9.0 / 8.4 / 14.1; run S 23.9 / 22.6 / 26.7; run B 12.9 / 10.7 / 12.8), model 29.9 / 29.6 / 34.2, dco 146.5, duty 71.1, plate 9.4 / 7.9 / 24.6; on the CI of 5656bd3 duty 118.7 for 63 runs, with the 30 samples at ss. **On the machine of the CI of 7373fd6**: loop 15.9 / 14.8 / 18.6, model 8.9 / 8.3 / 9.7, dco 41.8 for 12 points, duty 39.0 for 63 runs, plate 3.0 / 2.8 / 9.9 | run (printed cpu_min of each run) |
| CI wall time and CPU of `signoff run` | ≤ 45 min on 8 cores, ≤ 230 CPU-min | met on the machine of the CI of 7373fd6: 30.4 min and 180.1 CPU-min, `.ci/run` 1845 s. **Not met on the machine of the CIs of 7c82e70 and 5656bd3**: 89.1 min and 564.7 CPU-min with the 30 samples of duty_mismatch_slow, `.ci/run` 5408 s (CI of 5656bd3; 85.8 min, 535.5 CPU-min and 5187 s without them, CI of 7c82e70), with every bench 2.2-3.3 times slower a run than on the machine of the CI of a3c744e (31.7 min and 185.5 CPU-min, `.ci/run` 1936 s), the benches the logic does not touch alike | clean-clone `.ci/run` (`tools/timed.py`: wall time, and CPU of the run and every simulation it waited for) |

The plots are `doc/plots/tuning.png` (band spans at the typical corner's four points, `dco`
bench) and `doc/plots/lock.png` (run L at tt: phase error, the ± 50 ps window, the lock flag and
the gear shift; at tt run L no longer stands in, see the table), both drawn by `make signoff_plots` from the clean-clone CI of 7c82e70,
and the model's `doc/plots/model_phase_noise.png`, `model_cold_start.png` and `model_ramp.png`
(`make model CORNER=tt_27C_1v80` at e8c245c), all written by `tools/plots.py` and each naming its
run on the image. What is not met or not built stands in
`signoff/pending`, with its figure, its cause and the attempts made.

## 3. Commands

    make          # the main job: the whole loop on transistors at tt_27C_1v80, N = 20 (run A, about 1 h)
    make test     # the tests: pytest, then `signoff run signoff/ashbang.toml`, then the pending list

`make` is `make loop`: run A, the whole loop on transistors from a 300 ps step through the gear
shift, beside the sign-off's runs S, B and L, four simulations at once. Other targets:
`make logic` (the logic bench), `make model CORNER=...` (the model bench at one corner, with its
plots), `make dco CORNER=...` (the band table at the corner's four temperature and supply
points), `make duty CORNER=...` (the output's duty cycle at 1.1 GHz), `make plate CORNER=...` (the off band plates' history: band 15 from both neighbours), `make loop CORNER=... N=...`, `make dac|bias|div|rx|bbpd|obuf CORNER=...` (block
benches), `make div_sweep|bbpd_sweep CORNER=...` (the divider's counts, duty, release setup and
highest rate, and the detector's resolution, window and power, which no sign-off row reads),
`make swaps` (the behavioural loop with each block swapped for its cells, tt), `make plots` (from `make dco` and `make loop`), `make signoff_plots` (from the last `make test`),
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
| `loop` | one simulation at a time: the code search (one transient through three bands, then fine code points, the last of them the fit point: gain, DAC delay, pin load, divider delay); run S (60 ps step in the tracking gear, 40 cycles, transistors); run B (11 cycles in lock, the last 10 read at T/100, transistors); the probes of run S's start, run L's repeat of run S and run L (the settling run: 300 ps step, acquisition α 4 LSB ρ 1/2, shift at 80 updates, 150 tracking cycles, seeded reference jitter of the corner's ring step, oscillator and divider behavioural and fitted in the same bench) | lock_cycles (L), pj_pp_ps, supply_power_mw and count_sign_errors_b (B), model_error_pct (the model started from the code search's figures, against S) and model_error_borrowed_pct (from S's own start), start_error_ppm and drift_ppm_per_us (S), l_vs_s_ps, l_vs_s_cycles and l_vs_s_start_ps (the repeat against S), CPU time of each run |
| `model` | block runs at the corner (the fine span at band 0 and at the bands that hold 0.7, 1.0 and 1.1 GHz at −40, 27 and 125 °C, DAC steps, detector window, the divider restart's two delays, ISF kicks, `.noise`, band hops), the model fitted to them (it fails more than 10 % off a measured fine LSB or overlap), then its cold starts (N = 14, 20, 22, seeds 1–30 of the ring's noise for each) and 165 °C ramps across level 0 and across the worst carry the drift reaches, each from the lock code nearest the rail the drift moves toward, on band tables with seeded MIM mismatch and the measured hop kick, each drawing the ring's own seeded noise from its spectrum | cold_start_us, gear_excursion_pct (and the worst shift's cause), ramp_unlocks, ramp_phase_ps, ramp_hops, ramp_preload_error_lsb, the cycles of each calibration phase, bw_acq_mhz, bw_track_mhz, rj_ps, u_ppm; also fit_error_pct, the phase noise at 1 MHz by group (pn_stages_dbc, pn_mirror_dbc, pn_bias_dbc, pn_dac_dbc, pn_rest_dbc, pn_total_dbc) and the ring's rms step a reference cycle (ring_step_ps) |
| `logic` | cocotb cases around the bit-true model in Icarus, and the Icarus reset test | failures, cases, reset_unknown_bits |
| `dac` | bias and fine DAC at the operating point, 30 seeded mismatch samples at tt, and nominal at tt | carry_step_lsb, lsb_share_ppm |
| `div`, `bbpd`, `bias` | block benches loaded as in the loop | skew_ps, offset_ps, vbp_err_mv |

Every analog block in runs S, B and A runs as its transistor cell, the logic runs in d_cosim
through Verilator, and its outputs reach the cells through sky130_fd_sc_hd cells at transistor
level, each through an estimated 15 fF route to its pin. A cycle counts as locked when the
detector's phase error (ref at the bbpd clock pin against div at its input) is within ± 50 ps and
the logic's lock flag is high. The flag needs e unchanged for 64 cycles and eight sign changes in
that window; after a calibration it rises while the loop still pulls in at the boosted step (16 LSB
at the reset gains), and the gear shifts to tracking 32 updates later. It drops when e moves (a cycle slip) or after 512 equal signs, so it does not bound
the phase error. Devices are silent in a transient run, so the reference of runs A and L carries
seeded white jitter of the corner's ring step a reference cycle (7.17 / 6.48 / 7.91 ps at tt / ss /
ff, the model bench's ring_step_ps at a total L(1 MHz) of −86.4 / −87.0 / −85.8 dBc/Hz, schematic)
to give the detector the dither the rule is built for.

The whole transistor loop takes 45-65 CPU-minutes a corner, over the specification's 30, so the
specification's two runs stand in for it at every corner: run L, the settling run, with the
oscillator as d_osc and the divider as a counter (receiver, detector and the logic's interface
stay transistors), and run B on transistors for the count and the sign. Run L's oscillator takes
the frequency at fixed code that run S measures, and the gain, the DAC's delay and the pins' load
that the fit point measures; its divider takes the div cell's ck-to-div delay and edge and starts
on the ring edge the div cell counted first in run S. Before run L stands in, its repeat of run S
must hold run S's codes for ten cycles or more and follow run S's phase error within 5 ps while
it does. The repeat starts on run S's own first phase error: each ring's first divided period
differs from the period its step was placed by, so probes of two comparisons each move the step
by what the last one missed (six at most), and the whole repeat runs on the last probe's step.
Every run starts from an operating point with the bias released (byp low) and the three ring
nodes held low, and has a length fixed before it starts. The logic counts the bias wait in
clocks, so until the divider's release the reference runs at 8 ns a period and the first
comparison comes at 71 ns. Time steps are a fiftieth of the loop's own period (a hundredth in
run B). Run A is the main job, `make loop`.

Random jitter, the bandwidths and the temperature ramp are model figures. The model reads its
parameters from the block runs made in the same bench at the same corner, and ngspice has no
periodic noise analysis, so rj_ps is an estimate from device noise and the simulated impulse
sensitivity.

## 6. Registers

The register port is in the reference domain and works before lock. Writing N re-acquires.

| addr | name | fields (reset value) |
|---|---|---|
| 0 | CTRL | [4:0] N (20), [8] en (1), [9] hold (0), [10] drift tracking (1), [15] restart (write 1) |
| 1 | GAIN | [2:0] α1 (2), [5:3] ρ1 (1), [8:6] α2 (2), [11:9] ρ2 (2), as shifts: 4 LSB and 1/2 LSB in acquisition, 4 LSB and 1/4 LSB in tracking |
| 2 | SHIFT | [9:0] acquisition updates before the gear shift after a preset load or a loss of lock (80; 0 never). After a calibration or a release of the override the loop pulls in, boosted, until the lock flag and the gear shifts on the 32nd update after the flag, the first 15 of them boosted; after a drift hop it shifts on the 32nd update after the hop, the first 16 boosted; whatever this field holds |
| 3 | SLIP | [7:0] search "near" limit (32), [15:8] slip-timing limit (100); a point of the home word is timed over half a period, from the detector sign's change at the zero to the slip or from the first slip to the next change, so the divider's restart phase drops out; the neighbour's points, and a home point whose first slip comes in the second half of the limit, are timed from the release |
| 4 | OFFSET | [9:0] two-point offset (600 LSB); a first round whose two points slip to opposite sides is final, any other is timed again about its zero, and the neighbour's first round is centred 600 LSB from the home word |
| 5 | BAND | [5:0] band preset or override (32), [7] override (0), [15:8] integrator fraction (0); while the override is set the loop does not update, and clearing it restarts the divider and hands band, fine and fraction to the loop, which pulls in as after a calibration |
| 6 | FINE | [10:0] fine preset or override (1024) |
| 7 | BASE | base current in fine LSB (20000), which carries the calibration's step from the home word to the hop words (256 up, 1791 down) |
| 8 | STEP | [11:0] hop step in fine LSB at the hop word, [12] direction (0 to band + 1, 1 to band − 1), [15:13] carry level (7 every level); a write sets cal_done and skips calibration; read: level 0 upward |
| 9 | STATUS | read: [0] lock, [1] cal_done, [2] cal_fail, [3] gear, [9:4] band, [15:10] loss count |
| 10 | WORD | read: [10:0] fine, [13:11] sequence state |
| 11 | CAL | read: [10:0] calibrated home word, the settled word once steps are formed |
| 12 | SLOPE | [11:0] signed step change per LSB of the word's drift, Q12 (−137), [15:13] carry level (7 every level); relearned from successive hops of a level |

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
