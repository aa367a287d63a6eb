* ---------------------------------------------------------------------------------------------
* loop_behav_blocks.spice  behavioural oscillator, divider and detector for the loop
* ---------------------------------------------------------------------------------------------
* One library section a block (osc, divider, detector), with divider_drive for the bbpd cell's
* runs. benches/loop_swap_blocks.spice has sections of the same names and ports holding the
* transistor cells, so a swap changes one .lib line of benches/loop_behav.sp. Each block carries
* its own input loads on the nets it takes from the logic and the receiver. The osc-to-divider
* clock is a digital node here: an analog 1 GHz clock would set the step of the whole run.
* Parameters are the deck's: f0 fine0 u t_dac dco_ph0 (osc), t_div t_div_edge (divider),
* t_pd c_clk c_det t_rx tdel tper (detector), c_pin (every cell pin).

* ---------------------------------------------------------------- osc
* f = f0*(1 + u*(fine - fine0)) from the buffered fine bits, DAC settling first order in t_dac.
* ck is digital (d_osc output). en, byp and band only get their pin loads.
.lib osc
.subckt osc vdd vss en byp band5 band4 band3 band2 band1 band0
+ fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ck

* pin loads: dco and bias on en, bias on byp, dco on band and fine
cen  en     vss {2*c_pin}
cbyp byp    vss {c_pin}
cb5  band5  vss {c_pin}
cb4  band4  vss {c_pin}
cb3  band3  vss {c_pin}
cb2  band2  vss {c_pin}
cb1  band1  vss {c_pin}
cb0  band0  vss {c_pin}
cf10 fine10 vss {c_pin}
cf9  fine9  vss {c_pin}
cf8  fine8  vss {c_pin}
cf7  fine7  vss {c_pin}
cf6  fine6  vss {c_pin}
cf5  fine5  vss {c_pin}
cf4  fine4  vss {c_pin}
cf3  fine3  vss {c_pin}
cf2  fine2  vss {c_pin}
cf1  fine1  vss {c_pin}
cf0  fine0  vss {c_pin}

* fine DAC in LSB: each pin against the supply node that its buffer runs from, so the code is
* whole under the bench supply's drop (against the nominal vdd, 1 mV of drop read 0.45 LSB low at
* code 900, 18 ppm)
bdac fsum vss V = (1024*v(fine10) + 512*v(fine9) + 256*v(fine8) + 128*v(fine7) + 64*v(fine6)
+ + 32*v(fine5) + 16*v(fine4) + 8*v(fine3) + 4*v(fine2) + 2*v(fine1) + v(fine0))/v(vdd)
rdac fsum fctl 1k
cdac fctl vss {t_dac/1k}

adco fctl ck dco_model
.model dco_model d_osc(cntl_array=[0 2047] freq_array=[{f0*(1-u*fine0)} {f0*(1+u*(2047-fine0))}]
+ duty_cycle=0.5 init_phase={dco_ph0} rise_delay=1e-12 fall_delay=1e-12)
.ends osc
.endl osc

* ---------------------------------------------------------------- divider
* N = 20 with a zero-phase restart (divider_count below). div_d is the digital divided clock for
* the behavioural detector; div and divb are its analog pair, ramps of t_div_edge.
.lib divider
.lib benches/loop_behav_blocks.spice divider_count
.subckt divider vdd vss ck rst n4 n3 n2 n1 n0 div divb div_d

* pin loads: rst and n
crst rst vss {c_pin}
cn4  n4  vss {c_pin}
cn3  n3  vss {c_pin}
cn2  n2  vss {c_pin}
cn1  n1  vss {c_pin}
cn0  n0  vss {c_pin}

xcount ck rst div_d divb_d divider_count
adiv [div_d divb_d] [div divb] dac_div
.model dac_div dac_bridge(out_low=0 out_high={vdd} t_rise={t_div_edge} t_fall={t_div_edge})
.ends divider
.endl divider

* ---------------------------------------------------------------- divider_drive
* The same divider with the bbpd bench's drive on div and divb: 60 ps ramps into
* sky130_fd_sc_hd__clkinv_2, 8 fF each. The detector's decision point moves with its input
* edges, so the bbpd cell is run with these.
.lib divider_drive
.lib benches/loop_behav_blocks.spice divider_count
.subckt divider vdd vss ck rst n4 n3 n2 n1 n0 div divb div_d

* pin loads: rst and n
crst rst vss {c_pin}
cn4  n4  vss {c_pin}
cn3  n3  vss {c_pin}
cn2  n2  vss {c_pin}
cn1  n1  vss {c_pin}
cn0  n0  vss {c_pin}

xcount ck rst div_d divb_d divider_count
adrv [divb_d div_d] [div_s divb_s] dac_drive
.model dac_drive dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
xinv  div_s  vss vss vdd vdd div  sky130_fd_sc_hd__clkinv_2
xinvb divb_s vss vss vdd vdd divb sky130_fd_sc_hd__clkinv_2
cw    div    vss 8f
cwb   divb   vss 8f
.ends divider
.endl divider_drive

* ---------------------------------------------------------------- divider_count
* rst (from the release flop) holds every flop. After the release a Johnson counter (5 flops,
* 10 states) marks every 10th ck edge (tc); the first mark only clears `first`; each later one
* toggles div, so div rises 20 ck periods after the release and every 20 after that.
.lib divider_count
.subckt divider_count ck rst div_d divb_d
arst [rst] [rst_d] adc_div
aj0 j4n ck null rst_d j0 null ff_fast
aj1 j0  ck null rst_d j1 null ff_fast
aj2 j1  ck null rst_d j2 null ff_fast
aj3 j2  ck null rst_d j3 j3n  ff_fast
aj4 j3  ck null rst_d j4 j4n  ff_fast
atc [j4 j3n] ntc nand_fast
afd [first ntc] first_d and_fast
afs first_d ck rst_d null first null ff_fast
att [ntc first] tgl nor_fast
adv tgl ck null rst_d div_d divb_d tff_div
.model ff_fast d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model tff_div d_tff(clk_delay={t_div} set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model nand_fast d_nand(rise_delay=5p fall_delay=5p)
.model and_fast d_and(rise_delay=5p fall_delay=5p)
.model nor_fast d_nor(rise_delay=5p fall_delay=5p)
.model adc_div adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.ends divider_count
.endl divider_count

* ---------------------------------------------------------------- detector
* d_dff clocked by ref, sampling div_d: q = 1 when the divided edge came first (DCO fast).
* div and divb get the detector's input pair load only.
.lib detector
.subckt detector vdd vss ref div divb div_d q qb

* pin loads: clk, the input pair
cclk ref  vss {c_clk}
cd   div  vss {c_det}
cdb  divb vss {c_det}

* Steps of 2 ps across the expected ref crossing (t_rx after the source edge starts): the
* adc_bridge passes a crossing on at the next time step, and a step of 10-20 ps there is an
* offset of the detector.
vbk1 bk1 vss PULSE(0 1 {tdel+t_rx-8p} 4p 4p 4p {tper})
vbk2 bk2 vss PULSE(0 1 {tdel+t_rx-6p} 4p 4p 4p {tper})
rbk1 bk1 vss 1meg
rbk2 bk2 vss 1meg

aref [ref] [ref_d] adc_pd
apd div_d ref_d null null q_d qb_d ff_pd
.model adc_pd adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model ff_pd d_dff(clk_delay={t_pd} rise_delay=1p fall_delay=1p)

* outputs
aq [q_d qb_d] [q qb] dac_q
.model dac_q dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends detector
.endl detector
