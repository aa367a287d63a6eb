# Design failures

Each entry: what failed, its cause, its fix. Figures are from schematic runs of the bench
named (ngspice, kit models, the corner given).

## dco

- **MIM unit too large for the overlap.** With a 2 x 2 um cap_mim_m3_1 unit (9.25 fF) the
  fixed node capacitance C0 needed for 25 % band overlap was at least 190 fF, which needed about
  5 mW of ring current. Cause: the band step is Cu/(C0 + b Cu); a large unit forces a large C0.
  Fix: the kit's smallest MIM, 1 x 1 um (2.6 fF); the layout must draw these units itself (the
  kit's generator defaults to 2 um).
- **No DAC current.** A PMOS current source fed a PMOS diode. Fix: the DAC leg is sunk by an
  NMOS unit at `vbn`.
- **Series enable switch in the reference branch dropped 0.38 V** (PMOS body effect). Fix: an
  enable pass gate on `vbp`, which carries no DC current.
- **Low tuning sensitivity.** The frequency moved 0.2-0.25x the current change: the inverters
  were no stronger than the starving devices and shared charge with them. Fix: wide inverters
  at L = 0.15 um (about 6x the W/L of the starving devices; sensitivity about 0.6) and a DAC
  span of 12 % of the current (about 7.4 % of frequency). Putting the starving devices next to
  the output node was tried and rejected: their gate capacitance dropped the ring to 0.16 GHz.
- **Step at the DAC's 63 -> 64 boundary of -6.7 LSB.** Cause: channel-length modulation in the
  1:1 mirror of the LSB leg. Fix: a long mirror (W = 0.42, L = 16) and 65 units in the LSB
  diode: +0.70 LSB at tt (operating point).
- **Bench CPU.** One dco bench point takes about 15 CPU-minutes (tt, 27 C), against 3 in the
  architecture's budget; the div load's 135 devices are about 60 % of each time step. Open.

## logic and its co-simulation

- **vlnggen build stopped on BADVLTPRAGMA.** A comment that began with "Verilator" was read as
  a pragma. Fix: reworded.
- **Verilator TIMESCALEMOD.** Only the wrapper had a timescale. Fix: one in `pll_ctrl.sv` too.
- **-G overrides gave WIDTHTRUNC errors.** Values arrive as 32-bit integers. Fix: integer
  parameters, sliced at the instance.
- **Bits above 31 of a d_cosim vector came out wrong.** ngspice's Verilator shim sets and reads
  each bit with a 32-bit integer shift. Fix: the presets and gains are build parameters of
  `pll_cosim` (`tools/build_cosim.sh OUTDIR -GNAME=VALUE`); the register port to come fits one
  vector.
- **The co-simulation came up with byp = 0 and div_rst = 0 during reset.** With `rst_n` low from
  t = 0, Verilator starts all-zero and sees no reset edge. Fix: every register resets to 0, and
  `byp` and `div_rst` are the complement of one flop, `released`.
- **Yosys: "Couldn't topologically sort cells"** (a false loop between an `always_comb` and
  continuous assigns), and Icarus "sorry: constant selects". Fix: the filter as continuous
  assigns.
- **Deck control blocks:** braces are not expanded inside `.control` (fix: `.csparam`); `>` in
  `let` is a redirect (fix: `gt`); `meas` keeps 7 digits, so edge times at 6 us are only good
  to 1 ps (fix: phase errors measured as trig/targ differences).
- **Initial phase error -645 ps instead of -300 ps** in the behavioural loop. Cause: the divider
  counts the first DCO edge after the release as edge 1. Fix: the DCO's start phase calibrated
  (dco_ph0); the transistor loop bench instead measures the first divided edge in a short
  pre-run and moves the reference.

## rx, bbpd, obuf

- **Bench comparisons silently wrong.** `>`, `<` and `&` inside `let`/`if` in an ngspice
  `.control` block are file redirections: files named "0.9)" appeared and the first bisections
  of the bbpd bench were garbage. Fix: `gt`, `lt`, `and`.
- **The bbpd bench's d/db crossed 40-50 ps apart.** The kit's inv_1 has an hvt PMOS, so its
  rise and fall differ. Fix: clkinv_2 with 60 ps source edges and 8 fF: crossing skew under
  2 ps at tt.
- **bbpd slow from clk to q (146 ps with a large input).** The sb -> q NAND step was slow: q is
  heavy and its 1 um PMOS weak. Fix: a 3 um pull-up with minimum-width feedback devices (87 ps);
  this made regeneration near the flip point slow (1 ps from the flip: 624 ps at tt), which is
  being reworked.
- **bbpd offset.** The latch decides 40-50 ps after the clk crossing. Delay buffers on the inputs
  overshoot (two stages +28 to +34 ps; with two clock-buffer stages -51 ps); one cross-fed
  inverter gives -18 ps at tt, -29 ps at ss_125C_1v71. Being reworked.

## div

- **div/divb skew out of its 5 ps limit at ss_125C_1v71 (5.9 ps; ff -4.4, tt +0.4).** Cause: the
  always-on transmission gate on the divb side and the inverter it stands for drift apart over
  the corners; a cross-coupled pair with PMOS twice the NMOS made it worse when strengthened
  (-7.05 ps at ff at twice the width). Fix: equal P and N (0.42/0.42) in the cross-coupled
  pair: spread 10.4 -> 6.7 ps (ss +2.5, ff -4.2).
- **Skew read wrong by about 2 ps at 50 steps a cycle** (interpolation between time points).
  Fix: a separate T/200 run for the skew.
- **Bench searches read stale or missing vectors** (each `tran` makes a new plot; one run
  returned fmax = 1 GHz). Fix: the search state kept in the `const` plot.
- **bbpd slow to regenerate near the flip point (624 ps at tt, 1 ps from the flip).** Cause,
  found by simulation: the input moves during evaluation and cuts off one side's input device,
  so that half of the StrongARM floats (sb at 1.3 V, rb at 0.76 V, xb at 0.72 V for about 1 ns),
  moved only by subthreshold current; not the SR latch's feedback devices, as first suspected.
  Fix: an always-on 0.42 um NMOS between x and xb keeps a path to the tail: 257 ps at tt.
- **bbpd offset -12 ps at tt after that fix.** Cause: the latch samples well after the clk
  crossing; a smaller input-inverter PMOS lowered the trip point and made it worse (-14.5 ps).
  Fix: longer input inverters (L = 0.28): -0.9 ps at tt, -8.7 ps at ss_125C_1v71, +6.8 ps at
  ff_m40C_1v89 (it follows temperature, about 13 ps over 165 C). Open: the aim of 5 ps.
- **bbpd bench stopped with "Timestep too small"** at the run's stop time (timestep 1.25e-24),
  not at the clk edge as first thought. Fix, by trial: maximum step 1.1 ps and decision runs that
  end before clk falls; all five corners then ran clean. The cause is not proven.
- **bbpd bench found no q crossing when the decision followed the previous state** (hysteresis
  of about 0.3 ps near the flip point). Fix: the input run from both latch states, reading the
  run in which q changed.
