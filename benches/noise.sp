noise: device noise of the dco's starving current at its bias point
* ---------------------------------------------------------------------------------------------
* noise.sp  .noise at the bias points of the noise sources
* ---------------------------------------------------------------------------------------------
* noise.inc (written by model/fit.py in the run folder) holds the code sources (DC) and
* .csparam temp_point. ngspice has no periodic noise analysis, so the sources are taken at the
* operating point. The output y is 0.5 (i_n/I_n + i_p/I_p), the starving current's fractional
* noise read through replicas of one stage's starving NMOS and PMOS on vn and vp. Its device
* contributions split it into bias, mirror and DAC noise (common to the three stages), and the
* replicas' own noise is that of one stage's starving devices. The spectra are written to
* noise_y.raw (ASCII) for model/fit.py.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include noise.inc

vsup vdd 0 {vdd}
ven en 0 {vdd}
vbyp byp 0 0

* ring: bias filter in, as in lock (byp low)
xbias vdd 0 en byp vbp vbn bias
xdco vdd 0 vbp vbn en b5 b4 b3 b2 b1 b0 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 ck ckb dco

* replicas of the starving devices, drains held 0.4 V from their rails
vgn gn xdco.vn 0 ac 1
xrn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=9 m=9
vrn dns dn 0
vdn dns 0 0.4
vgp gp xdco.vp 0
xrp dp gp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=6.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446 nrs=0.0446 sa=0 sb=0 sd=0 mult=10 m=10
vrp dp dps 0
vdp dps 0 {vdd-0.4}
* y: the two fractional currents (gains set from the operating point below), noiseless
hn y ym vrn 1
hp ym 0 vrp 1

btemp tsense 0 v=temper

.control
option temp = $&temp_point
set filetype=ascii

* operating point: the replica currents set the gains of y
op
let temp_read = v(tsense)
let i_n = i(vrn)
let i_p = i(vrp)
print temp_read i_n i_p
let a = 0.5/i_n
alter hn gain = $&a
let a = 0.5/i_p
alter hp gain = $&a
destroy all

noise v(y) vgn dec 10 10 1g 1
setplot noise1
write noise_y.raw
destroy all
.endc
.end
