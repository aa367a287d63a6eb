bias temperature bench: unit current over -40...125 C at the corner's process and supply
* ---------------------------------------------------------------------------------------------
* bias_tc.sp  unit current over temperature
* ---------------------------------------------------------------------------------------------
* The deck sweeps its own temperature (.dc temp), so it is a design run, never a sign-off row.

vsup vdd 0 {vdd}
vmeas vdd vddb 0
ven ena 0 {vdd}
ren ena en 100
vbyp bypa 0 0
rbyp bypa byp 100

xbias vddb 0 en byp vbp vbn bias

vdl dl 0 {vdd/2}
xlp1 dl vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=18 m=18
xln1 dl vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=18 m=18
vup dup dl 0
xup dup vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vun dl dun 0
xun dun vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
dc temp -40 125 1
let iu = i(vup)
let iun = i(vun)
let ib = i(vmeas)
* index 0 is -40 C, 67 is 27 C, 165 is 125 C
let i_tc_ppm_per_c = 1e6 * (iu[165] - iu[0]) / (iu[67] * 165)
let i_box_ppm_per_c = 1e6 * (vecmax(iu) - vecmin(iu)) / (iu[67] * 165)
let in_tc_ppm_per_c = 1e6 * (iun[165] - iun[0]) / (iun[67] * 165)
let i_u_m40_ua = 1e6 * iu[0]
let i_u_27_ua = 1e6 * iu[67]
let i_u_125_ua = 1e6 * iu[165]
let bias_power_27_uw = 1e6 * v(vdd)[67] * abs(ib[67])
echo "i_tc_ppm_per_c = $&i_tc_ppm_per_c"
echo "i_box_ppm_per_c = $&i_box_ppm_per_c"
echo "in_tc_ppm_per_c = $&in_tc_ppm_per_c"
echo "i_u_m40_ua = $&i_u_m40_ua"
echo "i_u_27_ua = $&i_u_27_ua"
echo "i_u_125_ua = $&i_u_125_ua"
echo "bias_power_27_uw = $&bias_power_27_uw"
.endc
.end
