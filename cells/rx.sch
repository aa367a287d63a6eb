v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx.sch  reference receiver} -400 -460 0 0 0.25 0.25 {}
T {rx: inverter receiver for the 50 MHz reference} -400 -420 0 0 0.4 0.4 {}
T {ref = in after two inversions (in phase); refb = ref inverted (three inversions).} -400 -380 0 0 0.25 0.25 {}
T {The pin sees 1 pF through 50 ohm: input slope ~9 V/ns is set by the source, so} -400 -358 0 0 0.25 0.25 {}
T {the first stage only has to turn it into a steep edge with little added noise.} -400 -336 0 0 0.25 0.25 {}
C {iopin.sym} -400 -274 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -244 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -214 0 0 {name=p3 lab=in}
C {opin.sym} -400 -184 0 0 {name=p4 lab=ref}
C {opin.sym} -400 -154 0 0 {name=p5 lab=refb}
C {sky130_fd_pr/pfet_01v8.sym} 0 -44 0 0 {name=M1P W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -74 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -44 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -14 0 1 {name=l3 lab=a}
C {lab_pin.sym} 20 -44 0 1 {name=l4 lab=vdd}
T {first stage: gate area adds ~10 fF to the 1 pF pin; W sets a steep a slope} 90 -54 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -44 0 0 {name=M1N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -74 0 1 {name=l5 lab=a}
C {lab_pin.sym} 500 -44 0 0 {name=l6 lab=in}
C {lab_pin.sym} 540 -14 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 -44 0 1 {name=l8 lab=vss}
T {P/N 2.5: trip point 0.86 V at tt; the 200 ps input edge keeps the duty within 0.1 %} 610 -54 0 0 0.2 0.2 {}
C {capa.sym} 1040 -44 0 0 {name=Cw_a m=1 value=1f}
C {lab_pin.sym} 1040 -74 0 0 {name=l9 lab=a}
C {lab_pin.sym} 1040 -14 0 0 {name=l10 lab=vss}
T {estimated wire load} 1070 -54 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 116 0 0 {name=M2P W=7.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 86 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -20 116 0 0 {name=l12 lab=a}
C {lab_pin.sym} 20 146 0 1 {name=l13 lab=ref}
C {lab_pin.sym} 20 116 0 1 {name=l14 lab=vdd}
T {ref driver: bbpd clk (~10 fF) + dfxtp_1 CLK + refb stage + wire, ~30 fF} 90 106 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 116 0 0 {name=M2N W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 86 0 1 {name=l15 lab=ref}
C {lab_pin.sym} 500 116 0 0 {name=l16 lab=a}
C {lab_pin.sym} 540 146 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 540 116 0 1 {name=l18 lab=vss}
T {W=3: ref 20-80 % edges 30-43 ps over the corners} 610 106 0 0 0.2 0.2 {}
C {capa.sym} 1040 116 0 0 {name=Cw_ref m=1 value=10f}
C {lab_pin.sym} 1040 86 0 0 {name=l19 lab=ref}
C {lab_pin.sym} 1040 146 0 0 {name=l20 lab=vss}
T {estimated wire load} 1070 106 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 276 0 0 {name=M3P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 246 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 276 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 20 306 0 1 {name=l23 lab=refb}
C {lab_pin.sym} 20 276 0 1 {name=l24 lab=vdd}
T {refb: third inversion, one buf_2 input + wire} 90 266 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 276 0 0 {name=M3N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 246 0 1 {name=l25 lab=refb}
C {lab_pin.sym} 500 276 0 0 {name=l26 lab=ref}
C {lab_pin.sym} 540 306 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 540 276 0 1 {name=l28 lab=vss}
T {small: adds ~4 fF to ref} 610 266 0 0 0.2 0.2 {}
C {capa.sym} 1040 276 0 0 {name=Cw_refb m=1 value=10f}
C {lab_pin.sym} 1040 246 0 0 {name=l29 lab=refb}
C {lab_pin.sym} 1040 306 0 0 {name=l30 lab=vss}
T {estimated wire load} 1070 266 0 0 0.2 0.2 {}
