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
- **Bench CPU.** One dco bench point took about 15 CPU-minutes (tt, 27 C), against 3 in the
  architecture's budget. Causes: an operating point (about 1.6 s with gmin stepping) before
  each of 128 transients, about 9.5 start-up periods per code, and the div load (271 of about
  520 transistors) at every step. Fix: one transient per 8 bands with the band codes stepped
  by PWL sources, windows of 5 periods, KLU, four saved vectors: 306-443 CPU-s a point (measured
  on a loaded machine). The 3-minute budget is not met; the div load stays, since the bench
  loads the dco with its real next stage.
- **Stray figures.** The first dco deck printed its `meas` results (ta, tb, iavg) as
  `name = number`, which signoff judges. Fix: crossings and power computed with vector
  operations; the deck prints no name.
- **A band's frequency depended on how it was reached.** A switched-off band capacitor's bottom
  plate floats: it dips below ground, the off switch conducts, and the plate pumps up slowly:
  +1e-3 over 100 ns at tt 27 C, +3e-3 over 60 ns at ss 125 C, up to 0.5 % between two ways of
  reaching band 32 at tt. In the loop this was a drift of about 25 fine LSB in 100 ns after a
  code change (a loop run at tt found the oscillator 0.11 % faster after 150 ns than the preset
  search had measured). Fix: a weak keeper on every bottom plate (see the dco schematic).
- **Every fine-code step slowed the ring by 16-24 ps.** The dump diode (W 0.5) carried only
  the dumped DAC current and sat 0.22 V below `vn`, so a cell steered to the ring first charged
  its drain by about 0.15 V from its own few-nA current. In the loop the tracking gear's dither
  turned this into a bias of about 12 LSB, which unwound as a phase ramp (run A at tt: 0 locked
  cycles). Fix: the dump diode is a copy of the reference diode and carries its own copy of the
  base current, so the dump sits within 9 mV of `vn`. A toggle between codes 928 and 924 at tt
  then moved the phase by 1-2 ps a step, for 0.14 mW more.
- **Fine DAC carries spread 21.7 LSB (1 sigma at 1023/1024).** Cause: W 1 L 2 upper units at
  0.3 uA, where threshold mismatch dominates. Fix: each upper unit is three W 2 L 20 PMOS in
  series: 3.77 LSB at 3 sigma over 30 seeded samples at tt (dac bench). Units of W 1 L 20 gave
  6.9 LSB, and lower-overdrive units 5.5 LSB.
- **DAC gates on vbp left vbp 15.6 mV off at the end of the bias wait.** Cause: about 30 pF of
  unit gates on the bias node. Fix: a short, wide vfh diode of its own at 80 uA (55 ns at tt).
  Open: its sink (MFH) leaves saturation at 1.71 V when cold, so the LSB rises 29 % from 1.71 to
  1.89 V at tt -40 C (pending: dac_vfh_sink).
- **Band overlap lost when hot (17.4 %, 20.9 %, gaps at ff 125 C).** Cause: keepers to ground
  conducted at every dip of the off plates and loaded the small plates. Keepers scaled with the
  plate by length left the plates clamped by their switches (-46 %); scaled by count, they lost
  range_high at ff 125 C; a follower from vdd gave 7.7 % at tt 125 C. Fix: a minimum follower
  from bandb to the plate with its gate at vbn, which lifts the off plate until its lowest point
  sits near vbn - Vt and then carries only leakage: 31.1-65.8 % at all 12 points.
- **An off plate's level depends on its history.** The follower keeper only lifts a plate, so
  a plate released from 0 V creeps up over microseconds and one lifted by the start-up stays
  high. With fixed codes from the operating point the ring drifted +0.11 % over 1.3 us (stage
  2's bit-5 plate creeping from 0.81 to 0.92 V); with bit 5 on for 40 ns first, it ran 0.47 %
  slow 25 ns after the release and still 0.28 % slow 1.2 us later (design runs at tt, band 15
  fine 981). Tried: a bleed on every plate (gate vbk, mirrored from the ring's p starving diode,
  one device a plate with L = 16 um / 2^k), so the follower carries a set current at each dip.
  At 0.21 uA on the bit-5 plate the two runs at tt differed by 15 ppm after 225 ns and by
  nothing from 375 ns on, but the bank lost its range and overlap at ss: f_max 1.072 GHz and
  overlap -4.7 % at -40 C 1.71 V, overlap -0.4 % at 125 C 1.71 V (dco bench, `signoff sim`).
  Ten times weaker it still gave 1.098 GHz and 5.5 % at ss -40 C 1.71 V. Both were taken out.
  Open (pending: plate_history): a plate level that the bank's range survives; see the off
  plates held from both sides below.
- **Wider starving devices became resistors.** At 3.5 and 5 times the width fmax rose 56 % and the
  fine span fell to 1 % or less at the top bands, while the saturation margin at 1.71 V only
  moved from -269/-337 mV to -128/-188 mV. Not adopted (pending: starving_headroom).
- **dco bench pitfalls.** One source for fine[9:0] could not set the loop's code (fix: one source
  a bit); `alter @vf$var[pwl]` was misparsed (fix: explicit lines); saving device vectors in
  every run cost 28 % of the CPU (fix: only in the last three runs).
- **Every band hop kicks the phase by 100-249 ps** (hop bench, schematic), always an advance,
  worst when the low bits clear before the new ones set and the ring passes through band 0.
  Setting the new bits first in the logic gave 53-120 ps but held the OR code for a reference
  period (RV4-2); the order is now made in the band drivers (the entries below).
- **At every carry level the old drivers kicked up to 276 ps (tt) and 294 ps (ss).** The hop
  bench, now across 0/1 to 31/32 in both directions with the logic's two skews, read a worst of
  -17 / -27 / -51 / -51 / -128 / -276 ps at levels 0 to 5 at tt and -28 / -30 / -56 / -100 /
  -225 / -294 ps at ss (design runs of the hop deck with the drivers of main). Cause: the moves
  that set or clear one bit show the ring taking a new plate 0.49-0.72 ns after its pin and
  letting one go after 0.40-0.48 ns, so at a carry the low bits left before the top bit came
  and the ring ran at band 0 (2.2 times band 32's frequency) in between.
- **A clear delay of about 160 ps at the switch gates still let band 0 through at the top
  levels.** With bsw = band OR delayed band and each bit's clear 150-175 ps after its set at the
  switch gates (tt), levels 0 to 4 fell to 40 ps or less at tt, but 31/32 kicked -140 ps at tt
  and -255 ps at ss and 15/16 -151 ps at ss (design runs). Cause: the ring takes a new plate
  0.2-0.3 ns later than it lets one go, beyond the gates' timing. A clear 0.25-0.30 ns past the
  set (tt) balanced the kicks: worst 59.9 ps at tt, 56.5 ps at ss, 40.9 ps at ff -40 C. With
  every delay PMOS 0.1 um shorter the worst at tt rose to 65.2 ps, at 31/32 (design runs).
- **Bit 5 cleared 40 ps after the other bits (tt), and 31/32 kicked +56.5 ps at ss.** Its delay
  PMOS drives the doubled NAND. Fix: its length trimmed so the six clears land within 6 ps at
  tt: 31/32 then kicked 41.2 ps at ss, and the worst was 59.9 ps at tt (15/16), 52.6 ps at ss
  (3/4) and 49.3 ps at ff -40 C (31/32, was 40.9) (design runs). Open (pending: dco_hop_kick):
  the kicks left come from the ring's own lag of 0.6-0.9 ns behind the pins and its spread with
  the ring's phase, so even a single-bit level-0 hop kicks 15-36 ps.
- **The hop bench stopped with too few edges at band 32.** Windows of 5 periods of band 16
  hold 3 edges of band 32, whose period is 1.4-1.45 times longer, and the bench asked for 4.
  Fix: 3 edges, enough for the line fit of a run without noise.
- **Flicker noise of the starving current sets the loop's noise.** The bias core below about
  100 kHz and the dco's mirror diode (xmnd, xmb, xmnp) above it give L(1 MHz) of -86 dBc/Hz
  against the ring's own -97, a self-consistent detector jitter of 65-87 ps and rj 62-87 ps
  (model bench). Open: the tracking gear's gains now follow it, with the model's random jitter
  at 11.4 ps at tt and the tracking bandwidth over its bounds (pending: bw_tracking).
- **Starving devices three times wider, diodes scaled alike (MNS/MPS m 21; MND/MNP/MDD W 6;
  MPD W 15), for the headroom and the mirror's flicker.** At ss -40 C 1.71 V f_max rose to
  1.370 GHz and the margin read +303 mV (NMOS) and -42 mV (PMOS); at ss 125 C 1.71 V f_max was
  1.928 GHz and the least overlap -24.3 %; XMND still carried 45 % of the current noise at 1 MHz
  (dco bench and noise runs, design runs). Cause: at the same mirror current the wide devices no
  longer set the edge current. Not adopted; next: a lower mirror current with the DAC rescaled.
- **Long diodes (L 4 and L 2) against the stages' L 0.5.** The lvt threshold depends on L, so
  the diodes' vgs sat 65-169 mV off the stage devices' over corners and temperatures, and the
  replica NMOS carried 169 uA instead of 542. Not adopted.
- **Four stacked diodes (13 of W 2 L 0.5 each).** XMND's noise fell 4 dB, but vgs tracked the
  stages' within 15-30 mV only, and the shared branch stayed far above the stages. Not adopted.
- **Area alone cannot take the shared branch under the stages.** At 85 uA an lvt diode's thermal
  noise is -145 to -149 dB/Hz at 1 MHz whatever its area; area removes only its flicker (W 2 L
  0.5: flicker -144.8, thermal -148.5; W 12 L 3: -157.8 and -147.8; W 48 L 4: -164.9 and
  -145.7, noise runs at tt). At the 7:1 mirror ratio the branch stays above the stages' own, so
  the fix needs more diode current (the DAC rescaled) or a filtered base path (which needs the
  filter settled within the bias wait).
- **Plate keepers held from both sides (RV3-9).** A follower on a new diode gate with a bleed on
  every plate (follower and bleed lengths doubled): at ss 125 C 1.71 V band 0 ran 7.7 % and band 4
  8.5 % slower, and the bench's band fit refused band 16, since the long follower gates load the
  small plates. The same with every follower at minimum size: at ss -40 C 1.71 V f_max 1.103 GHz
  and the least overlap 15.9 %, since each bleed's drain junction adds off-capacitance, most on
  the small plates (band 0 -4.2 %). History not measured; both taken out. Next, untried: each
  bank switch leaking a set current as its own bleed, its off-gate level raised from a replica,
  so no device is added on the plate.
- **The off plates held from both sides (RV3-9): the switch gates as the bleed kicked the ring
  at every clear.** The keepers came out and each band driver's NMOS pulled its switch gates to
  an off level, a replica finger's vgs, so an off switch leaked a set current from its plate
  while the plate was above ground and conducted back at its dips; both follow exp(vgs / n Ut),
  so the plate's lowest point settles about 0.12 V below ground whatever the level is. Band 15
  at fine 1024 reached from band 16 and from band 14 (design runs, 1.2 us): at tt the two ends
  differed by 4 ppm, against 946 ppm with the keepers. But with one level (vso) for all bits (a
  64-finger replica at 0.56 uA, 0.85 pF) the ring at ss 125 C ran +899 ppm 50 ns after 16 -> 15
  and +308 ppm after 100 ns: a clear dumps its switch gates' charge into vso (+43 mV), and the
  ring moves about 58 ppm a mV of the level. 256 fingers at four times the current left
  +2782 ppm 10 ns after the step. One level a bit, each through its own replica, took that to
  +248 ppm, but the hop bench read 35-238 ps kicks at levels 0-5 at tt (16 -> 15 alone +213 ps):
  the switch gates fall only to about 0.55 V, through the replica's exponential tail, so a
  cleared switch stays partly on for 1-2 ns while the new bits are on. Then: the switch gates
  back to ground (drivers as before), and a bleed NMOS on every plate (8, 4, 2, 1, 1, 1 fingers
  for bits 5 to 0), its gate at a shared vso that no driver touches (a 32-finger replica fed
  0.56-1.02 uA). After 16 -> 15 at ss 125 C the ring ran +553 ppm 9 ns and +157 ppm 14 ns after
  the step and within about 20 ppm from 22 ns (design runs); the plate bench read 1.26 / 0.15 LSB
  at tt / ss; hop kicks 23 / 35 / 45 / 57 / 96 / 54 ps at levels 0-5 at tt (model bench, design
  run); f_max 1.134 GHz at ss -40 C 1.71 V against 1.171 GHz with the keepers (dco bench,
  design run). Keepers kept beside the bleeds gave 107 ps at level 5 in the hop bench alone and
  a larger 16 -> 15 kick at ss (123 against 51 ps). Not adopted: the loop bench stopped at its
  fit point at ss, where the fine path's delay read 2293 ps against its 2 ns bound (1845 ps with
  the keepers, clean-clone CI of bc66e04). A likely cause, not yet traced: a held plate's level
  follows the ring's edges, so it settles over tens of ns after every fine-code step. The cell
  stays with its keepers; open (pending: plate_history).
- **The dco's estimated wire loads doubled (5 to 10 fF on n1-n3, ck and ckb), a margin run for
  the layout.** range_high failed at ss -40 C 1.71 V with 1.063 GHz (1.145 GHz with the
  estimated loads); every other point held range_high (next lowest 1.175 GHz), range_low held
  (highest 0.656 GHz) and the least overlap rose to 36.4 % (dco bench at the 12 points, design
  runs). Open: the ring needs speed in hand before it is drawn.

- **The shared branch's noise, split starving current (design runs of a cell kept off these
  schematics until the loop locks on it, see the last entry).** The base now runs
  through its own diode (vnr) and a 1.3 Mohm, 11 pF low-pass (vnb, pole 11 kHz) to the stages'
  base devices; the DAC and a 2.7 uA pedestal run through a second diode at vn to DAC devices
  beside them, unfiltered. Noise runs at tt (the starving current's fractional noise at 1 MHz,
  y of benches/noise.sp): mirror group -142.9 dB/Hz before. Tried on the way:
  - DAC devices W 1 L 1 (7 units, pedestal 5 uA): mirror -152.4, its flicker no lower than one
    stage's own.
  - Long DAC devices (W 1 L 4, then W 0.5 L 2, 7 units): mirror -156.6 to -164, but vn rose to
    1.16 V at full code (the DAC's cells lose their headroom) and the fine path's poles fell to
    9-12 MHz at ss 125 C.
  - W 1.4 L 1.4, 5 units: mirror -156.2, flicker 6.6 dB under one stage's own, poles 16 MHz or
    more, but the fine LSB moved with the band by +-10 % (55.8 ppm at band 0 against 46.1 at
    band 40, tt 125 C), so the model's fit was 11.5 % off a measured overlap and the model
    bench failed. Cause: the long DAC devices stay saturated through each edge while the base
    devices go into triode, so the DAC's share of the edge current depends on the band.
  - DAC devices of the base's own unit (W 2 L 0.5, 7 units): mirror -151.5, but at 7 uA the
    unit sits in weak inversion and stays saturated through each edge, so the fine LSB rose to
    50-62 ppm and f_max by 20 % (tt -40 C 1.71 V: 1.73 against 1.44 GHz, dco bench).
  - Adopted: DAC units of W 0.42 L 1 (NMOS) and W 0.5 L 0.5 (PMOS), near the base units'
    overdrive, 7 units a stage: mirror -155.0, its flicker as large as one stage's own and 4.8 dB
    under the three stages' together; fine path poles 24 MHz or more (ac, code 0, ss 125 C).
    With a 2.7 uA pedestal added to the base the ring ran 3 % faster at fine 0 and lost 0.70 GHz
    at ff -40 C (model bench); a sink of the same size (MNK, at vbn) now takes it back out of
    the base before the base diode, where the filter takes its noise.
- **The dco bench read the loop's band at fine 0 before the fine path settled.** After the split
  the full-scale fine step needs 40-50 ns to 1e-4 (design run at tt: 1.4 % left after 10 ns),
  and the 8-period window left the reading 1.7-3.2 % off the fit. Fix: a 60-period window, and
  the bench prints the share of the step left 40 ns after it (fine_settle_pct).
- **Opening the vnb and vpb bypass moves the ring.** At the end of the bias wait the ring ran
  +285 ppm faster 300 ns after byp fell than with byp held high (design run at tt, the bias's
  own switch held closed), and the offset decays with the filter's 14 us. Not mended: the loop
  follows it, and the loop bench starts with byp low (pending: loop_preset_offset).
- **The loop ran 400 ppm slow and drifted -900 ppm/us after the split (loop bench at tt, design
  run of 1891162).** Run S's phase error never crossed zero, run L's repeat was 75 ps off and the
  lock flag stayed low; the code points, read 50-76 ns after the start, did not see it. At fixed
  code without the logic (design run, 800 ns) vnb started 0.40 mV above vnr and decayed with
  about 250 ns, and the ring moved -1200 ppm by 400 ns. Cause: the ring's start kicks vnb by its
  Miller charge, and the NMOS bypass (MSWN, gate at vdd) across RNF is nearly off with its
  source and drain at 0.92 V (body effect), so even bypassed the 11 pF settles slowly. Not yet
  mended: a transmission-gate or low-threshold bypass that stays strong at 0.92 V, and code
  points read only after vnb has settled.
- **Benches after the split: a pytest miss in CI.** The fit point's read window moved from 5 to
  15 ns after the fine step (the fine path's time constants of a few ns), and two tests of the
  fit point still built their waveform for the old window; the clean-clone CI stopped in pytest.
  Fix: the tests' waveform long enough for the new window.
- **The output's duty cycle was 59.8 % at ss -40 C 1.71 V (RV4-7).** Duty bench at 1.1 GHz
  (band 0, fine 780): the ring node n1 high 45.6 % of the period at vdd/2, ckb 61.1 %, clk_out
  59.8 %; at the corners 56.7 % (tt), 53.8 % (ss 125 C) and 58.9 % (ff -40 C) (`signoff sim`,
  duty bench). Each tap stage's own share, its output's high share less its input's low share
  (for the pass gate, less its input's high share): tap inverter -3.5, restorer -5.7, pass gate
  -6.6, ckb driver -2.1 points. Cause: every tap stage had P/N 2 at L 0.15, so each output rose
  later than it fell, and the chain's three inversions and one pass gate added these instead of
  cancelling them; the pass gate's NMOS (W 1) let pb fall early and rise late. Fix: the tap
  stages at P/N 3 (the tap still puts 3 um of gate on each ring node), the pass gate at P 3 N 0.5,
  the cross-coupled pair at P 1.26, the ck and ckb drivers at P 3 N 1. The chain now adds -0.1
  (tt), +0.9 (ss 125 C), -1.1 (ff -40 C) and -1.7 points (ss -40 C) to ckb (design runs at the
  bench's codes).
- **The tap's threshold follows temperature.** An inverter of these devices at P/N 3 switches at
  0.466 of vdd at ss -40 C and 0.530 at ss 125 C (DC sweeps), about 110 mV apart; on the ring
  node's slow edges (3.4 points of duty per 100 mV at ss -40 C) the tap inverter's own share
  moves from -2.0 to +3.4 points between the two. The restorer cancels it when hot but not when
  cold, which leaves the -1.7 points at ss -40 C. With lvt devices on both sides the threshold
  moves about 40 mV (DC sweeps); not tried in the cell, since the lvt PMOS's least length
  (0.35 um) puts more gate on the ring node.
- **The ring node is high 45.2-48.9 % of the period at vdd/2** (duty bench: tt 46.8, ss 125 C
  48.9, ff -40 C 45.2, ss -40 C 45.6; n1, n2 and n3 within 0.2 of each other in design runs).
  Its rising edge is slower than its falling edge, and its top stops 64-183 mV under vdd
  (design runs at the four points). Read at the tap inverter's own threshold (0.80-0.91 V by
  DC sweeps) the node is high 46.8-47.6 % at all four points, and the stages after that
  threshold add +0.1 (tt), -1.1 (ss 125 C), +0.5 (ff -40 C) and +0.3 points (ss -40 C) to ckb.
  With the taps and obuf above, clk_out is 53.3 / 52.0 / 54.2 % at tt / ss 125 C / ff -40 C
  and 52.8 % at ss -40 C, and duty_mismatch misses at tt: mean 53.4 %, sigma 1.11 points, so
  +3 sigma is 56.7 % against 55. The core change that centres it is a stronger PMOS starving
  side. With XMPS1-3 at W 7 instead of 5 (design runs on a private copy at the bench's codes,
  so at 1.18 GHz), clk_out came to 49.9 % at tt and 49.2 % at ss -40 C, the node itself to
  48.5 and 46.6 %, and the ring ran 7.6 % faster at the same code; W 6 gave 51.3 and 50.7 %,
  4.5 % faster. Fix, made with the resized ring below: the PMOS starving devices at W 6.5 (1.3
  times the PMOS diode's width) and the NMOS at 9 units instead of 10, so the ring's speed
  stays where range_low needs it. On the resized ring with these taps (design runs of the duty
  bench) clk_out read 53.3 % at tt before and 49.5 / 48.4 / 49.8 % at tt / ss 125 C / ff -40 C
  after.
- **duty_mismatch_slow misses at ss_125C_1v71: 44.19 % against 45 % (not mended).** Over 30
  mismatch samples of the duty bench at ss (`signoff sim`, schematic) clk_out reads mean
  48.45 %, sigma 1.42 points, on a nominal of 48.39 %. The ring node n1 spreads 0.17 points and
  ckb, the buffer's input, 1.28. A 10 mV gate shift on each device at nominal ss (design runs)
  moved the duty -0.25 points for T1P and for T1N, +0.21 for O1N, +0.15 for O1P, and 0.1 or
  less for the other tap devices and the ck and ckb drivers. Cause: the tap inverter, at 3 um
  of gate, switches on the ring node's slow edges, so its devices' mismatch reaches the duty in
  full; from the spread's fall with a 1.5 times larger tap (attempt 2) it makes about 1.37 of
  the 1.42 points. The chain after it leaves the nominal 1.6 points low at ss. Attempts, each
  with 30 samples at ss:
  (1) T1-T3 1.5 times wider and O1N 1.6 um: sigma 1.09, but the nominal rose to 53.95 % (design
  run).
  (2) The same taps with O1N, O2N and O3N at 1.12 um: 46.22 % at mean - 3 sigma, 53.30 % at
  mean + 3 sigma, sigma 1.18 (design run). The wider tap loads every ring node, and the model
  bench of a clean-clone CI of the change (stopped after the model bench; the change was not
  kept) read hop kicks of 123 / 81 / 73 ps at tt / ss / ff against 50 / 68 / 58 ps, ramp unlocks
  2 / 2 / 1 against 1 / 4 / 0, and gear excursions of 0.657 / 9.39 / 0.671 % against 0.433 /
  0.947 / 0.271 %.
  (3) The taps as before, O1N, O2N and O3N at 1.1 um (1.15, 1.2 and 1.25 um read 50.64, 51.24
  and 51.78 % at nominal ss): at ss mean 50.07 %, sigma 1.37, 45.94-54.19 % at 3 sigma; at tt
  47.36-53.55 %; nominal 50.47 / 49.98 / 50.43 % at tt / ss / ff (design runs). In a clean-clone
  CI of the change (stopped after the model and loop benches; not kept) the model bench's
  figures stayed within a tenth or improved (hop kicks 47.8 / 67.6 / 58.0 ps, ramp unlocks
  1 / 3 / 0, cold start 8.56 / 16.94 / 12.28 us), and model_match read 14.6 / 4.3 / 12.7 %, but
  at ss the loop bench's code search ended on band 7 fine 666 instead of 668, the ring at fixed
  code started +39.4 ppm off instead of +8.3, and run L's repeat of run S came 7.48 ps off
  against 3.10 and its 5 ps bound, so lock_corners lost its one figure, 101 cycles at ss (ff's
  repeat came 5.67 ps off against 7.19).
  Attempts 2 and 3 are left out, as they make a listed miss worse by over a tenth. Any change to
  the tap path moves the ring's frequency and code a little, and the loop bench's lock rows
  follow the code through the off plates' history (plate_history, loop_start_drift). Attempt 3
  is the change to take again once the plates are held.
- **The ring lost range_high at 25 fF of estimated extraction load a node (RV4-6).** With the
  wire estimate on n1-n3 raised from 5 to 25 fF and nothing else changed, f_max fell from 1.145
  to 0.874 GHz at ss -40 C 1.71 V and f_min to 0.600 GHz at ff -40 C 1.89 V, so the ratio
  between the slowest point's top and the fastest point's bottom (1.46) no longer covered
  1.1/0.7 (1.57); the least overlap rose to 48 % (dco bench at the three binding points, design
  runs). Steps, each at the same three points:
  - The inverting pair folded (P six fingers, N two), which halves its drain junction on the
    node: f_max 0.907 GHz.
  - The inverting pair 40 % narrower: f_max 0.981 GHz, but the fine LSB fell from 33 to 23-27
    ppm and the overlap to 14.9 % at ss 125 C, as the pair took part of the edge from the
    starving devices. Not adopted.
  - A tight bank, one switch a bit with one W 0.42 finger a unit and drains shared in pairs,
    which halves the off plates' junction: f_max 0.969 GHz, the range ratio 1.65, overlap 37.6 %.
  - The starving current 9:1 and the pair scaled with it, units 1 x 1.15 um: 1.120 / 0.660 GHz.
  - Units 1 x 1.4 um: 1.118 / 0.578 GHz, but the least overlap 28.8 %.
  - Adopted after these: starving current 10:1 (pair W 28.6 / 11.4), units 1 x 1.35 um. At all
    12 points f_max was 1.186 GHz or more, f_min 0.663 GHz or less and the least overlap 33.3 %.
    The duty fix above (PMOS W 6.5, NMOS 9 units) then ran the fastest point's bottom at
    0.685 GHz, so the units went to 1 x 1.42 um (3.6 fF): 1.172 and 0.662 GHz, overlap 40.1 %.
  The dco's power at ff 125 C 1.89 V rose from 2.81 to 3.52 mW (dco bench).
- **With the larger units the 31/32 hop kicked 174 ps early at tt** (hop bench alone on the
  merged cell, design run). The ring takes a larger plate later, so the clears of bits 0-4 came
  before bit 5's plate was taken. Fix: every clear delay 0.3 um longer (BM*P): the worst kick
  53 ps at tt (15/16 down), 31/32 +30 / +8 ps. At the switch gates the OR code now stands
  0.37-0.42 ns at tt and 0.47-0.54 ns at ss (31/32, both ways, design runs); the ring itself
  takes a new plate 0.2-0.3 ns after its gate. Clears 0.15 um longer left 31/32 at -118 ps.
- **Saturation margin at the mid-rail crossing against the output's duty.** The dco bench now
  reads vds - vdsat at each stage output's mid-rail crossing, as the architecture defines the
  margin. On the resized ring (L 0.5 starving devices) it reads +104 / +0.1 mV (NMOS / PMOS) at
  ss -40 C and -25 / -58 mV at ss 125 C, 1.71 V. Starving devices and diodes at L 0.18 (NMOS
  W 2.58 m 10 on diodes of W 2.7, PMOS W 10 m 10 on a diode of W 11.4) met 150 mV at the six
  1.71 V points (least +153 NMOS at ff -40 C, +159 PMOS at ss 125 C; design runs of the dco
  bench), but:
  - f_max fell to 1.103 GHz at ss -40 C 1.71 V;
  - the mirror group's and the stages' own current noise rose 2.4-2.6 dB (noise bench, tt);
  - the margin comes from the edges' balance, a side keeping margin when its own edge is the
    slower, and the PMOS keeps it at ss 125 C only with the rising edge slow, which leaves
    clk_out at 53.3 / 51.0 / 56.5 % at tt / ss 125 C / ff -40 C (duty bench);
  - the PMOS 1.2 times wider for the duty (W 12) gave 51.2 % at tt and 54.1 % at ff -40 C and
    took the PMOS margin at ss 125 C to +97 mV; with the NMOS 1.1 times wider as well, +120 mV
    and 55.5 % at ff -40 C.
  Not adopted: with this stage form the margin at 1.71 V and a centred duty pull the edges'
  balance opposite ways.
- **The split starving current, again, on the L 0.18 cell (design runs of a netlist kept off
  the schematic).** Base through its own diode and a 1.3 Mohm, 11 pF low-pass on each side with
  a transmission gate across each resistor (closed while a new byp pin is high); the DAC and a
  pedestal through a W 0.42 L 1 diode at vn to DAC devices beside the stages. The mirror group
  fell from -140.6 to -151.0 dB/Hz (noise bench, tt), then set by the filter resistors' thermal
  noise. With byp high the filter node settled within 0.15 us, but opening the bypass moved the
  ring -86 ppm, and the loop bench stopped at its fit point: the fine path's delay was 3.26 ns
  against its 2 ns bound (the DAC diode at a few uA is slow). Not adopted.
- **The transistor loop stopped locking at tt and ff on the resized ring** (loop bench, sign-off
  run of d2be045). At tt the code search ended on band 15 right after band 16, so bit 4's plate,
  released from 0 V, crept up through run S: the ring at fixed code drifted +178 ppm/us, run S
  never settled within +-20 ps, and run L's repeat was 14.0 ps off (7.3 ps at ff) against 5.
  Loop-bench variants at tt (design runs): the earlier band drivers +139.5 ppm/us, the earlier
  taps +132.4 ppm/us, the first resize's starving and bank sizes +11.4 ppm/us with a repeat
  5.2 ps off, the first resize alone locked for 130 cycles. Cause: the off plates' history
  (plate_history), not the drivers or the taps. Not mended; the plates held from both sides
  (RV3-9) are the fix still open (see the off plates held from both sides above).
- **A hop step's change over temperature is the bank's weight against the fixed node
  capacitance.** On the resized ring the dco bench prints each carry level's step at -40 and
  125 C (levels 0 to 5, design runs): level 0 +12 to +21 %, level 5 -2 to -6 % at ss and tt. The
  model bench's fit of the tt points gives the DAC's gain within 2 % from -40 to 125 C, while
  bit 0's weight over the fixed capacitance grows 17.6 % and the stages' fixed delay 50 %. The
  off plates' level rises from 0.40 to 0.58-0.65 V when hot (design runs at tt, band 0), but at
  about 0.3 fF of the plate's parasitic a unit that moves a unit's step by under 1 %. The cause
  left is the fixed node capacitance (gates and junctions of the stages) against the MIM units;
  not changed here.

## obuf

- **obuf took 1.4-1.7 points off at ss and added 0.5 at ff -40 C** (duty bench, driven from the
  dco's ckb). Cause: its first stage, at the least NMOS width (0.42), moved its own share from
  -0.4 (-40 C) to +2.4 points (125 C) at ss, while stages 2 to 4 moved together and cancelled in
  pairs. Fix: stage 1 twice as wide (P 2.36 N 0.84) and stage 2 1.5 times (P 4.62 N 1.65): obuf
  now adds -0.02 to +0.58 points at tt, ss 125 C, ff -40 C and ss -40 C (design runs at the
  bench's codes). Its load on ckb grows from about 2 to 4 fF.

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
- **The detector's real load moved the ff skew from -4.2 to -4.9 ps.** Still within 5 ps, with
  0.1 ps to spare (div bench, row div_skew).


## bbpd

- **The bbpd bench's d/db crossed 40-50 ps apart.** The kit's inv_1 has an hvt PMOS, so its
  rise and fall differ. Fix: clkinv_2 with 60 ps source edges and 8 fF: crossing skew under
  2 ps at tt.
- **bbpd slow from clk to q (146 ps with a large input).** The sb -> q NAND step was slow: q is
  heavy and its 1 um PMOS weak. Fix: a 3 um pull-up with minimum-width feedback devices (87 ps);
  this made regeneration near the flip point slow (next entry).
- **bbpd offset.** The latch decides 40-50 ps after the clk crossing. Delay buffers on the inputs
  overshoot (two stages +28 to +34 ps; with two clock-buffer stages -51 ps); one cross-fed
  inverter gives -18 ps at tt, -29 ps at ss_125C_1v71.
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
- **"Timestep too small" at the stop time again** at -40 and 125 C off the corners' own
  temperatures, with maximum steps of 1 and 1.1 ps. The cause is not known; the offset row runs
  at the corner temperatures (pending: bbpd_offset_temperature). The model's detector run
  (`bbpd_window.sp`) keeps to a 0.9 ps step.


## Benches

- **Bench comparisons silently wrong.** `>`, `<` and `&` inside `let`/`if` in an ngspice
  `.control` block are file redirections: files named "0.9)" appeared and the first bisections
  of the bbpd bench were garbage. Fix: `gt`, `lt`, `and`.

- **Hop-step windows too short at the far temperature end.** At ss, -40 C, 1.89 V two windows
  of the 125 C lists (band 32 at fine 1024 and 1792) were read 1.96 and 1.99 periods after their
  band step, under the 2 the post script asks. Cause: the lists at the end reached by `option
  temp` took their periods from the other end's readings scaled by a probe of band 0, with the
  usual 3 % on each window, while band 32's frequency moves 2.2 % less than band 0's over
  temperature there (3.1 % at tt, 1.89 V). A window reads its last 2 periods and the phase of
  its last edge is free, so 3 % is all the margin it has. Fix: 8 % on the windows of a list
  scaled by a probe, and the lists at 1024 and 1792 scaled band by band from that end's 256 list.

- **The dco bench refused points of the resized ring.** At ff 125 C 1.89 V a fitted pair
  overlapped 76.6 % against the least simulated 69.8 %, within the fit's guard of 7.1 points, and
  the post script refused the point; at ff 125 C 1.71 V the fit was 0.79 % off simulated band 33
  at fine 0 against a tolerance of 0.75 %. The larger units move the fitted blocks further from
  the lower bits' scaled periods, and the least band step at the 12 points is now 0.9-1.25 %.
  Fix: a fitted pair counts as its overlap less the guard, so overlap_min_pct is a bound that
  carries the fit's error (overlap_pair_fitted says where it came from), and the refusal stands
  at 0.9 %, still under the least band step, so a bank bit off by a unit fails.

- **The noise and DAC-step benches kept the old stage's replicas.** Their starving-device
  replicas were still seven units of W 2 and W 5 after the stage became nine NMOS units and ten
  PMOS units of W 6.5, so the model bench scaled the stages' own noise and the DAC's current
  steps from the wrong devices: the stages' L(1 MHz) at tt read -101.4 dBc/Hz with them and
  -99.8 after, random jitter 50.0 and 51.5 ps, and cold start at ss 26.84 and 18.66 us (model
  bench of the sign-off run of d2be045 and of the clean-clone CI of 5a82cbb). Fix: the replicas
  match the stage.
- **The plate bench's first readings.** Its known-answer test read a 10 LSB history as 5.70
  against 5: a read window ended on the band step, so its last rises belonged to the next band,
  and a frequency from a window's first and last rise scattered 0.15-0.9 LSB on a sine. Fix: the
  windows end 2 ns before a step, and each reads the least-squares slope of 40 ns of rises. Its
  first deck, with the running divider and obuf on ck and ckb at 30 ps steps, took 23.5
  CPU-minutes at ff and ran last in CI (clean-clone CI of de8c005: 42.7 min); with capacitors in
  their place at 40 ps steps, 11.1 at ff and 3.0-3.3 elsewhere, the same figures within 0.2 LSB
  at tt and ss and 10.0 against 11.7 LSB at ff (clean-clone CIs of de8c005 and a3c744e).
- **The loop bench's start moves the ring for microseconds.** On a cell whose plates were held
  (the switch gates as the bleed, design runs at tt, band 14 fine 724), dco and bias alone
  held within 5 ppm from 60 ns to 1.9 us after a start from the operating point; with the loop
  bench's supply network (0.5 ohm, 1 nH, 1 nF) the ring started -30 ppm with byp high and
  -73 ppm with byp low and rose over 0.5 and 2 us; the loop bench on the first such cell (one
  shared level) read +118.5 ppm/us at fixed code at tt. Cause, as these runs read it: at the
  operating point the ring is stopped and draws less, so vdd steps down at the start, and the
  DAC's bias nodes (byp high) and the vbp filter (byp low, its pole at 64 kHz) follow it
  slowly; whether it is all of the loop's drift is not traced. Not mended (pending:
  loop_start_drift); the product's ring runs through the bias wait and calibration first.
- **The restart deck read no release, then the wrong divided edge.** The release flop starts
  from an operating point with its output low, so rst never fell; and the first div rising edge
  came at the start, before the flop held the divider (count -3). Fix: a first reference edge
  loads div_rst high into the flop before the release, and the divided edge is read after rst
  falls (count 20 at tt, ss and ff).

## Logic and its co-simulation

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
- **The home word was 40 LSB off after one two-point round.** Both points lay on one side of
  the zero and the extrapolation magnified the count's quantisation; the sign path then took
  about 1,800 cycles. Fix: a second round about the first estimate (within 2 LSB).
- **A point near the zero waited 206 of 255 cycles, and a timed-out point taken as the zero sent
  a case reachable only at the rail to cal_fail.** Fix: a limit of 100 cycles, doubled in the
  second round.
- **A neighbour word beyond the rail was clamped, and the step came out wrong.** Fix: the
  neighbour word is a signed 14-bit extrapolation.
- **The Verilator build starts from all-zero flops with no reset edge, so en was low in reset.**
  Fix: en, byp, div_rst and the state are stored so that zero is their reset value.
- **Icarus 13's `$isunknown` of a concatenation of known nets returned 1.** Fix: the reset test
  checks bit by bit.
- **The lock flag never rose in a noiseless transistor run.** Without device noise the detector
  changed sign 1 to 11 times in 50 locked cycles, under the eight in 64 the lock rule needs.
  Fix: run A's reference edges carry seeded white jitter of 3.6 ps, the ring's walk per
  reference cycle at -92 dBc/Hz, and run A tracks for 75 cycles after the shift.

The drift tracking below was worked on the model's ramps (`benches/model.py` with the block
results of this tree's cells read back through `--fit-json`, design runs at each corner) and on
the logic bench's cases; each figure names its corner and the model's seed.

- **A step measured once was 26 LSB off at its first hop.** The calibration's step (level 0,
  tt, -40 C) was 348 LSB and the hop 66 C later needed 373 (tt, seed 11). Cause: the step moves
  with temperature. Fix: the preload adds a slope a level times the thermometer (the word's
  drift less the preloads since calibration), reset to -137/4096 from the typical fit and
  relearned from successive measurements of a level: 2.1 LSB off at that hop.
- **The relearned step read 29 LSB high.** The window after the hop (64 to 160 updates after it)
  caught the integrator winding down from the hop's phase error. Fix: the window after the hop
  is 161 to 288 updates after it.
- **The relearned step then read 15 LSB low.** Each window's own slope, over 128 updates, is
  set by the word's wander under the ring's flicker (several LSB), so carrying each window 96 to
  224 updates to the hop added that noise. Fix: both windows are carried to the hop at the drift
  rate since the last reference (the previous hop's window, or the calibration's lock),
  thousands of updates back: 371 against 373 LSB.
- **A carry level the calibration did not measure was 124 to 522 LSB off at its first hop**
  (tt, ss and ff ramps, seeded bank mismatch). Cause: the bank's carry steps are not binary
  multiples of bit 0's: the fits put levels 1 to 5 at 1.18 to 1.75 times bit 0's step, and differ
  by up to 13 % between corners. Taking the last measured level's step unscaled missed by 124
  to 522 LSB. Fix, in part: an unmeasured level's step is the last measured one scaled by the
  typical fit's level steps, which left 57 to 220 LSB at first crossings. Open (pending).
- **Drift hops across a band gap went back and forth.** On a plant whose next band is 2.5 %
  slower, the step exceeded the fine range, each hop landed in the other outer eighth and hopped
  back. Fix: a hop whose word would land in the new band's outer eighth is not taken.
- **Relock after the override took 1,933 cycles.** While the override held the code the phase
  walked 2.6 ns, which the tracking gear pulls in slowly. Fix: the release restarts the divider
  (zero phase) and goes on from the override code: 632 cycles.
- **Loaded steps were corrected by a drift they never saw.** A step written in the bias wait
  took its thermometer from the integrator's preset in flight (1024), and a hop at 1850 preloaded
  28 LSB short. Fix: loaded steps take their thermometer from the preset word when the loop
  starts.
- **A two-point point that times out, taken at half its bound, slowed cold starts.** Taken as
  half its bound against the other point's sign (and at a quarter, a second attempt), the home
  word moved by up to 6 LSB and the lock took up to 20.24 and 26.32 us at ss (N = 14 and 22)
  against 15.56 and 12.04 us. Fix: only a point clamped at a rail is taken as half its bound
  (the zero can then lie only inside); elsewhere a point that times out is still taken as the
  zero (pending). The logic bench's zero 50 LSB above fine 0 then calibrated to 50 but locked
  after 1,084 cycles, over the 1,000 of 20 us; with the present calibration and gains (below) it
  locks within them.
- **A stronger boost after a hop did not hold the ramps.** After a hop, 8 or 12 updates at an
  integral step of 8 to 16 LSB and a proportional step of 8 to 16 LSB, then the present boost,
  gave gear_excursion 0.40-0.53 / 0.48-0.76 / 0.22-0.33 % and 1 / 2-3 / 0 losses at tt / ss /
  ff over three settings. A fourth setting (6 updates at 32 LSB) also lost lock at ff. The present boost gives 0.47 / 0.66 / 0.25 % and 2 / 3 / 0 losses (model bench design runs
  on the block results of this tree's cells). The preload errors of 57-221 LSB at first
  crossings are too large for any boost. Not adopted.
- **A wide first round of the two-point timing did not shorten calibration.** With the first
  round's points at twice the offset, cold starts took 17.24 / 18.58 / 16.50 us at tt / ss / ff
  against 14.4 / 18.28 / 17.14 us: the coarser first estimate cost more in the sign path than
  the shorter slips saved. Not adopted.
- **Cold starts ran past 20 us on most noise draws the model bench did not run.** Over seeds
  1-30 for each N, 20 / 24 / 15 of 90 starts raised the flag after 20 us at tt / ss / ff, worst
  46.66 / 48.64 / 64.22 us (the bench's seeds 1-3 gave 18.04 / 18.66 / 15.78 us). Causes: the
  calibration took 564-776 cycles, home and neighbour each timing two rounds, a first-round
  point near the zero waiting out its 100 cycles; and the tracking gear (2 LSB, 1/4 LSB, its
  integral zero at the crossover, RV3-2) slewed after the ring's own frequency wander (about 300
  ppm rms over 1 us at tt), the phase error swinging up to +-790 ps for tens of microseconds
  while the flag's eight sign changes waited on the draw. Fix, in the logic and its model
  together: (1) a two-point offset of 600 LSB, a first round whose two points slip to opposite
  sides is final, and the neighbour's first round is centred 600 LSB (a typical band step) from
  the home word; (2) after a calibration the loop starts with a hop's acquisition, its first 16
  updates boosted and the shift at the 32nd; (3) reset gains of 4 LSB and 1/2 LSB in
  acquisition and 4 LSB and 1/4 LSB in tracking, phase margin 62 / 61 / 60 degrees at the
  self-consistent jitter. Worst of 90 starts 8.50 / 17.04 / 15.42 us, calibration 325 / 624 /
  326 cycles (model bench on the block results of the model bench at 8b8d3e0, design runs; the
  clean-clone CI of 7c82e70 gave the same).
  Tried and not adopted: tracking at 4 LSB and 1/8 LSB (both bandwidth rows met, random jitter
  17.4 ps at tt), whose loop still slewed at ss and ff: 10.18 / 24.32 / 29.66 us; the gains
  alone on the two-round calibration, best 17.6 / 17.7 us at tt / ss; the neighbour's centre
  scaled by its carry level's step, no shorter at ss; first rounds at 600 LSB and every later
  round at 300, the neighbour always timed twice: 17.68 / 19.20 / 15.34 us. Costs left: the ramps'
  first level-0 hop at tt preloads 15-21 LSB off against 2-14 before, though over 30 seeds the
  calibrated step's error against the band table is the ring's own wander either way: rms 6.2 /
  8.3 LSB before and 8.9 / 9.4 LSB after (tt, N = 19 at -40 C and N = 20 at 27 C; the home word
  taken as the mean of the first two tracking blocks gave 8.7 / 10.6 LSB, not adopted); the
  tracking bandwidth reads 1.88 / 1.28 / 2.69 MHz, over bw_tracking_typical's 1.4 at tt and
  bw_tracking's 2.0 at ff; and at ss a home zero within 150 LSB of a first-round point (N = 22)
  or a neighbour across the 7/8 carry, 1262 LSB away (N = 20), still takes a second round
  (calibration_time). On transistors run L's 300 ps step now swings to -140 ps in the acquisition
  gear before the shift (clean-clone CI of 7c82e70, tt).

- **Cold starts ran past 20 us once the plant restarted the divider as the cells do** (see
  Model): 18 / 44 / 14 of 90 starts at tt / ss / ff, worst 66.94 / 58.86 / 63.96 us. Causes:
  each two-point time ran from the divider's release, whose first divided edge lands anywhere
  within a ring period, so a first round that bracketed the zero left the home word 23.5-25.7
  LSB rms off (worst 58-68); after a calibration the acquisition gear ran 32 updates only, and
  the tracking gear's 1/4 LSB integral step slewed and rang for tens of microseconds. Fix, in
  the logic and its model together: (1) a point of the home word is timed over half a period
  between two clean events, from the sign's change at the zero to the slip, or else from the
  first slip to the sign's next change; a point whose first slip comes in the second half of its
  bound keeps its time from the release, as the neighbour's points do; (2) after a calibration
  or a release the loop pulls in at a 16 LSB proportional and 1 LSB integral step until the
  lock flag, then a hop's acquisition follows and the gear shifts on the 32nd update after the
  flag. Home word 12.5 / 13.8 / 12.5 LSB rms off the settled word; worst of 90 starts 9.16 /
  14.62 / 9.08 us, the longest pull from the loop's start to the flag 98 / 116 / 105 cycles,
  calibration 367 / 634 / 356 cycles; the settled word at the flag, from which the steps are
  formed, 6.6 / 6.9 / 6.3 LSB rms off against 6.3 / 6.1 / 6.4 before (model bench on the block
  results of this tree's cells, design runs; the clean-clone CI of 7373fd6 gave the same cold
  start and calibration figures). Tried and not adopted: the pull alone at the
  hop's boost (8 LSB), 13.00 / 16.38 / 18.46 us; the half-period timing alone, home and
  neighbour, 7 / 40 / 6 starts over 20 us; both, every point waiting for its second event,
  21.40 us at ss (calibration 899 cycles); the neighbour's points also timed between clean
  events, neighbour word 11.8 / 10.3 / 13.1 LSB rms off the band table against 14.5 / 15.6 /
  17.0, but calibration 404 / 673 / 408 cycles (over 8 us at tt and ff), cold start 9.52 /
  15.22 / 9.54 us and ramp unlocks 2 / 4 / 0; the pull at 32 LSB, 9.46 / 14.84 / 9.54 us with
  the neighbour so timed, but the settled word at the flag 7.7-8.2 LSB rms off.

## The loop on transistors

The loop was closed first on behavioural blocks (`benches/loop_behav.sp`: real rx cell and
logic interface cells, behavioural oscillator, divider and detector), then with one block at a
time swapped for its transistor cells (`benches/loop_swap.py bbpd|div|dco`, at tt), then with
every block on transistors (`benches/loop.py`). What broke on the way:

- **The behavioural detector decided 13-22 ps off zero at xtrtol = 7.** Its adc_bridge passed
  the ref crossing on at the next time step, 10-20 ps later across the rx edge. Fix: the pure
  deck keeps trtol at 1, and breakpoints every 2 ps across the expected ref crossing.
- **Divided edges moved in 8-18 ps steps where a transistor cell met a behavioural one.** Each
  adc_bridge crossing waited for the next time point of a grid fixed by tmax. Fix: the swap runs
  place breakpoints every 3 ps from 520 ps before to 200 ps after each ref crossing (0.6 ps rms
  left, 55-60 % more CPU).
- **The div cell's first divided edge was read at 1.2 ns.** The release flop leaves the
  operating point with Q low, so the cell counts until the first ref edge. Fix: divided edges
  are read from the fall of rst.
- **The bbpd cell dithered 13 ps off zero in the swap run.** Its decision point moves with the
  d/db edge rate, and the behavioural divider drove it with 2 ps ramps. With the bbpd bench's
  drive (60 ps ramps into clkinv_2) it dithered at 2-3 ps. Fix: the bbpd swap drives the cell
  as its bench does.
- **The dco swap lost 8-10 ps of phase at every code step that toggled bit 3.** This was the
  DAC's dump-node kick (see dco), seen here first in the loop.

- **The loop run started from a bias that was still off.** With the logic's `en` low in reset,
  the operating point had the bias powered down; it took about 0.5 us to start and the
  oscillator was 18 % slow at the divider's release after a 24-cycle wait. Cause: d_cosim's
  outputs are all 0 at the operating point, and `en` was 0 in reset anyway. Fix: `en` is high
  from power-up (a controller reset does not stop the analog; power-down comes with the
  register block) and leaves the logic inverted through an inverter cell, so the operating
  point has the bias settled and the bench needs only a 4-cycle wait.
- **The first divided edge was read at 0.75 ns.** The divider runs free at the operating point
  (div_rst is 0 there, for the same reason) and gave an edge before the reset reached it. Fix:
  the bench reads the first divided edge after the release.
- **A pre-run to place the phase step cost as much as the bias wait.** Fix: one ngspice session
  stops just after the divider's first edge, moves the reference's later PWL edges
  (`alter @vref[pwl]`) so the next comparison sees the divided edge 300 ps late, and resumes.
- **The transistor loop cost 15-17 ms a time step (200 ns in 5.8 CPU-minutes).** Causes: ngspice
  cuts the truncation-error tolerance trtol from 7 to 1 whenever an XSPICE device is present
  (here the logic's bridges), which doubled the time points and rejected a quarter of them; and
  the sparse LU factor took 17 % of the time. Fix: `xtrtol=7` (the step is then held by tmax,
  50 a cycle) and KLU: the same 200 ns in 2.6 CPU-minutes, 11238 steps instead of 21031.
- **The oscillator ran 0.12 % faster in the loop than the preset search had measured** (about
  33 fine LSB, which the integrator needs well over 100 cycles to take up). Cause: the floating
  band-capacitor plates (see dco). Fix: the plate keepers; the preset search also measures the
  frequency at the chosen code itself, since a straight line from mid code crosses the DAC's
  major transition.
- **The acquisition rang.** A cycle iteration of the sign path (no noise, half a cycle of
  latency, u = 37.9 ppm) with the plan's acquisition gains (alpha 4 LSB, rho 1/2) left the
  phase outside +-50 ps for up to 200 cycles after a 300 ps step, depending on the residual
  frequency error; rho 1/4 settled every case tried by cycle 93. The bench programs rho 1/4 in
  both gears (the gains are registers) and shifts at 90 cycles.
- **The loop at tt started 9 LSB slow and took 80 cycles to cross zero** (run A, ρ 1/4: lock_cycles
  11 at the end). Cause: the preset search fed the oscillator from an ideal supply; the loop bench
  feeds it through 0.5 ohm and 1 nH, and the drop (about 1.5 mV at 3 mA) slows the bias current
  and the ring by about 0.035 %. Fix: the preset search uses the loop bench's supply network.
- **The phase step came out at 365 ps, not 300.** The bench predicts the second divided edge as
  the first plus N DCO periods measured before the release; the divider's start draws current
  through the supply network and slows that one divided period. Open: step_ps prints the step
  the loop actually saw.
- **Run A never got its phase step in the first CI run.** ngspice's `compose` refused the
  reference's PWL as one vector ("compose: too many args": 1260 numbers for 157 cycles; run B's
  250 numbers passed), so `alter @vref[pwl]` had no vector; the run went on unshifted at ss and
  ff, and at tt run B was killed. Fix: the vectors are written one element a line (`let
  pw0[i] = ...`); a 220 ns run of run A at tt then applied the step (308.5 ps at the first
  comparison). The loop bench stays out of the sign-off configuration until a whole run A has
  completed in CI.
- **The gear shift biased the dither by (α1 − α2) LSB.** The continuity term keeps the word
  itself continuous, but the tracking gear then dithers around the integrator plus
  (α1 − α2)·s_last. In a cycle iteration with α1 = 8 LSB that was 6 LSB, and whether lock
  survived the shift depended on the last sign. Fix: α1 = 4 LSB, so the bias is 2 LSB.
- **Acquisition from the 300 ps step did not settle at 1/8 with the shift at 60.** A cycle
  iteration (half a cycle of latency, 0.6-0.85 ps a cycle per LSB, preset within ±1.5 LSB)
  lost lock in some cases whenever the shift came before the phase had settled. Fix: the
  shift at 80 updates and 45 tracking cycles after it (125 in all), which held 59 or more
  locked cycles in every case of that iteration.
- **The code search read the ring 300 ppm slow at ss 125 C.** It averaged periods 10 to 30
  after the ring's release, and the ring needs about 40 ns to settle there, so the loop started
  about 10 LSB fast (run A at ss: 0 locked cycles). Fix: 16 periods from 50 ns on.
- **Run B took 44 CPU-minutes for 13 cycles.** Breakpoints every 5 ps cost several steps each.
  Fix: the whole of run B at a 5 ps maximum step.
- **Run B started 31 LSB off lock.** Trap at T/50 runs the ring 0.12 % slow against T/200.
  Fix: run B's preset comes from a T/200 code point (tt: 914 becomes 883, phase within 8 ps).
- **Run S did not settle at ss or ff.** In the loop the oscillator at the preset runs 190 ppm
  (ss) and 250-450 ppm (ff) faster than the code search measures: the bias bypass opening kicks
  the filter and the reference and divider switching moves the ring. The model started from the
  search's frequency was 112 % off at tt. Fix, in part: the model takes the frequency run S
  measures before its step (tt: 4.8 %), and run S runs 60 cycles. Open: loop_preset_offset.
- **Design runs on stale codes cost 86 CPU-minutes** after the dco changed. Fix: with `--codes`
  the bench measures the preset first and refuses codes more than 8 LSB off.
- **On today's cells the loop starts 0.41 % slow at tt and 0.57 % at ss, and no run locks.** The
  codes are 0 at the operating point and the register block's reset band (32) for the first
  clocks, until the wrapper's preset writes land. The plates switched on meanwhile float back
  only over microseconds through the follower keepers that mended the band overlap (design run
  of the oscillator with those codes at tt: 0.44 % slow after 100 ns, 0.20 % after 1 us); ff,
  whose band keeps bit 5, starts on frequency. Fix: the co-simulation wrapper puts the presets
  on the band and fine pins itself until its writes are done, so the cells go from codes 0
  (every plate off) straight to the presets; the slow release itself stays open (dco).
- **With the glitch gone, run S still ran away at tt (-12 ps a cycle for 55 cycles) and started
  0.094 % fast at ss.** Cause: the operating point held only the ring's first node low, so the
  plates of the second node were pushed below their keeper's level as the ring started and
  crept up for microseconds: +0.1 % in 1.3 us at fixed codes, faster than the tracking gear's
  integrator (1/4 LSB a cycle) can follow. The product's 64-cycle bias wait gives the plates
  that time; the bench's four cycles do not. Fix: the loop decks and their code points hold all
  three ring nodes low for the operating point, so every off plate starts above its keeper's
  level: the ring then holds its frequency within 3 ppm from 50 ns to 1.3 us at tt and drifts
  58 ppm at ss 125 C (design runs, band 15 fine 981).
- **Run L at ss held 13 locked cycles of 155.** The phase was within +-50 ps from cycle 53, but
  the lock flag needs 64 cycles without a slip and eight sign changes, and the undershoot after
  the shift delayed it to cycle 143. Fix: run L, at 0.012 CPU-minutes a cycle, tracks for 150
  cycles after the shift (100 locked cycles at ss, 136 at ff, design runs).
- **The settling run's divider started with a divided edge at t = 0.** XSPICE's d_fdiv starts
  high when its count starts at 1. Fix: its output counts only once it has fallen after the
  release.
- **Opening the bias bypass moves the ring.** After byp high for 80 ns the ring runs 0.04 % fast
  at once and 0.10 % after 1 us (design run at tt, band 15 fine 981): the switch's charge and
  the filter's time constant. Open (pending: loop_preset_offset).
- **The code points and the loop ran different rings.** The points held the divider in reset
  and the reference at 0 V; in the loop both run. Releasing the divider moved the ring -10.6 ppm
  at tt, and its load repeats every N periods and moves single periods by up to 0.05 %, so a
  frequency read over 10 or 16 periods was off by up to a few hundred ppm. Fix: every code point
  releases the divider and drives the reference as the loop does, and reads N periods; the
  loop's own period before the step is read over 16 periods before the divider's release.
- **At ss run S drifted -156 ppm/us from a start 202 ppm fast.** The logic closes the bias
  filter's switch from reset to the end of its bias wait; opening it kicks vbp, which relaxes
  over the filter's microseconds. Fix: the loop decks start with the bias released and settled
  at the operating point, and the co-simulation wrapper keeps byp low (BIAS_SETTLED). At tt run S
  then holds its fixed-code frequency within 13 ppm/us (design run, make loop).
- **Run L's repeat of run S took the other sign at the release comparison** (tt and ff), so every
  code after it differed and the phase 51 ps. d_osc does not share the ring's phase, and the div
  cell counts its first ring edge after a release setup time. Fix: the repeat's count starts
  whole ring periods later (or earlier) until its first divided edge lies on the side of R1 on
  which the div cell's came; the repeat then holds run S's codes for 14 (tt), 21 (ss) and 35
  (ff) cycles, within 4 ps over the first ten (design runs on run S of each corner).
- **The fine DAC's delay read 1.36 ns from 25-period lines.** The divider's load pattern does not
  average out over 25 periods. Fix: each phase line is read over one whole pattern of N periods
  (measure.frequency_step); the delay still reads 1.31 ns at tt, 1.94 ns at ss and 1.32 ns at ff,
  against the 200 ps run L took before.
- **Run B cost 27-29 CPU-minutes at T/200 under load.** Fix: T/100, which at tt gave 0.99 ps of
  period jitter against 0.94 ps at T/200 on the same deck, and one settling cycle before the
  window instead of three.
- **The code search took 6 code points (9-12 CPU-minutes under load).** Fix: one transient steps
  through bands 2, 22 and 42, a quadratic in the period estimates every band, and the fine secant
  starts from the estimate: one sweep and three points at every corner in the design runs.
- **At ss the ring still drifts at fixed code with the bias released.** Run S at fine 404 starts
  16 ppm slow of the code points' figure and drifts -73 ppm/us; at tt it starts 36 ppm fast and
  drifts -13 ppm/us, at ff 17 ppm slow and +14 ppm/us (design runs). Open (pending:
  loop_start_drift).
- **Run L did not stand in at tt in CI** (commit aec5cf7): its repeat of run S was 5.3 ps off over
  the first ten cycles against 5, and held run S's codes for 12 cycles (repeated on this machine
  from the same search, fine 904). Cause: the repeat started 2.0 ps below run S's first phase
  error. Each run places its step by the period it reads before the step, and its first divided
  period differs from that: the code set by R1's comparison (10 ns after R1, at the logic's
  clock) lands within it, and the transistor ring also feels the divider start (run S came out
  +0.5 ps from its aim, the repeat -1.5 ps). Tried first: a repeat that stops 2.5 ns before R2
  and predicts d2 from the fitted ring's phase at the settled code; it still started 0.94 ps
  off (the moved reference edge came 0.47 ps late through the receiver, the prediction 0.5 ps
  early). Fix: the repeat runs again with its step moved by what it missed (a secant from the
  third pass, four passes at most), so it starts on run S's first phase error: 0.06 ps at tt,
  then 2.5 ps over the first ten cycles, codes held 12 cycles (design run on that run S).
- **The behavioural DAC read its pins against the nominal supply.** The pins sit at the supply
  node that their buffers run from, about 1 mV under the nominal vdd through the bench supply, so
  the code read 0.45 LSB low at code 900 (18 ppm of frequency). Fix: it reads them against the
  supply node.
- **Behavioural drivers for the logic's static outputs did not pay.** Band, N, en and byp driven
  through 3.5 kohm from ideal levels instead of sky130_fd_sc_hd__buf_2 cells: a code point took
  106.6 against 112.3 CPU-seconds (5 %), and the ring moved 13 ppm (tt, band 15 fine 1029, a
  design run). The time goes into the BSIM4 load of every device, four Newton iterations a
  time point, not into the drivers. Not adopted.
- **The code search ran its last code point twice.** It ran as a code point and again as the fit
  point, whose first 80 ns are the same deck. Fix: once two points have measured the slope, the
  next code runs as the fit point, and a code point stops once its N periods are read (76 ns at
  N = 20 against 100); the fit point steps at 80 ns and stops at 112 ns.
- **Run L at the loop deck's truncation tolerance lost its edges' timing.** Run L's steps are
  set by the transistor cells' edges, and ngspice cuts the truncation tolerance to 1 for any
  XSPICE device. With xtrtol=7, as in the transistor decks, run L took 154 against 279
  CPU-seconds (38798 against 56697 time points, tt, design runs on the CI's run L deck), but its
  phase errors moved 1-4 ps from cycle to cycle against the same run at 1, as much as the 5 ps
  its repeat of run S is judged by. Not adopted.
- **Run S and run B spent 125 ns on transistors before the first comparison.** The reset and the
  bias wait's five logic clocks ran at the reference period. The logic counts clocks, so the
  reference runs at 8 ns a period until the release and the first comparison comes at 71 ns
  (run S 893 ns against 947, run B 313 against 367). The periods before the step are read over N
  ring periods after the release, as the code points read them.
- **Each pass of run L's repeat ran all 40 cycles** (1.0-1.3 CPU-minutes, three or four passes a
  corner in CI), though only the last was judged. Fix: probes of two comparisons find the start,
  and the whole repeat runs once on the last probe's step; the behavioural deck is deterministic,
  so it starts where that probe started.

## Model

- **No bandwidth at ss.** The ring walks 75 ps a cycle there, faster than the linearised loop
  can follow, so the detector jitter had no self-consistent value and bw_acq and bw_track were
  not printed. Fix: the loop is then linearised at the jitter of the time-domain sign loop
  (ss: 0.0032 and 0.00053 MHz, model bench, CI).
- **The model fault caught nothing.** It aimed at cold_start, which fails without it. Fix: it
  now doubles the fine DAC's current and moves bw_acquisition (6.12 MHz at ff, design run).
- **The model fault cost CI half an hour.** bw_acquisition is judged at every corner, so the
  fault reran the model bench at three corners, two at a time, after the spec runs (about 36
  minutes of the clean-clone CI of 8d654e7, 15-19 CPU-minutes a run). Fix: it aims at the
  project's own row fine_lsb_typical, the fine LSB at tt against the 0.7-1.4 times 35 ppm that
  the loop's gains are set for (24.5-49 ppm): 38.5 ppm without the fault, 50.9 ppm with it
  (model bench at tt, design run), so one model bench shows it.
- **Even at tt alone the model fault cost 19 minutes of CI** (the clean-clone CI of deb8328):
  the faults ran after the spec runs, and the model bench was their longest. Fix: it aims at the
  DAC's own row, dac_lsb_share (the fine LSB as a share of the starving current at mid code,
  35-70 ppm, fine_lsb_typical's bounds through the ring's measured 0.70 of frequency to
  current): 58.7 ppm without the fault and 79.0 ppm with it, seconds a run (dac bench at tt,
  design runs).
- **The hop deck at T/50 measured other kicks, not the same kicks cheaper.** Under gear the ring's
  period at T/50 differed by about 0.24 % from T/100, so each hop landed at another ring phase and the
  kicks moved by up to 50 ps (worst 160 against 127 ps, tt, design runs), for 29 % less CPU.
  Not adopted.
- **Ramp lost lock at the first hop after a cold start** (tt and ss). The hop preloads were
  35-530 LSB off: the fine LSB's share of the starving current falls 12 % from -40 to 125 C while
  the logic rescales steps with a constant base, and one measured step was copied to every
  carry level. Fixed in part since: steps by level and direction, relearned after each hop
  (see Logic); first crossings of levels the calibration did not measure stay open (pending:
  the ramp rows).
- **The model bench crashed when the bandwidth had no solution** (ss). Fix: the bandwidth
  figures are left out and the time-domain runs go on.
- **ISF kicks crowded into one part of the cycle.** A 0.9 % error in the estimated period put
  all 28 kicks in 0.26-0.48 of the cycle. Fix: the deck measures the period after 25 periods and
  places the kicks from it.
- **A current-pulse kick delivered 36 % too much charge,** because ngspice takes no breakpoints
  from a PWL altered during a run. Fix: a voltage step through a small coupling capacitor.
- **ISF noise floor 0.69 ps.** Edges fitted before a kick lay within 1.9 periods of the previous
  one. Fix: five periods between kicks: floor 0.05-0.14 ps.
- **The `.noise` deck took over ten minutes.** The receiver's DC sweep shared the circuit with the
  ring and stepped gmin at every point. Fix: two decks.
- **The hop deck stopped with "Timestep too small"** in its eighth hop under trap. Fix: gear.
- **DAC steps read to six digits only** through `echo`. Fix: `print` at ten digits.
- **The noise table's bookkeeping check could never fire, and it counted resistors three
  times.** It compared the device sum with the total under numpy's default absolute tolerance
  of 1e-8 V^2/Hz, where the total is near 1e-15 at 1 MHz. ngspice writes a resistor's total and
  its two generators as `name`, `name_thermal` and `name_1overf`, and only the MOSFETs'
  generators (`name.id`, `name.1overf` ...) were left out of the sum, so the bias group read
  20-50 % high above 100 kHz at tt. Fix: a vector whose name less its last "." or "_" part is
  another vector is a generator; every device must equal its generators and the devices the
  total within 0.1 % at every frequency. The corrected table alone took rj_ps at tt from 87.7 to
  54.8 ps on the same runs (the tracking gear's cliff, RV3-2).
- **The first window of a point run read the ring's start.** Its edges were read from 2 ns,
  while the ring runs 1 % fast at 2 ns and still 0.05 % fast at 6 ns (tt, band 0), about 0.1 %
  over the window, which would put about 1.5 % into a fine LSB read at band 0. Fix: the first
  window is read from the run's start time on.
- **A bank of single bits cannot set the power law.** With every bank bit alone and nothing
  else, any power fits, each bit's weight taking up the rest, so the first fit placed the
  targets' bands by an arbitrary law (unit test). Fix: band 31 at mid code in the corner's run.
- **Fine spans read while the DAC settled.** The first point runs held both fine codes and
  stepped between them: after a step from 2047 to 0 the ring was still about 2 % fast 2.5
  periods later, and after one from 0 to 2047 it drifted 0.7 % over the next 15 periods (tt).
  The fine LSBs read that way moved 4 % with the window's length (band 13 at 125 C, tt) and
  scattered 2.50 / 2.82 / 2.53 x 10^-5 over bands 3, 5 and 6 at ss, 125 C, where the fit then
  failed at 14.7 points of overlap. The DAC's gates settle over tens of nanoseconds (pending:
  dac_gate_settling). Fix: one point run for each fine code, each from its own operating point,
  so that only the band steps inside a run; the fit's worst error at ss is then 3.6 % (design
  run).
- **Overlap read against the wrong band end.** The first cut measured the slower band at
  fine 0; a pair's overlap is the slower band's top less the faster band's bottom. Fix: the
  slower band at the top code.
- **The plant restarted the divider more kindly than the cells.** It put the first divided
  edge exactly N ring cycles after the releasing reference edge (zero phase). The cells pass
  div_rst through the release flop, and the div cell counts ring edges from the next one, so the
  first divided edge follows the N-th of them by the div cell's delay: it lands anywhere within
  a ring period plus the two delays. On the zero-phase plant the logic of 5656bd3 read
  cold_start 8.50 / 17.04 / 15.42 us at tt / ss / ff; on a plant that restarts as the cells do,
  18 / 44 / 14 of 90 starts raised the flag after 20 us, worst 66.94 / 58.86 / 63.96 us, and
  the logic bench's end_63_reachable locked after 1,000 cycles (see Logic). Fix: the plant
  restarts on the N-th ring edge after the release flop, with the flop's clock-to-q and the div
  cell's ck-to-div from the restart bench at each corner (220 / 314 / 165 ps and 336 / 432 /
  268 ps at tt / ss / ff), run among the model bench's block runs (design runs on the model
  bench's block results of this tree's cells).

## Model bench

- **Three noise draws a start could not bound the cold start.** The bench's seeds 1-3 for each N
  put the worst start under 20 us at every corner while seeds 1-30 found starts up to 64 us (see
  Logic). Fix: 30 seeds for each N, about 0.1 CPU-minutes more a corner.
- **The edges deck cost 3.3 CPU-minutes at ff, against 0.5 at tt and ss.** At ff, -40 C every DC
  operating point of the deck needs dynamic gmin stepping (so does the detector alone with its
  input at mid-supply, and the receiver with its loads and its input at 0 V), so the two sweeps
  for the trip points, 946 points each at 2 mV, cost 17 times more. Fix: a 20 mV sweep brackets
  each trip point and a 2 mV sweep over 44 mV on the same grid reads it. The trip points, noise
  and slews agree to every printed digit at tt and ff, and the deck takes 0.45 CPU-minutes at ff
  (design runs).
