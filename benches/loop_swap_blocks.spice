* ---------------------------------------------------------------------------------------------
* loop_swap_blocks.spice  transistor cells in the behavioural loop's block sections
* ---------------------------------------------------------------------------------------------
* The sections and ports of benches/loop_behav_blocks.spice, each holding the transistor cells
* (build/cells/*.spice) of one block; benches/loop_swap.py puts one of them in place of its
* behavioural section. Where a cell meets a behavioural neighbour the bridge is in the section.

* ---------------------------------------------------------------- osc
* bias, dco, and obuf on ckb into the core's 100 fF. ck leaves as a digital node for the
* behavioural divider, through an adc_bridge, which passes a crossing on at the next time step:
* benches/loop_swap.py holds the steps at 3 ps around each reference edge for it.
* The ring's first node is held low from the operating point to t_ring (deck parameter), so
* the start, like d_osc's phase, sets the first phase error.
.lib osc
.subckt osc vdd vss en byp band5 band4 band3 band2 band1 band0
+ fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ck
xbias vdd vss en byp vbp vbn bias
xdco  vdd vss vbp vbn en band5 band4 band3 band2 band1 band0
+     fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 cka ckb dco
xobuf vdd vss ckb clk_out obuf
cout  clk_out vss 100f

* divider clock input as the div cell has it: its two ck buffer stages into its clock load
xpc1 ckn cka vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3   ad=0.87 as=0.87 pd=6.58 ps=6.58
xnc1 ckn cka vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpc2 cki ckn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12  ad=3.48 as=3.48 pd=24.58 ps=24.58
xnc2 cki ckn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
ccki cki vss 90f     $ 48 TSPC clock gates and wire

* ring start
vhold hold vss PWL(0 {vdd} {t_ring+1p} {vdd} {t_ring+2p} 0)
shold xdco.n1 vss hold vss sw_hold
.model sw_hold sw(vt={vdd/2} vh=0 ron=10 roff=1e12)

ack [cka] [ck] adc_ck
.model adc_ck adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.ends osc
.endl osc

* ---------------------------------------------------------------- divider
* The div cell clocked from the behavioural oscillator through a dac_bridge with t_ck_edge
* ramps (deck parameter). div_d, for the behavioural detector, is div through an adc_bridge
* (steps held as for osc).
.lib divider
.subckt divider vdd vss ck rst n4 n3 n2 n1 n0 div divb div_d
ack [ck] [cka] dac_ck
.model dac_ck dac_bridge(out_low=0 out_high={vdd} t_rise={t_ck_edge} t_fall={t_ck_edge})
xdiv vdd vss cka rst n4 n3 n2 n1 n0 div divb div
adiv [div] [div_d] adc_div
.model adc_div adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.ends divider
.endl divider

* ---------------------------------------------------------------- detector
* The bbpd cell: clk on ref, d on div, db on divb. div_d is not used.
.lib detector
.subckt detector vdd vss ref div divb div_d q qb
xbbpd vdd vss ref div divb q qb bbpd
.ends detector
.endl detector
