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

RESULTS_TABLE

## Commands

    make          # the main job: the whole loop on transistors at the typical corner, N = 20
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

PORT_CHANGES
