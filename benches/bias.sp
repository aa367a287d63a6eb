bias start-up bench: 10 us supply ramp, en and byp from kit buf_2 cells, vbp bypass settling and release
* ---------------------------------------------------------------------------------------------
* bias.sp  bias start-up, bypass settling and power-down
* ---------------------------------------------------------------------------------------------
* en rises at 10 us with the supply up, and byp falls after the 64-cycle bias wait (1.28 us).
* The settled reading comes 26.28 us after en, more than seven filter time constants after
* byp falls at ss 125 C. The vbp figures are read on vsg = vdd - vbp, which the mirrors see.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param ten=10u twait=1.28u toff=36.3u tend=56.3u

* supply through its source impedance
vsrc src 0 PWL(0 0 10u {vdd})
rsrc src sl 1
lsrc sl vdd 1n
vmeas vdd vddb 0

* logic inputs: PWL with 100 ps edges into buf_2 cells (A VGND VNB VPB VPWR X)
ven ena 0 PWL(0 0 {ten} 0 {ten+100p} {vdd} {toff} {vdd} {toff+100p} 0)
vbyp bypa 0 PWL(0 0 {ten} 0 {ten+100p} {vdd} {ten+twait} {vdd} {ten+twait+100p} 0)
xben ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbbyp bypa 0 0 vdd vdd byp sky130_fd_sc_hd__buf_2

* the cell
xbias vddb 0 en byp vbp vbn bias

* loads: unit gates on vbp and vbn; drains at vdd/2 (ramped with the supply)
vdl dl 0 PWL(0 0 10u {vdd/2})
xlp1 dl vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=18 m=18
xln1 dl vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=18 m=18
* the reading units
vup dup dl 0
xup dup vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vun dl dun 0
xun dun vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* Gear: this bench measures settling, not frequency; it damps the supply LC, which a 1-2 ns
* step does not resolve (trap kept it ringing without loss, a numerical artefact).
.options method=gear
.tran 0.5n {tend} 0 1n

.control
set num_threads=1
run
let vd = v(vdd)[length(v(vdd))-1]
let half = vd/2
* times at the cell pins
meas tran t_en when v(en)=$&half rise=1
meas tran t_bf when v(byp)=$&half fall=1
let t_bf100 = t_bf + 100e-9
let iu = i(vup)
* the mirrors see vsg = vdd - vbp: both vbp figures are read on it
let vsg = v(vdd) - v(vbp)
let iun = i(vun)
let ib = i(vmeas)
let nn = length(time)
let tstop = time[nn-1]
* settled reading, 20 ns before en falls
let tset = 36.28e-6
meas tran iu_end find i(vup) at=$&tset
meas tran iun_end find i(vun) at=$&tset
* (vsg read at the last sample before the time, full precision: meas rounds to 7 digits)
let idx = vector(nn)
let iset = vecmax(idx * (time le tset))
let vsg_end = vsg[iset]
meas tran vbp_end find v(vbp) at=$&tset
* end of the bias wait: the logic's byp edge (start of the fall at the buffer input,
* en + 1.28 us), before the buffer switches
let hi = 0.99 * vd
meas tran tw when v(bypa)=$&hi fall=1
let iw = vecmax(idx * (time le tw))
let vbp_w = vsg[iw]
* largest move of vbp (as vsg) within 100 ns after byp falls, from its value at the byp edge
meas tran vbp_bf find vsg at=$&t_bf
meas tran vmax max vsg from=$&t_bf to=$&t_bf100
meas tran vmin min vsg from=$&t_bf to=$&t_bf100
meas tran amax max v(vbp) from=$&t_bf to=$&t_bf100
meas tran amin min v(vbp) from=$&t_bf to=$&t_bf100
let vbp_step_abs_mv = 1e3 * (amax - amin)
let step1 = abs(vmax - vbp_bf)
let step2 = abs(vmin - vbp_bf)
let vbp_step_mv = 1e3 * step1
if step2 > step1
  let vbp_step_mv = 1e3 * step2
end
let vbp_err_mv = 1e3 * abs(vbp_w - vsg_end)
* start: last time between en and the end of the wait at which the unit current is outside
* 1 % of its final value (after the wait the unit reading carries the supply bounce of the
* byp edge through its junction capacitance; vbp_step_mv covers that edge)
let dev = abs(iu - iu_end) - 0.01 * abs(iu_end)
let outside = (dev gt 0) * (time lt tw) * (time gt t_en)
let tlast = vecmax(time * outside)
if tlast < t_en
  let tlast = t_en
end
meas tran iu_w find i(vup) at=$&tw
let i_u_wait_err_pct = 100 * (iu_w - iu_end) / iu_end
let start_us = 1e6 * (tlast - t_en)
* settled power: mean supply current of the cell over the 1 us before tset
let tav = tset - 1e-6
meas tran ibav avg i(vmeas) from=$&tav to=$&tset
let bias_power_uw = 1e6 * vd * abs(ibav)
* powered down (en low for 20 us): current, vdd - vbp, vbn at the end of the run
meas tran ioff avg i(vmeas) from=55.3e-6 to=56.3e-6
meas tran vbpoff find v(vbp) at=56.29e-6
meas tran vbnoff find v(vbn) at=56.29e-6
meas tran vddoff find v(vdd) at=56.29e-6
let ioff_na = 1e9 * abs(ioff)
let vbp_off_mv = 1e3 * (vddoff - vbpoff)
let vbn_off_mv = 1e3 * vbnoff
let i_u_ua = 1e6 * iu_end
let i_un_ua = 1e6 * iun_end
let tau_check_us = 1e6 * (tset - t_bf)
echo "vbp_err_mv = $&vbp_err_mv"
echo "vbp_step_mv = $&vbp_step_mv"
echo "vbp_step_abs_mv = $&vbp_step_abs_mv"
echo "start_us = $&start_us"
echo "i_u_ua = $&i_u_ua"
echo "i_u_wait_err_pct = $&i_u_wait_err_pct"
echo "i_un_ua = $&i_un_ua"
echo "bias_power_uw = $&bias_power_uw"
echo "ioff_na = $&ioff_na"
echo "vbp_off_mv = $&vbp_off_mv"
echo "vbn_off_mv = $&vbn_off_mv"
echo "vbp_settled_v = $&vbp_end"
echo "settle_window_us = $&tau_check_us"
.endc
.end
