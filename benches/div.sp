div bench: div/divb skew, count and duty at N = 20, 1.0 GHz
* ---------------------------------------------------------------------------------------------
* div.sp  divider skew at N = 20 for sign-off
* ---------------------------------------------------------------------------------------------
* The circuit is that of benches/div_sweep.sp, which also runs N = 14, 21 and 22, the release
* setup and the highest ck rate. Sources: ck through two inverters of kit devices, rst through
* a kit buf_2, n through 1 kohm. Loads as in the loop: div and divb each drive one input of the
* detector cell (clk held low) and one kit buf_2 with 3 fF on its output (the logic's input
* cell on div, its dummy on divb). Edges are read at 50 % of vdd, ck at the cell's pin.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param fck=1e9 nn=20 relph=0.4
.param b0={nn-2*floor(nn/2)} b1={floor(nn/2)-2*floor(nn/4)} b2={floor(nn/4)-2*floor(nn/8)}
.param b3={floor(nn/8)-2*floor(nn/16)} b4={floor(nn/16)-2*floor(nn/32)}
.param trel={(3+relph)/fck}

Vsup vdd 0 {vdd}
Vdiv vddiv 0 {vdd}

* ck: source edges 40 ps, then two inverters; the second is sized like an oscillator tap
Vck cks 0 PULSE(0 {vdd} {0.25/fck} 40p 40p {0.5/fck-40p} {1/fck})
XPc1 ckm cks vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XNc1 ckm cks 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XPc2 ckd ckm vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
XNc2 ckd ckm 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
Vsck ckd ckp 0

* rst: high from the start, falls at trel (a phase relph into a ck period), through buf_2
Vrst rsts 0 PWL(0 {vdd} {trel} {vdd} {trel+80p} 0)
Xbr rsts 0 0 vdd vdd rstp sky130_fd_sc_hd__buf_2

* n: static, through 1 kohm
Vn4 nb4 0 {vdd*b4}
Vn3 nb3 0 {vdd*b3}
Vn2 nb2 0 {vdd*b2}
Vn1 nb1 0 {vdd*b1}
Vn0 nb0 0 {vdd*b0}
Rn4 nb4 n4 1k
Rn3 nb3 n3 1k
Rn2 nb2 n2 1k
Rn1 nb1 n1 1k
Rn0 nb0 n0 1k

.options klu

Xdut vddiv 0 ckp rstp n4 n3 n2 n1 n0 div divb div

* loads: the detector, the logic's input cell on div and its dummy on divb
Vpdh pdh 0 {vdd}
Xpdclk pdh 0 0 vdd vdd pdclk sky130_fd_sc_hd__inv_2
Xpd vdd 0 pdclk div divb pdq pdqb bbpd
Xbd div 0 0 vdd vdd dq sky130_fd_sc_hd__buf_2
Xbdb divb 0 0 vdd vdd dbq sky130_fd_sc_hd__buf_2
Cdq dq 0 3f
Cdbq dbq 0 3f

.control
set num_threads=1

* ---------------------------------------------------------------------------------------------
* N = 20 at 1.0 GHz, release 0.4 ck period after source ck edge 3
* ---------------------------------------------------------------------------------------------
* The step is T/200 over the whole run. At T/50 the skew at tt, -40 C reads -2.6 ps against
* -0.8 ps, and T/200 from 42 ns on alone saved a sixth of the time but moved it by 0.1 ps.
tran 5p 45e-9 0 5p
let tck = 1e-9
let vh = v(vdd)[0]/2
let trl = -1
let tc3 = -1
let tr1 = -1
let tf1 = -1
let tr2 = -1
let tdb2 = -1
meas tran trl when v(rstp)=$&vh fall=1 > /dev/null
meas tran tc3 when v(ckp)=$&vh rise=3 > /dev/null
meas tran tr1 when v(div)=$&vh rise=1 > /dev/null
meas tran tf1 when v(div)=$&vh fall=1 > /dev/null
meas tran tr2 when v(div)=$&vh rise=2 > /dev/null
meas tran tdb2 when v(divb)=$&vh fall=2 > /dev/null
if (trl lt 0) or (tc3 lt 0) or (tr1 lt 0) or (tf1 lt 0) or (tr2 lt 0) or (tdb2 lt 0)
  echo "div bench: an edge of the N = 20 run is missing"
  quit 1
end
if (tf1 lt tr1) or (tf1 gt tr2)
  echo "div bench: div does not fall between its first two rising edges"
  quit 1
end
let ia = 1
meas tran ia avg i(vdiv) from=$&tr1 to=$&tr2 > /dev/null
if ia ge 0
  echo "div bench: the supply current measurement failed"
  quit 1
end

* ---------------------------------------------------------------------------------------------
* figures
* ---------------------------------------------------------------------------------------------
* restart count: ck edges (at the pin) from the first after rst falls to the one that makes
* the first rising div, that edge included
let t0 = tc3 - 2*tck
let i1 = ceil((trl - t0)/tck)
let id1 = floor((tr1 - t0)/tck)
let rp = id1 - i1 + 1

* period, duty and power over the first divided period
let per = (tr2 - tr1)/tck
let duty = 100*(tf1 - tr1)/(tr2 - tr1)
let pw = -ia*2*vh*1e6

* skew at the second divided edge, divb falling minus div rising
let skew = (tdb2 - tr2)*1e12

echo "restart_periods_n20 = $&rp"
echo "period_ck_n20 = $&per"
echo "duty_pct_n20 = $&duty"
echo "div_power_uw = $&pw"
echo "skew_ps = $&skew"
.endc
.end
