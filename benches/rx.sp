rx bench: 50 MHz reference through 50 ohm and 1 pF into the receiver, loaded as in the PLL
* ---------------------------------------------------------------------------------------------
* rx.sp  reference receiver, loaded as in the loop
* ---------------------------------------------------------------------------------------------
* The receiver has its own supply source, so its power is read alone.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tper=20n trf=200p
vsup vdd 0 {vdd}
vrx vddrx 0 {vdd}
vsrc src 0 PULSE(0 {vdd} 2n {trf} {trf} {tper/2-trf} {tper})
rsrc src in 50
cpin in 0 1p

xrx vddrx 0 in ref refb rx

* loads on ref: the detector's clk and the divider-reset release flop's CLK
vdh dh 0 {vdd}
xpd vdd 0 ref 0 dh qpd qbpd bbpd
xff ref 0 0 0 vdd vdd qff sky130_fd_sc_hd__dfxtp_1
* load on refb: the logic clock buffer
xlb refb 0 0 vdd vdd lbo sky130_fd_sc_hd__buf_2
clbo lbo 0 5f

.control
set num_threads=1
* first-stage threshold: the dc trip point (a = in), source held
dc vsrc 0 1.9 2m
meas dc vm when v(xrx.a)=v(in)
set vmv = $&vm
tran 1p 44n 0 2p
let vd = v(vdd)[0]
let h = vd/2
* second period (20-40 ns): the first one starts from the operating point
meas tran tdr trig v(in) val=$&h rise=2 targ v(ref) val=$&h rise=2
meas tran tdf trig v(in) val=$&h fall=2 targ v(ref) val=$&h fall=2
let lo = 0.2*vd
let hi = 0.8*vd
meas tran trr trig v(ref) val=$&lo rise=2 targ v(ref) val=$&hi rise=2
meas tran trf trig v(ref) val=$&hi fall=2 targ v(ref) val=$&lo fall=2
meas tran tr2 when v(ref)=$&h rise=2
meas tran tf2 when v(ref)=$&h fall=2
meas tran tr3 when v(ref)=$&h rise=3
meas tran irx avg i(vrx) from=20n to=40n
* first stage: time at which `a` crosses vdd/2 on the rising input, the input there
let din = deriv(v(in))
let da = deriv(v(xrx.a))
meas tran ta when v(xrx.a)=$&h fall=2
meas tran sa find da at=ta
let t_in_ref_ps = tdr*1e12
let t_in_ref_fall_ps = tdf*1e12
let ref_rise_ps = trr*1e12
let ref_fall_ps = trf*1e12
let duty_ref_pct = 100*(tf2-tr2)/(tr3-tr2)
let rx_power_uw = -irx*vd*1e6
let slope_a_v_per_ns = -sa*1e-9
print t_in_ref_ps t_in_ref_fall_ps ref_rise_ps ref_fall_ps duty_ref_pct rx_power_uw
meas tran tvm when v(in)=$vmv rise=2
meas tran sin find din at=tvm
let slope_in_v_per_ns = sin*1e-9
let vth1_v = $vmv
print vth1_v slope_in_v_per_ns slope_a_v_per_ns
.endc
.end
