ashbang loop settling run: oscillator and divider behavioural, fitted at the corner
* ---------------------------------------------------------------------------------------------
* loop_settle.sp  settling run, behavioural oscillator and divider
* ---------------------------------------------------------------------------------------------
* benches/loop.py writes loop_run.inc (tstop, tmax, the reference PWL, the fitted block values)
* and appends the .control block that places the phase step, as for benches/loop.sp. The
* receiver, the detector and the logic's interface stay transistors; the oscillator is d_osc
* and the divider a digital counter, so the step is set by the reference, not the ring.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/logic_if.spice
.lib benches/loop_behav_blocks.spice osc
.include loop_run.inc

* ---------------------------------------------------------------- supply: bench source impedance
vsup vsrc 0 {vdd}
rsup vsrc vl 0.5
lsup vl vdd 1n
cdec vdd vd 1n
rdec vd 0 0.2

* ---------------------------------------------------------------- reference: 50 ohm and 1 pF
rref refsrc ref_in 50
cpin ref_in 0 1p

* chip reset: released between two logic clock edges, through 50 ohm
vrst rsts 0 PWL(0 0 10n 0 10.2n {vdd})
rrst rsts rst_n 50

* ---------------------------------------------------------------- transistor cells
xrx vdd 0 ref_in ref refb rx
xpd vdd 0 ref div divb q qb bbpd
xdivbd divb 0 0 vdd vdd divbd_y sky130_fd_sc_hd__buf_2
cdivbd divbd_y 0 3f
xqbd qb 0 0 vdd vdd qbd_y sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- logic
xlogic vdd 0 rst_n refb ref q div en byp
+ band5 band4 band3 band2 band1 band0
+ fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ n4 n3 n2 n1 n0 rst gear lock pll_logic
cn4 n4 0 {c_pin}
cn3 n3 0 {c_pin}
cn2 n2 0 {c_pin}
cn1 n1 0 {c_pin}
cn0 n0 0 {c_pin}

* ---------------------------------------------------------------- oscillator
* f = f0 (1 + u (fine - fine0)), f0 and u from the code points at the corner. The fine DAC's
* first-order settling of 200 ps matches the dco bench, where the ring settles to 1e-4 within
* two periods of a step.
xosc vdd 0 en byp band5 band4 band3 band2 band1 band0
+ fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ck osc

* ---------------------------------------------------------------- divider
* N from the run (n_div), not from the n pins. The release flop comes out of the operating
* point with rst low, so the count waits for rst to have risen once, and starts on the first
* ck rising edge after rst falls, as the div cell's restart does. The latch is open only while
* ck is low, so the gated clock carries no runt edge.
* d_fdiv starting at count 1 falls at edge n_div/2 and rises at edge n_div, but starts high:
* its output counts only once it has fallen.
* t_div_gate is the div cell's ck-to-div delay less half the div edge and the 2 ps of the two
* gates before it; div and divb are ramps of the div cell's own edge (t_div_edge). t_release
* delays the count's start by whole ring periods and count_ahead starts it that many edges on,
* so the first divided edge falls on the same side of the reference edge as the div cell's did
* in run S (which ring edge the div cell counts first depends on its release setup time and the
* ring's phase, which d_osc does not share).
aone one pullup_div
arel [rst] [rst_d] adc_release
aseen one rst_d null null seen null dff_div
arstn rst_d rstn_d inv_div
ago [seen rstn_d] go and_div
ackn ck ckn inv_div
alat go ckn null null open null latch_div
agate [ck open] ckg and_div
acount ckg count fdiv_div
acountn count countn inv_div
astart one countn null rst_d started null dff_div
aout [count started] div_d and_out
aoutb [count started] divb_d nand_out
abr [div_d divb_d] [div divb] dac_div
.model pullup_div d_pullup(load=0)
.model adc_div adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model adc_release adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay={1e-12 + t_release})
.model dff_div d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model latch_div d_dlatch(data_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12)
.model inv_div d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model and_div d_and(rise_delay=1e-12 fall_delay=1e-12)
.model fdiv_div d_fdiv(div_factor={n_div} high_cycles={floor(n_div/2)} i_count={1 + count_ahead}
+ rise_delay=1e-12 fall_delay=1e-12)
.model and_out d_and(rise_delay={t_div_gate} fall_delay={t_div_gate})
.model nand_out d_nand(rise_delay={t_div_gate} fall_delay={t_div_gate})
.model dac_div dac_bridge(out_low=0 out_high={vdd} t_rise={t_div_edge} t_fall={t_div_edge})
crst rst 0 {c_pin}

* observation only: the fine code the cells see, as a number
bcode fcode 0 V = 1024*u(v(fine10)-{vdd/2}) + 512*u(v(fine9)-{vdd/2}) + 256*u(v(fine8)-{vdd/2})
+ + 128*u(v(fine7)-{vdd/2}) + 64*u(v(fine6)-{vdd/2}) + 32*u(v(fine5)-{vdd/2}) + 16*u(v(fine4)-{vdd/2})
+ + 8*u(v(fine3)-{vdd/2}) + 4*u(v(fine2)-{vdd/2}) + 2*u(v(fine1)-{vdd/2}) + u(v(fine0)-{vdd/2})

* trap; the truncation-error tolerance stays at the 1 that ngspice sets for XSPICE devices,
* since no ring holds the step here and the detector's decision wants the edges resolved.
.options method=trap klu
.tran {tmax} {tstop} 0 {tmax}
.end
