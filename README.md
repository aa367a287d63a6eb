# ashbang

ashbang is the core clock generator of a many-core accelerator. It is a bang-bang digital PLL
with gear shifting on SKY130 that takes a 50 MHz reference to 0.7–1.1 GHz (integer N = 14–22,
N = 20 gives 1.0 GHz), and it is built to hold lock while the junction swings from −40 to
125 °C on a 1.8 V ± 5 % supply. It ships as drop-in IP: transistor-level analog cells (xschem),
the loop's logic in SystemVerilog, and benches in plain ngspice. The Python loop model and the
datasheet are not built yet.

A sense-amplifier flip-flop decides at each reference edge whether the divided clock came early
or late. A proportional-integral filter with shift gains turns that sign into an 11-bit fine
code for a current-starved ring oscillator, whose coarse band is a 6-bit MIM bank. The loop
acquires in a fast gear and shifts to a quiet tracking gear, adding (α1 − α2)·s_last to the
integrator at the instant of the shift so that the tuning word stays continuous.

## 1. Block diagram

```
                   +------+ refb (logic clock)
 ref_in ---------->|  rx  |--------------------------------------------+
 (50 ohm, 1 pF)    +------+                                            |
                      | ref                                            v
                      v clk                                 +---------------------+
                 +---------+ q (sign)                       |    pll_ctrl (SV)    |
        div ---->|  bbpd   |------------------------------->|  PI filter, gears,  |
        divb --->|  (SAFF) |                                |  shift, presets,    |
                 +---------+                                |  start-up           |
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
estimated wire loads). None is from an extracted layout, since no layout is drawn yet, and
none is from the loop model, which is not built yet. The run that made each figure is named
beside it. "CI" is `.ci/run` on a clean clone (2026-12-20), which runs `signoff run
signoff/ashbang.toml`.

| Figure | Limit | Result | Run (all schematic) |
|---|---|---|---|
| lock_cycles at tt_27C_1v80 (row lock_typical) | ≥ 40 | **met**: 60 of 126 cycles | `loop` bench run A at tt in CI: 300 ps step, shift at 80, 45 tracking cycles |
| lock_cycles at every corner (row lock_corners) | ≥ 40 | met: 60 / 40 / 73 (tt / ss 125 °C / ff −40 °C); ss is at the limit | `loop` bench run A at each corner in CI |
| gear shift: fine code across the shift | continuous | 0 / −1 / −1 LSB at the shift (cycle 80) | `loop` run A in CI; `tests/test_pll_ctrl.py` checks both sign cases in Icarus |
| divider count and correction sign on transistors | 0 errors | 0 count errors, 0 sign errors at each corner | `loop` runs A and B in CI |
| period jitter p-p, tracking gear (row period_jitter) | ≤ 8 ps | met: 1.93 / 0.85 / 0.65 ps, noiseless runs (deterministic jitter only) | `loop` run B in CI: started in lock, 10 cycles at T/200 |
| analog supply power at 1.0 GHz, in lock | (row power: ≤ 22 mW with the logic) | 3.15 / 2.71 / 3.81 mW, analog cells and the logic's interface cells | `loop` run B in CI |
| loop CPU time, one thread a run | 30 min a corner | tt: search 4.8, run A 37.7, run B 16.2 min (A and B side by side); run A 35.6 at ss, 41.2 at ff | `loop` bench in CI |
| lowest band frequency (row range_low) | ≤ 0.7 GHz at 12 points | met: 0.27–0.68 GHz; highest 0.676 GHz at ff −40 °C 1.89 V | `dco` bench in CI, 3 corners × (−40, 125 °C) × (1.71, 1.89 V) |
| highest band frequency (row range_high) | ≥ 1.1 GHz at 12 points | met: 1.14–2.56 GHz; lowest 1.135 GHz at ss −40 °C 1.71 V | `dco` bench, same 12 points |
| least band overlap (row band_overlap) | ≥ 25 % at 12 points | **not met** at 4 of 12 points: 17.4 % (tt 125 °C 1.71 V), 20.9 % (ss 125 °C 1.71 V), gaps of −24.0 % and −39.3 % (ff 125 °C); 28–52 % elsewhere | `dco` bench, same 12 points |
| fixed-code temperature coefficient (DR-7) | ≤ 0.1 %/°C (plan) | −0.021 to +0.094 %/°C | `dco` bench, same 12 points |
| vbp error at the end of the 64-cycle bias wait (own row bias_settle, DR-6) | ≤ 1 mV | met: 0.0004 / 0.022 / 0.0004 mV (tt / ss / ff) | `bias` bench in CI, 10 µs supply ramp |
| divider: highest clock it counts right at (N = 19) | 1.25 × the DCO's top | 2.38 / 1.81 / 2.99 GHz (tt / ss 125 °C / ff −40 °C) | `make div` |
| divider: div/divb skew | ≤ 5 ps | −0.75 / 2.52 / −4.16 ps; 4.82 ps at ss −40 °C | `make div` |
| detector offset | aim ≤ 5 ps | −0.9 / −8.7 / +6.8 ps | `make bbpd` |
| detector resolution of a 1 ps input | ≤ 150 ps (plan) | 257 / 303 / 212 ps: not met | `make bbpd` |
| output buffer duty at 1.1 GHz | 50 ± 2 % (plan) | 50.5 / 50.1 / 50.7 % | `make obuf` |

The plots are `doc/plots/tuning.png` (band spans at five of the twelve points, `dco` bench in
CI) and `doc/plots/lock.png` (phase error and fine code of run A at tt, `loop` bench), both
written by `tools/plots.py`. What is not met or not built yet stands in `signoff/pending`: the
loop model and every row it feeds, the logic's lock detector, band search, drift tracking and
registers, the logic bench, the flow, the duty bench, the layout, the planted faults and the
datasheet.

## 3. Commands

    make          # the main job: the whole loop on transistors at tt_27C_1v80, N = 20 (about 40 min)
    make test     # the tests: pytest, then `signoff run signoff/ashbang.toml`, then the pending list

The other targets are `make dco CORNER=...` (the band table at the corner's four temperature
and supply points), `make loop CORNER=... N=...`, `make swaps` (the behavioural loop with each
block swapped for its cells, tt), `make bias|div|rx|bbpd|obuf CORNER=...` (block benches),
`make netlists` and `make cosim`. The corners are `tt_27C_1v80`, `ss_125C_1v71` and
`ff_m40C_1v89`. A wrong corner or N is refused before anything is built.

## 4. What it needs

- `signoff`, the project's sign-off command, installed on this kind of machine. `make test`
  runs it whole. Only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means
  that every failure stands in `signoff/pending`.
- ngspice (with d_cosim and vlnggen), Verilator, xschem, Icarus Verilog, the SKY130 kit under
  `$PDK_ROOT`, and Python 3 with the packages of `requirements.txt`. `.ci/run` installs the
  Python packages and fails if a tool is missing.

## 5. How the loop is judged

`signoff run signoff/ashbang.toml` runs three benches at the three corners of the locked limits
(`tt_27C_1v80`, `ss_125C_1v71`, `ff_m40C_1v89`).

- `dco` (`benches/dco.sp`, `benches/dco_post.py`) runs the bias, oscillator, divider and output
  buffer with every band at fine 0 and 2047, at each corner's four temperature and supply
  points. It writes the band table and prints f_min_ghz, f_max_ghz, overlap_min_pct, the
  fixed-code temperature coefficient tc_pct_per_c, u_ppm and dco_power_mw.
- `bias` (`benches/bias.sp`) starts the bias from a 10 µs supply ramp, with `en` rising at the
  end of the ramp and `byp` falling at the end of the 64-cycle wait, and prints vbp_err_mv.
- `loop` (`benches/loop.py`, deck `benches/loop.sp`) first finds the band and fine code for
  N × 50 MHz on the oscillator with the loop's own loads and supply network, then builds the
  logic with them as presets and runs two whole loops side by side. Run A starts from a 300 ps
  phase step and goes through acquisition (α 4 LSB, ρ 1/8), the gear shift at 80 filter
  updates and 45 cycles of tracking (α 2 LSB, ρ 1/4), at 50 steps a cycle. Run B starts in lock
  and runs 10 reference cycles in the tracking gear at 200 steps a cycle. Every analog block is
  its transistor cell, the logic runs in d_cosim through Verilator, and its outputs reach the
  cells through sky130_fd_sc_hd cells at transistor level. A cycle counts as locked when the
  detector's phase error (ref at the bbpd clock pin against div at its input) is within
  ± 50 ps. The lock flag is not built yet.

Run A takes 36-41 CPU-minutes a corner, over the specification's 30 minutes a corner. About 700
BSIM4 devices (the six cells and the logic's interface cells) are evaluated at about 140,000
time steps, and the 300 ps step needs about 70 cycles to settle before 40 locked cycles can be
counted. Each figure of the loop bench names its run: lock_cycles comes from run A, which runs
at every corner in place of the two-run rule's behavioural settling run, and run B is the
second run of that rule (on transistors, started in lock, with count_errors and sign_errors).
The bench prints each run's CPU time (cpu_min_search, cpu_min_a, cpu_min_b).

The whole `signoff run` (dco at 12 points, bias and loop at 3 corners) took 3420 s of wall
time on 8 cores in the clean-clone CI run of 2026-12-20 and ended `SIGNOFF OPEN`, with every
failure in `signoff/pending`.

## 6. Layout

`cells/` xschem leaf cells · `spice/` the hand-written levels above them (`pll_analog.spice`,
`logic_if.spice`) · `rtl/` SystemVerilog · `benches/` ngspice decks and the loop's command
scripts · `model/` measurements (the loop model comes later) · `tools/` netlisting, corner
headers and bench runners · `signoff/` configuration, locked limits, pending list · `tests/`
pytest · `doc/` design review, failure notes, plots.

## 7. Changes to the architecture's ports

- `bias` has one port more than the architecture's table: `vdd vss en byp vbp vbn`. `byp` closes
  the switch across the filter resistor (DR-6) from reset to the end of the bias wait. Only the
  logic knows when the wait ends, so the logic drives it (`pll_ctrl` output `byp`).
- `pll_ctrl` in this first loop has no register port and no `div_clk` input yet. Its presets
  (band, fine, integrator, N, bias wait, gear gains, the shift's cycle count) are input pins,
  tied by the co-simulation wrapper `rtl/pll_cosim.v` to build parameters, because ngspice's
  Verilator shim carries at most 32 bits a vector. The register block and the lock detector
  bring those ports.
- `en` is high from power-up, in reset too, so a reset of the controller does not stop the bias
  or the oscillator. The power-down bit comes with the register block. At the transistor level
  the logic's `en` reaches the cells through an inverter (`logic_if.spice`), so that the
  operating point, at which d_cosim's outputs are all 0, already has the bias and oscillator
  running.
