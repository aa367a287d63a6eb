bbpd window: the detector's flip point and metastability window, bisection runs only
* ---------------------------------------------------------------------------------------------
* bbpd_window.sp  detector offset and window for the loop model
* ---------------------------------------------------------------------------------------------
* The circuit, the runs and the two figures are those of benches/bbpd.sp (its calibration and
* its bisection of the flip point), without the resolution and power runs, which the model does
* not use, and with 12 bisection runs in place of 20. Their last bracket, 0.12 ps, adds 0.03 ps rms
* as metastability against the 0.38 ps or more that the detector's input carries of its own, and
* the loop sees picoseconds. offset_ps is dt at the flip point (q = 1 for dt above it).
* window_fs is the span around it in which q is unsettled at the end of a run, or the last
* bisection bracket when every run settled (an upper bound).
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
* ---- calibration: where clk edge 2 and the d/db crossing land for tx = 7 ns
* Maximum step 0.9 ps: with 1 ps the bisection at tt, 27 C stopped with "Timestep too small"
* at the stop time (9.9 ns), and the detector's own bench saw the same with 1.1 ps at -40 and
* 125 C.
tran 0.5p 9.9n 0 0.9p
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
while n lt 12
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
  tran 0.5p 9.9n 0 0.9p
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

echo "bbpd detail: flip point at dt $flip ps (bracket $resfs fs, $nunset unsettled runs), ends decided $&end_ok"
if end_ok
  let offset_ps = $flip
end
let window_fs = $winfs
print offset_ps window_fs
.endc
.end
