bbpd sweep: offset, resolution time, metastability window and power of the detector
* ---------------------------------------------------------------------------------------------
* bbpd_sweep.sp  detector offset, resolution, metastability window and power
* ---------------------------------------------------------------------------------------------
* clk comes from the real receiver (rx, fed through 50 ohm and 1 pF with 200 ps edges), with
* its other loads (sky130_fd_sc_hd__dfxtp_1 CLK on ref, sky130_fd_sc_hd__buf_2 on refb).
* d/db are complementary, from one set of source parameters (sdb = vdd - sd), each through a kit
* inverter (sky130_fd_sc_hd__clkinv_2), so both paths are equal and d/db cross together (~40 ps
* edges), plus 8 fF each for the wire and the logic's buffer. q and qb each load one
* sky130_fd_sc_hd__buf_2 input. The detector has its own supply (power from its current).
* Decision runs: clk edge 1 (~1.3 ns) sets the latch to a known state (d held at `pre`), clk
* edge 2 (~7.3 ns) samples d rising dt before clk (dt = t_clk - t_d at the pins, clk at vdd/2,
* d at its crossing with db). A run ends at 9.9 ns, before clk falls (~10.1 ns); q must then
* be within 10 % of a rail (2.6 ns after clk; the logic reads q 10 ns after clk).
* Figures: offset_ps (dt at the flip point: q = 1 for dt above it), t_resolve_1ps_ps (clk to the
* last q crossing of vdd/2 at dt = +1 ps and -1 ps, the larger), window_fs (input span around
* the flip point in which q is unsettled at the end of the run; when every run settled, the
* last bisection bracket, an upper bound), bbpd_power_uw (50 MHz, q toggling every cycle).
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* tper=6n in the decision runs, 20n in the power run
.param tper=6n trf=200p pre=0 tx=7n trs=60p apw=0 tpw=20n
vsup vdd 0 {vdd}
vpd vddpd 0 {vdd}

* reference path
vsrc src 0 PULSE(0 {vdd} 1.05n {trf} {trf} {tper/2-trf} {tper})
rsrc src in 50
cpin in 0 1p
xrx vdd 0 in ref refb rx
xff ref 0 0 0 vdd vdd qff sky130_fd_sc_hd__dfxtp_1
xlb refb 0 0 vdd vdd lbo sky130_fd_sc_hd__buf_2

* divided-clock path: sd low makes d high; v2 adds a 25 MHz square for the power run
* sdb is the mirror image of sd from the same parameters (sdb = vdd - sd at every instant)
v1 sd1 0 PWL(0 {vdd-pre} 4.6n {vdd-pre} {4.6n+trs} {vdd} {tx} {vdd} {tx+trs} 0)
v2 sd sd1 PULSE(0 {-apw} 11n {trs} {trs} {tpw} {2*tpw})
v1b sdb1 0 PWL(0 {pre} 4.6n {pre} {4.6n+trs} 0 {tx} 0 {tx+trs} {vdd})
v2b sdb sdb1 PULSE(0 {apw} 11n {trs} {trs} {tpw} {2*tpw})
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
save v(vdd) v(ref) v(d) v(db) v(q) i(vpd)
* measurements go to /dev/null: only the four figures are printed as `name = number`
* ---- calibration: where clk edge 2 and the d/db crossing land for tx = 7 ns
tran 0.5p 9.9n 0 1.1p
let vd = v(vdd)[0]
set vdv = $&vd
let h = vd/2
set hv = $&h
let a = 0.1*vd
set lov = $&a
let a = 0.9*vd
set hiv = $&a
meas tran tc when v(ref)=$hv rise=2 > /dev/null
meas tran tx0 when v(d)=v(db) cross=last > /dev/null
let a = tx0 - 7e-9
set kv = $&a
set tcal = $&tc
destroy all

* ---- flip point: bisection on tx between dt = +60 ps (q = 1) and dt = -60 ps (q = 0), latch
* at 0 before; every run is checked for q within 10 % of a rail at the end of the run
alterparam pre = 0
let a = $tcal - 60e-12 - $kv
set txlo = $&a
let a = $tcal + 60e-12 - $kv
set txhi = $&a
set dtlo = 60
set dthi = -60
set nunset = 0
set unmax = 0
set unmin = 0
set qlo = 0
set qhi = 0
let n = 0
while n lt 20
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
  tran 0.5p 9.9n 0 1.1p
  meas tran tc when v(ref)=$hv rise=2 > /dev/null
  meas tran tdx when v(d)=v(db) cross=last > /dev/null
  let qe = v(q)[length(v(q)) - 1]
  let dtm = (tc - tdx)*1e12
  let unst = (qe gt $lov) and (qe lt $hiv)
  if unst
    let a = $nunset + 1
    set nunset = $&a
    if $nunset eq 1
      set unmax = $&dtm
      set unmin = $&dtm
    end
    let a = max($unmax, dtm)
    set unmax = $&a
    let a = min($unmin, dtm)
    set unmin = $&a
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
      else
        set txhi = $txm
        set dthi = $&dtm
      end
    end
  end
  destroy all
  let n = n + 1
end
* the far ends must decide as stated, else the flip point is outside +-60 ps (no offset printed)
let end_ok = ($qlo gt $hv) and ($qhi lt $hv)
let a = ($dtlo + $dthi)/2
set flip = $&a
let a = ($dtlo - $dthi)*1000
set resfs = $&a
if $nunset gt 0
  let a = max(($unmax - $unmin)*1000, $resfs)
else
  let a = $resfs
end
set winfs = $&a

* ---- resolution at dt = +1 ps and -1 ps: tx is moved by the miss three times, so dt lands on
* target despite the detector's kickback on d/db; then the same input is run from both latch
* states and clk to q's last crossing of vdd/2 is read in the run where q changed state. A q
* unsettled at the end of a run counts as the whole run (2600 ps). No change from either state
* (the decision followed the previous state) counts as 0 and is reported on the detail line.
set trp = 0
set trn = 0
set nochg = 0
foreach sg 1 -1
  let a = $tcal - $sg*1e-12 - $kv
  set txv = $&a
  alterparam pre = 0
  let it = 0
  while it lt 3
    alterparam tx = $txv
    reset
    tran 0.5p 9.9n 0 1.1p
    meas tran tc when v(ref)=$hv rise=2 > /dev/null
    meas tran tdx when v(d)=v(db) cross=last > /dev/null
    let a = $txv + ((tc - tdx) - $sg*1e-12)
    set txv = $&a
    let it = it + 1
    destroy all
  end
  alterparam tx = $txv
  set trs = 0
  set chg = 0
  foreach pv 0 $vdv
    alterparam pre = $pv
    reset
    tran 0.5p 9.9n 0 1.1p
    meas tran tc when v(ref)=$hv rise=2 > /dev/null
    let qe = v(q)[length(v(q)) - 1]
    let a = 0
    if (qe gt $lov) and (qe lt $hiv)
      let a = 2600
      set chg = 1
    else
      if (qe gt $hv) ne ($pv gt $hv)
        meas tran tqx when v(q)=$hv cross=last > /dev/null
        let a = (tqx - tc)*1e12
        set chg = 1
      end
    end
    let a = max(a, $trs)
    set trs = $&a
    destroy all
  end
  if $chg eq 0
    let a = $nochg + 1
    set nochg = $&a
  end
  if $sg gt 0
    set trp = $trs
  else
    set trn = $trs
  end
end

* ---- power at 50 MHz: d a 25 MHz square between the clk edges, so q toggles every cycle
alterparam tper = 20n
alterparam tx = 1u
alterparam pre = 0
alterparam apw = $vdv
reset
tran 1p 62n 0 5p
meas tran ipd avg i(vpd) from=21n to=61n > /dev/null
let a = -ipd*$vdv*1e6
set pw = $&a
destroy all

echo "bbpd detail: flip point at dt $flip ps (bracket $resfs fs, $nunset unsettled runs), ends decided $&end_ok"
echo "bbpd detail: clk to q at dt +1 ps $trp ps, at dt -1 ps $trn ps ($nochg inputs decided as the previous state)"
if end_ok
  let offset_ps = $flip
end
let t_resolve_1ps_ps = max($trp, $trn)
let window_fs = $winfs
let bbpd_power_uw = $pw
print offset_ps t_resolve_1ps_ps window_fs bbpd_power_uw
.endc
.end
