* ---------------------------------------------------------------------------------------------
* pll_analog.spice  the analog level above the leaf cells
* ---------------------------------------------------------------------------------------------
* The cells are xschem schematics in cells/ (netlisted to build/cells/*.spice); this level
* only wires them. Nothing ideal stands in or between them: the logic's outputs arrive here
* from sky130_fd_sc_hd cells (spice/logic_if.spice), and the reference through its bench
* source impedance.
*
* Ports
*   vdd vss            supply
*   ref_in             50 MHz reference pin (through 50 ohm and 1 pF from outside)
*   en byp             enable (dco, bias) and bias filter bypass, from the logic
*   band5..band0       coarse band, from the logic (code up = frequency down)
*   fine10..fine0      fine code, from the logic (code up = frequency up)
*   n4..n0             division ratio N = 14..22, from the logic
*   divrst             divider reset, from the release flop clocked by ref
*   ref refb           reference to the detector and the release flop / to the logic clock
*   q qb               detector decision (q = 1: the divided edge came first, the DCO is fast)
*   div                divided clock, to the logic's phase counter
*   clk_out            the IP's output clock (drives the core's 100 fF)
.subckt pll_analog vdd vss ref_in en byp band5 band4 band3 band2 band1 band0
+ fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ n4 n3 n2 n1 n0 divrst ref refb q qb div clk_out
xrx   vdd vss ref_in ref refb rx
xpd   vdd vss ref div divb q qb bbpd
xbias vdd vss en byp vbp vbn bias
xdco  vdd vss vbp vbn en band5 band4 band3 band2 band1 band0
+     fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ck ckb dco
xdiv  vdd vss ck divrst n4 n3 n2 n1 n0 div divb div
* dummy for the logic's input on div: divb gets the same buf_2 input and output load, so the
* detector's pair is loaded alike
xdivb_dummy divb vss vss vdd vdd divb_dummy sky130_fd_sc_hd__buf_2
Cdivb_dummy divb_dummy vss 3f
xobuf vdd vss ckb clk_out obuf
.ends pll_analog
