v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bbpd.sch  sense-amplifier flip-flop phase detector} -400 -400 0 0 0.25 0.25 {}
T {StrongARM latch clocked by the rising clk, then a NAND SR latch that holds q/qb for the whole period.} -400 -378 0 0 0.25 0.25 {}
T {clk low: sb, rb, x, xb precharged to vdd, the SR latch keeps the last decision.} -400 -356 0 0 0.25 0.25 {}
T {clk high: d above db discharges sb first, so q = 1 (the divided edge came first: DCO fast).} -400 -334 0 0 0.25 0.25 {}
T {Every device has its mirror: loads, wires and the SR latch are symmetric so both decisions match.} -400 -312 0 0 0.25 0.25 {}
T {bbpd: sense-amplifier flip-flop (bang-bang phase detector)} -400 -460 0 0 0.4 0.4 {}
C {iopin.sym} -400 -250 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -190 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -160 0 0 {name=p4 lab=d}
C {ipin.sym} -400 -130 0 0 {name=p5 lab=db}
C {opin.sym} -400 -100 0 0 {name=p6 lab=q}
C {opin.sym} -400 -70 0 0 {name=p7 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=MB1P W=1 L=0.28 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 40 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 70 0 1 {name=l3 lab=dbi}
C {lab_pin.sym} 20 40 0 1 {name=l4 lab=vdd}
T {input inverter, cross-fed (dbi = not d); L=0.28: its delay matches the latch aperture to the clk edge (flip point at tt: -11.8 ps with L=0.15, -3.1 ps with 0.26, -0.7 ps with 0.28)} 90 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 40 0 0 {name=MB1N W=0.42 L=0.28 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 10 0 1 {name=l5 lab=dbi}
C {lab_pin.sym} 500 40 0 0 {name=l6 lab=d}
C {lab_pin.sym} 540 70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 40 0 1 {name=l8 lab=vss}
T {minimum W: the divider sees ~4 fF; P/N ~2.4 for equal edges} 610 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 40 0 0 {name=MB2P W=1 L=0.28 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 10 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1020 40 0 0 {name=l10 lab=db}
C {lab_pin.sym} 1060 70 0 1 {name=l11 lab=di}
C {lab_pin.sym} 1060 40 0 1 {name=l12 lab=vdd}
T {mirror of MB1P: di = not db} 1130 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MB2N W=0.42 L=0.28 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=di}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=db}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=vss}
T {mirror of MB1N} 90 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MT W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l17 lab=t}
C {lab_pin.sym} 500 200 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 540 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l20 lab=vss}
T {tail: 2x the input W, so t falls within ~20 ps of the clk edge} 610 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MID W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l21 lab=x}
C {lab_pin.sym} 1020 200 0 0 {name=l22 lab=di}
C {lab_pin.sym} 1060 230 0 1 {name=l23 lab=t}
C {lab_pin.sym} 1060 200 0 1 {name=l24 lab=vss}
T {input pair: W=3 for gm and matching; di (= d) high pulls sb low (q = 1)} 1130 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MIDB W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=xb}
C {lab_pin.sym} -20 360 0 0 {name=l26 lab=dbi}
C {lab_pin.sym} 20 390 0 1 {name=l27 lab=t}
C {lab_pin.sym} 20 360 0 1 {name=l28 lab=vss}
T {equal to MID: the two decisions are mirror images} 90 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 360 0 0 {name=MSH W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 330 0 1 {name=l29 lab=x}
C {lab_pin.sym} 500 360 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 540 390 0 1 {name=l31 lab=xb}
C {lab_pin.sym} 540 360 0 1 {name=l32 lab=vss}
T {x-xb short, always on: when an input turns off during evaluation its side keeps a path to t; without it the losing half floated (sb 1.3 V, rb 0.76 V) and 1 ps from the flip point took 624 ps at tt. Minimum W: little loss of input gain} 610 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 360 0 0 {name=MNS W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 330 0 1 {name=l33 lab=sb}
C {lab_pin.sym} 1020 360 0 0 {name=l34 lab=rb}
C {lab_pin.sym} 1060 390 0 1 {name=l35 lab=x}
C {lab_pin.sym} 1060 360 0 1 {name=l36 lab=vss}
T {cross-coupled NMOS, W=2: regeneration gm against the sb/rb load} 1130 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNR W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l37 lab=rb}
C {lab_pin.sym} -20 520 0 0 {name=l38 lab=sb}
C {lab_pin.sym} 20 550 0 1 {name=l39 lab=xb}
C {lab_pin.sym} 20 520 0 1 {name=l40 lab=vss}
T {mirror of MNS} 90 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 520 0 0 {name=MPS W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 500 520 0 0 {name=l42 lab=rb}
C {lab_pin.sym} 540 550 0 1 {name=l43 lab=sb}
C {lab_pin.sym} 540 520 0 1 {name=l44 lab=vdd}
T {cross-coupled PMOS: restores the losing side to vdd} 610 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 520 0 0 {name=MPR W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1020 520 0 0 {name=l46 lab=sb}
C {lab_pin.sym} 1060 550 0 1 {name=l47 lab=rb}
C {lab_pin.sym} 1060 520 0 1 {name=l48 lab=vdd}
T {mirror of MPS} 1130 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 680 0 0 {name=MCS W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 680 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 20 710 0 1 {name=l51 lab=sb}
C {lab_pin.sym} 20 680 0 1 {name=l52 lab=vdd}
T {precharge sb while clk is low (minimum W: little load on sb)} 90 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 680 0 0 {name=MCR W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 650 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 500 680 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 540 710 0 1 {name=l55 lab=rb}
C {lab_pin.sym} 540 680 0 1 {name=l56 lab=vdd}
T {precharge rb} 610 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 680 0 0 {name=MCX W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 650 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1020 680 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 1060 710 0 1 {name=l59 lab=x}
C {lab_pin.sym} 1060 680 0 1 {name=l60 lab=vdd}
T {precharge x: no memory of the last decision} 1130 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=MCXB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -20 840 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 20 870 0 1 {name=l63 lab=xb}
C {lab_pin.sym} 20 840 0 1 {name=l64 lab=vdd}
T {precharge xb} 90 830 0 0 0.2 0.2 {}
C {capa.sym} 520 840 0 0 {name=Cw_di m=1 value=0.5f}
C {lab_pin.sym} 520 810 0 0 {name=l65 lab=di}
C {lab_pin.sym} 520 870 0 0 {name=l66 lab=vss}
T {estimated wire load} 550 830 0 0 0.2 0.2 {}
C {capa.sym} 1040 840 0 0 {name=Cw_dbi m=1 value=0.5f}
C {lab_pin.sym} 1040 810 0 0 {name=l67 lab=dbi}
C {lab_pin.sym} 1040 870 0 0 {name=l68 lab=vss}
T {estimated wire load} 1070 830 0 0 0.2 0.2 {}
C {capa.sym} 0 1000 0 0 {name=Cw_x m=1 value=0.5f}
C {lab_pin.sym} 0 970 0 0 {name=l69 lab=x}
C {lab_pin.sym} 0 1030 0 0 {name=l70 lab=vss}
T {estimated wire load} 30 990 0 0 0.2 0.2 {}
C {capa.sym} 520 1000 0 0 {name=Cw_xb m=1 value=0.5f}
C {lab_pin.sym} 520 970 0 0 {name=l71 lab=xb}
C {lab_pin.sym} 520 1030 0 0 {name=l72 lab=vss}
T {estimated wire load} 550 990 0 0 0.2 0.2 {}
C {capa.sym} 1040 1000 0 0 {name=Cw_sb m=1 value=1f}
C {lab_pin.sym} 1040 970 0 0 {name=l73 lab=sb}
C {lab_pin.sym} 1040 1030 0 0 {name=l74 lab=vss}
T {estimated wire load} 1070 990 0 0 0.2 0.2 {}
C {capa.sym} 0 1160 0 0 {name=Cw_rb m=1 value=1f}
C {lab_pin.sym} 0 1130 0 0 {name=l75 lab=rb}
C {lab_pin.sym} 0 1190 0 0 {name=l76 lab=vss}
T {estimated wire load} 30 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1160 0 0 {name=MQP1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1130 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 500 1160 0 0 {name=l78 lab=sb}
C {lab_pin.sym} 540 1190 0 1 {name=l79 lab=q}
C {lab_pin.sym} 540 1160 0 1 {name=l80 lab=vdd}
T {NAND q: sb low sets q; W=3: q rises ~40 ps after sb} 610 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1160 0 0 {name=MQP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1130 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1020 1160 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 1060 1190 0 1 {name=l83 lab=q}
C {lab_pin.sym} 1060 1160 0 1 {name=l84 lab=vdd}
T {NAND q, feedback pull-up: minimum W, it only holds q high} 1130 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MQN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l85 lab=q}
C {lab_pin.sym} -20 1320 0 0 {name=l86 lab=qb}
C {lab_pin.sym} 20 1350 0 1 {name=l87 lab=nq}
C {lab_pin.sym} 20 1320 0 1 {name=l88 lab=vss}
T {qb arrives last: its device sits at the output} 90 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1320 0 0 {name=MQN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1290 0 1 {name=l89 lab=nq}
C {lab_pin.sym} 500 1320 0 0 {name=l90 lab=sb}
C {lab_pin.sym} 540 1350 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 540 1320 0 1 {name=l92 lab=vss}
T {sb device at the rail} 610 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1320 0 0 {name=MRP1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1290 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1020 1320 0 0 {name=l94 lab=rb}
C {lab_pin.sym} 1060 1350 0 1 {name=l95 lab=qb}
C {lab_pin.sym} 1060 1320 0 1 {name=l96 lab=vdd}
T {NAND qb: mirror of the q NAND} 1130 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1480 0 0 {name=MRP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1450 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 1480 0 0 {name=l98 lab=q}
C {lab_pin.sym} 20 1510 0 1 {name=l99 lab=qb}
C {lab_pin.sym} 20 1480 0 1 {name=l100 lab=vdd}
T {NAND qb, feedback pull-up: minimum W} 90 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1480 0 0 {name=MRN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1450 0 1 {name=l101 lab=qb}
C {lab_pin.sym} 500 1480 0 0 {name=l102 lab=q}
C {lab_pin.sym} 540 1510 0 1 {name=l103 lab=nr}
C {lab_pin.sym} 540 1480 0 1 {name=l104 lab=vss}
T {q device at the output} 610 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1480 0 0 {name=MRN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1450 0 1 {name=l105 lab=nr}
C {lab_pin.sym} 1020 1480 0 0 {name=l106 lab=rb}
C {lab_pin.sym} 1060 1510 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1060 1480 0 1 {name=l108 lab=vss}
T {rb device at the rail} 1130 1470 0 0 0.2 0.2 {}
C {capa.sym} 0 1640 0 0 {name=Cw_q m=1 value=3f}
C {lab_pin.sym} 0 1610 0 0 {name=l109 lab=q}
C {lab_pin.sym} 0 1670 0 0 {name=l110 lab=vss}
T {estimated wire load} 30 1630 0 0 0.2 0.2 {}
C {capa.sym} 520 1640 0 0 {name=Cw_qb m=1 value=3f}
C {lab_pin.sym} 520 1610 0 0 {name=l111 lab=qb}
C {lab_pin.sym} 520 1670 0 0 {name=l112 lab=vss}
T {estimated wire load} 550 1630 0 0 0.2 0.2 {}
