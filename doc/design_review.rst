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
     - Not built yet: the frequency correction and the model. Model cold start at every corner,
       N = 14, 20, 22, and the logic bench case are pending (``signoff/pending``: model,
       logic_frequency_correction, logic_bench).
   * - DR-2
     - Band search by 32-cycle counts can end one band off, beyond the fine code's reach.
     - blocks cold_start
     - Band decisions by the direction of the first slip after a restart; a fine rail during
       acquisition hops one band (at most 3 hops, then cal_fail).
     - Not built yet: band search and hops (pending: logic_band_search, logic_bench, model).
   * - DR-3
     - cal_fail is blind at the ends of the band range (2^n outcomes for 2^n + 1 intervals).
     - blocks cold_start, logic bench
     - One more count on the end band with the fine code at the rail facing the target.
     - Not built yet (pending: logic_band_search, logic_bench).
   * - DR-4
     - Hop preload wrong by 30-40 LSB: the code step scales with the total current word.
     - blocks ramp_phase, ramp_unlocks
     - Steps kept as fractions of the total word, rescaled at each hop, corrected after each.
     - Not built yet (pending: logic_drift_tracking, model).
   * - DR-5
     - The transistor run can't reach the gear shift if calibration runs first.
     - blocks lock_typical
     - The transistor loop starts from preset band, fine and integrator (calibration skipped)
       and goes acquisition, gear shift, tracking.
     - ``make loop`` (``benches/loop.py``): run A at tt_27C_1v80 went through the gear shift at
       cycle 90 with the word continuous, but ended with 11 locked cycles (preset 9 LSB off);
       the bench is held out of ``signoff run`` until its run A completes there. Not covered
       yet: pending (lock_typical).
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
     - Not built yet (pending: model; rows bw_track_mhz and rj_ps).
   * - DR-9
     - Acquisition bandwidth mis-multiplied: 5.08 MHz, not about 4.
     - margin
     - Bandwidth from the self-consistent sigma_det, held by the row bw_acquisition.
     - Not built yet (pending: model).
   * - DR-10
     - Sign-run lock rules misfire under the loop's own noise.
     - blocks ramp_unlocks, cold_start
     - Lock flag when e is unchanged for 64 cycles (amended by second review case 1 below);
       loss of lock when e moves or a run reaches 512.
     - Not built yet (pending: logic_lock_detector, model, logic_bench).
   * - DR-11
     - CI time: the plan's maxima add to about 250 CPU-minutes.
     - margin
     - The loop bench measures only what its comparison needs; CI's wall time is printed.
     - ``.ci/run`` prints the wall time of the whole ``signoff run`` (``make signoff``).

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
     - Not built yet: the lock detector and the model (pending: logic_lock_detector, model,
       logic_bench, with this rule).
