ashbang loop on behavioural blocks at typical: PI bang-bang filter, gear shift, lock
* The logic (rtl/pll_ctrl.sv, in d_cosim as ./pll_cosim.so) closes the loop around a behavioural
* DCO, divider and detector, to settle its arithmetic, signs and timing before the transistor
* cells go in. Real here: the rx cell (reference through 50 ohm and 1 pF), the logic's interface
* (spice/logic_if.spice: sky130_fd_sc_hd__buf_2 on every logic pin, the dfxtp_1 release flop).
* Behavioural: DCO f = f0*(1 + u*(fine - fine0)) (XSPICE d_osc), divider N = 20 with a
* zero-phase restart (XSPICE flops: Johnson divide-by-10 and a toggle), detector (XSPICE d_dff
* clocked by ref, sampling div: q = 1 when the divided edge came first, DCO fast).
* The presets are build parameters of pll_cosim.so: benches/loop_behav.sh reads them from the
* preset .param lines below and builds the library before running this deck. Needs
* build/cells/rx.spice (tools/netlist.sh cells/rx.sch).
* Initial phase error: the divider counts the first DCO edge after its release as the first of N,
* so its first edge comes N-1 to N DCO periods after the release and err0 (divided edge minus
* reference edge at the first comparison) lies between t_rel + t_div - 1/f and t_rel + t_div,
* about -650 to +350 ps here (t_rel: ref to the release flop's Q). dco_ph0 picks it: -108
* degrees gave -299 ps (divided edge early, DCO read as fast) against a DCO 3 LSB slow, so the
* phase and the frequency error first pull the code opposite ways. The run prints err0_ps.
* Output (run folder): loop_behav.txt, one line per divided edge: cycle, t_ref, t_div, the phase
* error t_div - t_ref in ps (measured as a difference, full precision), the fine code and gear
* (in volts) in the second half of the cycle before.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/logic_if.spice

* presets (built into pll_cosim.so by loop_behav.sh): fine 1021 = 3 LSB (105 ppm) slow
.param preset_fine=1021 preset_int=261376 preset_band=0 n_set=20 bias_wait=8 shift_at=120
.param alpha1=2 rho1=1 alpha2=1 rho2=2
* reference
.param tper=20n trf=200p tdel=5n trst=30n tstop=6.2u
* behavioural blocks, to be refitted to the transistor block benches
.param f0=1.0e9 fine0=1024 u=35e-6     $ dco: frequency at fine0, fine LSB as a share
.param t_dac=200p                      $ dco: fine DAC settling (first order)
.param t_div=100p                      $ div: ck rising to div rising
.param t_pd=150p                       $ bbpd: clk rising to q
.param c_pin=10f c_clk=10f             $ cell input loads: logic pins; bbpd clk on ref
.param dco_ph0=-108                    $ dco phase at t = 0, degrees: err0 about -300 ps

vsup vdd 0 {vdd}

* ---------------------------------------------------------------- reference and receiver
vsrc src 0 PULSE(0 {vdd} {tdel} {trf} {trf} {tper/2-trf} {tper})
rsrc src in 50
cpin in 0 1p
xrx vdd 0 in ref refb rx
cclk ref 0 {c_clk}

* chip reset: released between two logic clock edges
vrst rsts 0 PWL(0 0 {trst} 0 {trst+trf} {vdd})
rrst rsts rst_n 50

* ---------------------------------------------------------------- logic
xlogic vdd 0 rst_n refb ref q div en byp
+ band5 band4 band3 band2 band1 band0
+ fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ n4 n3 n2 n1 n0 rst gear pll_logic
* cell input loads on the logic's outputs (dco: en band fine; bias: en byp; div: n)
cen en 0 {2*c_pin}
cbyp byp 0 {c_pin}
cb5 band5 0 {c_pin}
cb4 band4 0 {c_pin}
cb3 band3 0 {c_pin}
cb2 band2 0 {c_pin}
cb1 band1 0 {c_pin}
cb0 band0 0 {c_pin}
cf10 fine10 0 {c_pin}
cf9 fine9 0 {c_pin}
cf8 fine8 0 {c_pin}
cf7 fine7 0 {c_pin}
cf6 fine6 0 {c_pin}
cf5 fine5 0 {c_pin}
cf4 fine4 0 {c_pin}
cf3 fine3 0 {c_pin}
cf2 fine2 0 {c_pin}
cf1 fine1 0 {c_pin}
cf0 fine0 0 {c_pin}
cn4 n4 0 {c_pin}
cn3 n3 0 {c_pin}
cn2 n2 0 {c_pin}
cn1 n1 0 {c_pin}
cn0 n0 0 {c_pin}
crst rst 0 {c_pin}
cgear gear 0 {c_pin}

* ---------------------------------------------------------------- behavioural DCO
* The fine DAC: the buffered bits weighted by 2^k, in LSB; first-order settling t_dac.
bdac fsum 0 V = (1024*v(fine10) + 512*v(fine9) + 256*v(fine8) + 128*v(fine7) + 64*v(fine6)
+ + 32*v(fine5) + 16*v(fine4) + 8*v(fine3) + 4*v(fine2) + 2*v(fine1) + v(fine0))/{vdd}
rdac fsum fctl 1k
cdac fctl 0 {t_dac/1k}
adco fctl dco dco_model
.model dco_model d_osc(cntl_array=[0 2047] freq_array=[{f0*(1-u*fine0)} {f0*(1+u*(2047-fine0))}]
+ duty_cycle=0.5 init_phase={dco_ph0} rise_delay=1e-12 fall_delay=1e-12)

* ---------------------------------------------------------------- behavioural divider, N = 20
* rst (from the release flop) holds every flop. After the release: a Johnson counter (5 flops,
* 10 states) marks every 10th DCO edge (tc); the first mark only clears `first`; each later one
* toggles div, so div rises 20 DCO periods after the release and every 20 after that.
arst [rst] [rst_d] adc_model
aj0 j4n dco null rst_d j0 null ff_fast
aj1 j0 dco null rst_d j1 null ff_fast
aj2 j1 dco null rst_d j2 null ff_fast
aj3 j2 dco null rst_d j3 j3n ff_fast
aj4 j3 dco null rst_d j4 j4n ff_fast
atc [j4 j3n] ntc nand_fast
afd [first ntc] first_d and_fast
afs first_d dco rst_d null first null ff_fast
att [ntc first] tgl nor_fast
adv tgl dco null rst_d div_d null tff_div
.model ff_fast d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model tff_div d_tff(clk_delay={t_div} set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model nand_fast d_nand(rise_delay=5p fall_delay=5p)
.model and_fast d_and(rise_delay=5p fall_delay=5p)
.model nor_fast d_nor(rise_delay=5p fall_delay=5p)
.model adc_model adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
* div at the detector input (analog, for the logic's input load and the edge times): 2 ps
* edges, so it crosses vdd/2 1 ps after the divider's event
adiv [div_d] [div] dac_div
.model dac_div dac_bridge(out_low=0 out_high={vdd} t_rise=2p t_fall=2p)

* ---------------------------------------------------------------- behavioural detector
aref [ref] [ref_d] adc_model
apd div_d ref_d null null q_d null ff_pd
.model ff_pd d_dff(clk_delay={t_pd} rise_delay=1p fall_delay=1p)
aq [q_d] [q] dac_q
.model dac_q dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* the fine code as a number (observation)
bcode code 0 V = (1024*u(v(fine10)-{vdd/2}) + 512*u(v(fine9)-{vdd/2}) + 256*u(v(fine8)-{vdd/2})
+ + 128*u(v(fine7)-{vdd/2}) + 64*u(v(fine6)-{vdd/2}) + 32*u(v(fine5)-{vdd/2})
+ + 16*u(v(fine4)-{vdd/2}) + 8*u(v(fine3)-{vdd/2}) + 4*u(v(fine2)-{vdd/2})
+ + 2*u(v(fine1)-{vdd/2}) + u(v(fine0)-{vdd/2}))

.csparam tper={tper} tstop={tstop} u={u} shift_at={shift_at} alpha2={alpha2}

.control
set num_threads=1
* step at most 200 ps (100 a reference cycle): the DCO is event-driven (d_osc), and its periods
* came out the same at 20-400 ps steps (only a fixed offset of about step/20); the rx and the
* buffers' edges are resolved by the truncation-error control
tran 2p $&tstop 0 200p
let h = v(vdd)[0]/2
* divided edges from the first; the reference edge nearest each (after t_div - tper/2)
meas tran tdiv1 when v(div)=$&h rise=1 > /dev/null
let nk = floor((tstop - tdiv1)/tper) - 1
let t_ref = vector(nk)
let t_div = vector(nk)
let err = vector(nk)
let fine_c = vector(nk)
let gear_c = vector(nk)
let k = 0
while k < nk
  let kk = k + 1
  meas tran td when v(div)=$&h rise=$&kk > /dev/null
  let tlo = td - tper/2
  meas tran tr when v(ref)=$&h rise=1 from=$&tlo > /dev/null
  let tfc = tr - 0.1*tper
  meas tran ek trig v(ref) val=$&h td=$&tlo rise=1 targ v(div) val=$&h rise=$&kk > /dev/null
  meas tran fc find v(code) at=$&tfc > /dev/null
  meas tran gc find v(gear) at=$&tfc > /dev/null
  let t_ref[k] = tr
  let t_div[k] = td
  let err[k] = ek
  let fine_c[k] = fc
  let gear_c[k] = gc
  let k = k + 1
end
* lock_cycles: consecutive cycles at the end with |err| <= 50 ps
let lock_cycles = 0
let k = nk - 1
let run = 1
while k >= 0
  if run
    if abs(err[k]) le 50e-12
      let lock_cycles = lock_cycles + 1
    else
      let run = 0
    end
  end
  let k = k - 1
end
* the gear shift: fine just before and just after, and the frequency averaged over 8 cycles
meas tran tsh when v(gear)=$&h rise=1 > /dev/null
let tb = tsh - 1n
let ta = tsh + 2n
let tq0 = tsh - tper/2 - 1n
meas tran fpre find v(code) at=$&tb > /dev/null
meas tran fpost find v(code) at=$&ta > /dev/null
* detector signs (1 = fast) of the last acquisition update and of the shift's own update
meas tran q0 find v(q) at=$&tq0 > /dev/null
meas tran q1 find v(q) at=$&tb > /dev/null
let ksh = 0
let k = 0
while k < nk
  if t_ref[k] lt tsh
    let ksh = k
  end
  let k = k + 1
end
let m8pre = mean(fine_c[ksh-7,ksh])
let m8post = mean(fine_c[ksh+1,ksh+8])
let err0_ps = err[0]*1e12
let fine_pre_shift = fpre
let fine_post_shift = fpost
let bb_last = q0 gt h
let bb_shift = q1 gt h
* continuity: equal signs keep the word, a flip moves it by 2*2^alpha2 (up to the integral carry)
let shift_move = fpost - fpre
let shift_move_expected = (bb_last - bb_shift)*2*2^alpha2
let shift_cycle = ksh
let gear_excursion_ppm = (m8post - m8pre)*u*1e6
let err_end_ps = err[nk-1]*1e12
let err_pp_tail_ps = (vecmax(err[nk-50,nk-1]) - vecmin(err[nk-50,nk-1]))*1e12
let fine_end = fine_c[nk-1]
let cycles = nk
print err0_ps lock_cycles cycles shift_cycle fine_pre_shift fine_post_shift gear_excursion_ppm
print bb_last bb_shift shift_move shift_move_expected
print err_end_ps err_pp_tail_ps fine_end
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
set wr_singlescale
set wr_vecnames
wrdata loop_behav.txt t_ref t_div err_ps fine gear
.endc
.end
