plate bench: a band reached from above and from below, read 0.1 and 1 us after its step
* ---------------------------------------------------------------------------------------------
* plate.sp  the off band plates' history (design review RV3-9)
* ---------------------------------------------------------------------------------------------
* Band 15 at fine 1024 is reached from band 16 (bit 4's plate released from 0 V, bits 0-3 set)
* and, later in the same transient, from band 14 (bit 0 set). The ring's frequency is read
* over 40 ns from 100 ns and up to 1 us after each step; a step of the fine code by 64 at the
* end gives the fine LSB there. Signoff supplies models, temperature and {vdd}.
*   0      band 16 from the operating point
*   0.2 us band 15 (from above): read over 0.3-0.34 and 1.158-1.198 us
*   1.2 us band 14
*   1.3 us band 15 (from below): read over 1.4-1.44 and 2.258-2.298 us
*   2.3 us fine 1088: read over 2.4-2.44 us
* plate_settle_lsb is the largest distance of the four readings from the mean of the two
* read at 1 us, in fine LSB: at most 3 for every way of reaching the band (RV3-9).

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

* band code 16 -> 15 -> 14 -> 15, 80 ps edges, through 1 kohm
vb5 b5s 0 0
vb4 b4s 0 pwl(0 {vdd} 200n {vdd} 200.08n 0)
vb3 b3s 0 pwl(0 0 200n 0 200.08n {vdd})
vb2 b2s 0 pwl(0 0 200n 0 200.08n {vdd})
vb1 b1s 0 pwl(0 0 200n 0 200.08n {vdd})
vb0 b0s 0 pwl(0 0 200n 0 200.08n {vdd} 1200n {vdd} 1200.08n 0 1300n 0 1300.08n {vdd})
rb5 b5s b5 1k
rb4 b4s b4 1k
rb3 b3s b3 1k
rb2 b2s b2 1k
rb1 b1s b1 1k
rb0 b0s b0 1k
* fine code 1024, then 1088 (bit 6 set)
vf10 f10s 0 {vdd}
vf9 f9s 0 0
vf8 f8s 0 0
vf7 f7s 0 0
vf6 f6s 0 pwl(0 0 2300n 0 2300.08n {vdd})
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

* ---------------------------------------------------------------------------------------------
* DUT and loads
* ---------------------------------------------------------------------------------------------
xbias vdd 0 en byp vbp vbn bias
xdco vdd 0 vbp vbn en b5 b4 b3 b2 b1 b0 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 ck ckb dco
* ck and ckb into capacitors of about the divider's and obuf's input, not the cells: the
* history is the bank's, and the running divider more than doubled the run's CPU (ff)
cck ck 0 5f
cckb ckb 0 5f

* the ring held stopped for the operating point
.ic v(xdco.n1)=0

* ---------------------------------------------------------------------------------------------
* measures and control
* ---------------------------------------------------------------------------------------------
.control
set num_threads=1
set numdgt=8
save v(ck)

* ---- one transient at 40 ps steps (25 a period at 1 GHz; the edges take their own), 2.44 us
tran 40p 2440n 0 40p

* ---- rising ck crossings at vdd/2, linearly interpolated between time points
let vm = vhc/2
let x = v(ck)
let n = length(x)
let na = n - 2
let nb = n - 1
let x0 = x[0,$&na]
let x1 = x[1,$&nb]
let ta = time[0,$&na]
let tb = time[1,$&nb]
let up = (x0 lt vm) and (x1 ge vm)
let tx = ta + (vm - x0)*(tb - ta)/((x1 - x0)*up + (1 - up))

* ---- the frequency over each 40 ns window: the least-squares slope of its rises against their
* count (a few ps of crossing error move the slope of 40 crossings by a few ppm)
let starts = vector(5)
let starts[0] = 300n
let starts[1] = 1158n
let starts[2] = 1400n
let starts[3] = 2258n
let starts[4] = 2400n
let freq = vector(5)*0
let bad = 0
let k = 0
while k lt 5
  let a = starts[k]
  let w = up*(tx ge a)*(tx lt a + 40n)
  let cnt = mean(w)*length(w)
  if cnt lt 20
    let bad = 1
  else
    let first = vecmin(tx*w + 1*(1 - w))
    let per = (vecmax(tx*w) - first)/(cnt - 1)
    let dt = (tx - first)*w
    let idx = floor(dt/per + 0.5)*w
    let sx = mean(idx)*length(idx)
    let sy = mean(dt)*length(dt)
    let sxx = mean(idx*idx)*length(idx)
    let sxy = mean(idx*dt)*length(idx)
    let freq[k] = (cnt*sxx - sx*sx)/(cnt*sxy - sx*sy)
  end
  let k = k + 1
end

if bad = 1
  echo "plate: error: the ring made fewer than 20 periods in a read window"
else
  * fine LSB at band 15 from the step of 64 codes
  let lsb_hz = abs(freq[4] - freq[3])/64
  let f_ref = (freq[1] + freq[3])/2
  let plate_settle_lsb = vecmax(abs(freq[0,3] - f_ref))/lsb_hz
  let plate_way_lsb = abs(freq[1] - freq[3])/lsb_hz
  let plate_above_100ns_lsb = (freq[0] - freq[1])/lsb_hz
  let plate_below_100ns_lsb = (freq[2] - freq[3])/lsb_hz
  let plate_lsb_ppm = 1e6*lsb_hz/f_ref
  let plate_f_ghz = f_ref/1e9
  print plate_settle_lsb plate_way_lsb plate_above_100ns_lsb plate_below_100ns_lsb plate_lsb_ppm plate_f_ghz
end

* ---- the deck's own CPU time: ngspice expands $ in its lines, so the probe script is written
* with octal escapes; it reads its parent's (this ngspice's) times and writes a raw file
shell 'printf "read p c s pp g se tt tp f m1 m2 m3 m4 u k rest < /proc/\044PPID/stat\n" > plate_cpu.sh'
shell 'printf "hz=\044(getconf CLK_TCK)\n" >> plate_cpu.sh'
shell 'printf "printf \047Title: cpu\\\\nDate: -\\\\nPlotname: cpu\\\\nFlags: real\\\\nNo. Variables: 1\\\\nNo. Points: 1\\\\nVariables:\\\\n 0 cpu_s time\\\\nValues:\\\\n 0 %%s\\\\n\047 \044((100*(u + k)/hz))e-2 > plate_cpu.raw\n" >> plate_cpu.sh'
shell 'exec sh plate_cpu.sh'
load plate_cpu.raw
let cpu_min = cpu_s/60
print cpu_min
.endc
.end
