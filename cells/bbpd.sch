v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bbpd: sense-amplifier flip-flop (bang-bang phase detector)} -400 -420 0 0 0.4 0.4 {}
T {StrongARM latch clocked by the rising clk, then a NAND SR latch that holds q/qb for the whole period.} -400 -380 0 0 0.25 0.25 {}
T {clk low: sb, rb, x, xb precharged to vdd, the SR latch keeps the last decision.} -400 -358 0 0 0.25 0.25 {}
T {clk high: d above db discharges sb first, so q = 1 (the divided edge came first: DCO fast).} -400 -336 0 0 0.25 0.25 {}
T {Every device has its mirror: loads, wires and the SR latch are symmetric so both decisions match.} -400 -314 0 0 0.25 0.25 {}
C {iopin.sym} -400 -252 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -222 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -192 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -162 0 0 {name=p4 lab=d}
C {ipin.sym} -400 -132 0 0 {name=p5 lab=db}
C {opin.sym} -400 -102 0 0 {name=p6 lab=q}
C {opin.sym} -400 -72 0 0 {name=p7 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 0 38 0 0 {name=MB1P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 8 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 38 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 68 0 1 {name=l3 lab=dm}
C {lab_pin.sym} 20 38 0 1 {name=l4 lab=vdd}
T {input buffer, stage 1: small, so the divider sees ~2 fF} 90 28 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 38 0 0 {name=MB1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 8 0 1 {name=l5 lab=dm}
C {lab_pin.sym} 500 38 0 0 {name=l6 lab=d}
C {lab_pin.sym} 540 68 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 38 0 1 {name=l8 lab=vss}
T {P/N ~2.4: equal rise and fall} 610 28 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 38 0 0 {name=MB2P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 8 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1020 38 0 0 {name=l10 lab=dm}
C {lab_pin.sym} 1060 68 0 1 {name=l11 lab=di}
C {lab_pin.sym} 1060 38 0 1 {name=l12 lab=vdd}
T {stage 2 drives the input pair with sharp edges} 1130 28 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 198 0 0 {name=MB2N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 168 0 1 {name=l13 lab=di}
C {lab_pin.sym} -20 198 0 0 {name=l14 lab=dm}
C {lab_pin.sym} 20 228 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 198 0 1 {name=l16 lab=vss}
T {two stages delay d by about the latch aperture: the flip sits near the pin crossing} 90 188 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 198 0 0 {name=MB3P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 168 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 500 198 0 0 {name=l18 lab=db}
C {lab_pin.sym} 540 228 0 1 {name=l19 lab=dbm}
C {lab_pin.sym} 540 198 0 1 {name=l20 lab=vdd}
T {db buffer: mirror of d} 610 188 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 198 0 0 {name=MB3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 168 0 1 {name=l21 lab=dbm}
C {lab_pin.sym} 1020 198 0 0 {name=l22 lab=db}
C {lab_pin.sym} 1060 228 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1060 198 0 1 {name=l24 lab=vss}
T {mirror} 1130 188 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 358 0 0 {name=MB4P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 328 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 358 0 0 {name=l26 lab=dbm}
C {lab_pin.sym} 20 388 0 1 {name=l27 lab=dbi}
C {lab_pin.sym} 20 358 0 1 {name=l28 lab=vdd}
T {mirror} 90 348 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 358 0 0 {name=MB4N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 328 0 1 {name=l29 lab=dbi}
C {lab_pin.sym} 500 358 0 0 {name=l30 lab=dbm}
C {lab_pin.sym} 540 388 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 540 358 0 1 {name=l32 lab=vss}
T {mirror} 610 348 0 0 0.2 0.2 {}
C {capa.sym} 1040 358 0 0 {name=Cw_dm
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1040 328 0 0 {name=l33 lab=dm}
C {lab_pin.sym} 1040 388 0 0 {name=l34 lab=vss}
T {estimated wire load} 1070 348 0 0 0.2 0.2 {}
C {capa.sym} 0 518 0 0 {name=Cw_dbm
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 488 0 0 {name=l35 lab=dbm}
C {lab_pin.sym} 0 548 0 0 {name=l36 lab=vss}
T {estimated wire load} 30 508 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 518 0 0 {name=MT W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 488 0 1 {name=l37 lab=t}
C {lab_pin.sym} 500 518 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 540 548 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 540 518 0 1 {name=l40 lab=vss}
T {tail: 2x the input W so t falls fast and the sampling instant sits near the clk mid-swing} 610 508 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 518 0 0 {name=MID W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 488 0 1 {name=l41 lab=x}
C {lab_pin.sym} 1020 518 0 0 {name=l42 lab=di}
C {lab_pin.sym} 1060 548 0 1 {name=l43 lab=t}
C {lab_pin.sym} 1060 518 0 1 {name=l44 lab=vss}
T {input pair: W=2 for gm and matching; d high pulls sb low (q = 1)} 1130 508 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 678 0 0 {name=MIDB W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 648 0 1 {name=l45 lab=xb}
C {lab_pin.sym} -20 678 0 0 {name=l46 lab=dbi}
C {lab_pin.sym} 20 708 0 1 {name=l47 lab=t}
C {lab_pin.sym} 20 678 0 1 {name=l48 lab=vss}
T {equal to MID: the two decisions are mirror images} 90 668 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 678 0 0 {name=MNS W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 648 0 1 {name=l49 lab=sb}
C {lab_pin.sym} 500 678 0 0 {name=l50 lab=rb}
C {lab_pin.sym} 540 708 0 1 {name=l51 lab=x}
C {lab_pin.sym} 540 678 0 1 {name=l52 lab=vss}
T {cross-coupled NMOS: regeneration gm} 610 668 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 678 0 0 {name=MNR W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 648 0 1 {name=l53 lab=rb}
C {lab_pin.sym} 1020 678 0 0 {name=l54 lab=sb}
C {lab_pin.sym} 1060 708 0 1 {name=l55 lab=xb}
C {lab_pin.sym} 1060 678 0 1 {name=l56 lab=vss}
T {mirror of MNS} 1130 668 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 838 0 0 {name=MPS W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 808 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -20 838 0 0 {name=l58 lab=rb}
C {lab_pin.sym} 20 868 0 1 {name=l59 lab=sb}
C {lab_pin.sym} 20 838 0 1 {name=l60 lab=vdd}
T {cross-coupled PMOS: restores the losing side to vdd} 90 828 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 838 0 0 {name=MPR W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 808 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 500 838 0 0 {name=l62 lab=sb}
C {lab_pin.sym} 540 868 0 1 {name=l63 lab=rb}
C {lab_pin.sym} 540 838 0 1 {name=l64 lab=vdd}
T {mirror of MPS} 610 828 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 838 0 0 {name=MCS W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 808 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1020 838 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 1060 868 0 1 {name=l67 lab=sb}
C {lab_pin.sym} 1060 838 0 1 {name=l68 lab=vdd}
T {precharge sb while clk is low (W small: little load)} 1130 828 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 998 0 0 {name=MCR W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 968 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} -20 998 0 0 {name=l70 lab=clk}
C {lab_pin.sym} 20 1028 0 1 {name=l71 lab=rb}
C {lab_pin.sym} 20 998 0 1 {name=l72 lab=vdd}
T {precharge rb} 90 988 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 998 0 0 {name=MCX W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 968 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 500 998 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 540 1028 0 1 {name=l75 lab=x}
C {lab_pin.sym} 540 998 0 1 {name=l76 lab=vdd}
T {precharge x: no memory of the last decision} 610 988 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 998 0 0 {name=MCXB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 968 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1020 998 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 1060 1028 0 1 {name=l79 lab=xb}
C {lab_pin.sym} 1060 998 0 1 {name=l80 lab=vdd}
T {precharge xb} 1130 988 0 0 0.2 0.2 {}
C {capa.sym} 0 1158 0 0 {name=Cw_di
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 1128 0 0 {name=l81 lab=di}
C {lab_pin.sym} 0 1188 0 0 {name=l82 lab=vss}
T {estimated wire load} 30 1148 0 0 0.2 0.2 {}
C {capa.sym} 520 1158 0 0 {name=Cw_dbi
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 520 1128 0 0 {name=l83 lab=dbi}
C {lab_pin.sym} 520 1188 0 0 {name=l84 lab=vss}
T {estimated wire load} 550 1148 0 0 0.2 0.2 {}
C {capa.sym} 1040 1158 0 0 {name=Cw_x
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1040 1128 0 0 {name=l85 lab=x}
C {lab_pin.sym} 1040 1188 0 0 {name=l86 lab=vss}
T {estimated wire load} 1070 1148 0 0 0.2 0.2 {}
C {capa.sym} 0 1318 0 0 {name=Cw_xb
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 1288 0 0 {name=l87 lab=xb}
C {lab_pin.sym} 0 1348 0 0 {name=l88 lab=vss}
T {estimated wire load} 30 1308 0 0 0.2 0.2 {}
C {capa.sym} 520 1318 0 0 {name=Cw_sb
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 520 1288 0 0 {name=l89 lab=sb}
C {lab_pin.sym} 520 1348 0 0 {name=l90 lab=vss}
T {estimated wire load} 550 1308 0 0 0.2 0.2 {}
C {capa.sym} 1040 1318 0 0 {name=Cw_rb
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1040 1288 0 0 {name=l91 lab=rb}
C {lab_pin.sym} 1040 1348 0 0 {name=l92 lab=vss}
T {estimated wire load} 1070 1308 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1478 0 0 {name=MQP1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1448 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} -20 1478 0 0 {name=l94 lab=sb}
C {lab_pin.sym} 20 1508 0 1 {name=l95 lab=q}
C {lab_pin.sym} 20 1478 0 1 {name=l96 lab=vdd}
T {NAND q: sb low sets q; W=1 drives one buf_2 input + wire} 90 1468 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1478 0 0 {name=MQP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1448 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 500 1478 0 0 {name=l98 lab=qb}
C {lab_pin.sym} 540 1508 0 1 {name=l99 lab=q}
C {lab_pin.sym} 540 1478 0 1 {name=l100 lab=vdd}
T {NAND q, feedback input} 610 1468 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1478 0 0 {name=MQN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1448 0 1 {name=l101 lab=q}
C {lab_pin.sym} 1020 1478 0 0 {name=l102 lab=qb}
C {lab_pin.sym} 1060 1508 0 1 {name=l103 lab=nq}
C {lab_pin.sym} 1060 1478 0 1 {name=l104 lab=vss}
T {qb arrives last: its device sits at the output} 1130 1468 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1638 0 0 {name=MQN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1608 0 1 {name=l105 lab=nq}
C {lab_pin.sym} -20 1638 0 0 {name=l106 lab=sb}
C {lab_pin.sym} 20 1668 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 20 1638 0 1 {name=l108 lab=vss}
T {sb device at the rail} 90 1628 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1638 0 0 {name=MRP1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1608 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 500 1638 0 0 {name=l110 lab=rb}
C {lab_pin.sym} 540 1668 0 1 {name=l111 lab=qb}
C {lab_pin.sym} 540 1638 0 1 {name=l112 lab=vdd}
T {NAND qb: mirror of the q NAND} 610 1628 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1638 0 0 {name=MRP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1608 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1020 1638 0 0 {name=l114 lab=q}
C {lab_pin.sym} 1060 1668 0 1 {name=l115 lab=qb}
C {lab_pin.sym} 1060 1638 0 1 {name=l116 lab=vdd}
T {NAND qb, feedback input} 1130 1628 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1798 0 0 {name=MRN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1768 0 1 {name=l117 lab=qb}
C {lab_pin.sym} -20 1798 0 0 {name=l118 lab=q}
C {lab_pin.sym} 20 1828 0 1 {name=l119 lab=nr}
C {lab_pin.sym} 20 1798 0 1 {name=l120 lab=vss}
T {q device at the output} 90 1788 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1798 0 0 {name=MRN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1768 0 1 {name=l121 lab=nr}
C {lab_pin.sym} 500 1798 0 0 {name=l122 lab=rb}
C {lab_pin.sym} 540 1828 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 540 1798 0 1 {name=l124 lab=vss}
T {rb device at the rail} 610 1788 0 0 0.2 0.2 {}
C {capa.sym} 1040 1798 0 0 {name=Cw_q
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1040 1768 0 0 {name=l125 lab=q}
C {lab_pin.sym} 1040 1828 0 0 {name=l126 lab=vss}
T {estimated wire load} 1070 1788 0 0 0.2 0.2 {}
C {capa.sym} 0 1958 0 0 {name=Cw_qb
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 1928 0 0 {name=l127 lab=qb}
C {lab_pin.sym} 0 1988 0 0 {name=l128 lab=vss}
T {estimated wire load} 30 1948 0 0 0.2 0.2 {}
