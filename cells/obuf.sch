v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {obuf.sch  tapered output buffer into the clock tree} -400 -460 0 0 0.25 0.25 {}
T {obuf: tapered output buffer} -400 -420 0 0 0.4 0.4 {}
T {Four inverters tapered from the DCO tap ckb to the 100 fF output pin (out in phase with in).} -400 -380 0 0 0.25 0.25 {}
T {The duty at out follows the duty at in when every stage has equal rise and fall: P/N sets that.} -400 -358 0 0 0.25 0.25 {}
C {iopin.sym} -400 -296 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -266 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -236 0 0 {name=p3 lab=in}
C {opin.sym} -400 -206 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 -96 0 0 {name=M1P W=2.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -126 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -96 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -66 0 1 {name=l3 lab=n1}
C {lab_pin.sym} 20 -96 0 1 {name=l4 lab=vdd}
T {stage 1: W/nf=2.36, ~4 fF on the DCO tap. At N 0.42 (minimum width) its edges moved apart with temperature: clk_out lost 1.4 points at ss 125 C} 90 -106 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -96 0 0 {name=M1N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -126 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 500 -96 0 0 {name=l6 lab=in}
C {lab_pin.sym} 540 -66 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 -96 0 1 {name=l8 lab=vss}
T {P/N = 2.8: equal rise and fall, so the duty holds} 610 -106 0 0 0.2 0.2 {}
C {capa.sym} 1040 -96 0 0 {name=Cw_n1 m=1 value=1f}
C {lab_pin.sym} 1040 -126 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 1040 -66 0 0 {name=l10 lab=vss}
T {estimated wire load} 1070 -106 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 64 0 0 {name=M2P W=4.62 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 34 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -20 64 0 0 {name=l12 lab=n1}
C {lab_pin.sym} 20 94 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 20 64 0 1 {name=l14 lab=vdd}
T {stage 2: taper 2; W/nf=4.62} 90 54 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 64 0 0 {name=M2N W=1.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 34 0 1 {name=l15 lab=n2}
C {lab_pin.sym} 500 64 0 0 {name=l16 lab=n1}
C {lab_pin.sym} 540 94 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 540 64 0 1 {name=l18 lab=vss}
T {P/N = 2.8: equal rise and fall, so the duty holds} 610 54 0 0 0.2 0.2 {}
C {capa.sym} 1040 64 0 0 {name=Cw_n2 m=1 value=2f}
C {lab_pin.sym} 1040 34 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 1040 94 0 0 {name=l20 lab=vss}
T {estimated wire load} 1070 54 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 224 0 0 {name=M3P W=8.12 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 194 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 224 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 20 254 0 1 {name=l23 lab=n3}
C {lab_pin.sym} 20 224 0 1 {name=l24 lab=vdd}
T {stage 3: taper 1.8; W/nf=4.06} 90 214 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 224 0 0 {name=M3N W=2.9 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 194 0 1 {name=l25 lab=n3}
C {lab_pin.sym} 500 224 0 0 {name=l26 lab=n2}
C {lab_pin.sym} 540 254 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 540 224 0 1 {name=l28 lab=vss}
T {P/N = 2.8: equal rise and fall, so the duty holds} 610 214 0 0 0.2 0.2 {}
C {capa.sym} 1040 224 0 0 {name=Cw_n3 m=1 value=3f}
C {lab_pin.sym} 1040 194 0 0 {name=l29 lab=n3}
C {lab_pin.sym} 1040 254 0 0 {name=l30 lab=vss}
T {estimated wire load} 1070 214 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 384 0 0 {name=M4P W=21 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 354 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -20 384 0 0 {name=l32 lab=n3}
C {lab_pin.sym} 20 414 0 1 {name=l33 lab=out}
C {lab_pin.sym} 20 384 0 1 {name=l34 lab=vdd}
T {stage 4: drives the 100 fF pin, 20-80 % edge ~30 ps; W/nf=5.25} 90 374 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 384 0 0 {name=M4N W=7.5 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 354 0 1 {name=l35 lab=out}
C {lab_pin.sym} 500 384 0 0 {name=l36 lab=n3}
C {lab_pin.sym} 540 414 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 540 384 0 1 {name=l38 lab=vss}
T {P/N = 2.8: equal rise and fall, so the duty holds} 610 374 0 0 0.2 0.2 {}
