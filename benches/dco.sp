dco bench: band table at fine 0 and full scale, fixed-code temperature coefficient, power
* bias + dco + loads (ck into div with n = 20, ckb into obuf into 100 fF).
* Signoff supplies models, temperature and {vdd}; each point runs in its own folder and
* this deck writes dco_runs.txt there for benches/dco_post.py.

vsup vdd 0 {vdd}
* the dco's own supply through a 0 V source, so its current is measured alone
vdco vdd vddco 0

* codes: DC sources through 1 kohm (the control block sets them); en high, byp low
ven ens 0 {vdd}
ren ens en 1k
vbyp byps 0 0
rbyp byps byp 1k
vb5 b5s 0 0
rb5 b5s b5 1k
vb4 b4s 0 0
rb4 b4s b4 1k
vb3 b3s 0 0
rb3 b3s b3 1k
vb2 b2s 0 0
rb2 b2s b2 1k
vb1 b1s 0 0
rb1 b1s b1 1k
vb0 b0s 0 0
rb0 b0s b0 1k
* fine[10] alone (mid code 1024 for the temperature runs); fine[9:0] from one source
vfm fms 0 0
rf10 fms f10 1k
vfl fls 0 0
rf9 fls f9 1k
rf8 fls f8 1k
rf7 fls f7 1k
rf6 fls f6 1k
rf5 fls f5 1k
rf4 fls f4 1k
rf3 fls f3 1k
rf2 fls f2 1k
rf1 fls f1 1k
rf0 fls f0 1k

xbias vdd 0 en byp vbp vbn bias
xdco vddco 0 vbp vbn en b5 b4 b3 b2 b1 b0 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 ck ckb dco

* divider: n = 20 (10100) from DC sources through small resistors, rst low
vn1 nhi 0 {vdd}
vn0 nlo 0 0
rn4 nhi n4 100
rn3 nlo n3 100
rn2 nhi n2 100
rn1 nlo n1 100
rn0 nlo n0 100
rrst nlo rst 100
xdiv vdd 0 ck rst n4 n3 n2 n1 n0 div divb div
* output buffer into 100 fF
xobuf vdd 0 ckb out obuf
cout out 0 100f

* start: the ring's first node held low for the operating point, released at t = 0
* (the same defined start the cell's en gives, without waiting for its bias nodes)
.ic v(xdco.n1)=0
* the temperature of this point, read back in the control block
btemp tsense 0 v=temper

.options method=trap

.control
set numdgt=10
op
let vhv = v(vdd)
set vh = $&vhv
let vmv = vhv/2
set vm = $&vmv
let t0v = v(tsense)
set t0 = $&t0v
let t1v = t0v + 10 - 20*(t0v gt 100)
set t1 = $&t1v
* ck is timed over nc periods after ns rising edges of start-up (the bias nodes settle
* within ~3 periods after the release)
set ns = 3
set nc = 4
set nz = 7
* first run (band 0, full fine: the fastest) at 10 ps steps, long enough for 0.6 GHz;
* after it every run's maximum step is T/50 of the frequency it is expected to run at (the
* previous run's): 50 steps a cycle in every run
set tstep = 10p
set tstop = 15n
set best = 1e30
set bb = 0
shell rm -f dco_runs.txt
set b = 0
while $b < 64
  let bit = floor($b/32) - 2*floor($b/64)
  let vv = bit*$vh
  alter vb5 dc = $&vv
  let bit = floor($b/16) - 2*floor($b/32)
  let vv = bit*$vh
  alter vb4 dc = $&vv
  let bit = floor($b/8) - 2*floor($b/16)
  let vv = bit*$vh
  alter vb3 dc = $&vv
  let bit = floor($b/4) - 2*floor($b/8)
  let vv = bit*$vh
  alter vb2 dc = $&vv
  let bit = floor($b/2) - 2*floor($b/4)
  let vv = bit*$vh
  alter vb1 dc = $&vv
  let bit = $b - 2*floor($b/2)
  let vv = bit*$vh
  alter vb0 dc = $&vv
  foreach fc 2047 0
    if $fc = 2047
      alter vfm dc = $vh
      alter vfl dc = $vh
    else
      alter vfm dc = 0
      alter vfl dc = 0
    end
    tran $tstep $tstop 0 $tstep
    let ta = -1
    let tb = -1
    meas tran ta when v(ck)=$vm rise=$ns
    meas tran tb when v(ck)=$vm rise=$nz
    let ok = (ta gt 0) and (tb gt ta)
    let f_hz = 0
    if ok
      let f_hz = $nc/(tb - ta)
      let tsv = ($nz + 1.5)*1.12/f_hz
      set tstop = $&tsv
      let tsv = 1/(50*f_hz)
      set tstep = $&tsv
    end
    let band = $b
    let fine = $fc
    print band fine f_hz >> dco_runs.txt
    if $fc = 2047
      set fhi = $&f_hz
    else
      let d = abs(($fhi + f_hz)/2 - 1e9)
      if d < $best
        set best = $&d
        set bb = $b
      end
    end
  end
  let nb = $b + 1
  set b = $&nb
end

* fixed-code temperature coefficient: the band nearest 1.0 GHz at mid fine (1024), at this
* point's temperature and 10 C away (this extra run sets option temp; it is put back after)
let bv = $bb
let bit = floor(bv/32) - 2*floor(bv/64)
let vv = bit*$vh
alter vb5 dc = $&vv
let bit = floor(bv/16) - 2*floor(bv/32)
let vv = bit*$vh
alter vb4 dc = $&vv
let bit = floor(bv/8) - 2*floor(bv/16)
let vv = bit*$vh
alter vb3 dc = $&vv
let bit = floor(bv/4) - 2*floor(bv/8)
let vv = bit*$vh
alter vb2 dc = $&vv
let bit = floor(bv/2) - 2*floor(bv/4)
let vv = bit*$vh
alter vb1 dc = $&vv
let bit = bv - 2*floor(bv/2)
let vv = bit*$vh
alter vb0 dc = $&vv
alter vfm dc = $vh
alter vfl dc = 0
* 1.0 GHz: T/50 = 20 ps, (nz + 1.5) periods with 30 % margin
set tstep = 20p
let tsv = ($nz + 1.5)*1.3e-9
set tstop = $&tsv
foreach tc $t0 $t1
  option temp = $tc
  tran $tstep $tstop 0 $tstep
  let ta = -1
  let tb = -1
  let iavg = 0
  meas tran ta when v(ck)=$vm rise=$ns
  meas tran tb when v(ck)=$vm rise=$nz
  let ok = (ta gt 0) and (tb gt ta)
  let tc_f_hz = 0
  if ok
    let tc_f_hz = $nc/(tb - ta)
    meas tran iavg avg i(vdco) from=ta to=tb
  end
  let tc_band = $bb
  let tc_fine = 1024
  let tc_temp = $tc
  let dco_w = iavg*$vh
  print tc_band tc_fine tc_temp tc_f_hz dco_w >> dco_runs.txt
end
option temp = $t0
.endc


.end
