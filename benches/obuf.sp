obuf bench: output buffer from the DCO tap into 100 fF, duty at 1.1 GHz and power at 1.0 GHz
* ---------------------------------------------------------------------------------------------
* obuf.sp  output buffer into 100 fF
* ---------------------------------------------------------------------------------------------
* Two kit inverters stand in for the DCO's level restorer (edges near 40 ps). A 0 V source
* in series with the buffer input reads the charge it draws, its input capacitance.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param per=909.0909p trs=60p
vsup vdd 0 {vdd}
vob vddob 0 {vdd}
vsrc src 0 PULSE(0 {vdd} 200p {trs} {trs} {per/2-trs} {per})
xi1 src 0 0 vdd vdd s1 sky130_fd_sc_hd__clkinv_2
xi2 s1 0 0 vdd vdd in sky130_fd_sc_hd__clkinv_2
* wire from the DCO tap to the buffer
cwin in 0 8f
vsense in inb 0
xob vddob 0 inb out obuf
cload out 0 100f

.control
set num_threads=1
save v(vdd) v(src) v(in) v(out) i(vsense) i(vob)
tran 0.5p 12n 0 2p
let vd = v(vdd)[0]
let a = vd/2
set hv = $&a
let a = 0.2*vd
set e20 = $&a
let a = 0.8*vd
set e80 = $&a
* cycles 5 to 8 (the first ones start from the operating point)
meas tran or5 when v(out)=$hv rise=5
meas tran of5 when v(out)=$hv fall=5
meas tran of6 when v(out)=$hv fall=6
meas tran of7 when v(out)=$hv fall=7
meas tran or6 when v(out)=$hv rise=6
meas tran or7 when v(out)=$hv rise=7
meas tran or8 when v(out)=$hv rise=8
meas tran ir5 when v(in)=$hv rise=5
meas tran if5 when v(in)=$hv fall=5
meas tran if6 when v(in)=$hv fall=6
meas tran if7 when v(in)=$hv fall=7
meas tran ir6 when v(in)=$hv rise=6
meas tran ir7 when v(in)=$hv rise=7
meas tran ir8 when v(in)=$hv rise=8
meas tran tr20 when v(out)=$e20 rise=6
meas tran tr80 when v(out)=$e80 rise=6
meas tran tf80 when v(out)=$e80 fall=6
meas tran tf20 when v(out)=$e20 fall=6
meas tran ir20 when v(in)=$e20 rise=6
meas tran ir80 when v(in)=$e80 rise=6
meas tran if80 when v(in)=$e80 fall=6
meas tran if20 when v(in)=$e20 fall=6
let a = ir5 - 150e-12
set q1 = $&a
let a = ir5 + 250e-12
set q2 = $&a
meas tran qin integ i(vsense) from=$q1 to=$q2
let a = 100*((of5-or5) + (of6-or6) + (of7-or7))/(or8-or5)
set duty = $&a
let a = 100*((if5-ir5) + (if6-ir6) + (if7-ir7))/(ir8-ir5)
set dutyin = $&a
let a = (tr80 - tr20)*1e12
set trv = $&a
let a = (tf20 - tf80)*1e12
set tfv = $&a
let a = (ir80 - ir20)*1e12
set irv = $&a
let a = (if20 - if80)*1e12
set ifv = $&a
let a = qin/vd*1e15
set cinv = $&a
meas tran tdo when v(out)=$hv rise=6
let a = (tdo - ir6)*1e12
set dly = $&a
destroy all
* power at 1.0 GHz over cycles 4 to 11
alterparam per = 1n
reset
tran 0.5p 12n 0 2p
meas tran iob avg i(vob) from=4.2n to=11.2n
let a = -iob*v(vdd)[0]*1e6
set pw = $&a
let duty_pct = $duty
let duty_in_pct = $dutyin
let t_rise_ps = $trv
let t_fall_ps = $tfv
let in_rise_ps = $irv
let in_fall_ps = $ifv
let t_in_out_ps = $dly
let duty_added_pct = duty_pct - duty_in_pct
let cin_ff = $cinv
let obuf_power_uw = $pw
print duty_pct duty_in_pct duty_added_pct t_rise_ps t_fall_ps in_rise_ps in_fall_ps t_in_out_ps cin_ff obuf_power_uw
.endc
.end
