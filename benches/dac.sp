dac bench: fine DAC steps at its major carries, bias and dco at their operating point
* ---------------------------------------------------------------------------------------------
* dac.sp  fine DAC carry steps and LSB under mismatch
* ---------------------------------------------------------------------------------------------
* The starving current is the current of the dco's reference diode (base plus the DAC's cells
* steered to the ring). Each code is one operating point, so the ring sits at its DC point and
* does not run. Signoff supplies models, temperature, {vdd} and each sample's mismatch; this
* deck writes dac_runs.txt for benches/dac_post.py, which prints the figures, and at full code
* the current sources' least saturation margin.
* Code order: 0 and 2047 for the LSB, then both sides of the carries 511/512, 1023/1024 and
* 1535/1536.

vsup vdd 0 {vdd}

* en and byp high through 1 kohm; band 0
ven ens 0 {vdd}
ren ens en 1k
vbyp byps 0 {vdd}
rbyp byps byp 1k
vlo lo 0 0
rb5 lo b5 1k
rb4 lo b4 1k
rb3 lo b3 1k
rb2 lo b2 1k
rb1 lo b1 1k
rb0 lo b0 1k

* fine code: one DC source a bit through 1 kohm, set by the control block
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

xbias vdd 0 en byp vbp vbn bias
xdco vdd 0 vbp vbn en b5 b4 b3 b2 b1 b0 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 ck ckb dco

.csparam vhc={vdd}
.control
set num_threads=1
set numdgt=12
shell rm -f dac_runs.txt
save @m.xdco.xmnd.msky130_fd_pr__nfet_01v8_lvt[id]
let vh = vhc
foreach code 0 2047 511 512 1023 1024 1535 1536
  let bit = 10
  while bit ge 0
    let level = vh*(floor($code/2^bit) - 2*floor($code/2^(bit + 1)))
    set name = vf$&bit
    alter $name dc = $&level
    let bit = bit - 1
  end
  op
  let code = $code
  let i_start_a = @m.xdco.xmnd.msky130_fd_pr__nfet_01v8_lvt[id]
  print code i_start_a >> dac_runs.txt
  if $code = 2047
    * least vds - vdsat of the DAC's current sources at full code (the drain-side device of
    * each stacked unit; the lower bits' single devices)
    let sat_margin_v = 10
    let sat_margin_v = min(sat_margin_v, abs(@m.xdco.xmc10.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdco.xmc10.msky130_fd_pr__pfet_01v8[vdsat]))
    let sat_margin_v = min(sat_margin_v, abs(@m.xdco.xmc9.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdco.xmc9.msky130_fd_pr__pfet_01v8[vdsat]))
    let sat_margin_v = min(sat_margin_v, abs(@m.xdco.xmc8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdco.xmc8.msky130_fd_pr__pfet_01v8[vdsat]))
    let sat_margin_v = min(sat_margin_v, abs(@m.xdco.xmc7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdco.xmc7.msky130_fd_pr__pfet_01v8[vdsat]))
    let sat_margin_v = min(sat_margin_v, abs(@m.xdco.xmc6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdco.xmc6.msky130_fd_pr__pfet_01v8[vdsat]))
    let sat_margin_v = min(sat_margin_v, abs(@m.xdco.xmc5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdco.xmc5.msky130_fd_pr__pfet_01v8[vdsat]))
    let sat_margin_v = min(sat_margin_v, abs(@m.xdco.xmc4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdco.xmc4.msky130_fd_pr__pfet_01v8[vdsat]))
    let sat_margin_v = min(sat_margin_v, abs(@m.xdco.xmc3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdco.xmc3.msky130_fd_pr__pfet_01v8[vdsat]))
    let sat_margin_v = min(sat_margin_v, abs(@m.xdco.xmc2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdco.xmc2.msky130_fd_pr__pfet_01v8[vdsat]))
    let sat_margin_v = min(sat_margin_v, abs(@m.xdco.xmc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdco.xmc1.msky130_fd_pr__pfet_01v8[vdsat]))
    let sat_margin_v = min(sat_margin_v, abs(@m.xdco.xmc0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdco.xmc0.msky130_fd_pr__pfet_01v8[vdsat]))
    print sat_margin_v >> dac_runs.txt
  end
  destroy all
end
.endc
.end
