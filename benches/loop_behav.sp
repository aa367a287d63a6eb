ashbang loop on behavioural blocks at typical: PI bang-bang filter, gear shift, lock
* ---------------------------------------------------------------------------------------------
* loop_behav.sp  the loop on behavioural blocks, real logic
* ---------------------------------------------------------------------------------------------
* The logic (rtl/pll_ctrl.sv, in d_cosim as ./pll_cosim.so) closes the loop around a behavioural
* DCO, divider and detector, to settle its arithmetic, signs and timing before the transistor
* cells go in. Real here: the rx cell (reference through 50 ohm and 1 pF), the logic's interface
* (spice/logic_if.spice: sky130_fd_sc_hd__buf_2 on every logic pin, the dfxtp_1 release flop),
* and the loop bench's supply network.
* The blocks are library sections of benches/loop_behav_blocks.spice (osc, divider, detector);
* benches/loop_swap.py puts one transistor cell in place of one of them (the same section
* names in benches/loop_swap_blocks.spice), with its own parameter values.
* The presets are build parameters of pll_cosim.so: benches/loop_behav.sh reads them from the
* preset .param lines below and builds the library before running this deck.
* Initial phase error: the divider counts the first DCO edge after its release as the first of N,
* so its first edge comes N-1 to N DCO periods after the release and err0 (divided edge minus
* reference edge at the first comparison) lies between t_rel + t_div - 1/f and t_rel + t_div,
* about -650 to +350 ps here (t_rel: ref to the release flop's Q). dco_ph0 picks it: -108
* degrees gave -299 ps (divided edge early, DCO read as fast) against a DCO 3 LSB slow, so the
* phase and the frequency error first pull the code opposite ways. The run prints err0_ps.
* Output (run folder): loop_behav.txt, one line per divided edge: cycle, t_ref, t_div, the phase
* error t_div - t_ref in ps (measured as a difference, full precision), the fine code and gear
* (in volts) in the second half of the cycle before, and the detector's decision (1 = fast) as
* the logic samples it.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/logic_if.spice
.lib benches/loop_behav_blocks.spice osc
.lib benches/loop_behav_blocks.spice divider
.lib benches/loop_behav_blocks.spice detector

* presets (built into pll_cosim.so by loop_behav.sh): fine 1021 = 3 LSB (105 ppm) slow
.param preset_fine=1021 preset_int=261376 preset_band=0 n_set=20 bias_wait=8 shift_at=120
.param alpha1=2 rho1=1 alpha2=1 rho2=2
* reference and run
.param tper=20n trf=200p tdel=5n trst=30n tstop=6.2u tmax=200p
.param t_rx=247p                       $ ref crossing after the source edge starts (tt)
* behavioural blocks, to be refitted to the transistor block benches
.param f0=1.0e9 fine0=1024 u=35e-6     $ osc: frequency at fine0, fine LSB as a share
.param t_dac=200p                      $ osc: fine DAC settling (first order)
.param dco_ph0=-108                    $ osc: phase at t = 0, degrees: err0 about -300 ps
.param t_div=100p t_div_edge=2p        $ divider: ck rising to div event; div, divb edges
.param t_pd=150p                       $ detector: clk rising to q
.param c_pin=10f c_clk=10f c_det=5f    $ cell input loads: logic pins, detector clk and pair

* ---------------------------------------------------------------- supply
* The supply pin through 0.5 ohm and 1 nH (package and board), with the die's 1 nF decoupling
* (0.2 ohm series), as in benches/loop.sp.
vsup vsrc 0 {vdd}
rsup vsrc vl 0.5
lsup vl vdd 1n
cdec vdd vd 1n
rdec vd 0 0.2

* ---------------------------------------------------------------- reference and receiver
vsrc src 0 PULSE(0 {vdd} {tdel} {trf} {trf} {tper/2-trf} {tper})
rsrc src in 50
cpin in 0 1p
xrx vdd 0 in ref refb rx

* chip reset: released between two logic clock edges
vrst rsts 0 PWL(0 0 {trst} 0 {trst+trf} {vdd})
rrst rsts rst_n 50

* ---------------------------------------------------------------- logic
xlogic vdd 0 rst_n refb ref q div en byp
+ band5 band4 band3 band2 band1 band0
+ fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ n4 n3 n2 n1 n0 rst gear lock pll_logic
cgear gear 0 {c_pin}

* ---------------------------------------------------------------- blocks
xosc vdd 0 en byp band5 band4 band3 band2 band1 band0
+ fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dco osc
xdiv vdd 0 dco rst n4 n3 n2 n1 n0 div divb div_d divider
xpd vdd 0 ref div divb div_d q qb detector

* divb and qb loaded as div and q are by the logic's input buf_2
xdivbd divb 0 0 vdd vdd divbd_y sky130_fd_sc_hd__buf_2
xqbd qb 0 0 vdd vdd qbd_y sky130_fd_sc_hd__buf_2

* the fine code as a number (observation)
bcode code 0 V = (1024*u(v(fine10)-{vdd/2}) + 512*u(v(fine9)-{vdd/2}) + 256*u(v(fine8)-{vdd/2})
+ + 128*u(v(fine7)-{vdd/2}) + 64*u(v(fine6)-{vdd/2}) + 32*u(v(fine5)-{vdd/2})
+ + 16*u(v(fine4)-{vdd/2}) + 8*u(v(fine3)-{vdd/2}) + 4*u(v(fine2)-{vdd/2})
+ + 2*u(v(fine1)-{vdd/2}) + u(v(fine0)-{vdd/2}))

* trtol stays at the 1 that ngspice sets for XSPICE devices. A run with a transistor cell at the
* DCO rate sets xtrtol=7 for its CPU time, the step then held by tmax.
.options method=trap klu
.csparam tper={tper} tstop={tstop} tmax={tmax} half={vdd/2} u={u} alpha2={alpha2}

.control
set num_threads=1
* tmax 200 ps (100 a reference cycle) with every block behavioural: the DCO is event-driven
* (d_osc), and its periods came out the same at 20-400 ps steps (only a fixed offset of about
* step/20); the rx and the buffers' edges are resolved by the truncation-error control. A
* transistor cell at the DCO rate wants 50 steps a DCO cycle.
save ref div q gear code rst
tran 2p $&tstop 0 $&tmax
let h = half

* ---------------------------------------------------------------- per cycle
* divided edges from the first after the release; the reference edge nearest each (after
* t_div - tper/2). Edges before the release are skipped: the release flop comes out of the
* operating point with Q low, and a transistor divider runs until the first ref edge sets it.
meas tran trel when v(rst)=$&h fall=1 > /dev/null
meas tran tdiv1 when v(div)=$&h rise=1 td=$&trel > /dev/null
let nk = floor((tstop - tdiv1)/tper) - 1
let t_ref = vector(nk)
let t_div = vector(nk)
let err = vector(nk)
let fine_c = vector(nk)
let gear_c = vector(nk)
let bb_c = vector(nk)
let k = 0
while k lt nk
  let kk = k + 1
  meas tran td when v(div)=$&h rise=$&kk td=$&trel > /dev/null
  let tlo = td - tper/2
  meas tran tr when v(ref)=$&h rise=1 from=$&tlo > /dev/null
  let tfc = tr - 0.1*tper
  meas tran ek trig v(ref) val=$&h td=$&tlo rise=1 targ v(div) val=$&h td=$&trel rise=$&kk > /dev/null
  meas tran fc find v(code) at=$&tfc > /dev/null
  meas tran gc find v(gear) at=$&tfc > /dev/null
  let tbb = tr + 0.45*tper
  meas tran bq find v(q) at=$&tbb > /dev/null
  let t_ref[k] = tr
  let t_div[k] = td
  let err[k] = ek
  let fine_c[k] = fc
  let gear_c[k] = gc
  let bb_c[k] = bq gt h
  let k = k + 1
end
let err0_ps = err[0]*1e12
let cycles = nk
print err0_ps cycles

* ---------------------------------------------------------------- lock, count, sign
* lock_cycles: consecutive cycles at the end with |err| <= 50 ps
let lock_cycles = 0
let k = nk - 1
let tail = 1
while k ge 0
  if tail
    if abs(err[k]) le 50e-12
      let lock_cycles = lock_cycles + 1
    else
      let tail = 0
    end
  end
  let k = k - 1
end
* A divided period of N +- 1 DCO periods moves the phase error by about a DCO period; the loop
* itself moves it by a few ps a cycle.
let count_errors = 0
let sign_errors = 0
let k = 1
while k lt nk
  if abs(err[k] - err[k-1]) gt 500e-12
    let count_errors = count_errors + 1
  end
  let dcode = fine_c[k] - fine_c[k-1]
  if abs(err[k-1]) gt 10e-12
    if dcode*err[k-1] lt 0
      let sign_errors = sign_errors + 1
    end
  end
  let k = k + 1
end
* the detector's threshold in the loop: the latest divided edge decided fast, the earliest slow
let fast_err_max_ps = -1e3
let slow_err_min_ps = 1e3
let k = 0
while k lt nk
  let ek_ps = err[k]*1e12
  if bb_c[k]
    if ek_ps gt fast_err_max_ps
      let fast_err_max_ps = ek_ps
    end
  else
    if ek_ps lt slow_err_min_ps
      let slow_err_min_ps = ek_ps
    end
  end
  let k = k + 1
end
print lock_cycles count_errors sign_errors fast_err_max_ps slow_err_min_ps

* ---------------------------------------------------------------- gear shift
* fine just before and just after, and the code averaged over 8 cycles on each side
let tsh = 0
meas tran tsh when v(gear)=$&h rise=1 > /dev/null
let ksh = 0
let k = 0
while k lt nk
  if t_ref[k] lt tsh
    let ksh = k
  end
  let k = k + 1
end
if tsh gt 0
  let tb = tsh - 1n
  let ta = tsh + 2n
  let tq0 = tsh - tper/2 - 1n
  meas tran fpre find v(code) at=$&tb > /dev/null
  meas tran fpost find v(code) at=$&ta > /dev/null
* detector signs (1 = fast) of the last acquisition update and of the shift's own update
  meas tran q0 find v(q) at=$&tq0 > /dev/null
  meas tran q1 find v(q) at=$&tb > /dev/null
  let fine_pre_shift = fpre
  let fine_post_shift = fpost
  let bb_last = q0 gt h
  let bb_shift = q1 gt h
* continuity: equal signs keep the word, a flip moves it by 2*2^alpha2 (up to the integral carry)
  let shift_move = fpost - fpre
  let shift_move_expected = (bb_last - bb_shift)*2*2^alpha2
  let shift_cycle = ksh
  print shift_cycle fine_pre_shift fine_post_shift bb_last bb_shift shift_move shift_move_expected
  if ksh ge 7
    if ksh + 8 lt nk
      let m8pre = mean(fine_c[ksh-7,ksh])
      let m8post = mean(fine_c[ksh+1,ksh+8])
      let gear_excursion_lsb = m8post - m8pre
      let gear_excursion_ppm = gear_excursion_lsb*u*1e6
      print gear_excursion_lsb gear_excursion_ppm
    end
  end
end

* ---------------------------------------------------------------- end of run
let err_end_ps = err[nk-1]*1e12
let fine_end = fine_c[nk-1]
print err_end_ps fine_end
if nk ge 50
  let err_pp_tail_ps = (vecmax(err[nk-50,nk-1]) - vecmin(err[nk-50,nk-1]))*1e12
  print err_pp_tail_ps
end

* per-cycle data in a plot of its own, scaled by cycle number
let cycle_k = vector(nk)
set tp = $curplot
setplot new
let cycle = {$tp}.cycle_k
setscale cycle
let t_ref = {$tp}.t_ref
let t_div = {$tp}.t_div
let err_ps = {$tp}.err*1e12
let fine = {$tp}.fine_c
let gear = {$tp}.gear_c
let bb = {$tp}.bb_c
set wr_singlescale
set wr_vecnames
wrdata loop_behav.txt t_ref t_div err_ps fine gear bb
.endc
.end
