div sweep: restart count, divided period, duty, power, ck load, release setup, highest ck rate
* ---------------------------------------------------------------------------------------------
* div_sweep.sp  divider counts, duty, release setup and highest rate
* ---------------------------------------------------------------------------------------------
* The corner's models, temperature and {vdd} come from the runner; the cell from its netlist.
* Sources: ck through two inverters of kit devices (real edges); rst through a kit buf_2 at
* transistor level; n through 1 kohm. Loads as in the loop: div and divb each drive one input of
* the detector cell (clk held low, precharged as between decisions) and one kit buf_2 with 3 fF
* on its output (the logic's input cell on div, its dummy on divb).
*
* Figures (ck rising edges counted at the cell's ck pin, 50 % crossings):
*   restart_periods_nN  ck edges from the first one after rst falls to the one that makes the
*                       first rising div (that edge included); equals N when the release is caught
*   period_ck_nN        mean of four divided periods, in ck periods
*   duty_pct_nN         share of the divided period with div high
*   div_power_uw        the cell's supply power at N = 20, 1.0 GHz, outputs loaded
*   cin_ck_ff           charge into the ck pin over one rising edge / vdd
*   t_ckdiv_ps          ck rising (pin) to div rising, N = 20, 1.0 GHz
*   t_relsu_ps          rst falling (pin) to the next ck rising edge (pin): the least lead, within
*                       the bisection's step, for that edge to be the first counted one
*   t_relsu_missed_ps   the largest lead tried that was not caught (the bracket's other end)
*   fmax_ghz_n19        highest ck rate that counts right (restart count, two divided periods,
*                       duty 40-60 %), by bisection between 1.2 and 4.0 GHz (44 MHz step)
* The release and rate searches expect failed measures (s_*) where a run does not count.
*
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
* search state lives in the const plot (each tran makes a new plot)
setplot const
let c_tdel = 0
let c_plo = 0
let c_phi = 0
let c_k = 0
let c_leadc = 1
let c_leadm = -1
let c_flo = 0
let c_fhi = 0
let c_ok0 = 1
let c_ph = 0
let c_f = 1e9

* ---------------- 1.0 GHz: N = 14, 20, 21, 22; release 0.15 ck period after a source ck edge
foreach nv 14 20 21 22
  alterparam nn = $nv
  alterparam fck = 1e9
  alterparam relph = 0.4
  reset
  let tstop = (3.4 + 5*$nv + 1.5)*1e-9
  let tstep = 1e-9/50
  tran $&tstep $&tstop 0 $&tstep
  let tck = 1e-9
  let vh = v(vdd)[0]/2
  let trl = -1
  let tc3 = -1
  let tr1 = -1
  let tr2 = -1
  let tr3 = -1
  let tr5 = -1
  let tf2 = -1
  let tdb2 = -1
  meas tran trl when v(rstp)=$&vh fall=1
  meas tran tc3 when v(ckp)=$&vh rise=3
  meas tran tr1 when v(div)=$&vh rise=1
  meas tran tr2 when v(div)=$&vh rise=2
  meas tran tr3 when v(div)=$&vh rise=3
  meas tran tr5 when v(div)=$&vh rise=5
  meas tran tf2 when v(div)=$&vh fall=2
  meas tran tdb2 when v(divb)=$&vh fall=2
  if (trl < 0) or (tc3 < 0) or (tr1 < 0) or (tr2 < 0) or (tr3 < 0) or (tr5 < 0) or (tf2 < 0) or (tdb2 < 0)
    echo "div bench: a measurement failed at N = $nv"
    quit 1
  end
  let t0 = tc3 - 2*tck
  let i1 = ceil((trl - t0)/tck)
  let id1 = floor((tr1 - t0)/tck)
  let id2 = floor((tr2 - t0)/tck)
  let tdel = tr2 - (t0 + id2*tck)
  let rp = id1 - i1 + 1
  let per = (tr5 - tr1)/(4*tck)
  let duty = 100*(tf2 - tr2)/(tr3 - tr2)
  echo "restart_periods_n$nv = $&rp"
  echo "period_ck_n$nv = $&per"
  echo "duty_pct_n$nv = $&duty"
  if $nv = 20
    let ia = 0
    meas tran ia avg i(vdiv) from=$&tr2 to=$&tr5
    let pw = -ia*2*vh*1e6
    echo "div_power_uw = $&pw"
    let tdelps = tdel*1e12
    echo "t_ckdiv_ps = $&tdelps"
    let const.c_tdel = tdel
    let qa = 0
    let ta = tc3 - tck/4
    let tb = tc3 + tck/4
    meas tran qa integ i(vsck) from=$&ta to=$&tb
    let cin = qa/(2*vh)*1e15
    echo "cin_ck_ff = $&cin"
  end
end

* ---------------- release timing, N = 14: bisection of the release time around source ck edge 3
* caught: the first rising div comes from pin ck edge 3 + N - 1 (edge 3 is the first counted)
let const.c_plo = -0.45
let const.c_phi = 0.3
let const.c_k = 0
let const.c_leadc = 1
let const.c_leadm = -1
while c_k < 9
  if c_k = 0
    let const.c_ph = c_plo
  else
    if c_k = 1
      let const.c_ph = c_phi
    else
      let const.c_ph = (c_plo + c_phi)/2
    end
  end
  alterparam nn = 14
  alterparam fck = 1e9
  alterparam relph = $&c_ph
  reset
  let tstop = 19.5e-9
  let tstep = 1e-9/50
  tran $&tstep $&tstop 0 $&tstep
  let tck = 1e-9
  let vh = v(vdd)[0]/2
  let s_trl = -1
  let s_tc3 = -1
  let s_tr1 = -1
  meas tran s_trl when v(rstp)=$&vh fall=1
  meas tran s_tc3 when v(ckp)=$&vh rise=3
  meas tran s_tr1 when v(div)=$&vh rise=1
  let t0 = s_tc3 - 2*tck
  let lead = t0 + 3*tck - s_trl
  let caught = 0
  if (s_trl > 0) and (s_tc3 > 0) and (s_tr1 > 0)
    if abs(s_tr1 - (t0 + 16*tck + c_tdel)) < tck/2
      let caught = 1
    end
  end
  if caught = 1
    let const.c_plo = c_ph
    let const.c_leadc = lead
  else
    let const.c_phi = c_ph
    let const.c_leadm = lead
  end
  if (c_k = 0) and (caught = 0)
    echo "div bench: release 0.7 ck period before the edge not caught"
    quit 1
  end
  if (c_k = 1) and (caught = 1)
    echo "div bench: release after the edge caught"
    quit 1
  end
  let const.c_k = c_k + 1
end
let lc = c_leadc*1e12
let lm = c_leadm*1e12
echo "t_relsu_ps = $&lc"
echo "t_relsu_missed_ps = $&lm"

* ---------------- highest ck rate that counts right, N = 19: bisection 1.2..4.0 GHz
* right: restart count N, two divided periods of N ck periods, duty 40-60 % twice
foreach nv 19
  let const.c_flo = 1.2e9
  let const.c_fhi = 4e9
  let const.c_k = 0
  let const.c_ok0 = 1
  while c_k < 8
    if c_k = 0
      let const.c_f = c_flo
    else
      if c_k = 1
        let const.c_f = c_fhi
      else
        let const.c_f = (c_flo + c_fhi)/2
      end
    end
    alterparam nn = $nv
    alterparam fck = $&c_f
    alterparam relph = 0.4
    reset
    let tstop = (3.4 + 3*$nv + 1.2)/c_f
    let tstep = 1/(50*c_f)
    tran $&tstep $&tstop 0 $&tstep
    let tck = 1/c_f
    let vh = v(vdd)[0]/2
    let s_trl = -1
    let s_tc3 = -1
    let s_tr1 = -1
    let s_tr2 = -1
    let s_tr3 = -1
    let s_tf1 = -1
    let s_tf2 = -1
    meas tran s_trl when v(rstp)=$&vh fall=1
    meas tran s_tc3 when v(ckp)=$&vh rise=3
    meas tran s_tr1 when v(div)=$&vh rise=1
    meas tran s_tr2 when v(div)=$&vh rise=2
    meas tran s_tr3 when v(div)=$&vh rise=3
    meas tran s_tf1 when v(div)=$&vh fall=1
    meas tran s_tf2 when v(div)=$&vh fall=2
    let good = 1
    if (s_trl < 0) or (s_tc3 < 0) or (s_tr1 < 0) or (s_tr2 < 0) or (s_tr3 < 0) or (s_tf1 < 0) or (s_tf2 < 0)
      let good = 0
    else
      let t0 = s_tc3 - 2*tck
      let i1 = ceil((s_trl - t0)/tck)
      let rp = floor((s_tr1 - t0 - c_tdel)/tck + 0.5) - i1 + 1
      let p1 = (s_tr2 - s_tr1)/tck
      let p2 = (s_tr3 - s_tr2)/tck
      let d1 = (s_tf1 - s_tr1)/(s_tr2 - s_tr1)
      let d2 = (s_tf2 - s_tr2)/(s_tr3 - s_tr2)
      if abs(rp - $nv) > 0.5
        let good = 0
      end
      if (abs(p1 - $nv) > 0.25) or (abs(p2 - $nv) > 0.25)
        let good = 0
      end
      if (d1 < 0.4) or (d1 > 0.6) or (d2 < 0.4) or (d2 > 0.6)
        let good = 0
      end
    end
    if good = 1
      let const.c_flo = c_f
    else
      let const.c_fhi = c_f
    end
    if (c_k = 0) and (good = 0)
      let const.c_ok0 = 0
      let const.c_k = 8
    end
    if (c_k = 1) and (good = 1)
      let const.c_k = 8
    end
    let const.c_k = c_k + 1
  end
  let fokg = c_flo/1e9*c_ok0
  echo "fmax_ghz_n$nv = $&fokg"
end
.endc
.end
