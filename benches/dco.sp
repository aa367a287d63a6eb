dco bench: band table at fine 0 and full scale, fixed-code temperature coefficient, power
* ---------------------------------------------------------------------------------------------
* dco.sp  oscillator band table, pushing and starving headroom
* ---------------------------------------------------------------------------------------------
* bias + dco + loads (ck into div with n = 20, ckb into obuf into 100 fF).
* Signoff supplies models, temperature and {vdd}; each point runs in its own folder and
* this deck writes dco_runs.txt there for benches/dco_post.py. Nothing else is printed
* under a name: every measured value goes to that file.
*
* Method. The codes step inside long transients instead of one transient (and one start-up)
* for each code: a transient holds one sweep segment of 8 bands at one fine code, the band
* stepping up at the start of each window (5 periods of the band expected there). After a
* band step the ring and the dco's internal bias nodes settle to ~1e-4 within 2 periods
* (tt runs, 10 ps steps); the frequency is read over the last 2 whole periods of the window
* (rising ck crossings at vdd/2, interpolated), and the number of periods from the code step
* to the first crossing used is written with it (settle), which the post script checks.
* The first window of a transient starts from the operating point, where the ring is
* stopped, and is 10 periods longer, so it is read 12 or more periods after the start: at ss,
* 125 C (band 31, fine 1024; 2-period frequency against the mean of 60 to 95 ns, 20 ps steps) the
* start leaves -4.0e-4 after 6 periods and -4.2e-4 after 10, the slow tail of the floating
* band plates below. The maximum step of a segment is T/50 of its fastest band (the band
* measured just before it, or for the fine-0 sweep the same band at full fine, which runs
* faster).
* The floating bottom plates of switched-off band capacitors pump up slowly, so a band's
* frequency depends on its history: after a step to band 32 it rises 1.9e-3 from 20 to 600 ns
* at tt, 27 C and 2.5e-3 at ss, 125 C, and ends 3.4e-3 (tt) or 3.6e-3 (ss) lower when reached
* from band 31 than from band 33. The figures are those of bands within ~10 to 40 ns of a
* start or a band step, as the sweep runs them.
* At the loop's code (the band and fine code nearest 1.0 GHz) two short runs, at vdd and at
* vdd + 20 mV, give the supply pushing, and they and one at that band's full fine code give the
* starving devices' saturation margin (vds - vdsat) over the part of each edge in which a device
* carries half its peak current or more.
* byp is high: the bias's filter switch is closed, so vbp is the mirror node itself and
* follows code steps at once; at DC it is the same vbp as with byp low (the filter carries
* no DC current).

vsup vdd 0 {vdd}
* the dco's own supply through a 0 V source, so its current is measured alone
vdco vdd vddco 0

* en and byp high through 1 kohm
ven ens 0 {vdd}
ren ens en 1k
vbyp byps 0 {vdd}
rbyp byps byp 1k
* codes: PWL sources through 1 kohm with 80 ps edges; the control block writes their
* points before each transient
vb5 b5s 0 pwl(0 0 1 0)
rb5 b5s b5 1k
vb4 b4s 0 pwl(0 0 1 0)
rb4 b4s b4 1k
vb3 b3s 0 pwl(0 0 1 0)
rb3 b3s b3 1k
vb2 b2s 0 pwl(0 0 1 0)
rb2 b2s b2 1k
vb1 b1s 0 pwl(0 0 1 0)
rb1 b1s b1 1k
vb0 b0s 0 pwl(0 0 1 0)
rb0 b0s b0 1k
* fine code, one source a bit
vfm fms 0 pwl(0 0 1 0)
rf10 fms f10 1k
vf9 f9s 0 pwl(0 0 1 0)
rf9 f9s f9 1k
vf8 f8s 0 pwl(0 0 1 0)
rf8 f8s f8 1k
vf7 f7s 0 pwl(0 0 1 0)
rf7 f7s f7 1k
vf6 f6s 0 pwl(0 0 1 0)
rf6 f6s f6 1k
vf5 f5s 0 pwl(0 0 1 0)
rf5 f5s f5 1k
vf4 f4s 0 pwl(0 0 1 0)
rf4 f4s f4 1k
vf3 f3s 0 pwl(0 0 1 0)
rf3 f3s f3 1k
vf2 f2s 0 pwl(0 0 1 0)
rf2 f2s f2 1k
vf1 f1s 0 pwl(0 0 1 0)
rf1 f1s f1 1k
vf0 f0s 0 pwl(0 0 1 0)
rf0 f0s f0 1k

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
.ic v(xdco.n1)=0
* the temperature of this point, read back in the control block
btemp tsense 0 v=temper

.options method=trap
* KLU: the same figures as the default solver to 6 digits, in ~10 % less time
.options klu

.control
set numdgt=10
save v(ck) i(vdco) v(vdd) v(tsense)
shell rm -f dco_runs.txt

* ---- state kept across transients (each transient makes a new plot; the const plot stays)
setplot const
* measured periods, s: per_hi at fine 2047, per_lo at fine 0, for bands 0..63
let per_hi = vector(64)*0
let per_lo = vector(64)*0
* the windows of one transient: band, expected period, start time (and the end, tw[nw])
let wb = vector(8)*0
let te = vector(8)*0
let tw = vector(9)*0
* PWL points of the six band sources (2 + 4*7 values each) and of the two fine sources
let pw5 = vector(30)*0
let pw4 = vector(30)*0
let pw3 = vector(30)*0
let pw2 = vector(30)*0
let pw1 = vector(30)*0
let pw0 = vector(30)*0
let pwm = vector(4)*0
let pwf = vector(4)*0
* one window's results
let w_f = 0
let w_settle = 0
let w_first = 0
let w_last = 0

op
let vhv = v(vdd)
set vh = $&vhv
let vmv = vhv/2
set vm = $&vmv
let t0v = v(tsense)
set t0 = $&t0v
let t1v = t0v + 10 - 20*(t0v gt 100)
set t1 = $&t1v

* windows: nwin = 5 expected periods (2 to 3 settle, 2 measured), the first of a transient
* 10 more; 2 whole periods measured; 80 ps code edges
set nwin = 5
set nfirst = 10
set nmeas = 2
set tedge = 80p

* jobs: 0 probe (band 0 at full fine, 4 ns at 8 ps steps: the first segment's step and
* windows); 1..8 the fine-2047 sweep, 9..16 the fine-0 sweep (8 bands each); 17, 18 the
* temperature runs at the band nearest 1.0 GHz, fine 1024, at this point's temperature and
* 10 C away; 19, 20 the loop's code (that band, the fine code nearest 1.0 GHz) at vdd and at
* vdd + 20 mV, for the supply pushing; 21 that band at full fine. Jobs 19 and 21 also read the
* starving devices' saturation margin.
set bb = 0
set fb = 1024
set job = 0
while $job < 22
  * ---- this job's windows, codes and step
  * kind 0: probe, 1: sweep segment, 2: temperature run, 3: loop's code
  set kind = 1
  if $job = 0
    set kind = 0
  end
  if $job > 16
    set kind = 2
  end
  if $job > 18
    set kind = 3
  end
  if $kind = 0
    set nw = 1
    set fcode = 2047
    let wb[0] = 0
    let te[0] = 4n/($nwin + $nfirst)
    set tmax = 8p
  end
  if $kind = 1
    set nw = 8
    let s = 8*(($job - 1) - 8*floor(($job - 1)/8))
    set fcode = 2047
    if $job > 8
      set fcode = 0
    end
    let k = 0
    while k < 8
      let wb[$&k] = s + k
      let k = k + 1
    end
    if $fcode = 2047
      * expected periods: the period grows about linearly with the band's capacitance;
      * from the mean step of the last 8 bands measured (first segment: from the probe, 5 % a
      * band); a single step misleads where odd and even steps differ
      if s = 0
        let slope = 0.05*per_hi[0]
        let base = per_hi[0] - slope
        let tmv = per_hi[0]/50
      else
        let slope = (per_hi[s - 1] - per_hi[s - 8])/7
        let base = per_hi[s - 1]
        let tmv = per_hi[s - 1]/50
      end
      let k = 0
      while k < 8
        let te[$&k] = 1.03*(base + slope*(k + 1))
        let k = k + 1
      end
    else
      * fine 0: the full-fine period of the same band times the last fine-0/full-fine ratio
      let ratio = 1.1
      if s > 0
        let ratio = per_lo[s - 1]/per_hi[s - 1]
      end
      let k = 0
      while k < 8
        let te[$&k] = 1.03*ratio*per_hi[s + k]
        let k = k + 1
      end
      let tmv = per_hi[s]/50
    end
    set tmax = $&tmv
  end
  if $kind = 2
    set nw = 1
    set fcode = 1024
    let wb[0] = $bb
    let te[0] = 1.03*(per_hi[$bb] + per_lo[$bb])/2
    * the other temperature may run faster: 5 % on the step
    let tmv = te[0]/1.03/50/1.05
    set tmax = $&tmv
    set tc = $t0
    if $job = 18
      set tc = $t1
    end
    option temp = $tc
  end
  if $kind = 3
    option temp = $t0
    if $job = 19
      * starving devices: drain-source voltage, saturation voltage and current over the cycle,
      * saved for the last three runs only (saving them throughout costs CPU at every step)
      save @m.xdco.xmns1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdco.xmns1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdco.xmns1.msky130_fd_pr__nfet_01v8_lvt[id]
      save @m.xdco.xmns2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdco.xmns2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdco.xmns2.msky130_fd_pr__nfet_01v8_lvt[id]
      save @m.xdco.xmns3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdco.xmns3.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdco.xmns3.msky130_fd_pr__nfet_01v8_lvt[id]
      save @m.xdco.xmps1.msky130_fd_pr__pfet_01v8[vds] @m.xdco.xmps1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdco.xmps1.msky130_fd_pr__pfet_01v8[id]
      save @m.xdco.xmps2.msky130_fd_pr__pfet_01v8[vds] @m.xdco.xmps2.msky130_fd_pr__pfet_01v8[vdsat] @m.xdco.xmps2.msky130_fd_pr__pfet_01v8[id]
      save @m.xdco.xmps3.msky130_fd_pr__pfet_01v8[vds] @m.xdco.xmps3.msky130_fd_pr__pfet_01v8[vdsat] @m.xdco.xmps3.msky130_fd_pr__pfet_01v8[id]
    end
    set nw = 1
    set fcode = $fb
    set vrun = $vh
    if $job = 20
      let vv = $vh + 0.02
      set vrun = $&vv
    end
    if $job = 21
      set fcode = 2047
    end
    let wb[0] = $bb
    let fexp = 1/per_lo[$bb] + (1/per_hi[$bb] - 1/per_lo[$bb])*$fcode/2047
    let te[0] = 1.03/fexp
    let tmv = 1/fexp/50/1.02
    set tmax = $&tmv
    alter @vsup[dc] = $vrun
  end

  * ---- window start times
  let tw[0] = 0
  let k = 0
  while k < $nw
    let wl = $nwin*te[k]
    if k = 0
      let wl = ($nwin + $nfirst)*te[0]
    end
    let k1 = k + 1
    let tw[$&k1] = tw[k] + wl
    let k = k1
  end
  let tsv = tw[$nw]
  set tstop = $&tsv

  * ---- PWL points of the band bits: the first code from 0, then at each later window's
  * start the old level and, one edge later, the new one; unused points hold the last level
  * after the stop time
  let i = 5
  while i >= 0
    let p = floor(wb[0]/2^i) - 2*floor(wb[0]/2^(i + 1))
    let pv = vector(30)*0
    let pv[1] = p*$vh
    let j = 2
    let k = 1
    while j < 30
      let j1 = j + 1
      let j2 = j + 2
      let j3 = j + 3
      if k < $nw
        let pn = floor(wb[k]/2^i) - 2*floor(wb[k]/2^(i + 1))
        let pv[$&j] = tw[k]
        let pv[$&j2] = tw[k] + $tedge
      else
        let pn = p
        let pv[$&j] = tw[$nw] + 1n*k
        let pv[$&j2] = tw[$nw] + 1n*k + $tedge
      end
      let pv[$&j1] = p*$vh
      let pv[$&j3] = pn*$vh
      let p = pn
      let j = j + 4
      let k = k + 1
    end
    if i = 5
      let pw5 = pv
    end
    if i = 4
      let pw4 = pv
    end
    if i = 3
      let pw3 = pv
    end
    if i = 2
      let pw2 = pv
    end
    if i = 1
      let pw1 = pv
    end
    if i = 0
      let pw0 = pv
    end
    let i = i - 1
  end
  alter @vb5[pwl] = pw5
  alter @vb4[pwl] = pw4
  alter @vb3[pwl] = pw3
  alter @vb2[pwl] = pw2
  alter @vb1[pwl] = pw1
  alter @vb0[pwl] = pw0
  * fine bits, static through the transient
  let pwm[0] = 0
  let pwm[1] = ($fcode ge 1024)*$vh
  let pwm[2] = 1
  let pwm[3] = pwm[1]
  alter @vfm[pwl] = pwm
  let pwf[0] = 0
  let pwf[2] = 1
  let pwf[1] = (floor($fcode/512) - 2*floor($fcode/1024))*$vh
  let pwf[3] = pwf[1]
  alter @vf9[pwl] = pwf
  let pwf[1] = (floor($fcode/256) - 2*floor($fcode/512))*$vh
  let pwf[3] = pwf[1]
  alter @vf8[pwl] = pwf
  let pwf[1] = (floor($fcode/128) - 2*floor($fcode/256))*$vh
  let pwf[3] = pwf[1]
  alter @vf7[pwl] = pwf
  let pwf[1] = (floor($fcode/64) - 2*floor($fcode/128))*$vh
  let pwf[3] = pwf[1]
  alter @vf6[pwl] = pwf
  let pwf[1] = (floor($fcode/32) - 2*floor($fcode/64))*$vh
  let pwf[3] = pwf[1]
  alter @vf5[pwl] = pwf
  let pwf[1] = (floor($fcode/16) - 2*floor($fcode/32))*$vh
  let pwf[3] = pwf[1]
  alter @vf4[pwl] = pwf
  let pwf[1] = (floor($fcode/8) - 2*floor($fcode/16))*$vh
  let pwf[3] = pwf[1]
  alter @vf3[pwl] = pwf
  let pwf[1] = (floor($fcode/4) - 2*floor($fcode/8))*$vh
  let pwf[3] = pwf[1]
  alter @vf2[pwl] = pwf
  let pwf[1] = (floor($fcode/2) - 2*floor($fcode/4))*$vh
  let pwf[3] = pwf[1]
  alter @vf1[pwl] = pwf
  let pwf[1] = (floor($fcode/1) - 2*floor($fcode/2))*$vh
  let pwf[3] = pwf[1]
  alter @vf0[pwl] = pwf

  tran $tmax $tstop 0 $tmax

  * ---- rising crossings of ck at vdd/2, linearly interpolated between time points
  let x = v(ck)
  let t = time
  let n = length(x)
  let na = n - 2
  let nb = n - 1
  let x0 = x[0,$&na]
  let x1 = x[1,$&nb]
  let ta = t[0,$&na]
  let tb = t[1,$&nb]
  let up = (x0 lt $vm) and (x1 ge $vm)
  let tx = ta + ($vm - x0)*(tb - ta)/((x1 - x0)*up + (1 - up))

  let k = 0
  while k < $nw
    * the last nmeas whole periods of window k: the last rise, the one before it (the local
    * period), then every rise within nmeas + 0.5 local periods of the last
    let w_f = 0
    let w_settle = 0
    let w = up*(tx gt tw[k])*(tx lt tw[k + 1])
    let cnt = mean(w)*length(w)
    if cnt > $nmeas
      let w_last = vecmax(tx*w)
      let tprev = vecmax(tx*w*(tx lt w_last))
      let tloc = w_last - tprev
      let wm = w*(tx gt w_last - ($nmeas + 0.5)*tloc)
      let cm = mean(wm)*length(wm)
      let w_first = vecmin(tx*wm + (1 - wm))
      if cm > 1
        let w_f = (cm - 1)/(w_last - w_first)
        let w_settle = (w_first - tw[k])*w_f
      end
    end
    let band = wb[k]
    let fine = $fcode
    if $kind = 1
      * a window that measured nothing keeps its expected period for the next estimates
      let pk = te[k]/1.03
      if w_f > 0
        let pk = 1/w_f
      end
      if $fcode = 2047
        let per_hi[$&band] = pk
      else
        let per_lo[$&band] = pk
      end
      let f_hz = w_f
      let settle = w_settle
      print band fine f_hz settle >> dco_runs.txt
    end
    if $kind = 0
      let per_hi[0] = 1/(4n/($nwin + $nfirst))
      if w_f > 0
        let per_hi[0] = 1/w_f
      end
    end
    if $kind = 2
      * dco supply current averaged over the measured periods (trapezoids; the two partial
      * steps at the ends taken at the inner sample's current)
      let dco_w = 0
      if w_f > 0
        let ii = i(vdco)
        let i0 = ii[0,$&na]
        let i1 = ii[1,$&nb]
        let inside = (ta ge w_first)*(tb le w_last)
        let q = mean((i0 + i1)/2*(tb - ta)*inside)*length(inside)
        let head = (ta lt w_first)*(tb ge w_first)
        let tail = (ta lt w_last)*(tb ge w_last)*(1 - head)
        let q = q + mean((tb - w_first)*i1*head)*length(head) + mean((w_last - ta)*i0*tail)*length(tail)
        let dco_w = q/(w_last - w_first)*$vh
      end
      let tc_band = $bb
      let tc_fine = 1024
      let tc_temp = $tc
      let tc_f_hz = w_f
      let tc_settle = w_settle
      print tc_band tc_fine tc_temp tc_f_hz tc_settle dco_w >> dco_runs.txt
    end
    if $kind = 3
      * least vds - vdsat of the six starving devices over the measured periods, taken while
      * the device carries at least half its peak current: a stage's starving device carries
      * the edge and then idles in deep triode with no current until the next edge
      let margin_n_v = 10
      let margin_p_v = 10
      if w_f > 0
        let inwin = (time ge w_first)*(time le w_last)
        let sid = abs(@m.xdco.xmns1.msky130_fd_pr__nfet_01v8_lvt[id])*inwin
        let on = sid ge 0.5*vecmax(sid)
        let sm = @m.xdco.xmns1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdco.xmns1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
        let margin_n_v = min(margin_n_v, vecmin(sm*on + 10*(1 - on)))
        let sid = abs(@m.xdco.xmns2.msky130_fd_pr__nfet_01v8_lvt[id])*inwin
        let on = sid ge 0.5*vecmax(sid)
        let sm = @m.xdco.xmns2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdco.xmns2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
        let margin_n_v = min(margin_n_v, vecmin(sm*on + 10*(1 - on)))
        let sid = abs(@m.xdco.xmns3.msky130_fd_pr__nfet_01v8_lvt[id])*inwin
        let on = sid ge 0.5*vecmax(sid)
        let sm = @m.xdco.xmns3.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdco.xmns3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
        let margin_n_v = min(margin_n_v, vecmin(sm*on + 10*(1 - on)))
        let sid = abs(@m.xdco.xmps1.msky130_fd_pr__pfet_01v8[id])*inwin
        let on = sid ge 0.5*vecmax(sid)
        let sm = abs(@m.xdco.xmps1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdco.xmps1.msky130_fd_pr__pfet_01v8[vdsat])
        let margin_p_v = min(margin_p_v, vecmin(sm*on + 10*(1 - on)))
        let sid = abs(@m.xdco.xmps2.msky130_fd_pr__pfet_01v8[id])*inwin
        let on = sid ge 0.5*vecmax(sid)
        let sm = abs(@m.xdco.xmps2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdco.xmps2.msky130_fd_pr__pfet_01v8[vdsat])
        let margin_p_v = min(margin_p_v, vecmin(sm*on + 10*(1 - on)))
        let sid = abs(@m.xdco.xmps3.msky130_fd_pr__pfet_01v8[id])*inwin
        let on = sid ge 0.5*vecmax(sid)
        let sm = abs(@m.xdco.xmps3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdco.xmps3.msky130_fd_pr__pfet_01v8[vdsat])
        let margin_p_v = min(margin_p_v, vecmin(sm*on + 10*(1 - on)))
      end
      let lc_band = $bb
      let lc_fine = $fcode
      let lc_vdd = $vrun
      let lc_f_hz = w_f
      let lc_settle = w_settle
      print lc_band lc_fine lc_vdd lc_f_hz lc_settle margin_n_v margin_p_v >> dco_runs.txt
    end
    let k = k + 1
  end

  * ---- after both sweeps: the band whose fine span's middle lies nearest 1.0 GHz
  if $job = 16
    let best = 1e30
    let b = 0
    while b < 64
      let d = abs((1/per_hi[b] + 1/per_lo[b])/2 - 1e9)
      if d < best
        let best = d
        let bbv = b
        set bb = $&bbv
      end
      let b = b + 1
    end
    * the fine code nearest 1.0 GHz in that band, by linear interpolation
    let fbv = floor(2047*(1e9 - 1/per_lo[$bb])/(1/per_hi[$bb] - 1/per_lo[$bb]) + 0.5)
    let fbv = max(0, min(2047, fbv))
    set fb = $&fbv
  end
  let nj = $job + 1
  set job = $&nj
end
option temp = $t0
alter @vsup[dc] = $vh
* the deck's own CPU seconds: ngspice expands $ in its lines, so the probe script is written
* with the octal escape and run by exec, whose parent is this ngspice
shell 'printf "ps -p \044PPID -o times=\n" > dco_cpu.sh'
shell 'exec sh dco_cpu.sh > dco_cpu.txt'
.endc

.end
