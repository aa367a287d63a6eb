hop: the dco hopping one band across each carry level, band bits skewed as the logic drives them
* ---------------------------------------------------------------------------------------------
* hop.sp  phase kick of a band hop on the transistor dco
* ---------------------------------------------------------------------------------------------
* hops.inc (written by model/fit.py in the run folder) holds the code sources: rounds of band
* hops across every carry level (0/1 to 31/32), up and down, at several ring phases, each bit
* with its own delay (tens of ps, as the logic's flops and drivers skew them), the fine code held
* at DC; and .csparam temp_point, tstop and tmax. model/fit.py fits the edges before and after
* each hop and reads the kick as the phase jump at the instant the top bit reaches the dco's pin.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include hops.inc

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
.options method=gear klu

.control
option temp = $&temp_point
tran $&tmax $&tstop 0 $&tmax
let temp_read = v(tsense)[0]
print temp_read
wrdata hop_wave.txt v(ck) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
.endc
.end
