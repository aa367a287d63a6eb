bbpd bench: decision, resolution time, offset and metastability window of the detector
* clk comes from the real receiver (rx, fed through 50 ohm and 1 pF with 200 ps edges), with
* its other loads (sky130_fd_sc_hd__dfxtp_1 CLK on ref, sky130_fd_sc_hd__buf_2 on refb).
* d/db are complementary, made from one source: sdb = vdd - sd, each through a kit inverter
* (sky130_fd_sc_hd__clkinv_2), so both paths are equal and d/db cross together (~40 ps edges).
* q and qb each load one sky130_fd_sc_hd__buf_2 input. The detector has its own supply.
* Decision runs: clk edge 1 sets the latch to the opposite state (d held at `pre`), clk edge 2
* samples d rising dt before clk (dt = t_clk - t_d at the pins, crossings at vdd/2).
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* tper=6n in the decision runs (edges at the pin near 1.2 and 7.2 ns), 20n in the power run
.param tper=6n trf=200p pre=0 tx=7n trs=60p apw=0 tpw=20n
vsup vdd 0 {vdd}
vpd vddpd 0 {vdd}

* reference path
vsrc src 0 PULSE(0 {vdd} 1n {trf} {trf} {tper/2-trf} {tper})
rsrc src in 50
cpin in 0 1p
xrx vdd 0 in ref refb rx
xff ref 0 0 0 vdd vdd qff sky130_fd_sc_hd__dfxtp_1
xlb refb 0 0 vdd vdd lbo sky130_fd_sc_hd__buf_2

* divided-clock path: sd low makes d high; v2 adds a 25 MHz square for the power run
v1 sd1 0 PWL(0 {vdd-pre} 4.6n {vdd-pre} {4.6n+trs} {vdd} {tx} {vdd} {tx+trs} 0)
v2 sd sd1 PULSE(0 {-apw} 11n {trs} {trs} {tpw} {2*tpw})
esdb sdb 0 vdd sd 1
xid sd 0 0 vdd vdd d sky130_fd_sc_hd__clkinv_2
xidb sdb 0 0 vdd vdd db sky130_fd_sc_hd__clkinv_2

* wire and buffer load that the divider output sees besides the detector
cld d 0 8f
cldb db 0 8f
xpd vddpd 0 ref d db q qb bbpd
xlq q 0 0 vdd vdd lq sky130_fd_sc_hd__buf_2
xlqb qb 0 0 vdd vdd lqb sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vdd) v(ref) v(d) v(db) v(q) v(qb) i(vpd)
* One decision run is: alterparam tx, reset, tran, then `dec` below reads tc (clk edge 2 at
* vdd/2), dt = tc - (time d crosses db), qe = q at tc + 5 ns, tq = clk to the last q crossing.
* ---- calibration: where clk edge 2 and the d/db crossing land for tx = 7 ns
tran 0.5p 12.6n 0 1p
let vd = v(vdd)[0]
set vdv = $&vd
let h = vd/2
set hv = $&h
let a = 0.1*vd
set lov = $&a
let a = 0.9*vd
set hiv = $&a
let a = 0.2*vd
set e20 = $&a
let a = 0.8*vd
set e80 = $&a
meas tran tc when v(ref)=$hv rise=2
meas tran tx0 when v(d)=v(db) cross=last
meas tran dr1 when v(d)=$e20 rise=1
meas tran dr2 when v(d)=$e80 rise=1
meas tran df1 when v(db)=$e80 fall=last
meas tran df2 when v(db)=$e20 fall=last
meas tran tdh when v(d)=$hv rise=1
meas tran tdbh when v(db)=$hv fall=last
let a = tx0 - 7e-9
set kv = $&a
set tcal = $&tc
let a = (dr2 - dr1)*1e12
set derise = $&a
let a = (df2 - df1)*1e12
set dbfall = $&a
let a = (tdbh - tdh)*1e12
set dskew = $&a
destroy all

* ---- resolution at dt = +1 ps (latch at 0 before) and -1 ps (latch at 1 before);
* tx is moved by the miss three times, so dt lands on target with the detector's kickback
foreach sg 1 -1
  let a = $tcal - $sg*1e-12 - $kv
  set txv = $&a
  if $sg gt 0
    alterparam pre = 0
    set qpre = 0
  else
    alterparam pre = $vdv
    set qpre = 1
  end
  let it = 0
  while it lt 3
    alterparam tx = $txv
    reset
    tran 0.5p 12.6n 0 1p
    meas tran tc when v(ref)=$hv rise=2
    meas tran tdx when v(d)=v(db) cross=last
    let a = $txv + ((tc - tdx) - $sg*1e-12)
    set txv = $&a
    let it = it + 1
    if it lt 3
      destroy all
    end
  end
  let tqe = tc + 5e-9
  meas tran qe find v(q) at=$&tqe
  let dt_ps = (tc - tdx)*1e12
  if qe gt $hv
    set qv = 1
  else
    set qv = 0
  end
  if $qv eq $qpre
    * no change of state: the same run from the other state shows the resolution time
    if $qpre eq 0
      alterparam pre = $vdv
    else
      alterparam pre = 0
    end
    destroy all
    alterparam tx = $txv
    reset
    tran 0.5p 12.6n 0 1p
    meas tran tc when v(ref)=$hv rise=2
  end
  meas tran tqx when v(q)=$hv cross=last
  let tr = (tqx - tc)*1e12
  print dt_ps qe tr
  if $sg gt 0
    set trp = $&tr
    set qp = $&qe
  else
    set trn = $&tr
    set qn = $&qe
  end
  destroy all
end

* ---- offset: bisection on tx between dt = +60 ps (q = 1) and dt = -60 ps (q = 0), latch
* at 0 before; every run is also checked for q settled within 10 % of a rail 5 ns after clk
alterparam pre = 0
let a = $tcal - 60e-12 - $kv
set txlo = $&a
let a = $tcal + 60e-12 - $kv
set txhi = $&a
set dtlo = 60
set dthi = -60
set nunset = 0
set qlo = 0
set qhi = 0
let n = 0
while n lt 18
  let a = ($txlo + $txhi)/2
  if n = 0
    let a = $txlo
  end
  if n = 1
    let a = $txhi
  end
  set txm = $&a
  alterparam tx = $txm
  reset
  tran 0.5p 12.6n 0 1p
  meas tran tc when v(ref)=$hv rise=2
  meas tran tdx when v(d)=v(db) cross=last
  let tqe = tc + 5e-9
  meas tran qe find v(q) at=$&tqe
  let dtm = (tc - tdx)*1e12
  let unst = (qe gt $lov) and (qe lt $hiv)
  if unst
    let a = $nunset + 1
    set nunset = $&a
  end
  if n = 0
    set qlo = $&qe
    set dtlo = $&dtm
  else
    if n = 1
      set qhi = $&qe
      set dthi = $&dtm
    else
      if qe gt $hv
        set txlo = $txm
        set dtlo = $&dtm
        meas tran tql when v(q)=$hv cross=last
        let a = (tql - tc)*1e12
        set trlo = $&a
      else
        set txhi = $txm
        set dthi = $&dtm
      end
    end
  end
  destroy all
  let n = n + 1
end
* the far ends must decide as stated, else the offset is outside +-60 ps
let end_ok = ($qlo gt $hv) and ($qhi lt $hv)
let offset_ps = ($dtlo + $dthi)/2
let resolution_fs = ($dtlo - $dthi)*1000
let unsettled_runs = $nunset

* ---- resolution 1 ps on the early side of the flip point (for the regeneration constant)
let a = ($txlo + $txhi)/2 - 1e-12
set txv = $&a
alterparam tx = $txv
reset
tran 0.5p 12.6n 0 1p
meas tran tc when v(ref)=$hv rise=2
meas tran tq1 when v(q)=$hv cross=last
let a = (tq1 - tc)*1e12
set tr1 = $&a
destroy all

* ---- power at 50 MHz: d a 25 MHz square between the clk edges, so q toggles every cycle
alterparam tper = 20n
alterparam tx = 1u
alterparam apw = $vdv
reset
tran 1p 62n 0 5p
meas tran ipd avg i(vpd) from=21n to=61n
let a = -ipd*$vdv*1e6
set pw = $&a
destroy all

let d_rise_ps = $derise
let db_fall_ps = $dbfall
let d_db_skew_ps = $dskew
let t_resolve_pos_ps = $trp
let t_resolve_neg_ps = $trn
let t_resolve_1ps_ps = max(t_resolve_pos_ps, t_resolve_neg_ps)
let q_pos = $qp
let q_neg = $qn
let t_resolve_flip_1ps_ps = $tr1
let t_resolve_flip_res_ps = $trlo
let tau_regen_ps = (t_resolve_flip_res_ps - t_resolve_flip_1ps_ps)/ln(1000/(resolution_fs/2))
let window_fs = resolution_fs
let window_below_resolution = 1 - (unsettled_runs gt 0)
let bbpd_power_uw = $pw
print d_rise_ps db_fall_ps d_db_skew_ps q_pos q_neg end_ok
print offset_ps t_resolve_pos_ps t_resolve_neg_ps t_resolve_1ps_ps
print t_resolve_flip_1ps_ps t_resolve_flip_res_ps tau_regen_ps
print resolution_fs unsettled_runs window_below_resolution window_fs bbpd_power_uw
.endc
.end
