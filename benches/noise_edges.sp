noise edges: jitter of the receiver's first stage and the detector's input inverter
* ---------------------------------------------------------------------------------------------
* noise_edges.sp  .noise and slew of the first stages of ref and div
* ---------------------------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so each stage is held at its trip point (found by a DC
* sweep) and its output noise is integrated there; a transient on real edges gives the slew at
* the same node, and model/fit.py takes the ratio as the stage's jitter, an estimate. The
* receiver's input comes from an ideal source (the pin's 50 ohm is the board's); the slews come
* from the bench source (50 ohm, 1 pF, 200 ps edges) and, for the detector, a kit inverter.
* edges.inc (written by model/fit.py) holds .csparam temp_point.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include edges.inc

vsup vdd 0 {vdd}
* receiver: its input from an ideal source at the trip point; the pin's 50 ohm is the board's
vrx rxin 0 dc 0.9 ac 1
xrx vdd 0 rxin ref refb rx
xff ref 0 0 0 vdd vdd qff sky130_fd_sc_hd__dfxtp_1
xlb refb 0 0 vdd vdd lbo sky130_fd_sc_hd__buf_2

* detector: d at its input inverter's trip point, db at the other rail's image
vd din 0 dc 0.9 ac 1
bdb dbin 0 v = {vdd} - v(din)
vclk pdclk 0 0
xpd vdd 0 pdclk din dbin q qb bbpd

* edges for the slews: the receiver from the bench source (50 ohm, 1 pF, 200 ps), the detector
* input from a kit inverter
vsrc src 0 pulse(0 {vdd} 0.5n 200p 200p 2n 5n)
rsrc src tin 50
cpin tin 0 1p
xrxt vdd 0 tin reft refbt rx
xfft reft 0 0 0 vdd vdd qfft sky130_fd_sc_hd__dfxtp_1
xlbt refbt 0 0 vdd vdd lbot sky130_fd_sc_hd__buf_2
vsd sd 0 pulse({vdd} 0 0.5n 60p 60p 2n 5n)
xid sd 0 0 vdd vdd dt sky130_fd_sc_hd__clkinv_2
xidb dt 0 0 vdd vdd dbt sky130_fd_sc_hd__clkinv_2
vclkt pdclkt 0 0
xpdt vdd 0 pdclkt dt dbt qt qbt bbpd
btemp tsense 0 v=temper
.csparam vdd_level = {vdd}
.csparam vdd_half = {vdd/2}

.control
option temp = $&temp_point
* trip points of the two first stages
* A 20 mV sweep brackets each trip point and a 2 mV sweep on the grid of 2 mV steps from 0 V
* reads it, over 44 mV. At ff, -40 C every DC point of this circuit takes dynamic gmin stepping,
* so the sweep over the whole supply at 2 mV cost three CPU-minutes. Each fine sweep reads its
* own name, so a coarse value can never stand in for it.
dc vrx 0 $&vdd_level 20m
meas dc rx_coarse when v(xrx.a)=$&vdd_half
let a = 2m*floor((rx_coarse - 20m)/2m)
set lo = $&a
let a = a + 44m
set hi = $&a
destroy all
dc vrx $lo $hi 2m
meas dc rx_trip when v(xrx.a)=$&vdd_half
let a = rx_trip
set rxtrip = $&a
destroy all
alter vrx dc = $rxtrip
dc vd 0 $&vdd_level 20m
meas dc pd_coarse when v(xpd.dbi)=$&vdd_half
let a = 2m*floor((pd_coarse - 20m)/2m)
set lo = $&a
let a = a + 44m
set hi = $&a
destroy all
dc vd $lo $hi 2m
meas dc pd_trip when v(xpd.dbi)=$&vdd_half
let a = pd_trip
set pdtrip = $&a
destroy all
alter vd dc = $pdtrip

op
let temp_read = v(tsense)
print temp_read v(xrx.a) v(xpd.dbi)
destroy all
noise v(xrx.a) vrx dec 10 1k 100g
setplot noise2
let rx_noise_v = onoise_total
print rx_noise_v
destroy all
noise v(xpd.dbi) vd dec 10 1k 100g
setplot noise2
let pd_noise_v = onoise_total
print pd_noise_v
destroy all

* slews at the crossings of the same nodes
tran 1p 3n 0 2p
meas tran t_rx when v(xrxt.a)=$&vdd_half cross=1
meas tran t_pd when v(xpdt.dbi)=$&vdd_half cross=1
let rx_slew = abs(deriv(v(xrxt.a)))
let pd_slew = abs(deriv(v(xpdt.dbi)))
meas tran rx_slew_vps find rx_slew at=t_rx
meas tran pd_slew_vps find pd_slew at=t_pd
.endc
.end
