* ---------------------------------------------------------------------------------------------
* logic_if.spice  the logic in d_cosim and its standard-cell interface
* ---------------------------------------------------------------------------------------------
* The logic is pll_ctrl in d_cosim (./pll_cosim.so in the run folder, built by tools/build_cosim.sh).
* Every logic output reaches its cell pin from a sky130_fd_sc_hd__buf_2 at transistor level (the
* logic's output driver); every analog signal the logic reads loads its net with a
* sky130_fd_sc_hd__buf_2 input, as the logic's input cell will. The deck that uses these
* subcircuits includes the kit's standard cells:
*   .include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* Supplies: vdd/vss of each subcircuit are the cells' own; the bridges use the global {vdd}.
* XSPICE bridges default to 1 ns delays: every delay and edge here is set.

* --------------------------------------------------------------------------------------------
* logic_out: one logic output bit to a cell pin.
* dac_bridge: the digital level as a 0/vdd ramp of t_edge (the logic's own flop output edge,
* first cut), into the buf_2 that drives the pin (50-100 ps edges into a few to 20 fF).
* c_route is the estimated route from the logic to the cell pin: about 100 um of met2 at
* 0.15 fF/um, the logic placed beside the analog cells. Observation outputs take 0.
.subckt logic_out vdd vss d pin params: t_edge=100p c_route=15f
abr [d] [a] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise={t_edge} t_fall={t_edge})
xbuf a vss vss vdd vdd pin sky130_fd_sc_hd__buf_2
Cw_a a vss 2f      $ estimated wire load
Cw_pin pin vss {c_route}
.ends logic_out

* logic_out_n: the same for a bit that leaves the logic inverted; the pin gets its true level
* from a sky130_fd_sc_hd__inv_2 (used for en: see pll_cosim.v).
.subckt logic_out_n vdd vss d_n pin params: t_edge=100p c_route=15f
abr [d_n] [a] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise={t_edge} t_fall={t_edge})
xinv a vss vss vdd vdd pin sky130_fd_sc_hd__inv_2
Cw_a a vss 2f      $ estimated wire load
Cw_pin pin vss {c_route}
.ends logic_out_n

* --------------------------------------------------------------------------------------------
* logic_in: one analog signal into the logic. The buf_2 loads the net as the logic's input cell
* does; its output, with the logic's pin and wire load, becomes a digital level at vdd/2.
.subckt logic_in vdd vss pin d
xbuf pin vss vss vdd vdd y sky130_fd_sc_hd__buf_2
Cw_y y vss 3f      $ estimated wire load (and one flop input)
abr [y] [d] adc_in
.model adc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.ends logic_in

* --------------------------------------------------------------------------------------------
* div_release: the divider-reset release flop. The logic's div_rst (already through its buf_2)
* is sampled on the rising ref, so the divider restarts on a reference edge; Q drives the div
* cell's rst.
.subckt div_release vdd vss ref d rst
xff ref d vss vss vdd vdd rst sky130_fd_sc_hd__dfxtp_1
Cw_rst rst vss 15f $ estimated route to the div cell, as c_route
.ends div_release

* --------------------------------------------------------------------------------------------
* pll_logic: the logic with its interface, as the analog level sees it.
*   inputs : rst_n (chip reset, active low), refb (rx: logic clock), ref (rx: release flop
*            clock), q (bbpd: detector sign, 1 = DCO fast), div (div: divided clock, into the
*            lock detector's Gray counter)
*   outputs: en byp band[5:0] fine[10:0] n[4:0] to the cells, rst to the div cell (through the
*            release flop), gear and lock (observation)
* t_co: the logic's clock-to-output delay from refb (first cut: one flop plus the output
* mux; to be refitted from the flow's timing report).
.subckt pll_logic vdd vss rst_n refb ref q div en byp
+ band5 band4 band3 band2 band1 band0
+ fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ n4 n3 n2 n1 n0 rst gear lock params: t_co=400p
xi_clk vdd vss refb clk_d logic_in
xi_rst vdd vss rst_n rstn_d logic_in
xi_bb  vdd vss q bb_d logic_in
xi_div vdd vss div div_d logic_in
* one input vector {clk, rst_n, bb, div_clk} and one output vector, most significant bit first
* (rtl/pll_cosim.v): {band[5:0], fine[10:0], n[4:0], div_rst, en_n, byp, gear, lock}
adut [clk_d rstn_d bb_d div_d]
+ [b5 b4 b3 b2 b1 b0 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 m4 m3 m2 m1 m0 drst den_n dbyp dgear dlock]
+ null logic_dut
.model logic_dut d_cosim simulation="./pll_cosim.so" delay={t_co}
xo_b5 vdd vss b5 band5 logic_out
xo_b4 vdd vss b4 band4 logic_out
xo_b3 vdd vss b3 band3 logic_out
xo_b2 vdd vss b2 band2 logic_out
xo_b1 vdd vss b1 band1 logic_out
xo_b0 vdd vss b0 band0 logic_out
xo_f10 vdd vss f10 fine10 logic_out
xo_f9 vdd vss f9 fine9 logic_out
xo_f8 vdd vss f8 fine8 logic_out
xo_f7 vdd vss f7 fine7 logic_out
xo_f6 vdd vss f6 fine6 logic_out
xo_f5 vdd vss f5 fine5 logic_out
xo_f4 vdd vss f4 fine4 logic_out
xo_f3 vdd vss f3 fine3 logic_out
xo_f2 vdd vss f2 fine2 logic_out
xo_f1 vdd vss f1 fine1 logic_out
xo_f0 vdd vss f0 fine0 logic_out
xo_m4 vdd vss m4 n4 logic_out
xo_m3 vdd vss m3 n3 logic_out
xo_m2 vdd vss m2 n2 logic_out
xo_m1 vdd vss m1 n1 logic_out
xo_m0 vdd vss m0 n0 logic_out
xo_en vdd vss den_n en logic_out_n
xo_byp vdd vss dbyp byp logic_out
xo_gear vdd vss dgear gear logic_out c_route=0
xo_lock vdd vss dlock lock logic_out c_route=0
xo_drst vdd vss drst div_rst logic_out
xrel vdd vss ref div_rst rst div_release
.ends pll_logic
