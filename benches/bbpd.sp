bbpd bench: offset of the detector at its pins
* ---------------------------------------------------------------------------------------------
* bbpd.sp  detector flip point for sign-off
* ---------------------------------------------------------------------------------------------
* The circuit and the decision runs are those of benches/bbpd_sweep.sp, which also gives the
* resolution time, the metastability window and the power. Here only the flip point is found,
* to about 60 fs.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tper=6n trf=200p pre=0 tx=7n trs=60p
vsup vdd 0 {vdd}
vpd vddpd 0 {vdd}

* reference path: source of 50 ohm with 200 ps edges, receiver and its other loads
vsrc src 0 PULSE(0 {vdd} 1.05n {trf} {trf} {tper/2-trf} {tper})
rsrc src in 50
cpin in 0 1p
xrx vdd 0 in ref refb rx
xff ref 0 0 0 vdd vdd qff sky130_fd_sc_hd__dfxtp_1
xlb refb 0 0 vdd vdd lbo sky130_fd_sc_hd__buf_2

* divided-clock path: d held at pre through clk edge 1, low from 4.6 ns, rising at tx
* sdb is the mirror image of sd, so d and db cross together
vsd sd 0 PWL(0 {vdd-pre} 4.6n {vdd-pre} {4.6n+trs} {vdd} {tx} {vdd} {tx+trs} 0)
vsdb sdb 0 PWL(0 {pre} 4.6n {pre} {4.6n+trs} 0 {tx} 0 {tx+trs} {vdd})
xid sd 0 0 vdd vdd d sky130_fd_sc_hd__clkinv_2
xidb sdb 0 0 vdd vdd db sky130_fd_sc_hd__clkinv_2

* wire and the logic's buffer on d and db, one buffer on each output
cld d 0 8f
cldb db 0 8f
xpd vddpd 0 ref d db q qb bbpd
xlq q 0 0 vdd vdd lq sky130_fd_sc_hd__buf_2
xlqb qb 0 0 vdd vdd lqb sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vdd) v(ref) v(d) v(db) v(q)

* ---------------------------------------------------------------------------------------------
* calibration: clk edge 2 and the d/db crossing for tx = 7 ns
* ---------------------------------------------------------------------------------------------
* Runs end at 8.9 ns, 1.6 ns after clk edge 2. A maximum step of 2 ps moved the flip point by
* 6 fs against 1.1 ps at tt, and at half the cost.
set tstop = 8.9n
set tmax = 2p
tran 0.5p $tstop 0 $tmax
let vd = v(vdd)[0]
set vdv = $&vd
let h = vd/2
set hv = $&h
let a = 0.1*vd
set lov = $&a
let a = 0.9*vd
set hiv = $&a
let tc = -1
let tx0 = -1
meas tran tc when v(ref)=$hv rise=2 > /dev/null
meas tran tx0 when v(d)=v(db) cross=last > /dev/null
if (tc lt 0) or (tx0 lt 0)
  echo "bbpd bench: the calibration run has no clk edge 2 or no d/db crossing"
  quit 1
end
let a = tx0 - 7e-9
set kv = $&a
set tcal = $&tc
destroy all

* ---------------------------------------------------------------------------------------------
* flip point: bisection on tx from dt = +60 ps (q = 1) and -60 ps (q = 0), latch at 0 before
* ---------------------------------------------------------------------------------------------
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
* the two ends, then 11 halvings of the 120 ps bracket
let n = 0
while n lt 13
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
  tran 0.5p $tstop 0 $tmax
  let tc = -1
  let tdx = -1
  meas tran tc when v(ref)=$hv rise=2 > /dev/null
  meas tran tdx when v(d)=v(db) cross=last > /dev/null
  if (tc lt 0) or (tdx lt 0)
    echo "bbpd bench: a bisection run has no clk edge 2 or no d/db crossing"
    quit 1
  end
  let qe = v(q)[length(v(q)) - 1]
  let dtm = (tc - tdx)*1e12
  if (qe gt $lov) and (qe lt $hiv)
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
      else
        set txhi = $txm
        set dthi = $&dtm
      end
    end
  end
  destroy all
  let n = n + 1
end

* the far ends must decide as stated, else the flip point lies outside +-60 ps
let end_ok = ($qlo gt $hv) and ($qhi lt $hv)
let a = ($dtlo + $dthi)/2
set flip = $&a
let a = ($dtlo - $dthi)*1000
set bracket = $&a
echo "bbpd detail: flip point at dt $flip ps (bracket $bracket fs, $nunset unsettled runs), ends decided $&end_ok"
if end_ok
  let offset_ps = $flip
  print offset_ps
else
  echo "bbpd bench: the flip point lies outside +-60 ps, no offset"
  quit 1
end
.endc
.end
