isf: the ring's impulse sensitivity from small charge kicks into one node, one transient
* ---------------------------------------------------------------------------------------------
* isf.sp  impulse sensitivity of the dco ring
* ---------------------------------------------------------------------------------------------
* kicks.inc (written by model/fit.py in the run folder) holds the code sources (DC, through the
* buf_2 drivers below), the kick source vkick with placeholder points, its coupling capacitor
* ckick into xdco.n1 (charge / volts), and the .csparam values used below.
* The run stops after start_periods estimated periods, measures the period over the last ten and
* places the kicks from it, spacing periods plus 1/nkick of a period apart, so that they step
* evenly through the cycle however far the estimate was off. The run ends tail periods after the
* last kick, which leaves four edges to read that kick by, and tstop only bounds a run whose
* period came out far longer than the estimate. A kick is a step of vkick, up and down in turn,
* so each delivers exactly +-charge. A current pulse placed after the start would not, because
* ngspice takes no breakpoints from a PWL altered during the run. The kick times and charges go
* to kicks.txt.
* Each kick moves the later edges by a fixed time once the ring's amplitude has settled again,
* a picosecond or two, so the ring stays in its small-signal range; model/fit.py reads that
* shift against the edges before the kick.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include kicks.inc

vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vbyp byps 0 {vdd}
rbyp byps byp 1k

xd5  b5s  0 0 vdd vdd b5  sky130_fd_sc_hd__buf_2
xd4  b4s  0 0 vdd vdd b4  sky130_fd_sc_hd__buf_2
xd3  b3s  0 0 vdd vdd b3  sky130_fd_sc_hd__buf_2
xd2  b2s  0 0 vdd vdd b2  sky130_fd_sc_hd__buf_2
xd1  b1s  0 0 vdd vdd b1  sky130_fd_sc_hd__buf_2
xd0  b0s  0 0 vdd vdd b0  sky130_fd_sc_hd__buf_2
xf10 f10s 0 0 vdd vdd f10 sky130_fd_sc_hd__buf_2
xf9  f9s  0 0 vdd vdd f9  sky130_fd_sc_hd__buf_2
xf8  f8s  0 0 vdd vdd f8  sky130_fd_sc_hd__buf_2
xf7  f7s  0 0 vdd vdd f7  sky130_fd_sc_hd__buf_2
xf6  f6s  0 0 vdd vdd f6  sky130_fd_sc_hd__buf_2
xf5  f5s  0 0 vdd vdd f5  sky130_fd_sc_hd__buf_2
xf4  f4s  0 0 vdd vdd f4  sky130_fd_sc_hd__buf_2
xf3  f3s  0 0 vdd vdd f3  sky130_fd_sc_hd__buf_2
xf2  f2s  0 0 vdd vdd f2  sky130_fd_sc_hd__buf_2
xf1  f1s  0 0 vdd vdd f1  sky130_fd_sc_hd__buf_2
xf0  f0s  0 0 vdd vdd f0  sky130_fd_sc_hd__buf_2

xbias vdd 0 en byp vbp vbn bias
xdco vdd 0 vbp vbn en b5 b4 b3 b2 b1 b0 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 ck ckb dco

vn1 nhi 0 {vdd}
vn0 nlo 0 0
rn4 nhi n4 100
rn3 nlo n3 100
rn2 nhi n2 100
rn1 nlo n1 100
rn0 nlo n0 100
rrst nlo rst 100
xdiv vdd 0 ck rst n4 n3 n2 n1 n0 div divb div
xobuf vdd 0 ckb out obuf
cout out 0 100f

.ic v(xdco.n1)=0
btemp tsense 0 v=temper
.csparam vdd_half = {vdd/2}
.options method=trap klu

.control
option temp = $&temp_point
let t_pre = start_periods*period_guess
stop when time > $&t_pre
tran $&tmax $&tstop 0 $&tmax
let t_meas = t_pre - 12*period_guess
meas tran ta when v(ck)=$&vdd_half rise=1 td=$&t_meas
meas tran tb when v(ck)=$&vdd_half rise=11 td=$&t_meas
let per = (tb - ta)/10
let npts = 1 + 2*nkick
let pw = vector(2*npts)*0
shell rm -f kicks.txt
let level = 0
let j = 0
while j < nkick
  let tk = tb + 2*per + (j*spacing + j/nkick)*per
  let new = level + (j ne empty_a)*(j ne empty_b)*(1 - 2*level)
  let q = charge*(new - level)
  let i0 = 2 + 4*j
  let i1 = i0 + 1
  let i2 = i0 + 2
  let i3 = i0 + 3
  let pw[$&i0] = tk - width
  let pw[$&i1] = level*volts
  let pw[$&i2] = tk + width
  let pw[$&i3] = new*volts
  let level = new
  print tk q >> kicks.txt
  let j = j + 1
end
alter @vkick[pwl] = pw
delete all
let t_end = tk + tail*per
stop when time > $&t_end
resume
let temp_read = v(tsense)[0]
print temp_read per
wrdata isf_wave.txt v(ck) v(xdco.n1) v(xdco.n3)
.endc
.end
