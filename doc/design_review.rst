Design review
=============

The plan was reviewed before design work (architecture, "Design review of the plan"), and a
second set of cases was read against the plan and the specification later. Each row below is
one finding: the failing case, its severity, the fix, and the test or run that covers it.
"Covered" is written only where that test or run exists in this repository and was run;
where the part it needs is not built yet, the row says so and the item stands in
``signoff/pending``.

First review (DR-1 to DR-11)
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - The integer phase count used with the sign-path gains rings: zeta = 0.02, first frequency
       null at 6.3 us, ringing over 200 us; the sign path alone pulls in only 0.35 %.
     - blocks cold_start
     - Zero-phase restarts of the divider and a slip-timed frequency correction, then the sign
       path. The divider's zero-phase restart is built (``cells/div.sch``, first divided edge N
       periods after the release).
     - Built: the home word's points timed from the zero's sign change to the slip, so the
       restart's phase drops out; a boosted pull to the lock flag (``rtl/pll_ctrl.sv``,
       ``model/ctrl.py``). On a plant restarting as the cells do, cold_start 9.16 / 14.62 /
       9.08 us (clean-clone CI of 7373fd6).
   * - DR-2
     - Band search by 32-cycle counts can end one band off, beyond the fine code's reach.
     - blocks cold_start
     - Band decisions by the direction of the first slip after a restart; a fine rail during
       acquisition hops one band (at most 3 hops, then cal_fail).
     - Logic bench cases "search ends one band off" (a rail hop, lock on the next band) and
       "two hops in one direction". Run.
   * - DR-3
     - cal_fail is blind at the ends of the band range (2^n outcomes for 2^n + 1 intervals).
     - blocks cold_start, logic bench
     - One more count on the end band with the fine code at the rail facing the target.
     - Logic bench cases "reachable only at the rail" (no cal_fail) and "unreachable" (cal_fail,
       outputs still, no hang). Run.
   * - DR-4
     - Hop preload wrong by 30-40 LSB: the code step scales with the total current word.
     - blocks ramp_phase, ramp_unlocks
     - Steps kept as fractions of the total word, rescaled at each hop, corrected after each.
     - Built as fractions of W = base + fine, rescaled at each hop (logic bench "two hops in one
       direction", hop arithmetic only). The model's ramp from a cold start across the worst carry
       prints the preload error: 35-530 LSB at tt and ss, because the LSB's share of the current
       moves 12 % over temperature (pending: logic_drift_tracking and the ramp rows).
   * - DR-5
     - The transistor run can't reach the gear shift if calibration runs first.
     - blocks lock_typical
     - The transistor loop starts from preset band, fine and integrator (calibration skipped)
       and goes acquisition, gear shift, tracking.
     - The step register sets cal_done and skips calibration; the co-simulation wrapper loads
       the presets through the register port and holds them on the pins until the writes land
       (``tests/test_logic_cosim.py`` in Icarus, and the ``loop`` bench's runs A, L, S and B in
       ``signoff run``).
   * - DR-6
     - The bias filter (pole <= 100 kHz) is 380 mV off at the end of a 1.28 us wait.
     - blocks cold_start
     - A kit-transistor switch across the filter resistor, closed while ``byp`` is high (from
       en to the end of the bias wait); ``byp`` is a port of the bias cell driven by the logic.
     - ``benches/bias.sp`` (``make bias CORNER=...``): start-up from a 10 us supply ramp,
       vbp_err_mv at the end of the 64-cycle wait, run at every corner; figures in the README.
   * - DR-7
     - The plain beta multiplier rises 0.25-0.32 %/C, so the ramp drift outruns tracking.
     - blocks the ramp rows
     - A falling-with-temperature leg in the bias; alpha_t = 2, rho_t = 1/4.
     - The dco bench prints tc_pct_per_c at every point (``make dco CORNER=...``); the ramp
       rows need the model (pending).
   * - DR-8
     - sigma_det = 5 ps contradicts the ring budget; the tracking bandwidth is lower than
       planned.
     - costs the stretch
     - u about 35 ppm, alpha_t = 2, rho_t = 1/4; the model solves sigma_det self-consistently.
     - Model bench: sigma_det solved self-consistently from the ISF and ``.noise`` sources;
       bw_track_mhz and rj_ps at every corner. Not met: flicker noise of the starving current gives
       sigma_det of 65-87 ps (pending: random_jitter, bw_tracking).
   * - DR-9
     - Acquisition bandwidth mis-multiplied: 5.08 MHz, not about 4.
     - margin
     - Bandwidth from the self-consistent sigma_det, held by the row bw_acquisition.
     - Model bench bw_acq_mhz: 0.82 MHz at tt and 4.97 at ff (met); not printed at ss, where no
       self-consistent jitter exists (pending: bw_acquisition).
   * - DR-10
     - Sign-run lock rules misfire under the loop's own noise.
     - blocks ramp_unlocks, cold_start
     - Lock flag when e is unchanged for 64 cycles (amended by second review case 1 below);
       loss of lock when e moves or a run reaches 512.
     - Built: lock flag on e still for 64 cycles with eight sign changes, loss on e moving or
       512 equal signs. Logic bench case "long legal run not flagged" (a run of 334); fault_logic
       (the bound at 32) is caught by logic_failures. Seeded detector noise and ring walk in every
       model run.
   * - DR-11
     - CI time: the plan's maxima add to about 250 CPU-minutes.
     - margin
     - The loop bench measures only what its comparison needs; CI's wall time is printed.
     - ``.ci/run`` prints the wall time of the whole ``signoff run``; every loop run prints its
       CPU time (cpu_min_search, cpu_min_a, cpu_min_s, cpu_min_b), and the model bench its parts.

Second review (cases read against the plan)
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - The lock flag rises with the phase nanoseconds off. After a zero-phase restart with the
       0.3 % residual the plan allows, the sign path removes only 0.35 ps a cycle of slope; e,
       the phase rounded to whole 20 ns periods, does not move, so "e unchanged for 64 cycles"
       raises the flag. A cycle iteration of the plan's rules (sign path alpha = 4, rho = 1/2,
       u = 35 ppm, no noise; not the product logic) gave the flag at cycle 63 with the phase
       2.98 ns off and the frequency 0.178 % off, a peak of 4.77 ns, and a longest run of 329
       equal signs, under the 512 that mean loss of lock. The case holds for the plan.
     - blocks cold_start (the row would pass without phase lock)
     - The lock flag needs e unchanged for 64 cycles and at least eight changes of the
       detector's sign within that window; cold_start is timed to that flag.
     - Built (``rtl/pll_ctrl.sv``). Model cold_start is timed to the flag; the logic bench's
       cold starts are too. The transistor loop counts a cycle as locked only with the flag high.
   * - R2-2
     - The hop step is measured against the home word of the slip correction, up to 86 LSB
       off, so the first hop after lock preloads about 60 LSB wrong.
     - blocks ramp_phase
     - The neighbour's word is stored; the step is formed from it and the settled home word
       after phase lock, before drift tracking is enabled.
     - Built: the neighbour word by two-point timing, the step formed after the first lock.
       Every logic-bench cold start runs it; the model's ramp starts from a cold start.
   * - R2-3
     - A step derived across a bank carry (15/16) is off by about 20 LSB at 0.2 % mismatch,
       and the model's band table has no mismatch.
     - blocks ramp_phase
     - A correction per carry level, learned at each hop and loadable; the first crossing of
       an unlearned carry must hold too.
     - Partly built: per-carry-level steps, loadable through the step register, but a level the
       calibration did not measure takes the measured level's step. The model's ramp on seeded
       mismatch tables loses lock at tt and ss (pending: logic_drift_tracking).
   * - R2-4
     - A hop grounds a third of each node's capacitance; the floating plates' charge and the
       band-bit skew kick the phase by tens of ps, which no bench measures.
     - blocks ramp_phase
     - The kick is measured on the transistor dco at several ring phases with the logic's bit
       skew, and the worst is added to every hop in the model.
     - ``benches/hop.sp`` in the model bench: the worst kick over eight hops across a carry
       with the logic's bit skew is 100-249 ps, always an advance, and the model adds it to every
       hop. Not met in the ramp (pending: dco_hop_kick, ramp_phase).

Review of the first loop (RV-1 to RV-7)
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV-1
     - The fine DAC's 1023/1024 step over six mismatch seeds spread +7.1 to -24.7 LSB.
     - blocks ramp_phase, ramp_unlocks
     - Unit area, overdrive and switches sized for +-5 LSB at 3 sigma at every major carry
       (amended by RV2-4), gate nodes bypassed with the bias filter.
     - ``benches/dac.sp``, own row dac_carry, 30 seeded samples at tt: 3.77 LSB at 3 sigma (met);
       fault_circuit (bit 10 one upper unit short) is caught by it. Open: the vfh sink's headroom
       at 1.71 V cold (pending: dac_vfh_sink).
   * - RV-2
     - The starving devices are in triode for most of the cycle at ss, 1.71 V, so the supply
       sets the stage current.
     - costs model fit, period_jitter
     - Starving devices 3-4 times wider at the same length, saturated with 150 mV to spare.
     - The dco bench prints pushing_pct_per_v at the loop's code and sat_margin_mv at 12
       points. Own row starving_headroom: -244 to -371 mV at 1.71 V, not met after two attempts
       (pending).
   * - RV-3
     - The bottom-plate keepers load the small plates when hot: overlap 17.4 % and 20.9 %,
       gaps at ff 125 C, one inverted band step.
     - blocks band_overlap
     - A keeper whose conductance is negligible against the plate's reactance at every corner.
     - Keepers are followers from bandb with the gate at vbn. ``dco`` bench at the 12 points:
       band_overlap 31.1-65.8 %, no inverted band step (run with ``signoff sim``, schematic).
   * - RV-4
     - ``div`` and ``divb`` are unequally loaded in the loop; the skew is 4.8 ps of 5 at ss
       -40 C.
     - costs the detector's offset
     - A matching dummy input on ``divb``; the divider bench loads as in the loop.
     - Dummy buf_2 on divb in ``spice/pll_analog.spice``; the div bench loads as in the loop.
       Own rows div_skew (-4.9 to +4.7 ps, both temperature ends, every corner) and bbpd_offset
       (-8.7 to +6.8 ps at the corner temperatures). Run.
   * - RV-5
     - ``make loop N=08`` passed the check by octal arithmetic; ``N=020`` read as 16.
     - bad input
     - The Makefile compares the decimal string before anything is built.
     - ``tests/test_make_args.py`` (N = 08, 020, 23, 13, abc, empty, 20x, -20; CORNER = nokit
       for loop, dco and bias): the message, and no file written. Run in pytest.
   * - RV-6
     - The loop bench costs more than its result: 40 CPU-minutes for run A, 37 of 151 cycles
       locked with the acquisition integral at 1/4.
     - blocks lock_typical, lock_corners
     - Acquisition integral gain 1/8, the preset found on the loop's own supply and loads, run
       A as long as settling plus 40 cycles, the jitter run 10 cycles; each run's CPU time
       printed.
     - Run S (60 ps step in the tracking gear, 60 cycles), run B's preset from a T/200 code
       point, run A with 95 tracking cycles and seeded reference jitter so the lock flag can rise
       (tt: flag at cycle 108, 68 locked cycles at the end, 45.7 CPU-minutes, design run); run L
       in place of run A at ss and ff (100 and 136 locked cycles, 2.0 CPU-minutes); every run
       prints its CPU time. Run A alone exceeds 30 CPU-minutes, so it runs at tt only.
   * - RV-7
     - Every schematic was written by a Python generator, so an edit in xschem was lost.
     - style, maintenance
     - The ``.sch`` files are the sources; the generators and their byte test are gone.
     - No generator is left; every source file opens with one ruled banner.

Review of the revised plan (RV2-1 to RV2-5)
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV2-1
     - A search that ends 0.16 % off waits 312 cycles for the first slip, and the sign path
       then swings for about 1,050 cycles.
     - blocks cold_start
     - Two-point slip timing with the word held at +-300 LSB, interpolated; the sign path gets
       20 LSB or less.
     - Logic bench cold starts (two rounds of two-point timing; the home word within 2 LSB).
       Run.
   * - RV2-2
     - A constant fine LSB in the slip conversion leaves the neighbour word 12-26 LSB off.
     - blocks ramp_phase
     - The same two-point timing, which cancels the LSB's spread.
     - The neighbour word by the same timing (logic bench cold starts). Run.
   * - RV2-3
     - The first crossing of an unlearned carry peaks at about 360 ps with 20 LSB of error.
     - blocks ramp_phase
     - No step is extrapolated across a carry; reachable steps are measured before use.
     - Not met: an unlearned carry level takes the measured level's step (pending:
       logic_drift_tracking).
   * - RV2-4
     - +-2 LSB at 3 sigma for the DAC carries costs about 100 pF of gate on ``vfh``.
     - blocks cold_start
     - +-5 LSB at 3 sigma; the DAC gates bypassed with the bias filter and held to 1 mV.
     - +-5 LSB at 3 sigma met with about 30 pF on vfh (dac bench, 3.77 LSB). The 1 mV settling
       of the DAC gates by the end of the bias wait is not benched (pending: dac_gate_settling).
   * - RV2-5
     - The plan's loop bench is 90-100 CPU-minutes a corner.
     - blocks the lock rows, CI's cap
     - The loop bench's runs as short as their figures need, in parallel, each run's CPU time
       printed.
     - ``loop`` bench prints cpu_min_search, cpu_min_a, cpu_min_s and cpu_min_b; ``.ci/run``
       prints the wall time of the whole ``signoff run``.

Findings of the model and the loop bench
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M-1
     - Flicker noise of the starving current (the bias core and the dco's mirror diode) sets
       L(1 MHz) at -86 dBc/Hz, against the ring's own -97, and a detector jitter of 65-87 ps.
     - blocks random_jitter, bw_tracking
     - Larger mirror and bias devices, filtering on vn (not done).
     - Model bench rj_ps and bw_track_mhz with the contributions from ``benches/noise.sp``.
   * - M-2
     - In the loop the oscillator at the preset runs off the code search's frequency: -60 to
       +450 ppm on the earlier cells (the bias bypass opening kicks the filter, and the
       reference and divider switching move the ring), 0.41 % and 0.57 % slow at tt and ss on
       the cells of the last CI run (codes 0 at the operating point and the register block's
       reset band on the pins for the first clocks, and the follower keepers' slow release of
       an off plate).
     - blocks lock_typical, lock_corners, model_match
     - The co-simulation wrapper holds the presets on the band and fine pins until its writes
       are done, so no plate is switched on and off at the start, and the loop decks hold all
       three ring nodes low for the operating point, so no off plate starts below its keeper's
       level (the plate creep of M-4 that the product's bias wait hides). The model takes the
       frequency run S measures before its step.
     - ``loop`` bench runs A and S at tt, run S at every corner (pending: loop_preset_offset).
   * - M-4
     - An off plate's level depends on its history: the follower keeper only lifts a plate, so
       a released plate creeps up over microseconds (0.47 % slow 25 ns after a 40 ns on-time,
       0.28 % slow 1.2 us later), and with fixed codes the ring drifts +0.11 % over 1.3 us
       (design runs at tt, band 15 fine 981).
     - costs lock_typical, the hops of drift tracking
     - A plate level set at each dip whatever came before. A bleed on every plate set it within
       about 400 ns at tt but took the bank's range and overlap at ss (f_max 1.072 GHz, overlap
       -4.7 % at -40 C 1.71 V); ten times weaker still 1.098 GHz and 5.5 %. Not adopted.
     - ``dco`` bench at ss (``signoff sim``, -40 C 1.71 V and 125 C); design runs of the ring
       with the loop's start-up codes; the ``plate`` bench (pending: plate_history).
   * - M-3
     - Without device noise the transistor loop changes sign a few times in 50 locked cycles,
       so the lock rule's eight changes in 64 cycles never hold.
     - blocks lock_typical, lock_corners
     - Seeded reference jitter of 3.6 ps in run A, and a run long enough for the flag to rise
       and hold 40 cycles after the phase has come in.
     - ``loop`` bench run A at tt, run L at ss and ff.
   * - M-5
     - Run A takes 42-52 CPU-minutes a corner, over the specification's 30, and the whole
       sign-off over 75 minutes of wall time with run A at all three corners.
     - blocks CI's time
     - The specification's two runs away from tt: run L, the settling run on run A's deck with
       the oscillator (d_osc about the code search's frequency and gain at the preset) and the
       divider (a counter with the transistor divider's ck-to-div delay, measured at the corner)
       behavioural, and run B on transistors for the count and sign.
     - ``loop`` bench run L at ss and ff (about 2-3 CPU-minutes), run B at every corner.

Review of the loop at every corner (RV3-10, RV3-11, RV3-13)
------------------------------------------------------------

Three findings of that review are repaired in the benches, the Makefile and CI; the others
(RV3-1 to RV3-9 and RV3-12) need the cells, the logic or the model and stand open with the
rows they block in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV3-10
     - The transistor loop started off the code search's frequency and drifted (ss: run S 202
       ppm fast at fine 404, then -156 ppm/us), and run L's oscillator was fitted to constants
       (DAC delay 200 ps, pin load 10 fF) and to the search's frequency.
     - blocks model_match; weakens lock_corners
     - The loop decks start from an operating point with the bias released and settled: the
       co-simulation wrapper keeps byp low (``BIAS_SETTLED``), so the filter switch is never
       closed and opened again. The code points run as the ring runs in the loop (divider
       released and read over N periods, the reference on the receiver and detector, the
       logic's drivers through a 15 fF route on every pin). A fit point in the same bench
       steps the fine code by 64 LSB and gives the gain, the DAC's delay (crossing of the
       phase lines) and the pins' charge; run L takes those and the frequency at fixed code
       that run S measures. Run L first repeats run S with the same presets, step and logic;
       its count starts whole ring periods later or earlier, so that its first divided edge
       lies on the side of R1 on which the div cell's came, and probes of two comparisons move
       its step by what the last one missed until it starts on run S's own first phase error
       (six probes at most); the whole repeat then runs once on the last probe's step. The 26 nets from the logic to the cells carry the 15 fF route estimate at the
       pins.
     - ``loop`` bench at every corner prints start_error_ppm, drift_ppm_per_us,
       fixed_code_worst_ppm, l_vs_s_ps (first ten cycles), l_vs_s_cycles (cycles on run S's
       codes), l_vs_s_start_ps and the gaps beyond; run L's lock figures count only where the
       repeat holds run S's codes for ten cycles within 5 ps. Clean-clone CI of 1f79f14
       (2026-12-22): 3.25 / 2.76 / 2.48 ps, codes held 41 / 28 / 34 cycles, starts -0.07 /
       -0.34 / +0.02 ps from run S's, lock_cycles 123 / 111 / 128. Not met: the ring at fixed
       code still starts +21.7 / -11.9 / +36.5 ppm off the code points' figure and drifts
       +19.8 / -5.0 / -44.0 ppm/us (same run; pending: loop_start_drift).
   * - RV3-11
     - lock_cycles was the run's length less the flag's rise, and run L was lengthened until
       the count passed.
     - misreads lock_typical, lock_corners
     - Runs of fixed length, the same at every corner: run S 40 cycles, run B 11, run L 80
       acquisition updates and 150 tracking cycles. The bench prints the settling cycle
       (within +-50 ps to the end), the limit cycle's peak-to-peak over the last 64 cycles,
       the flag's cycle and lock_cycles; ``doc/plots/lock.png`` draws the flag and the window.
     - ``loop`` bench at every corner; ``make loop`` and ``make plots`` for the plot.
   * - RV3-13
     - CI spent 305-415 CPU-minutes, and benches started several simulations at once where
       signoff counts one core.
     - blocks every landing on a smaller machine
     - Every bench runs one simulation at a time under sign-off. The two runs stand in at
       every corner, tt included; run A is the main job ``make loop``. Run B at T/100 (at tt
       0.99 ps against 0.94 ps at T/200). The code search sweeps three bands in one transient
       and ends on the fit point; a code point stops once its N periods are read. The div and
       bbpd sign-off decks read their rows alone; their sweeps are ``make div_sweep`` and
       ``make bbpd_sweep``. The dco bench fits the bands between simulated ones; the model
       bench's point runs take their step from a probe of band 0, and its ISF and hop runs end
       after their last kick. The model's planted fault aims at the DAC's own row
       (dac_lsb_share), so the faults rerun one operating-point deck, not a model bench. The
       logic counts the bias wait in clocks, so the reference runs at 8 ns a period until the
       release and the first comparison comes at 71 ns (125 ns before); time steps are a share
       of the loop's own period; short probes find the start of run L's repeat, which then runs
       once; runs with the same presets share one build of the logic.
     - ``.ci/run`` prints the wall time and the CPU time of the whole ``signoff run`` and the
       sum of the benches' printed cpu_min. Clean-clone CI of 8d654e7 (2026-12-21, 8 cores):
       92.2 min and 321.6 CPU-minutes, the loop bench 47.5-55.3 CPU-minutes a corner; of
       deb8328 (model fault at tt): 85.6 min and 332.8 CPU-minutes; of 1f79f14 (2026-12-22):
       46.6 min and 254.9 CPU-minutes, the loop bench 39.5-45.8 a corner, the faults 41 s; of
       23500bf (same decks): 44.2 min and 224.5 CPU-minutes. Met in one of the two runs only,
       within the machine's run-to-run spread. The CI of 72319ec (same cells, changed logic and
       benches) took 19.1 min and 96.2 CPU-minutes, `.ci/run` 1173 s, and the CI of 4ba02bb the
       same day 21.4 min and 91.2 CPU-minutes: met with margin, so the pending row went.

The other findings of that review need the cells, the logic or the model; none is mended yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV3-1
     - The shared mirror devices of the starving current and the bias core carry flicker 13 dB
       above the ring stages' own; XMND alone is 47 % of the current noise at 1 MHz.
     - blocks random_jitter, bw_tracking_typical
     - Open: larger shared devices or a filtered bias core, no filter on vn. The model bench
       now prints the noise table by group in dBc/Hz at 1 MHz (pn_stages_dbc, pn_mirror_dbc,
       pn_bias_dbc, pn_dac_dbc, pn_rest_dbc), and its bookkeeping check fails a run whose
       devices miss the total by more than 0.1 % (it had counted resistors three times).
     - Design runs (not CI), today's cells: mirror -87.5, stages -97.5, bias -94.7, DAC
       -108.6 dBc/Hz at tt; -88.1, -96.1, -97.4, -111.1 at ss; -87.2, -99.1, -92.3, -109.2 at
       ff. random_jitter 87.7 ps and
       bw_tracking_typical 0.109 MHz (model bench, clean-clone CI of 8d654e7) stand in
       signoff/pending.
   * - RV3-2
     - The tracking gear's integral zero sits at its crossover, so its damping and bandwidth
       collapse as the noise rises.
     - blocks random_jitter, bw_tracking
     - Built in part: reset gains from the model's noise analysis and cold starts (failures).
     - Model bench: rj_ps met at tt; bw_tracking over its bounds at tt and ff (pending).
   * - RV3-3
     - The model's oscillator is fitted from one swept band, which makes the ss figures
       artefacts.
     - blocks every ss model row
     - Built (``model/fit.py``): the fine span is measured at band 0 and at the bands that hold
       0.7, 1.0 and 1.1 GHz at -40, 27 and 125 C, with the next band's top for the overlap of
       each pair at the corner temperature and of the 1.0 GHz pair elsewhere; one point run a
       fine code, since the DAC settles over tens of nanoseconds after a step. The bands are
       placed by a first fit (at the other temperatures scaled by band 0's shift), and a band
       that turns out not to hold its target is measured again. The other temperatures refit
       the bank's scale and power as well. The bench fails when the fit's fine LSB at a
       measured span, or a measured pair's overlap (in points of the span), is more than 10 %
       off.
     - Model bench prints fit_error_pct and writes ``fit_errors.csv``; pytest
       (``tests/test_fit.py``). Design runs (not CI): 7.5 % at tt (overlap 16/17 at 125 C),
       3.6 % at ss (fine LSB at band 0, 125 C), 4.1 % at ff. Not met: the bench's CPU, whose
       point runs take 9.9 / 8.1 / 11.7 CPU-minutes at tt / ss / ff against 7.0 / 5.2 before
       on the same loaded machine (whole bench 20.8 / 19.5 / 22.9 against 22.2 / 16.7).
   * - RV3-4
     - The time-domain runs read a walk derived from the loop they drive.
     - blocks cold_start, the ramp rows
     - Built in the model (``model/noise.py`` RingNoise, ``model/plant.py``): every cold start
       and ramp draws the free-running ring's seeded time deviation from its spectrum by source
       (flicker included) on its own seed stream; walk_ps is gone. The transistor loop's runs
       still carry white reference jitter (``benches/loop.py`` not changed).
     - Model bench prints ring_step_ps and pn_total_dbc; pytest (``tests/test_noise.py``,
       ``tests/test_model_plant.py``). Design runs (not CI): cold_start 14.4 / 18.3 / 17.1 us
       at tt / ss / ff; the ramp rows still fail (RV3-5), at ff by 470 ps of phase.
   * - RV3-5
     - The drift hop reuses one step for every carry level, scaled by a reset constant.
     - blocks ramp_unlocks, ramp_phase, gear_excursion
     - Built in part (``rtl/pll_ctrl.sv``, ``model/ctrl.py``): steps kept by carry level and
       direction in fine LSB at the hop word, both directions of the calibration's pair carried
       there through the base current, each relearned after a hop from two settled windows
       carried to the hop at the drift rate. A level the calibration did not measure takes the
       last measured step scaled by the typical fit's level steps.
     - Model bench ramps across level 0 and the worst carry (clean-clone CI of 72319ec): worst
       preload 129 / 221 / 57 LSB at tt / ss / ff, all at first
       crossings of unmeasured levels; logic bench ramp cases miss (pending:
       ramp_preload_error_lsb, logic_failures, the ramp rows).
   * - RV3-6
     - The gear-shift row scores the hops' shifts.
     - misreads gear_excursion
     - Built: every shift labelled with its cause in the trace, the worst's cause printed
       (gear_excursion_cause).
     - Model bench, CI of 72319ec: the worst shift is a drift hop's at every corner (0.47 / 0.66 /
       0.25 %); pending row gear_excursion.
   * - RV3-7
     - A two-point measurement that times out is taken as the zero.
     - blocks cold_start at ss
     - Built in part: a point clamped at a rail with no slip is taken as half its bound inside.
       Taking every timed-out point so slowed cold starts at ss (doc/failures.md).
     - Logic bench case zero_near_rail: home word 50 against 50; passes.
   * - RV3-8
     - Calibration overruns its time (14.1-14.5 us against the plan's 8.8).
     - blocks cold_start
     - Built in part: 600 LSB offset, a bracketing first round final, the neighbour centred
       600 LSB from home; boosted acquisition after calibration (doc/failures.md).
     - Model bench, 30 seeds: cal_cycles 325 / 624 / 326, cold_start 8.50 / 17.04 / 15.42 us.
       Pending: calibration_time.
   * - RV3-9
     - The band bank's off plates remember their history by 50-130 LSB.
     - blocks the ramp rows, model_match's settled start
     - Open: an off plate held from both sides. Tried in design runs and not adopted
       (doc/failures.md): keepers with bleeds (range lost); the switch gates held at a replica's
       level as the bleed (a shared level kicked the ring at every clear; a level a bit left the
       cleared switch partly on, hop kicks up to 238 ps); a bleed NMOS on every plate at a level
       no driver moves (history within 1.3 LSB, but the loop bench's fit point read the fine
       path's delay 2.29 ns at ss against its 2 ns bound).
     - ``plate`` bench, the project's row plate_history (at most 3 LSB): band 15 reached from
       band 16 and from band 14, read 0.1 and 1 us after each step: 15.2 / 22.8 / 10.0 LSB at tt / ss / ff with the keepers
       (clean-clone CI of a3c744e). Pending rows
       plate_history and loop_start_drift.
   * - RV3-12
     - The starving-headroom row measures the triode tail, not the mid-rail crossing.
     - misreads starving_headroom
     - Open: the margin read at the mid-rail crossing; wider starving devices with the diodes
       scaled alike.
     - The bench's present reading is -245 to -348 mV (dco bench, clean-clone CI of 1f79f14).
       Read at each stage output's mid-rail crossing in design runs (not yet in the bench):
       -63 to +108 mV at the six points, the PMOS the worse; three times wider devices with the
       diodes scaled alike lost the overlap at ss 125 C (doc/failures.md). Pending:
       starving_headroom.

Review before the calibration, oscillator and layout work (RV4-1 to RV4-10)
----------------------------------------------------------------------------

Four readers took the specification, the plan and the landed project: the calibration and drift
logic, the oscillator's speed once drawn and its output's duty, the project as a new user meets
it, and the block benches at the corner crossings. The table gives each finding and where it
stands in this tree.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV4-1
     - A rail hop that repeats only the home point keeps the old band's neighbour word, so the
       first drift hop preloads 3 LSB where about 1,870 are needed.
     - blocks cold_start, the ramp rows
     - Built: a rail hop that lands on the measured neighbour takes its stored word as the home
       estimate (second round only) and times the band beyond it; steps are then formed from
       the new pair.
     - Logic bench case rail_hop_then_drift_hop: listed miss (the next band's step exceeds the
       fine range on its plant, so no drift hop is taken and lock is lost in the ramp).
   * - RV4-2
     - Set before clear done by the logic holds the OR code for a reference period.
     - blocks ramp_phase
     - Built: the logic changes the band in one refb edge, and each of the dco's band drivers
       sets its bank bit at once and clears it late (bsw = band OR delayed band). At the switch
       gates the OR code stands 0.37-0.42 ns at tt and 0.47-0.54 ns at ss (31/32, design runs).
     - Hop bench at every carry level, both ways, in the model bench: worst 50 / 68 / 58 ps at
       tt / ss / ff against 50 (sign-off run of d2be045); the old drivers kicked up to 276 / 294 ps (design runs).
       Pending: dco_hop_kick.
   * - RV4-3
     - A hop step moves 15-19 % over temperature, so a step relearned one hop earlier is 40-80
       LSB off.
     - blocks ramp_unlocks, ramp_phase
     - Built in the logic: a slope a level times the thermometer, reset from the typical fit
       and learned from successive measurements. The dco bench prints every level's step at both
       temperature ends: +7 to +22 % at level 0 and -4 to -14 % at level 5 (sign-off run of d2be045). The model
       bench's fit at tt holds the DAC's gain within 2 % over temperature, while bit 0's weight
       over the fixed node capacitance grows 17.6 %; that cause is not changed (pending:
       dco_step_temperature).
     - Model bench ramp_preload_error_lsb (a project row, at most 6 LSB): 71 / 289 / 46 LSB
       (model bench of the clean-clone CI of 5a82cbb); the first level-0 hop at tt after a level-0 calibration preloaded within 2.1 LSB
       on the earlier cell (design run, seed 11).
   * - RV4-4
     - An override written in lock lets the loop run blind, and it never relocks.
     - a mode change that loses lock
     - Built: no updates while the override is set; its release reloads band and integrator
       from the override values after a zero-phase restart; a loss whose word then rails for 16
       updates goes back to calibration.
     - Logic bench case override_in_lock: passes (relock after the release, word within 8 LSB).
   * - RV4-5
     - Drift during the relearning gap is counted as step.
     - weakens ramp_preload_error_lsb
     - Built: both windows carried to the hop at the drift rate since the last reference.
     - Model ramp at tt, seed 11: relearned 371 against 373 LSB (design run).
   * - RV4-6
     - The drawn ring will miss range_high by 16-27 %.
     - blocks range_high after extraction
     - Built on the schematic: 25 fF of estimated extraction load on each ring node, the
       inverting pair and the bank switches folded (one switch a bit, drains shared in pairs),
       1 x 1.42 um units, the starving current 10:1 (NMOS 9 units). The layout is not drawn.
     - dco bench at 12 points (sign-off run of d2be045): f_max at least 1.171 GHz (ss -40 C 1.71 V), f_min at most
       0.662 GHz (ff 125 C 1.89 V), least overlap 40.4 %.
   * - RV4-7
     - The output's duty cycle is 59.6 % with no mismatch.
     - blocks duty_corners, duty_mismatch, duty_mismatch_slow
     - Built: the duty bench (bias, dco, obuf into 100 fF at 1.1 GHz); the tap stages at P/N 3
       and the pass gate at P 3 N 0.5, obuf's first stages wider, and the ring node centred by
       PMOS starving devices 1.3 times the diode's width.
     - Duty bench (sign-off run of d2be045): 49.5 / 48.4 / 49.8 % at tt / ss / ff; 46.3 to 52.6 % at 3 sigma over
       30 samples at tt. At ss 30 samples read 44.19 % at mean - 3 sigma (duty_mismatch_slow,
       pending): the tap's mismatch. A restorer NMOS of 1.1 um met it but moved the loop bench's
       lock rows (doc/failures.md).
   * - RV4-8
     - A drawn bank loses its binary weights to plate-route parasitics.
     - weakens band_overlap
     - On the schematic each bit's switch is one finger a unit with drains shared in pairs, so
       its junction scales with its weight above bit 0 (bit 0's single finger keeps a whole
       drain). The route parasitics belong to the layout, not drawn.
     - Not run on a layout.
   * - RV4-9
     - Figures and documents out of step with the runs; a ramp with no hop prints a preload
       error of 0; run B's count and sign errors judged by no row; the lock runs' dither sized
       from -92 dBc/Hz.
     - misleads every reader
     - Built: the model bench prints no figure it did not measure; run B's count and sign are
       the project row loop_count_sign; the lock runs' dither is each corner's ring step from
       the model bench; the cold-start and ramp plots are remade by ``make model`` and name their
       run.
     - Clean-clone CI of 72319ec: loop_count_sign 0 / 0 / 0, dither 7.17 / 6.48 / 7.91 ps,
       lock_cycles 127 / 107 / 126; the plots name their run on the image.
   * - RV4-10
     - model_match is scored in whole cycles on a start borrowed from run S.
     - weakens model_match
     - Built: the model starts from the code search's figures and is scored on the phase
       trajectory (interpolated crossing and settling, RMS over the settling window); the
       borrowed start is printed beside it.
     - Loop bench, clean-clone CI of 72319ec: model_error_pct 9.39 / 6.76 / 9.39 % from the
       block figures, 2.09 / 7.12 / 5.89 % from run S's own start.
