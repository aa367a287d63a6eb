dac steps: the fine DAC's starving current at the carry codes, three temperatures
* ---------------------------------------------------------------------------------------------
* dac_steps.sp  fine DAC current at its major carries
* ---------------------------------------------------------------------------------------------
* A replica of one stage's starving NMOS (XMNS: lvt W 2 L 0.5, m 7) and of its starving PMOS
* (XMPS: W 5 L 0.5, m 7) read the gate voltages vn and vp at the operating point, with their
* drains held 0.4 V from their rails, where the ring's starving devices are saturated. The
* frequency follows these currents, and the DAC steps are read on them because a step of one
* LSB (35 ppm) is below what a transient of a few periods resolves.
* Each code writes "code N" and then v(tsense), i(vrn), i(vrp) and the NMOS replica's gm
* (transfer_function) to dac_steps.txt, which model/fit.py reads.

vsup vdd 0 {vdd}
ven en 0 {vdd}
vbyp byp 0 {vdd}

* band 16 (it only loads the ring, which does not set vn or vp)
vb5 b5 0 0
vb4 b4 0 {vdd}
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vf10 f10 0 0
vf9  f9  0 0
vf8  f8  0 0
vf7  f7  0 0
vf6  f6  0 0
vf5  f5  0 0
vf4  f4  0 0
vf3  f3  0 0
vf2  f2  0 0
vf1  f1  0 0
vf0  f0  0 0

xbias vdd 0 en byp vbp vbn bias
xdco vdd 0 vbp vbn en b5 b4 b3 b2 b1 b0 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 ck ckb dco

* replicas of the starving devices
vgn gn xdco.vn 0
xrn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=9 m=9
vrn dns dn 0
vdn dns 0 0.4
vgp gp xdco.vp 0
xrp dp gp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=6.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446 nrs=0.0446 sa=0 sb=0 sd=0 mult=10 m=10
vrp dp dps 0
vdp dps 0 {vdd-0.4}
btemp tsense 0 v=temper
.csparam vdd_level = {vdd}

.control
shell rm -f dac_steps.txt
compose temps values -40 27 125
let j = 0
while j < 3
  let tv = temps[j]
  option temp = $&tv
  foreach code 0 1 2 511 512 1023 1024 1535 1536 2046 2047
    let k = 0
    while k < 11
      let level = (floor($code/2^k) - 2*floor($code/2^(k + 1)))*$&vdd_level
      if k = 0
        alter vf0 dc = $&level
      end
      if k = 1
        alter vf1 dc = $&level
      end
      if k = 2
        alter vf2 dc = $&level
      end
      if k = 3
        alter vf3 dc = $&level
      end
      if k = 4
        alter vf4 dc = $&level
      end
      if k = 5
        alter vf5 dc = $&level
      end
      if k = 6
        alter vf6 dc = $&level
      end
      if k = 7
        alter vf7 dc = $&level
      end
      if k = 8
        alter vf8 dc = $&level
      end
      if k = 9
        alter vf9 dc = $&level
      end
      if k = 10
        alter vf10 dc = $&level
      end
      let k = k + 1
    end
    op
    echo "code $code" >> dac_steps.txt
    print v(tsense) i(vrn) i(vrp) >> dac_steps.txt
    destroy all
    tf i(vrn) vgn
    print transfer_function >> dac_steps.txt
    destroy all
  end
  let j = j + 1
end
.endc
.end
