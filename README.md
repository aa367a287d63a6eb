# ashbang

ashbang is the core clock generator of a many-core accelerator: a bang-bang digital PLL with
gear shifting on SKY130. It takes a 50 MHz reference to 0.7–1.1 GHz (integer N = 14–22;
N = 20 gives 1.0 GHz) and is built to hold lock while the junction swings from −40 to 125 °C on a
1.8 V ± 5 % supply. It ships as drop-in IP: transistor-level analog cells (xschem), the loop's
logic in SystemVerilog, benches in plain ngspice, and (to come) a Python loop model and a
datasheet.

The loop: a sense-amplifier flip-flop decides, at each reference edge, whether the divided
clock came early or late; a proportional-integral filter with shift gains turns that sign into
an 11-bit fine code for a current-starved ring oscillator, whose coarse band is a 6-bit MIM
bank. It acquires in a fast gear and shifts to a quiet tracking gear, adding
(α1 − α2)·s_last to the integrator at the instant of the shift so the tuning word stays
continuous.

```
            +------+ refb (logic clock, inverted)                    +------------------+
 ref_in --->|  rx  |--------------------------------------------------->                  |
 (50 MHz)   +------+ ref --+                                          |   pll_ctrl (SV)  |
                           v clk                                      |  PI filter, two  |
                      +---------+ q (sign)                            |  gears, shift,   |
              div --->|  bbpd   |------------------------------------>|  presets,        |
              divb -->|  (SAFF) |                                     |  start-up        |
                      +---------+                                     |                  |
                           ^ div, divb                                +--+------+----+---+
                      +---------+   ck    +-------------------------------+ |      |    |
                      |   div   |<--------|  dco: 3-stage starved ring,   |<+ band,|    | en,
                      |  (TSPC) |<-n,rst--|  MIM band bank, PMOS fine DAC |   fine |    | byp
                      +---------+         +-------------------------------+        |    |
                                            ^ vbp, vbn        | ckb                |    |
                                       +---------+        +--------+               |    |
                                       |  bias   |<-------|  obuf  |---> clk_out   |    |
                                       | (beta-m)| en,byp +--------+   (100 fF)    |    |
                                       +---------+                                 |    |
```

## Results

Every figure below is from ngspice on the schematic netlists (kit models, junction areas on,
estimated wire loads), not from an extracted layout: no layout is drawn yet. Nothing here is
from the loop model, which is not built yet. The run that made each figure is named beside it.

| Figure | Limit | Result | Run (all schematic) |
|---|---|---|---|
| lock_cycles at tt_27C_1v80 (row lock_typical) | >= 40 | **not met yet**: 11 in the last complete run A (`make loop`, tt, preset searched on an ideal supply, rho 1/4; the step came out at 365 ps); the loop bench is held out of `signoff run` (pending) | `loop` bench run A: phase step, acquisition, gear shift, tracking, every analog block on transistors, logic in d_cosim |
| gear shift: fine code across the shift | continuous | 924 -> 923 at the shift (cycle 90), equal signs on both sides: only the integral's quarter-LSB step carries over; the logic's Icarus bench checks both sign cases | `make loop` run A at tt; `tests/test_pll_ctrl.py` |
| divider count and correction sign on transistors | 0 errors | 0 count errors, 0 sign errors over 157 cycles | `make loop` run A at tt |
| period jitter p-p, tracking gear (row period_jitter) | <= 8 ps | not measured yet (pending) | `loop` bench run B (20 reference cycles at T/200, started in lock) |
| loop CPU time, one thread, tt_27C_1v80 | 30 min a corner | about 40 min for run A (157 cycles at T/50) and 45 min for run B (23 cycles, 20 of them at T/200), side by side, after a 5-minute code search | `make loop` at tt and the CI run of 2026-12-20 |
| lowest band frequency (row range_low) | <= 0.7 GHz at 12 points | met: 0.27-0.68 GHz; highest 0.676 GHz at ff -40 C 1.89 V | `dco` bench in `signoff run` (CI, 2026-12-20), 3 corners x (-40, 125 C) x (1.71, 1.89 V) |
| highest band frequency (row range_high) | >= 1.1 GHz at 12 points | met: 1.14-2.56 GHz; lowest 1.135 GHz at ss -40 C 1.71 V | `dco` bench, same 12 points |
| least band overlap (row band_overlap) | >= 25 % at 12 points | **not met** at 4 of 12 points: 17.4 % (tt 125 C 1.71 V), 20.9 % (ss 125 C 1.71 V), gaps of -24.0 % and -39.3 % (ff 125 C 1.71 / 1.89 V); 28-52 % elsewhere; one non-monotonic band step at ff 1.89 V | `dco` bench, same 12 points |
| fixed-code temperature coefficient (DR-7) | <= 0.1 %/C (plan) | -0.021 to +0.094 %/C over the 12 points | `dco` bench, same 12 points |
| vbp error at the end of the 64-cycle bias wait (DR-6, own row bias_settle) | <= 1 mV | met: 0.0004 mV (tt), 0.022 mV (ss), 0.0004 mV (ff); start 0.65 / 0.88 / 0.51 us | `bias` bench, 10 us supply ramp, tt/ss/ff |
| divider: highest clock it counts right at (N = 19) | 1.25x the DCO's top | 2.38 / 1.81 / 2.99 GHz (tt / ss 125 C / ff -40 C) | `make div` |
| divider: div/divb skew | <= 5 ps | -0.75 / 2.52 / -4.16 ps; 4.82 ps at ss -40 C | `make div` |
| detector offset | aim <= 5 ps | -0.9 / -8.7 / +6.8 ps (tt / ss 125 C / ff -40 C) | `make bbpd` |
| detector resolution of a 1 ps input | <= 150 ps (plan) | 257 / 303 / 212 ps: not met | `make bbpd` |
| output buffer duty at 1.1 GHz | 50 +- 2 % (plan) | 50.5 / 50.1 / 50.7 % | `make obuf` |


Plots: `doc/plots/tuning.png`, band spans at five of the twelve points (`dco` bench in the CI
run of 2026-12-20, schematic; written by `tools/plots.py`); `doc/plots/lock.png`, the phase
error and fine code of the last complete run A at tt (`make loop`, schematic, before the preset
search fed the oscillator through the bench's supply network: the oscillator started 9 LSB
slow, so the pull-in is slow and only 11 cycles end locked).

Not met or not built yet: everything in `signoff/pending` (the loop model and every row it
feeds, the logic's lock detector, band search, drift tracking and registers, the logic bench,
the flow, the duty bench, the layout, the planted faults, the datasheet).

## How the loop is judged

`signoff run signoff/ashbang.toml` runs the `dco` and `bias` benches at the three corners of the
locked limits (`tt_27C_1v80`, `ss_125C_1v71`, `ff_m40C_1v89`); the `loop` bench is written for it
but held out of the configuration for now (below):

- `dco` (`benches/dco.sp` + `benches/dco_post.py`): bias, oscillator, divider and output buffer;
  every band at fine 0 and 2047, at each corner's four (temperature, supply) points; writes the
  band table and prints f_min_ghz, f_max_ghz, overlap_min_pct, the fixed-code temperature
  coefficient tc_pct_per_c (DR-7), u_ppm and dco_power_mw.
- `bias` (`benches/bias.sp`): start-up from a 10 us supply ramp, `en` rising at the end of the
  ramp (the harder case: the logic holds `en` high from power-up), `byp` falling at the end of
  the 64-cycle wait; prints vbp_err_mv (DR-6) and start-up figures.
- `loop` (`benches/loop.py`, deck `benches/loop.sp`): the band and fine code for N x 50 MHz found
  on the oscillator with the loop's own loads, the logic built with them as presets, then two
  whole-loop runs side by side: run A from a 300 ps phase step through acquisition, the gear
  shift (at 90 filter updates) and tracking, at T/50; run B started in lock, 20 reference cycles
  in the tracking gear at T/200. Every analog block is its transistor cell, the logic runs in
  d_cosim through Verilator, and its outputs reach the cells through sky130_fd_sc_hd cells at
  transistor level. A cycle counts as locked when the detector's phase error (ref at the bbpd
  clock pin against div at its input) is within +-50 ps; the lock flag is not built yet.

The loop's CPU time exceeds the specification's 30 minutes a corner: about 700 BSIM4 devices (the six cells and the logic's interface cells) are evaluated about four times at each of about 175,000 time steps (T/50 over 3.2 us), about 3 ms an iteration, and run B's 20 cycles at T/200 need 80,000 steps more. The
specification's two-run rule (a behavioural settling run fitted at the corner, and ten reference
cycles on transistors started in lock) would serve in its place; the loop bench's run B (started in lock, on
transistors) is the second of those runs and shows the divider's count and the correction's
sign (count_errors, sign_errors); the behavioural settling run at each corner is not built yet
(pending). The loop bench is held out of `signoff/ashbang.toml` until its run A completes in CI
(see `doc/failures.md`); `make loop` runs it.

The whole `signoff run` (dco at 12 points, bias at 3 corners) took 1056 s of wall time on 8
cores in the CI run of 2026-12-20, ending `SIGNOFF OPEN` (every failure in `signoff/pending`).

## Commands

    make          # the main job: the whole loop on transistors at the typical corner, N = 20 (about 50 min)
    make test     # the tests: pytest, then `signoff run signoff/ashbang.toml`, then the pending list

Other targets: `make dco CORNER=...` (the oscillator's band table at the corner's four
temperature and supply points), `make loop CORNER=... N=...`, `make bias|div|rx|bbpd|obuf
CORNER=...` (block benches), `make netlists`, `make cosim`. Corners: `tt_27C_1v80`,
`ss_125C_1v71`, `ff_m40C_1v89`. A wrong corner or N is refused before anything is built.

## What it needs

- `signoff`, the project's sign-off command, installed on this kind of machine; `make test`
  runs it whole. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every
  failure stands in `signoff/pending`.
- ngspice (with d_cosim and vlnggen), Verilator, xschem, Icarus Verilog, the SKY130 kit under
  `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`. `.ci/run` installs the Python
  packages and fails if a tool is missing.

## Layout

`cells/` xschem leaf cells · `spice/` the hand-written levels above them (`pll_analog.spice`,
`logic_if.spice`) · `rtl/` SystemVerilog · `benches/` ngspice decks and the loop's command
script · `model/` measurements (the loop model comes later) · `tools/` netlisting, corner
headers and bench runners · `signoff/` configuration, locked limits, pending list · `tests/`
pytest · `doc/` design review, failure notes, plots.

## Changes to the architecture's ports

- `bias` has one port more than the architecture's table: `vdd vss en byp vbp vbn`. `byp` closes
  the switch across the filter resistor (DR-6) from reset to the end of the bias wait; only the
  logic knows when the wait ends, so the logic drives it (`pll_ctrl` output `byp`).
- `pll_ctrl` in this first loop has no register port and no `div_clk` input yet: its presets
  (band, fine, integrator, N, bias wait, gear gains, the shift's cycle count) are input pins,
  tied by the co-simulation wrapper `rtl/pll_cosim.v` to build parameters (ngspice's Verilator
  shim carries at most 32 bits a vector). The register block and the lock detector bring those
  ports.
- `en` is high from power-up, in reset too: a reset of the controller does not stop the bias or
  the oscillator. The power-down bit comes with the register block. At the transistor level the
  logic's `en` reaches the cells through an inverter (`logic_if.spice`), so that the operating
  point, at which d_cosim's outputs are all 0, already has the bias and oscillator running.
