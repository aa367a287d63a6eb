v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  beta-multiplier bias with start-up and filter bypass} -600 -940 0 0 0.25 0.25 {}
T {bias: beta multiplier on res_high_po, start-up leg, falling-with-temperature leg, filtered vbp} -600 -900 0 0 0.3 0.3 {}
T {Sum q = I_b (MB, rising +0.26 %/C) + NF/12 of I_c = V_GS(M8)/R2 (MC, falling -0.22 %/C); MK:MQ = 4 into the 4-unit vbp diode.} -600 -870 0 0 0.22 0.22 {}
T {I_u temperature coefficient (benches/bias_tc.sp, -40...125 C): +6 ppm/C tt, -17 ppm/C ss, +73 ppm/C ff. MK mult (8) scales I_u, not its coefficient (7: -12 %, < 3 ppm/C).} -600 -840 0 0 0.22 0.22 {}
T {FALLING-LEG MULTIPLIER: NF = mult of MC (now 18). One step of NF moves the I_u temperature coefficient by about -62 ppm/C} -600 -810 0 0 0.22 0.22 {}
T {(-57 to -69 ppm/C per step over NF = 16...20 at tt, ss and ff; benches/bias_tc.sp) and I_u itself by about +3.2 %.} -600 -780 0 0 0.22 0.22 {}
T {vbp: vbp_raw diode (4 units, 40 uA) -> RF (res_high_po) -> vbp, CF (cap_mim_m3_1) to vdd: pole 64 kHz tt, 49 kHz ss, 84 kHz ff -40 C (ac, 18 unit gates on vbp).} -600 -750 0 0 0.22 0.22 {}
T {MSW closes RF while byp = 1 (fast settling in the bias wait); MDU (half size, driven by bypb) takes back the channel charge when it opens.} -600 -720 0 0 0.22 0.22 {}
T {en = 0: no current, vbp at vdd (through RF), vbn at vss.} -600 -690 0 0 0.22 0.22 {}
C {iopin.sym} -600 -650 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -620 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -590 0 0 {name=p3 lab=en}
C {ipin.sym} -600 -560 0 0 {name=p4 lab=byp}
C {opin.sym} -600 -530 0 0 {name=p5 lab=vbp}
C {opin.sym} -600 -500 0 0 {name=p6 lab=vbn}
T {local inverters, power-down switches, start-up} -300 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -600 0 0 {name=MIEP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -630 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -180 -570 0 1 {name=l2 lab=enb}
C {lab_pin.sym} -220 -600 0 0 {name=l3 lab=en}
C {lab_pin.sym} -180 -600 0 1 {name=l4 lab=vdd}
T {en inverter: minimum size (en also drives MPU1-3: a few fF in all)} -130 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -470 0 0 {name=MIEN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -500 0 1 {name=l5 lab=enb}
C {lab_pin.sym} -180 -440 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -220 -470 0 0 {name=l7 lab=en}
C {lab_pin.sym} -180 -470 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -340 0 0 {name=MIBP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -370 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -180 -310 0 1 {name=l10 lab=bypb}
C {lab_pin.sym} -220 -340 0 0 {name=l11 lab=byp}
C {lab_pin.sym} -180 -340 0 1 {name=l12 lab=vdd}
T {byp inverter for the dummy: minimum size, tracks the switch edge} -130 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -210 0 0 {name=MIBN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -240 0 1 {name=l13 lab=bypb}
C {lab_pin.sym} -180 -180 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -220 -210 0 0 {name=l15 lab=byp}
C {lab_pin.sym} -180 -210 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -80 0 0 {name=MPU1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -110 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -180 -50 0 1 {name=l18 lab=p1}
C {lab_pin.sym} -220 -80 0 0 {name=l19 lab=en}
C {lab_pin.sym} -180 -80 0 1 {name=l20 lab=vdd}
T {en=0: core PMOS gates to vdd (off)} -130 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 50 0 0 {name=MPU2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 20 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -180 80 0 1 {name=l22 lab=pc}
C {lab_pin.sym} -220 50 0 0 {name=l23 lab=en}
C {lab_pin.sym} -180 50 0 1 {name=l24 lab=vdd}
T {en=0: falling-leg PMOS gates to vdd} -130 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 180 0 0 {name=MPU3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 150 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -180 210 0 1 {name=l26 lab=vbp_raw}
C {lab_pin.sym} -220 180 0 0 {name=l27 lab=en}
C {lab_pin.sym} -180 180 0 1 {name=l28 lab=vdd}
T {en=0: vbp_raw to vdd; vbp follows through RF (no leaker on vbp itself)} -130 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 310 0 0 {name=MPD1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 280 0 1 {name=l29 lab=n1}
C {lab_pin.sym} -180 340 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -220 310 0 0 {name=l31 lab=enb}
C {lab_pin.sym} -180 310 0 1 {name=l32 lab=vss}
T {en=0: core NMOS gates to vss} -130 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 440 0 0 {name=MPD2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 410 0 1 {name=l33 lab=d}
C {lab_pin.sym} -180 470 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -220 440 0 0 {name=l35 lab=enb}
C {lab_pin.sym} -180 440 0 1 {name=l36 lab=vss}
T {en=0: follower gate off} -130 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 570 0 0 {name=MPD3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 540 0 1 {name=l37 lab=q}
C {lab_pin.sym} -180 600 0 1 {name=l38 lab=vss}
C {lab_pin.sym} -220 570 0 0 {name=l39 lab=enb}
C {lab_pin.sym} -180 570 0 1 {name=l40 lab=vss}
T {en=0: sum node to vss} -130 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 700 0 0 {name=MPD4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 670 0 1 {name=l41 lab=vbn}
C {lab_pin.sym} -180 730 0 1 {name=l42 lab=vss}
C {lab_pin.sym} -220 700 0 0 {name=l43 lab=enb}
C {lab_pin.sym} -180 700 0 1 {name=l44 lab=vss}
T {en=0: vbn to vss} -130 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 830 0 0 {name=MPD5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 800 0 1 {name=l45 lab=s}
C {lab_pin.sym} -180 860 0 1 {name=l46 lab=vss}
C {lab_pin.sym} -220 830 0 0 {name=l47 lab=enb}
C {lab_pin.sym} -180 830 0 1 {name=l48 lab=vss}
T {en=0: start-up off} -130 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 960 0 0 {name=MSP W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 930 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -180 990 0 1 {name=l50 lab=s}
C {lab_pin.sym} -220 960 0 0 {name=l51 lab=enb}
C {lab_pin.sym} -180 960 0 1 {name=l52 lab=vdd}
T {start-up pull-up: 0.8-1.6 uA (L=20 fails the model check at ss)} -130 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1090 0 0 {name=MSK W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1060 0 1 {name=l53 lab=s}
C {lab_pin.sym} -180 1120 0 1 {name=l54 lab=vss}
C {lab_pin.sym} -220 1090 0 0 {name=l55 lab=n1}
C {lab_pin.sym} -180 1090 0 1 {name=l56 lab=vss}
T {copy of M1: can sink I_b (3.0-6.5 uA) against the pull-up once the core runs} -130 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1220 0 0 {name=MST W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1190 0 1 {name=l57 lab=p1}
C {lab_pin.sym} -180 1250 0 1 {name=l58 lab=vss}
C {lab_pin.sym} -220 1220 0 0 {name=l59 lab=s}
C {lab_pin.sym} -180 1220 0 1 {name=l60 lab=vss}
T {pulls p1 to vss while s is high: M4 then drives n1 up (p1 may sit below n1: no p1-to-n1 device)} -130 1210 0 0 0.2 0.2 {}
T {beta multiplier (I_b) and falling leg (I_c = V_GS(M8)/R2)} 600 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=M3 W=4 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -630 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 720 -570 0 1 {name=l62 lab=p1}
C {lab_pin.sym} 680 -600 0 0 {name=l63 lab=p1}
C {lab_pin.sym} 720 -600 0 1 {name=l64 lab=vdd}
T {core PMOS: 2 units; M2 keeps Vds >= 0.47 V at ss -40 C 1.71 V} 770 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -470 0 0 {name=M4 W=4 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -500 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 720 -440 0 1 {name=l66 lab=n1}
C {lab_pin.sym} 680 -470 0 0 {name=l67 lab=p1}
C {lab_pin.sym} 720 -470 0 1 {name=l68 lab=vdd}
T {1:1 with M3} 770 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -340 0 0 {name=M1 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -370 0 1 {name=l69 lab=n1}
C {lab_pin.sym} 720 -310 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 680 -340 0 0 {name=l71 lab=n1}
C {lab_pin.sym} 720 -340 0 1 {name=l72 lab=vss}
T {L=2: low DIBL, matched to M2} 770 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -210 0 0 {name=M2 W=4 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -240 0 1 {name=l73 lab=p1}
C {lab_pin.sym} 720 -180 0 1 {name=l74 lab=ns}
C {lab_pin.sym} 680 -210 0 0 {name=l75 lab=n1}
C {lab_pin.sym} 720 -210 0 1 {name=l76 lab=vss}
T {K = 4} 770 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -80 0 0 {name=RS W=0.69 L=31.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -110 0 1 {name=l77 lab=ns}
C {lab_pin.sym} 700 -50 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 680 -80 0 0 {name=l79 lab=vss}
T {I_b = 4.3 uA tt ~ 1/(mu RS^2): rises +0.26 %/C} 770 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 50 0 0 {name=M5 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 20 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 720 80 0 1 {name=l81 lab=d}
C {lab_pin.sym} 680 50 0 0 {name=l82 lab=p1}
C {lab_pin.sym} 720 50 0 1 {name=l83 lab=vdd}
T {one unit: feeds M8 with I_b/2; Vsd >= 0.39 V at ss -40 C} 770 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 180 0 0 {name=M8 W=10 L=1 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 150 0 1 {name=l84 lab=d}
C {lab_pin.sym} 720 210 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 680 180 0 0 {name=l86 lab=g}
C {lab_pin.sym} 720 180 0 1 {name=l87 lab=vss}
T {W/L=40 at ~2 uA: weak inversion, V_GS 0.40 V tt falling -0.67 mV/C} 770 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 310 0 0 {name=R2 W=0.69 L=210 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 280 0 1 {name=l88 lab=g}
C {lab_pin.sym} 700 340 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 680 310 0 0 {name=l90 lab=vss}
T {I_c = V_GS(M8)/R2 = 4.0 uA tt; same width as RS} 770 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 440 0 0 {name=M9 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 410 0 1 {name=l91 lab=pc}
C {lab_pin.sym} 720 470 0 1 {name=l92 lab=g}
C {lab_pin.sym} 680 440 0 0 {name=l93 lab=d}
C {lab_pin.sym} 720 440 0 1 {name=l94 lab=vss}
T {follower: closes the V_GS(M8) loop, carries I_c; Vds >= 0.5 V} 770 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 570 0 0 {name=M10 W=4 L=4 nf=1 mult=12 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 540 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 720 600 0 1 {name=l96 lab=pc}
C {lab_pin.sym} 680 570 0 0 {name=l97 lab=pc}
C {lab_pin.sym} 720 570 0 1 {name=l98 lab=vdd}
T {lvt: low |Vgs| keeps M9 saturated at 1.71 V; L=4: no DIBL drift in the copy} 770 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 700 0 0 {name=CD model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 670 0 1 {name=l99 lab=d}
C {lab_pin.sym} 700 730 0 1 {name=l100 lab=vss}
T {0.45 pF: dominant pole of the M8-M9 loop (without it the loop rings, and oscillates at ff -40 C)} 770 690 0 0 0.2 0.2 {}
T {sum, vbp diode, filter with bypass, vbn} 1500 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=MB W=4 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1620 -570 0 1 {name=l102 lab=q}
C {lab_pin.sym} 1580 -600 0 0 {name=l103 lab=p1}
C {lab_pin.sym} 1620 -600 0 1 {name=l104 lab=vdd}
T {rising leg: 2 units = I_b} 1670 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -470 0 0 {name=MC W=4 L=4 nf=1 mult=18 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -500 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1620 -440 0 1 {name=l106 lab=q}
C {lab_pin.sym} 1580 -470 0 0 {name=l107 lab=pc}
C {lab_pin.sym} 1620 -470 0 1 {name=l108 lab=vdd}
T {FALLING-LEG MULTIPLIER NF = 18: units of I_c/12 (0.33 uA tt)} 1670 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -340 0 0 {name=MQ W=4 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -370 0 1 {name=l109 lab=q}
C {lab_pin.sym} 1620 -310 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1580 -340 0 0 {name=l111 lab=q}
C {lab_pin.sym} 1620 -340 0 1 {name=l112 lab=vss}
T {sum diode, low density: MK stays saturated at vbp_raw 0.28 V (ss -40 C)} 1670 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -210 0 0 {name=MK W=4 L=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -240 0 1 {name=l113 lab=vbp_raw}
C {lab_pin.sym} 1620 -180 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1580 -210 0 0 {name=l115 lab=q}
C {lab_pin.sym} 1620 -210 0 1 {name=l116 lab=vss}
T {x4: 40 uA into the vbp diode} 1670 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -80 0 0 {name=MPO W=2 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -110 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1620 -50 0 1 {name=l118 lab=vbp_raw}
C {lab_pin.sym} 1580 -80 0 0 {name=l119 lab=vbp_raw}
C {lab_pin.sym} 1620 -80 0 1 {name=l120 lab=vdd}
T {4 units (40 uA): 1/gm 4.7-5.0 kohm, bypassed time constant ~50 ns} 1670 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 50 0 0 {name=RF W=0.35 L=330 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 20 0 1 {name=l121 lab=vbp_raw}
C {lab_pin.sym} 1600 80 0 1 {name=l122 lab=vbp}
C {lab_pin.sym} 1580 50 0 0 {name=l123 lab=vss}
T {filter R 330 kohm tt: sets the pole with CF} 1670 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 180 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {lab_pin.sym} 1600 150 0 1 {name=l124 lab=vbp}
C {lab_pin.sym} 1600 210 0 1 {name=l125 lab=vdd}
T {filter C 4 x 30x30 um, 7.3 pF tt; to vdd so vbp follows the supply} 1670 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 310 0 0 {name=MSW W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 280 0 1 {name=l126 lab=vbp_raw}
C {lab_pin.sym} 1620 340 0 1 {name=l127 lab=vbp}
C {lab_pin.sym} 1580 310 0 0 {name=l128 lab=byp}
C {lab_pin.sym} 1620 310 0 1 {name=l129 lab=vss}
T {bypass: 1.2-1.8 kohm on (gate at vdd, node at 0.28-0.54 V); small for little channel charge} 1670 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=MDU W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 410 0 1 {name=l130 lab=vbp}
C {lab_pin.sym} 1620 470 0 1 {name=l131 lab=vbp}
C {lab_pin.sym} 1580 440 0 0 {name=l132 lab=bypb}
C {lab_pin.sym} 1620 440 0 1 {name=l133 lab=vss}
T {dummy, half of MSW, on bypb: worst vbp step 0.09 mV (0.18 mV without it, 0.13 mV at full size)} 1670 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 570 0 0 {name=MPN W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 540 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 1620 600 0 1 {name=l135 lab=vbn}
C {lab_pin.sym} 1580 570 0 0 {name=l136 lab=vbp}
C {lab_pin.sym} 1620 570 0 1 {name=l137 lab=vdd}
T {one unit on vbp -> I_u into the vbn diode} 1670 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 700 0 0 {name=MNN W=1 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=l138 lab=vbn}
C {lab_pin.sym} 1620 730 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1580 700 0 0 {name=l140 lab=vbn}
C {lab_pin.sym} 1620 700 0 1 {name=l141 lab=vss}
T {NMOS unit diode: vbn} 1670 690 0 0 0.2 0.2 {}
C {capa.sym} 1600 830 0 0 {name=Cw_vbp
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1600 800 0 1 {name=l142 lab=vbp}
C {lab_pin.sym} 1600 860 0 1 {name=l143 lab=vss}
T {estimated wire load} 1670 820 0 0 0.2 0.2 {}
C {capa.sym} 1600 960 0 0 {name=Cw_vbn
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1600 930 0 1 {name=l144 lab=vbn}
C {lab_pin.sym} 1600 990 0 1 {name=l145 lab=vss}
T {estimated wire load} 1670 950 0 0 0.2 0.2 {}
