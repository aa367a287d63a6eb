duty bench: output duty cycle at 1.1 GHz, bias, dco and obuf into 100 fF
* ---------------------------------------------------------------------------------------------
* duty.sp  output duty cycle at 1.1 GHz
* ---------------------------------------------------------------------------------------------
* Short transients at T/50 search the band and fine code for 1.1 GHz; one transient at T/200
* then reads the duty of clk_out (out), ckb, ck and the ring node n1 at vdd/2 over the last four
* whole periods of each. Signoff supplies models, temperature, {vdd} and each sample's mismatch.

* ---------------------------------------------------------------------------------------------
* parameters
* ---------------------------------------------------------------------------------------------
.csparam vhc={vdd}
.options method=trap
.options klu

* ---------------------------------------------------------------------------------------------
* sources
* ---------------------------------------------------------------------------------------------
vsup vdd 0 {vdd}

* en and byp high through 1 kohm
ven ens 0 {vdd}
ren ens en 1k
vbyp byps 0 {vdd}
rbyp byps byp 1k

* band and fine code, one source a bit, set by the control block before each transient
vb5 b5s 0 0
vb4 b4s 0 0
vb3 b3s 0 0
vb2 b2s 0 0
vb1 b1s 0 0
vb0 b0s 0 0
rb5 b5s b5 1k
rb4 b4s b4 1k
rb3 b3s b3 1k
rb2 b2s b2 1k
rb1 b1s b1 1k
rb0 b0s b0 1k
vf10 f10s 0 0
vf9 f9s 0 0
vf8 f8s 0 0
vf7 f7s 0 0
vf6 f6s 0 0
vf5 f5s 0 0
vf4 f4s 0 0
vf3 f3s 0 0
vf2 f2s 0 0
vf1 f1s 0 0
vf0 f0s 0 0
rf10 f10s f10 1k
rf9 f9s f9 1k
rf8 f8s f8 1k
rf7 f7s f7 1k
rf6 f6s f6 1k
rf5 f5s f5 1k
rf4 f4s f4 1k
rf3 f3s f3 1k
rf2 f2s f2 1k
rf1 f1s f1 1k
rf0 f0s f0 1k

* divider code n = 20, rst low
vn1 nhi 0 {vdd}
vn0 nlo 0 0
rn4 nhi n4 100
rn3 nlo n3 100
rn2 nhi n2 100
rn1 nlo n1 100
rn0 nlo n0 100
rrst nlo rst 100

* ---------------------------------------------------------------------------------------------
* DUT and loads
* ---------------------------------------------------------------------------------------------
xbias vdd 0 en byp vbp vbn bias
xdco vdd 0 vbp vbn en b5 b4 b3 b2 b1 b0 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 ck ckb dco
xdiv vdd 0 ck rst n4 n3 n2 n1 n0 div divb div
xobuf vdd 0 ckb out obuf
cout out 0 100f

* the ring held stopped for each operating point
.ic v(xdco.n1)=0

* ---------------------------------------------------------------------------------------------
* measures and control
* ---------------------------------------------------------------------------------------------
.control
set num_threads=1
set numdgt=8
save v(ck) v(ckb) v(out) v(xdco.n1)

* ---- constants
setplot const
let vm = vhc/2
let target = 1.1e9
let tol_search = 0.003
let tol_final = 0.01
* nominal fine LSB as a share of the frequency, the first guess of each fine search
let u_nominal = 35e-6
* search runs: 12 ns at 18 ps steps, frequency read from 6 ns (6 to 7 periods near 1.1 GHz)
let search_stop = 12n
let search_read = 6n
let search_step = 1/(50*target)
* final run: 16 periods to settle, then 4 read
let settle_periods = 16
let read_periods = 4

* ---- search state
let band = 0
let fine = 1024
let stage = 0
let runs = 0
let found = 0
let failed = 0
let band_prev = -1
let period_prev = 0
let fine_prev = -1
let f_prev = 0
let slope = u_nominal*target
let f_run = 0
* the final run's readings
let f_out = 0
let share_out = 0
let share_ckb = 0
let share_ck = 0
let share_n1 = 0
let ok_out = 0
let ok_ckb = 0
let ok_ck = 0
let ok_n1 = 0

while (found = 0) and (failed = 0) and (runs < 12)
  * ---- this run's code
  let bit = 0
  while bit < 6
    let level = vhc*(floor(band/2^bit) - 2*floor(band/2^(bit + 1)))
    set name = vb$&bit
    alter $name dc = $&level
    let bit = bit + 1
  end
  let bit = 0
  while bit < 11
    let level = vhc*(floor(fine/2^bit) - 2*floor(fine/2^(bit + 1)))
    set name = vf$&bit
    alter $name dc = $&level
    let bit = bit + 1
  end
  set tmax = $&search_step
  set tstop = $&search_stop
  tran $tmax $tstop 0 $tmax

  * ---- rising ck crossings after the read start, interpolated
  let x = v(ck)
  let n = length(x)
  let na = n - 2
  let nb = n - 1
  let x0 = x[0,$&na]
  let x1 = x[1,$&nb]
  let ta = time[0,$&na]
  let tb = time[1,$&nb]
  let up = (x0 lt const.vm) and (x1 ge const.vm)
  let tx = ta + (const.vm - x0)*(tb - ta)/((x1 - x0)*up + (1 - up))
  let w = up*(tx gt const.search_read)
  let cnt = mean(w)*length(w)
  let const.f_run = 0
  if cnt > 2
    let const.f_run = (cnt - 1)/(vecmax(tx*w) - vecmin(tx*w + 1*(1 - w)))
  end
  setplot const
  let runs = runs + 1
  echo "duty: search run $&runs band $&band fine $&fine f_hz $&f_run"
  if f_run = 0
    echo "duty: error: the ring did not run at band $&band fine $&fine"
    let failed = 1
    let stage = 2
  end

  if stage = 0
    * ---- band search at mid fine code: a secant on the period, which grows about linearly
    * with the band
    let period = 1/f_run
    if band_prev lt 0
      let next = 24
    else
      let per_band = (period - period_prev)/(band - band_prev)
      let next = floor(band + (1/target - period)/per_band + 0.5)
    end
    let next = max(0, min(63, next))
    if next = band
      let stage = 1
    end
    if next = band_prev
      * the previous band again: its run stands, the fine search starts from it
      let band = band_prev
      let f_run = 1/period_prev
      let stage = 1
    end
    let band_prev = band
    let period_prev = 1/f_run
    if stage = 0
      let band = next
    end
  end

  if stage = 1
    * ---- fine search in the band: a secant from the nominal LSB; a code off the rails moves
    * the band by one, back to mid code, or at the last band is tried at the rail
    if abs(f_run/target - 1) le tol_search
      let found = 1
    else
      if (fine_prev ge 0) and (abs(fine - fine_prev) ge 8)
        let slope = max((f_run - f_prev)/(fine - fine_prev), u_nominal*target/4)
      end
      let next = floor(fine + (target - f_run)/slope + 0.5)
      let fine_prev = fine
      let f_prev = f_run
      if (next lt 0) or (next gt 2047)
        let nb = band + 1 - 2*(next gt 2047)
        let rail = 2047*(next gt 2047)
        if ((nb lt 0) or (nb gt 63)) and (fine = rail)
          * the rail code stands if it is within the final run's tolerance
          let found = abs(f_run/target - 1) le tol_final
          let failed = 1 - found
        end
        if ((nb lt 0) or (nb gt 63)) and (fine ne rail)
          * no band beyond: the rail code is tried once
          let fine = rail
        end
        if (nb ge 0) and (nb le 63)
          let band = nb
          let fine = 1024
          let fine_prev = -1
          let slope = u_nominal*target
        end
      else
        let fine = next
      end
    end
  end
end

if found = 0
  echo "duty: error: no code within 0.3 % of 1.1 GHz, the last run at band $&band fine $&fine ran at $&f_run Hz"
else
  * ---- final run at T/200
  let tmv = 1/(200*f_run)
  let tsv = (settle_periods + read_periods + 1)/f_run
  set tmax = $&tmv
  set tstop = $&tsv
  tran $tmax $tstop 0 $tmax

  * ---- each signal's last four whole periods: rises and falls at vdd/2, interpolated; the
  * high share is the falls' times less the rises' over the span of the rises
  let n = length(time)
  let na = n - 2
  let nb = n - 1
  let ta = time[0,$&na]
  let tb = time[1,$&nb]
  let k = 0
  foreach node out ckb ck xdco.n1
    let x = v($node)
    let x0 = x[0,$&na]
    let x1 = x[1,$&nb]
    let up = (x0 lt const.vm) and (x1 ge const.vm)
    let dn = (x0 ge const.vm) and (x1 lt const.vm)
    let edge = up + dn
    let tx = ta + (const.vm - x0)*(tb - ta)/((x1 - x0)*edge + (1 - edge))
    let last = vecmax(tx*up)
    * the rise read_periods before the last
    let r = last
    let i = 0
    while i < read_periods
      let r = vecmax(tx*up*(tx lt r))
      let i = i + 1
    end
    let wu = up*(tx ge r)*(tx lt last)
    let wd = dn*(tx gt r)*(tx lt last)
    let nu = mean(wu)*length(wu)
    let nd = mean(wd)*length(wd)
    let high = mean(tx*wd)*length(wd) - mean(tx*wu)*length(wu)
    let share = 100*high/(last - r)
    let ok = (nu = read_periods)*(nd = read_periods)*(r gt 0)
    if k = 0
      let const.f_out = const.read_periods/(last - r)
      let const.share_out = share
      let const.ok_out = ok
    end
    if k = 1
      let const.share_ckb = share
      let const.ok_ckb = ok
    end
    if k = 2
      let const.share_ck = share
      let const.ok_ck = ok
    end
    if k = 3
      let const.share_n1 = share
      let const.ok_n1 = ok
    end
    let k = k + 1
  end
  setplot const
  if ok_out*ok_ckb*ok_ck*ok_n1 = 0
    echo "duty: error: a signal did not make four whole periods in the read window"
  else
    if abs(f_out/target - 1) gt tol_final
      echo "duty: error: clk_out runs at $&f_out Hz, not within 1 % of 1.1 GHz"
    else
      let duty_pct = share_out
      let ckb_pct = share_ckb
      let ck_pct = share_ck
      let ring_pct = share_n1
      let f_ghz = f_out/1e9
      let code_band = band
      let code_fine = fine
      print duty_pct ckb_pct ck_pct ring_pct f_ghz code_band code_fine
    end
  end
end

* ---- the deck's own CPU time: ngspice expands $ in its lines, so the probe script is written
* with octal escapes; it reads its parent's (this ngspice's) times and writes a raw file
shell 'printf "read p c s pp g se tt tp f m1 m2 m3 m4 u k rest < /proc/\044PPID/stat\n" > duty_cpu.sh'
shell 'printf "hz=\044(getconf CLK_TCK)\n" >> duty_cpu.sh'
shell 'printf "printf \047Title: cpu\\\\nDate: -\\\\nPlotname: cpu\\\\nFlags: real\\\\nNo. Variables: 1\\\\nNo. Points: 1\\\\nVariables:\\\\n 0 cpu_s time\\\\nValues:\\\\n 0 %%s\\\\n\047 \044((100*(u + k)/hz))e-2 > duty_cpu.raw\n" >> duty_cpu.sh'
shell 'exec sh duty_cpu.sh'
load duty_cpu.raw
let cpu_min = cpu_s/60
print cpu_min
.endc

.end
