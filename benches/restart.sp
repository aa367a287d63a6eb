restart bench: release flop clock-to-q and div cell ck-to-div, N = 20, 1.0 GHz
* ---------------------------------------------------------------------------------------------
* restart.sp  the divider restart's two delays, for the loop model's plant
* ---------------------------------------------------------------------------------------------
* t_cq_ps     ref rising (flop pin) to rst falling (div cell pin): the release flop with its
*             route load, div_release of spice/logic_if.spice
* t_ckdiv_ps  ck rising (div cell pin) to the first div rising after the release
* count       ck edges (pin) from the first one after rst falls to the one that makes that div
*             edge, that edge included: N when the release is caught
* ---------------------------------------------------------------------------------------------
* include
* ---------------------------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/logic_if.spice

* ---------------------------------------------------------------------------------------------
* parameters
* ---------------------------------------------------------------------------------------------
* n = 20 (10100); ref rises 0.4 ck period after source ck edge 3
.param fck=1e9 tref={3.4e-9}

* ---------------------------------------------------------------------------------------------
* sources
* ---------------------------------------------------------------------------------------------
Vsup vdd 0 {vdd}
Vdiv vddiv 0 {vdd}

* ck: source edges 40 ps, then two inverters; the second is sized like an oscillator tap
Vck cks 0 PULSE(0 {vdd} {0.25/fck} 40p 40p {0.5/fck-40p} {1/fck})
XPc1 ckm cks vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XNc1 ckm cks 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XPc2 ckd ckm vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
XNc2 ckd ckm 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
Vsck ckd ckp 0

* ref through a kit buf_2 (the receiver's output stage drives the flop's clock): a first edge at
* 0.3 ns takes div_rst high into the flop, the second at tref releases it; div_rst from the
* logic, through its output buf_2, falls 1.5 ns before the release
Vref refs 0 PWL(0 0 0.3n 0 0.38n {vdd} 1.3n {vdd} 1.38n 0 {tref-60p} 0 {tref+20p} {vdd})
Xbref refs 0 0 vdd vdd refp sky130_fd_sc_hd__buf_2
Vd ds 0 PWL(0 {vdd} {tref-1.5n} {vdd} {tref-1.5n+80p} 0)
Xbd0 ds 0 0 vdd vdd dp sky130_fd_sc_hd__buf_2

* n: static, through 1 kohm
Vn4 nb4 0 {vdd}
Vn3 nb3 0 0
Vn2 nb2 0 {vdd}
Vn1 nb1 0 0
Vn0 nb0 0 0
Rn4 nb4 n4 1k
Rn3 nb3 n3 1k
Rn2 nb2 n2 1k
Rn1 nb1 n1 1k
Rn0 nb0 n0 1k

* ---------------------------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------------------------
Xrel vdd 0 refp dp rstp div_release
Xdut vddiv 0 ckp rstp n4 n3 n2 n1 n0 div divb div

* loads as in the loop: the detector (clk held low), the logic's input cell on div and its dummy
Vpdh pdh 0 {vdd}
Xpdclk pdh 0 0 vdd vdd pdclk sky130_fd_sc_hd__inv_2
Xpd vdd 0 pdclk div divb pdq pdqb bbpd
Xbdv div 0 0 vdd vdd dq sky130_fd_sc_hd__buf_2
Xbdb divb 0 0 vdd vdd dbq sky130_fd_sc_hd__buf_2
Cdq dq 0 3f
Cdbq dbq 0 3f
.options klu

* ---------------------------------------------------------------------------------------------
* measures
* ---------------------------------------------------------------------------------------------
* 50 % crossings; t0 is ck's first rising edge at the pin
.control
set num_threads=1
tran 5p 26e-9 0 5p
let tck = 1e-9
let vh = v(vdd)[0]/2
let trf = -1
let trl = -1
let tc3 = -1
let tr1 = -1
meas tran trf when v(refp)=$&vh rise=2 > /dev/null
meas tran trl when v(rstp)=$&vh fall=1 > /dev/null
meas tran tc3 when v(ckp)=$&vh rise=3 > /dev/null
meas tran tr1 when v(div)=$&vh rise=1 td=$&trl > /dev/null
if (trf lt 0) or (trl lt 0) or (tc3 lt 0) or (tr1 lt 0)
  echo "restart bench: an edge is missing"
  quit 1
end

* ---------------------------------------------------------------------------------------------
* control: the figures
* ---------------------------------------------------------------------------------------------
let t0 = tc3 - 2*tck
let i1 = ceil((trl - t0)/tck)
let id1 = floor((tr1 - t0)/tck)
let count = id1 - i1 + 1
let tcq = (trl - trf)*1e12
let tckdiv = (tr1 - (t0 + id1*tck))*1e12
echo "t_cq_ps = $&tcq"
echo "t_ckdiv_ps = $&tckdiv"
echo "count = $&count"
.endc
.end
