ashbang loop bench: the whole loop on transistors at one corner, from a phase step through the gear shift
* -------------------------------------------------------------------------------------------
* loop.sp  whole loop on transistors, logic in d_cosim
* -------------------------------------------------------------------------------------------
* benches/loop.py writes loop_run.inc (tstop, tmax, the reference PWL) and appends the .control
* block that places the phase step. The operating point has the bias settled, because the logic
* holds en high from power-up.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/logic_if.spice
.include spice/pll_analog.spice
.include loop_run.inc

* ---------------------------------------------------------------- supply: bench source impedance
* The supply pin through 0.5 ohm and 1 nH (package and board), with the die's 1 nF decoupling
* (0.2 ohm series).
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

* ---------------------------------------------------------------- the IP
xana vdd 0 ref_in en byp band5 band4 band3 band2 band1 band0
+ fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ n4 n3 n2 n1 n0 rst ref refb q qb div clk_out pll_analog
xlogic vdd 0 rst_n refb ref q div en byp
+ band5 band4 band3 band2 band1 band0
+ fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ n4 n3 n2 n1 n0 rst gear lock pll_logic

* loads: the core's clock tree on clk_out; the detector's qb as its q (an equal buf_2 input)
cload clk_out 0 100f
* the ring's three nodes held low for the operating point, so every off band plate starts above
* its keeper's level (see the code points in benches/loop.py)
.ic v(xana.xdco.n1)=0 v(xana.xdco.n2)=0 v(xana.xdco.n3)=0
xqbd qb 0 0 vdd vdd qbd_y sky130_fd_sc_hd__buf_2

* observation only (no load on the IP): the fine code the cells see, as a number
bcode fcode 0 V = 1024*u(v(fine10)-{vdd/2}) + 512*u(v(fine9)-{vdd/2}) + 256*u(v(fine8)-{vdd/2})
+ + 128*u(v(fine7)-{vdd/2}) + 64*u(v(fine6)-{vdd/2}) + 32*u(v(fine5)-{vdd/2}) + 16*u(v(fine4)-{vdd/2})
+ + 8*u(v(fine3)-{vdd/2}) + 4*u(v(fine2)-{vdd/2}) + 2*u(v(fine1)-{vdd/2}) + u(v(fine0)-{vdd/2})

* trap at 50 steps a cycle; KLU; the truncation-error tolerance kept at its analog default (7),
* which ngspice otherwise cuts to 1 for any XSPICE device (here only the logic's bridges): the
* step is then held by tmax, not by the bridges (200 ns at tt: 11238 steps instead of 21031).
.options method=trap klu xtrtol=7
.tran {tmax} {tstop} 0 {tmax}
.end
