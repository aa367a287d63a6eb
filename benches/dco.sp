dco bench: band table from the fast bands and the carries, fixed-code temperature coefficient, power
* ---------------------------------------------------------------------------------------------
* dco.sp  oscillator band table, pushing and starving headroom
* ---------------------------------------------------------------------------------------------
* bias + dco + loads (ck into div with n = 20, ckb into obuf into 100 fF).
* Signoff supplies models, temperature and {vdd}; each point runs in its own folder and
* this deck writes dco_runs.txt there for benches/dco_post.py. Nothing else is printed
* under a name: every measured value goes to that file.
*
* Method. The codes step inside long transients instead of one transient (and one start-up)
* for each code: a transient holds a list of bands at one fine code, the band stepping at the
* start of each window (5 periods of the band expected there). After a band step the ring and
* the dco's internal bias nodes settle to ~1e-4 within 2 periods (tt runs, 10 ps steps); the
* frequency is read over the last 2 whole periods of the window (rising ck crossings at vdd/2,
* interpolated), and the number of periods from the code step to the first crossing used is
* written with it (settle), with the kind of step, which the post script checks.
* The first window of a transient starts from the operating point, where the ring is stopped,
* and is 10 periods longer, so it is read 12 or more periods after the start: at ss, 125 C
* (band 31, fine 1024; 2-period frequency against the mean of 60 to 95 ns, 20 ps steps) the
* start leaves -4.0e-4 after 6 periods and -4.2e-4 after 10, the slow tail of the floating
* band plates below. The maximum step of a transient is T/50 of its fastest band (the band
* measured just before it, or for a fine-0 list the same band at full fine, which runs faster).
*
* Simulated bands. Bands 0 to 8 (the fast end, where a band step is the largest share of the
* fine span and the overlap is least), both bands of every carry (0/1, 1/2, 3/4, 7/8, 15/16,
* 31/32), band 63 at fine 0 (the low end of the range) and the loop's band. Bands 0 to 7 and the
* start of band 8 run exactly as the first two transients of a sweep of all 64 bands in lists of
* 8 would run them; 15, 16, 31, 32 and 63 follow band 8 by band steps. benches/dco_post.py fits
* the bands between and checks the fit against the simulated bands it predicts.
* The floating bottom plates of switched-off band capacitors pump up slowly, so a band's
* frequency depends on its history: after a step to band 32 it rises 1.9e-3 from 20 to 600 ns
* at tt, 27 C and 2.5e-3 at ss, 125 C, and ends 3.4e-3 (tt) or 3.6e-3 (ss) lower when reached
* from band 31 than from band 33. The figures are those of bands within ~10 to 40 ns of a
* start or a band step, as the lists run them.
* Hop steps. A drift hop leaves band b at fine 256 (the logic's hop word) for band b + 1 and
* adds the level's step to the fine word so that the frequency holds. At each end of
* temperature, -40 and 125 C (this point's own, and the other by `option temp` in this run),
* three lists run: bands 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32 at fine 256, then bands 0, 1, 2, 4,
* 8, 16, 32 at fine 1024 and at 1792. They hold both bands of every carry at the hop word and the
* upper band at three codes across the span where a hop lands; benches/dco_post.py finds each
* level's step from them. An end that is not this point's temperature starts with a probe of
* band 0 at fine 256, which scales the expected periods there.
* At the loop's code (the band and fine code nearest 1.0 GHz) two short runs, at vdd and at
* vdd + 20 mV, give the supply pushing, and they and one at that band's full fine code give the
* starving devices' saturation margin (vds - vdsat) at each stage output's mid-rail crossing,
* where the device driving that edge carries its peak current. Where no list holds the loop's
* band, the full-fine run then steps to fine 0, so both ends of its span are simulated.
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
* measured periods, s: per_hi at fine 2047, per_lo at fine 0, for bands 0..63 (0: not simulated)
let per_hi = vector(64)*0
let per_lo = vector(64)*0
* the same with the bands between filled in, for the loop's band and the window lengths
let est_hi = vector(64)*0
let est_lo = vector(64)*0
* the windows of one transient: band, fine code, kind of step (0 band, 1 operating point,
* 2 fine code), expected period, start time (and the end, tw[nw])
let wb = vector(11)*0
let wf = vector(11)*0
let wk = vector(11)*0
let te = vector(11)*0
let tw = vector(12)*0
* PWL points of one code source (2 + 4*10 values)
let pv = vector(42)*0
* the bands after band 8 in the second list of each fine code
compose upper values 8 15 16 31 32 63
* hop steps: the bands of the 256 list (both bands of every carry) and of the 1024 and 1792
* lists (band 0, then the upper band of every carry), the codes, and the periods measured at
* the first end, index ci*64 + band for code hop_codes[ci]
compose hop_bands values 0 1 2 3 4 7 8 15 16 31 32
compose land_bands values 0 1 2 4 8 16 32
compose hop_codes values 256 1024 1792
let per_end = vector(192)*0
let per_now = vector(64)*0
let probe7 = 0
let scale = 1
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
* the temperature ends of the hop steps, the point's own end first
let endv = 125*(t0v gt 42.5) - 40*(t0v le 42.5)
set end1 = $&endv
let endv = 85 - endv
set end2 = $&endv
let ownv = abs(t0v - $end1) lt 0.5
set own1 = $&ownv

* windows: nwin = 5 expected periods (2 to 3 settle, 2 measured), the first of a transient
* 10 more, nfine = 8 after a fine-code step (the DAC's current settles to 2e-4 in 5 periods at
* ss, 125 C); 2 whole periods measured; 80 ps code edges. The runs whose difference is the
* figure (the two temperatures, the two supplies) are 16 periods long and measure the last 5:
* at 50 steps a period a crossing lands up to 0.4 ps off, which over 2 periods of 1 ns is 2e-4,
* an eighth of what 10 C moves the ring at ff, -40 C, 1.89 V (band 36, fine 1024: 0.015 %/C in
* 30-period runs at 200 steps a period).
set nwin = 5
set nfirst = 10
set nfine = 8
set nlong = 16
set nmeas = 2
set nread = 5
set tedge = 80p

* jobs: 0 probe (bands 0 and 7 at full fine, 4 ns each at 8 ps steps: the first list's step and
* windows); 1 bands 0..7 at fine 2047, 2 bands 8, 15, 16, 31, 32 at fine 2047, 3 and 4 the same
* at fine 0 (4 adds band 63); 5 to 8 the hop steps at the first temperature end, 9 to 12 at the
* second (a probe of band 0 at fine 256 where the end is not this point's temperature, then the
* lists at fine 256, 1024 and 1792); 13, 14 the temperature runs at the loop's band, fine 1024,
* at this point's temperature and 10 C away; 15 the loop's band at full fine from the operating
* point, then at fine 0 where no list holds it; 16, 17 the loop's code (that band, the fine code
* nearest 1.0 GHz) at vdd and at vdd + 20 mV, for the supply pushing. Jobs 15 and 16 also read
* the starving devices' saturation margin, saved from job 15 on.
set bb = 0
set fb = 1024
set job = 0
while $job < 18
  * ---- this job's windows, codes and step
  * kind 0: probe, 1: list of bands, 2: temperature run, 3: loop's code, 4: loop's band,
  * 5: probe at a temperature end, 6: hop-step list
  if ($job = 5) and ($own1 = 1)
    set job = 6
  end
  set kind = 1
  if $job = 0
    set kind = 0
  end
  if $job gt 4
    let kv = 6 - ($job = 5) - ($job = 9)
    set kind = $&kv
    let sv = 0 + ($job gt 8)
    set second = $&sv
    set tend = $end1
    if $second = 1
      set tend = $end2
    end
  end
  if $job gt 12
    set kind = 2
  end
  if $job = 15
    set kind = 4
  end
  if $job gt 15
    set kind = 3
  end
  let wf = vector(11)*0
  let wk = vector(11)*0
  if $kind = 0
    set nw = 2
    let wb[0] = 0
    let wb[1] = 7
    let wf[0] = 2047
    let wf[1] = 2047
    let wk[0] = 1
    let te[0] = 4n/($nwin + $nfirst)
    let te[1] = 4n/$nwin
    set tmax = 8p
  end
  if $kind = 5
    option temp = $tend
    set nw = 1
    let wb[0] = 0
    let wf[0] = 256
    let wk[0] = 1
    let te[0] = 4n/($nwin + $nfirst)
    set tmax = 8p
  end
  if $kind = 6
    * codes 256 (ci 0), 1024, 1792. Expected periods: at the first end from the band table's
    * two fine codes (frequency linear in the code), at the second from the first end's
    * readings. The 256 list scales them by the end's probe of band 0; a band's own law over
    * temperature differs from band 0's by up to 3 % (tt and ss, 1.89 V), so an end reached by
    * `option temp` takes 8 % on its windows rather than 3 %. The later lists scale each band
    * by its reading in this end's 256 list.
    option temp = $tend
    let civ = $job - 6 - 4*$second
    set ci = $&civ
    let code = hop_codes[$ci]
    let nwv = 11 - 4*($ci gt 0)
    set nw = $&nwv
    let margin = 1.08 - 0.05*($second = 0)*($own1 = 1)
    let k = 0
    while k lt $nw
      let b = hop_bands[k]
      if $ci gt 0
        let b = land_bands[k]
      end
      let wb[$&k] = b
      let wf[$&k] = code
      let ix = $ci*64 + b
      if $second = 1
        let ref = per_end[$&ix]
        let ref0 = per_end[$&b]
      else
        let ref = 1/(1/est_lo[b] + (1/est_hi[b] - 1/est_lo[b])*code/2047)
        let ref0 = 1/(1/est_lo[b] + (1/est_hi[b] - 1/est_lo[b])*256/2047)
      end
      if $ci = 0
        let te[$&k] = margin*scale*ref
      else
        let te[$&k] = 1.03*ref*per_now[b]/ref0
      end
      let k = k + 1
    end
    let wk[0] = 1
    let tmv = te[0]/(margin*($ci = 0) + 1.03*($ci gt 0))/50/1.02
    set tmax = $&tmv
  end
  if $kind = 1
    set fcode = 2047
    if $job > 2
      set fcode = 0
    end
    let wf = vector(11)*0 + $fcode
    let wk[0] = 1
    if ($job = 1) or ($job = 3)
      set nw = 8
      let k = 0
      while k < 8
        let wb[$&k] = k
        let k = k + 1
      end
    else
      let nwv = 5 + ($job = 4)
      set nw = $&nwv
      let k = 0
      while k < $nw
        let wb[$&k] = upper[k]
        let k = k + 1
      end
    end
    if $fcode = 2047
      if $job = 1
        * expected periods: the period grows about linearly with the band's capacitance, at the
        * probe's step from band 0 to band 7
        let slope = (probe7 - per_hi[0])/7
        let tmv = per_hi[0]/50
        let k = 0
        while k < 8
          let te[$&k] = 1.03*(per_hi[0] + slope*k)
          let k = k + 1
        end
      else
        * the later bands from the span of bands 0..7 raised to a power of their place in the
        * bank, T(b) = T(0) + span*(b/7)^1.15. Bands 15, 16, 31 and 32 lie at powers 1.05-1.07
        * (tt -40 C, ss 125 C). A window reads its last 2 periods and is only 3 % longer than
        * expected, so 1.15 keeps them long enough for powers up to about 1.18, and costs
        * about 9 % on bands 31 and 32 at 1.05.
        let span = per_hi[7] - per_hi[0]
        let k = 0
        while k lt 5
          let b = upper[k]
          let te[$&k] = 1.03*(per_hi[0] + span*(b/7)^1.15)
          let k = k + 1
        end
        let tmv = per_hi[7]/50
      end
    else
      * fine 0: the full-fine period of the same band times the last fine-0/full-fine ratio;
      * band 63 is band 32 plus the period of bands 0..31 above band 0, scaled as the larger
      * of blocks 8 and 16 scale their lower bits at full fine, and 3 % more (the sum alone
      * falls 2.1-2.5 % short at tt -40 C and ss 125 C, where that scale is about 1.04-1.06)
      let ratio = 1.1
      let grow = 1.03
      if $job = 4
        let ratio = per_lo[7]/per_hi[7]
        let s8 = (per_hi[15] - per_hi[8])/(per_hi[7] - per_hi[0])
        let s16 = (per_hi[31] - per_hi[16])/(per_hi[15] - per_hi[0])
        let grow = 1.03*max(1, max(s8, s16))
      end
      let k = 0
      while k < $nw
        let b = wb[k]
        if b = 63
          let te[$&k] = 1.03*ratio*(per_hi[32] + grow*(per_hi[31] - per_hi[0]))
        else
          let te[$&k] = 1.03*ratio*per_hi[b]
        end
        let k = k + 1
      end
      let tmv = per_hi[wb[0]]/50
    end
    set tmax = $&tmv
  end
  if $kind = 2
    set nw = 1
    let wb[0] = $bb
    let wf[0] = 1024
    let wk[0] = 1
    let te[0] = 1.03*(est_hi[$bb] + est_lo[$bb])/2
    * the other temperature may run faster: 5 % on the step
    let tmv = te[0]/1.03/50/1.05
    set tmax = $&tmv
    set tc = $t0
    if $job = 14
      set tc = $t1
    end
    option temp = $tc
  end
  if $kind = 4
    option temp = $t0
    * starving devices' drain-source and saturation voltages and the stage outputs, saved for
    * the last three runs only (saving them throughout costs CPU at every step)
    save v(xdco.n1) v(xdco.n2) v(xdco.n3)
    save @m.xdco.xmns1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdco.xmns1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    save @m.xdco.xmns2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdco.xmns2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    save @m.xdco.xmns3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdco.xmns3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    save @m.xdco.xmps1.msky130_fd_pr__pfet_01v8[vds] @m.xdco.xmps1.msky130_fd_pr__pfet_01v8[vdsat]
    save @m.xdco.xmps2.msky130_fd_pr__pfet_01v8[vds] @m.xdco.xmps2.msky130_fd_pr__pfet_01v8[vdsat]
    save @m.xdco.xmps3.msky130_fd_pr__pfet_01v8[vds] @m.xdco.xmps3.msky130_fd_pr__pfet_01v8[vdsat]
    * full fine from the operating point, then a fine-code step to 0 where no list holds the band
    let nwv = 1 + (per_lo[$bb] = 0)
    set nw = $&nwv
    set vrun = $vh
    let wb[0] = $bb
    let wb[1] = $bb
    let wf[0] = 2047
    let wk[0] = 1
    let wk[1] = 2
    let te[0] = 1.03*est_hi[$bb]
    let te[1] = 1.03*est_lo[$bb]
    let tmv = est_hi[$bb]/50/1.02
    set tmax = $&tmv
    alter @vsup[dc] = $vrun
  end
  if $kind = 3
    set nw = 1
    set vrun = $vh
    if $job = 17
      let vv = $vh + 0.02
      set vrun = $&vv
    end
    let wb[0] = $bb
    let wf[0] = $fb
    let wk[0] = 1
    let fexp = 1/per_lo[$bb] + (1/per_hi[$bb] - 1/per_lo[$bb])*$fb/2047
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
    if wk[k] = 1
      let wl = ($nwin + $nfirst)*te[k]
      if ($kind = 2) or ($kind = 3)
        let wl = $nlong*te[k]
      end
    end
    if wk[k] = 2
      let wl = $nfine*te[k]
    end
    let k1 = k + 1
    let tw[$&k1] = tw[k] + wl
    let k = k1
  end
  let tsv = tw[$nw]
  set tstop = $&tsv

  * ---- PWL points of the code bits (band[5:0], then fine[10:0]): the first code from 0, then at
  * each later window's start the old level and, one edge later, the new one; unused points hold
  * the last level after the stop time
  let src = 0
  while src < 17
    let i = 5 - src
    let code = wb
    if src > 5
      let i = 16 - src
      let code = wf
    end
    let p = floor(code[0]/2^i) - 2*floor(code[0]/2^(i + 1))
    let pv = vector(42)*0
    let pv[1] = p*$vh
    let j = 2
    let k = 1
    while j < 42
      let j1 = j + 1
      let j2 = j + 2
      let j3 = j + 3
      if k < $nw
        let pn = floor(code[k]/2^i) - 2*floor(code[k]/2^(i + 1))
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
    if src = 0
      alter @vb5[pwl] = pv
    end
    if src = 1
      alter @vb4[pwl] = pv
    end
    if src = 2
      alter @vb3[pwl] = pv
    end
    if src = 3
      alter @vb2[pwl] = pv
    end
    if src = 4
      alter @vb1[pwl] = pv
    end
    if src = 5
      alter @vb0[pwl] = pv
    end
    if src = 6
      alter @vfm[pwl] = pv
    end
    if src = 7
      alter @vf9[pwl] = pv
    end
    if src = 8
      alter @vf8[pwl] = pv
    end
    if src = 9
      alter @vf7[pwl] = pv
    end
    if src = 10
      alter @vf6[pwl] = pv
    end
    if src = 11
      alter @vf5[pwl] = pv
    end
    if src = 12
      alter @vf4[pwl] = pv
    end
    if src = 13
      alter @vf3[pwl] = pv
    end
    if src = 14
      alter @vf2[pwl] = pv
    end
    if src = 15
      alter @vf1[pwl] = pv
    end
    if src = 16
      alter @vf0[pwl] = pv
    end
    let src = src + 1
  end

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

  set nm = $nmeas
  if ($kind = 2) or ($kind = 3)
    set nm = $nread
  end
  let k = 0
  while k < $nw
    * the last nm whole periods of window k: the last rise, the one before it (the local
    * period), then every rise within nm + 0.5 local periods of the last
    let w_f = 0
    let w_settle = 0
    let w = up*(tx gt tw[k])*(tx lt tw[k + 1])
    let cnt = mean(w)*length(w)
    if cnt > $nm
      let w_last = vecmax(tx*w)
      let tprev = vecmax(tx*w*(tx lt w_last))
      let tloc = w_last - tprev
      let wm = w*(tx gt w_last - ($nm + 0.5)*tloc)
      let cm = mean(wm)*length(wm)
      let w_first = vecmin(tx*wm + (1 - wm))
      if cm > 1
        let w_f = (cm - 1)/(w_last - w_first)
        let w_settle = (w_first - tw[k])*w_f
      end
    end
    let band = wb[k]
    let fine = wf[k]
    let start = wk[k]
    if ($kind = 1) or ($kind = 4)
      * a window that measured nothing keeps its expected period for the next estimates; the
      * loop's band keeps a list's reading where a list holds it
      let pk = te[k]/1.03
      if w_f > 0
        let pk = 1/w_f
      end
      if fine = 2047
        if ($kind = 1) or (per_hi[band] = 0)
          let per_hi[$&band] = pk
        end
      else
        if ($kind = 1) or (per_lo[band] = 0)
          let per_lo[$&band] = pk
        end
      end
      let f_hz = w_f
      let settle = w_settle
      print band fine f_hz settle start >> dco_runs.txt
    end
    if $kind = 0
      * a probe window that measured nothing leaves band 0 at 4 periods in its window and band 7
      * at 5 % a band above it
      if k = 0
        let per_hi[0] = te[0]
        if w_f > 0
          let per_hi[0] = 1/w_f
        end
      else
        let probe7 = 1.35*per_hi[0]
        if w_f > 0
          let probe7 = 1/w_f
        end
      end
    end
    if $kind = 5
      * the scale of the expected periods at this end: its probe over the first end's reading of
      * band 0 at fine 256 (at the first end, over that band's expected period)
      let pk = te[0]
      if w_f > 0
        let pk = 1/w_f
      end
      if $second = 1
        let scale = pk/per_end[0]
      else
        let scale = pk/(1/(1/est_lo[0] + (1/est_hi[0] - 1/est_lo[0])*256/2047))
      end
    end
    if $kind = 6
      * the first end's periods, for the second end's windows, and this end's at fine 256
      let pk = te[k]/1.03
      if w_f > 0
        let pk = 1/w_f
      end
      if $second = 0
        let ix = $ci*64 + band
        let per_end[$&ix] = pk
      end
      if $ci = 0
        let per_now[$&band] = pk
      end
      let st_band = band
      let st_fine = fine
      let st_temp = $tend
      let st_f_hz = w_f
      let st_settle = w_settle
      let st_start = start
      print st_band st_fine st_temp st_f_hz st_settle st_start >> dco_runs.txt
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
    if ($kind = 3) or (($kind = 4) and (k = 0))
      * least vds - vdsat of the six starving devices over the measured periods, each read at
      * its stage output's mid-rail crossings, interpolated: the NMOS on the falling edges, the
      * PMOS on the rising ones
      let margin_n_v = 10
      let margin_p_v = 10
      if w_f > 0
        let inwin = (ta ge w_first)*(tb le w_last)
        let stage = 1
        while stage < 4
          if stage = 1
            let x = v(xdco.n1)
            let smn = @m.xdco.xmns1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdco.xmns1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
            let smp = abs(@m.xdco.xmps1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdco.xmps1.msky130_fd_pr__pfet_01v8[vdsat])
          end
          if stage = 2
            let x = v(xdco.n2)
            let smn = @m.xdco.xmns2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdco.xmns2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
            let smp = abs(@m.xdco.xmps2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdco.xmps2.msky130_fd_pr__pfet_01v8[vdsat])
          end
          if stage = 3
            let x = v(xdco.n3)
            let smn = @m.xdco.xmns3.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdco.xmns3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
            let smp = abs(@m.xdco.xmps3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdco.xmps3.msky130_fd_pr__pfet_01v8[vdsat])
          end
          let x0 = x[0,$&na]
          let x1 = x[1,$&nb]
          let fall = (x0 gt $vm)*(x1 le $vm)*inwin
          let rise = (x0 lt $vm)*(x1 ge $vm)*inwin
          let cross = fall + rise
          let a = ($vm - x0)/((x1 - x0)*cross + (1 - cross))
          let sn0 = smn[0,$&na]
          let sn1 = smn[1,$&nb]
          let sp0 = smp[0,$&na]
          let sp1 = smp[1,$&nb]
          let margin_n_v = min(margin_n_v, vecmin((sn0 + a*(sn1 - sn0))*fall + 10*(1 - fall)))
          let margin_p_v = min(margin_p_v, vecmin((sp0 + a*(sp1 - sp0))*rise + 10*(1 - rise)))
          let stage = stage + 1
        end
      end
      let lc_band = $bb
      let lc_fine = fine
      let lc_vdd = $vrun
      let lc_f_hz = w_f
      let lc_settle = w_settle
      print lc_band lc_fine lc_vdd lc_f_hz lc_settle margin_n_v margin_p_v >> dco_runs.txt
    end
    let k = k + 1
  end

  * ---- after the lists: the bands between, then the band whose fine span's middle lies
  * nearest 1.0 GHz. A band of block 8, 16 or 32 is the block's first band plus the period its
  * lower bits add in the bands below, scaled to meet the block's last band (15, 31, 63); full
  * fine takes fine 0's scale in block 32 plus the difference of the two in block 16.
  if $job = 4
    let est_hi = per_hi
    let est_lo = per_lo
    let s8h = (per_hi[15] - per_hi[8])/(per_hi[7] - per_hi[0])
    let s8l = (per_lo[15] - per_lo[8])/(per_lo[7] - per_lo[0])
    let s16h = (per_hi[31] - per_hi[16])/(per_hi[15] - per_hi[0])
    let s16l = (per_lo[31] - per_lo[16])/(per_lo[15] - per_lo[0])
    let s32l = (per_lo[63] - per_lo[32])/(per_lo[31] - per_lo[0])
    let s32h = s32l + s16h - s16l
    let b = 9
    while b < 64
      let u = 8 + 8*(b ge 16) + 16*(b ge 32)
      let r = b - u
      let sh = s8h*(u = 8) + s16h*(u = 16) + s32h*(u = 32)
      let sl = s8l*(u = 8) + s16l*(u = 16) + s32l*(u = 32)
      if est_hi[b] = 0
        let est_hi[$&b] = est_hi[u] + (est_hi[r] - est_hi[0])*sh
      end
      if est_lo[b] = 0
        let est_lo[$&b] = est_lo[u] + (est_lo[r] - est_lo[0])*sl
      end
      let b = b + 1
    end
    let best = 1e30
    let b = 0
    while b < 64
      let d = abs((1/est_hi[b] + 1/est_lo[b])/2 - 1e9)
      if d < best
        let best = d
        let bbv = b
        set bb = $&bbv
      end
      let b = b + 1
    end
  end

  * ---- after the loop's band: the fine code nearest 1.0 GHz in it, by linear interpolation
  if $job = 15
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
