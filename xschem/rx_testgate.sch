v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================} 0 -140 0 0 0.3 0.3 {}
T {rx_testgate.sch    input pass gates and self-test step ladder} 0 -110 0 0 0.3 0.3 {}
T {========================================} 0 -80 0 0 0.3 0.3 {}
C {ipin.sym} 50 50 0 0 {name=p1 lab=inp}
C {ipin.sym} 50 80 0 0 {name=p2 lab=inn}
C {opin.sym} 50 110 0 0 {name=p3 lab=gp}
C {opin.sym} 50 140 0 0 {name=p4 lab=gn}
C {ipin.sym} 50 170 0 0 {name=p5 lab=vcm_ref}
C {ipin.sym} 50 200 0 0 {name=p6 lab=test_en}
C {ipin.sym} 50 230 0 0 {name=p7 lab=step_pol}
C {ipin.sym} 50 260 0 0 {name=p8 lab=ib}
C {iopin.sym} 50 290 0 0 {name=p9 lab=vdd}
C {iopin.sym} 50 320 0 0 {name=p10 lab=vss}
T {Pass gates, closed while test_en is low} 400 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 150 0 0 {name=M1 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l1 lab=gp}
C {lab_pin.sym} 380 150 0 0 {name=l2 lab=enb}
C {lab_pin.sym} 420 180 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 420 150 0 0 {name=l4 lab=vss}
T {native, 2 x 10 um puts the pole above 3 GHz at ss_cold} 450 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=M2 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 380 300 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 330 0 0 {name=l7 lab=gp}
C {lab_pin.sym} 420 300 0 0 {name=l8 lab=vdd}
T {1 um: the native M1 keeps 220 ohm even at 1.26 V in and 1.62 V, wider costs bandwidth} 450 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 150 0 0 {name=M3 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l9 lab=gn}
C {lab_pin.sym} 980 150 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 1020 180 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 1020 150 0 0 {name=l12 lab=vss}
T {same as M1} 1050 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=M4 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 980 300 0 0 {name=l14 lab=en}
C {lab_pin.sym} 1020 330 0 0 {name=l15 lab=gn}
C {lab_pin.sym} 1020 300 0 0 {name=l16 lab=vdd}
T {same as M2} 1050 290 0 0 0.2 0.2 {}
T {Step gates, gp - gn = +50 mV with step_pol high} 400 440 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 550 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 520 0 0 {name=l17 lab=gp}
C {lab_pin.sym} 380 550 0 0 {name=l18 lab=pos}
C {lab_pin.sym} 420 580 0 0 {name=l19 lab=hi}
C {lab_pin.sym} 420 550 0 0 {name=l20 lab=vss}
T {minimum, only settles a DC level onto gp} 450 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 700 0 0 {name=M6 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l21 lab=hi}
C {lab_pin.sym} 380 700 0 0 {name=l22 lab=pos_b}
C {lab_pin.sym} 420 730 0 0 {name=l23 lab=gp}
C {lab_pin.sym} 420 700 0 0 {name=l24 lab=vdd}
T {lvt at 1 um, same reason as M5} 450 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 550 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1020 520 0 0 {name=l25 lab=gp}
C {lab_pin.sym} 980 550 0 0 {name=l26 lab=neg}
C {lab_pin.sym} 1020 580 0 0 {name=l27 lab=lo}
C {lab_pin.sym} 1020 550 0 0 {name=l28 lab=vss}
T {same as M5} 1050 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 700 0 0 {name=M8 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l29 lab=lo}
C {lab_pin.sym} 980 700 0 0 {name=l30 lab=neg_b}
C {lab_pin.sym} 1020 730 0 0 {name=l31 lab=gp}
C {lab_pin.sym} 1020 700 0 0 {name=l32 lab=vdd}
T {same as M6} 1050 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 850 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 820 0 0 {name=l33 lab=gn}
C {lab_pin.sym} 380 850 0 0 {name=l34 lab=pos}
C {lab_pin.sym} 420 880 0 0 {name=l35 lab=lo}
C {lab_pin.sym} 420 850 0 0 {name=l36 lab=vss}
T {same as M5} 450 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1000 0 0 {name=M10 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l37 lab=lo}
C {lab_pin.sym} 380 1000 0 0 {name=l38 lab=pos_b}
C {lab_pin.sym} 420 1030 0 0 {name=l39 lab=gn}
C {lab_pin.sym} 420 1000 0 0 {name=l40 lab=vdd}
T {same as M6} 450 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 850 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1020 820 0 0 {name=l41 lab=gn}
C {lab_pin.sym} 980 850 0 0 {name=l42 lab=neg}
C {lab_pin.sym} 1020 880 0 0 {name=l43 lab=hi}
C {lab_pin.sym} 1020 850 0 0 {name=l44 lab=vss}
T {same as M5} 1050 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1000 0 0 {name=M12 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l45 lab=hi}
C {lab_pin.sym} 980 1000 0 0 {name=l46 lab=neg_b}
C {lab_pin.sym} 1020 1030 0 0 {name=l47 lab=gn}
C {lab_pin.sym} 1020 1000 0 0 {name=l48 lab=vdd}
T {same as M6} 1050 990 0 0 0.2 0.2 {}
T {Gate control} 2800 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 150 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 120 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2780 150 0 0 {name=l88 lab=test_en}
C {lab_pin.sym} 2820 180 0 0 {name=l89 lab=enb}
C {lab_pin.sym} 2820 150 0 0 {name=l90 lab=vdd}
T {drives the four pass NMOS gates} 2850 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l91 lab=enb}
C {lab_pin.sym} 2780 300 0 0 {name=l92 lab=test_en}
C {lab_pin.sym} 2820 330 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 2820 300 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 450 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 420 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2780 450 0 0 {name=l96 lab=enb}
C {lab_pin.sym} 2820 480 0 0 {name=l97 lab=en}
C {lab_pin.sym} 2820 450 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l99 lab=en}
C {lab_pin.sym} 2780 600 0 0 {name=l100 lab=enb}
C {lab_pin.sym} 2820 630 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 2820 600 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 750 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 720 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 2780 750 0 0 {name=l104 lab=step_pol}
C {lab_pin.sym} 2820 780 0 0 {name=l105 lab=pol_b}
C {lab_pin.sym} 2820 750 0 0 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l107 lab=pol_b}
C {lab_pin.sym} 2780 900 0 0 {name=l108 lab=step_pol}
C {lab_pin.sym} 2820 930 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 2820 900 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 150 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 120 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 3380 150 0 0 {name=l112 lab=test_en}
C {lab_pin.sym} 3420 180 0 0 {name=l113 lab=pos_b}
C {lab_pin.sym} 3420 150 0 0 {name=l114 lab=vdd}
T {NAND2, pos_b = not (test_en and step_pol)} 3450 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 300 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 270 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 3380 300 0 0 {name=l116 lab=step_pol}
C {lab_pin.sym} 3420 330 0 0 {name=l117 lab=pos_b}
C {lab_pin.sym} 3420 300 0 0 {name=l118 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3400 450 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 420 0 0 {name=l119 lab=pos_b}
C {lab_pin.sym} 3380 450 0 0 {name=l120 lab=test_en}
C {lab_pin.sym} 3420 480 0 0 {name=l121 lab=pos_x}
C {lab_pin.sym} 3420 450 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 600 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 570 0 0 {name=l123 lab=pos_x}
C {lab_pin.sym} 3380 600 0 0 {name=l124 lab=step_pol}
C {lab_pin.sym} 3420 630 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 3420 600 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 750 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 720 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 3380 750 0 0 {name=l128 lab=pos_b}
C {lab_pin.sym} 3420 780 0 0 {name=l129 lab=pos}
C {lab_pin.sym} 3420 750 0 0 {name=l130 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3400 900 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 870 0 0 {name=l131 lab=pos}
C {lab_pin.sym} 3380 900 0 0 {name=l132 lab=pos_b}
C {lab_pin.sym} 3420 930 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 3420 900 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 150 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 120 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 3980 150 0 0 {name=l136 lab=test_en}
C {lab_pin.sym} 4020 180 0 0 {name=l137 lab=neg_b}
C {lab_pin.sym} 4020 150 0 0 {name=l138 lab=vdd}
T {NAND2, neg_b = not (test_en and pol_b)} 4050 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 300 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 270 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 3980 300 0 0 {name=l140 lab=pol_b}
C {lab_pin.sym} 4020 330 0 0 {name=l141 lab=neg_b}
C {lab_pin.sym} 4020 300 0 0 {name=l142 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 450 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 420 0 0 {name=l143 lab=neg_b}
C {lab_pin.sym} 3980 450 0 0 {name=l144 lab=test_en}
C {lab_pin.sym} 4020 480 0 0 {name=l145 lab=neg_x}
C {lab_pin.sym} 4020 450 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 600 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 570 0 0 {name=l147 lab=neg_x}
C {lab_pin.sym} 3980 600 0 0 {name=l148 lab=pol_b}
C {lab_pin.sym} 4020 630 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 4020 600 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 750 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 720 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 3980 750 0 0 {name=l152 lab=neg_b}
C {lab_pin.sym} 4020 780 0 0 {name=l153 lab=neg}
C {lab_pin.sym} 4020 750 0 0 {name=l154 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 900 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 870 0 0 {name=l155 lab=neg}
C {lab_pin.sym} 3980 900 0 0 {name=l156 lab=neg_b}
C {lab_pin.sym} 4020 930 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 4020 900 0 0 {name=l158 lab=vss}
T {with M21, test_en inverter, n at half the p} 2850 290 0 0 0.2 0.2 {}
T {en buffer, logic size} 2850 440 0 0 0.2 0.2 {}
T {en buffer pull-down, minimum} 2850 590 0 0 0.2 0.2 {}
T {step_pol inverter, logic size} 2850 740 0 0 0.2 0.2 {}
T {step_pol inverter pull-down, minimum} 2850 890 0 0 0.2 0.2 {}
T {NAND2 pull-up, minimum, same as M27} 3450 290 0 0 0.2 0.2 {}
T {NAND2 pull-down, minimum} 3450 440 0 0 0.2 0.2 {}
T {same as M29} 3450 590 0 0 0.2 0.2 {}
T {pos driver of the step gates, logic size} 3450 740 0 0 0.2 0.2 {}
T {pos driver pull-down, minimum} 3450 890 0 0 0.2 0.2 {}
T {same as M28} 4050 290 0 0 0.2 0.2 {}
T {same as M29} 4050 440 0 0 0.2 0.2 {}
T {same as M29} 4050 590 0 0 0.2 0.2 {}
T {neg driver, same as M31} 4050 740 0 0 0.2 0.2 {}
T {same as M32} 4050 890 0 0 0.2 0.2 {}
T {Ladder, on only in test mode} 1600 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 150 0 0 {name=M49 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 120 0 0 {name=l400 lab=btop}
C {lab_pin.sym} 1580 150 0 0 {name=l401 lab=enb}
C {lab_pin.sym} 1620 180 0 0 {name=l402 lab=vdd}
C {lab_pin.sym} 1620 150 0 0 {name=l403 lab=vdd}
T {opens the ladder string in normal mode, so hi and lo rest near gp and gn; its drop only moves mid} 1650 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=R1 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 270 0 0 {name=l404 lab=btop}
C {lab_pin.sym} 1600 330 0 0 {name=l405 lab=lb1}
C {lab_pin.sym} 1580 300 0 0 {name=l406 lab=vss}
T {unit of 2.1 kohm, 13.9 units from btop to hi, so mid sits 14.4 units below vdd as sense does} 1650 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 450 0 0 {name=R2 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 420 0 0 {name=l407 lab=lb1}
C {lab_pin.sym} 1600 480 0 0 {name=l408 lab=lb2}
C {lab_pin.sym} 1580 450 0 0 {name=l409 lab=vss}
T {same as R1, in series to R13} 1650 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=R3 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 570 0 0 {name=l410 lab=lb2}
C {lab_pin.sym} 1600 630 0 0 {name=l411 lab=lb3}
C {lab_pin.sym} 1580 600 0 0 {name=l412 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 750 0 0 {name=R4 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 720 0 0 {name=l413 lab=lb3}
C {lab_pin.sym} 1600 780 0 0 {name=l414 lab=lb4}
C {lab_pin.sym} 1580 750 0 0 {name=l415 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 900 0 0 {name=R5 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 870 0 0 {name=l416 lab=lb4}
C {lab_pin.sym} 1600 930 0 0 {name=l417 lab=lb5}
C {lab_pin.sym} 1580 900 0 0 {name=l418 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 1050 0 0 {name=R6 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1020 0 0 {name=l419 lab=lb5}
C {lab_pin.sym} 1600 1080 0 0 {name=l420 lab=lb6}
C {lab_pin.sym} 1580 1050 0 0 {name=l421 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=R7 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l422 lab=lb6}
C {lab_pin.sym} 1600 1230 0 0 {name=l423 lab=lb7}
C {lab_pin.sym} 1580 1200 0 0 {name=l424 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 1350 0 0 {name=R8 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1320 0 0 {name=l425 lab=lb7}
C {lab_pin.sym} 1600 1380 0 0 {name=l426 lab=lb8}
C {lab_pin.sym} 1580 1350 0 0 {name=l427 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 1500 0 0 {name=R9 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1470 0 0 {name=l428 lab=lb8}
C {lab_pin.sym} 1600 1530 0 0 {name=l429 lab=lb9}
C {lab_pin.sym} 1580 1500 0 0 {name=l430 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 1650 0 0 {name=R10 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1620 0 0 {name=l431 lab=lb9}
C {lab_pin.sym} 1600 1680 0 0 {name=l432 lab=lb10}
C {lab_pin.sym} 1580 1650 0 0 {name=l433 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 1800 0 0 {name=R11 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1770 0 0 {name=l434 lab=lb10}
C {lab_pin.sym} 1600 1830 0 0 {name=l435 lab=lb11}
C {lab_pin.sym} 1580 1800 0 0 {name=l436 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 1950 0 0 {name=R12 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1920 0 0 {name=l437 lab=lb11}
C {lab_pin.sym} 1600 1980 0 0 {name=l438 lab=lb12}
C {lab_pin.sym} 1580 1950 0 0 {name=l439 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 2100 0 0 {name=R13 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2070 0 0 {name=l440 lab=lb12}
C {lab_pin.sym} 1600 2130 0 0 {name=l441 lab=lb13}
C {lab_pin.sym} 1580 2100 0 0 {name=l442 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 2250 0 0 {name=R14 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2220 0 0 {name=l443 lab=lb13}
C {lab_pin.sym} 1600 2280 0 0 {name=l444 lab=lb14}
C {lab_pin.sym} 1580 2250 0 0 {name=l445 lab=vss}
T {two in parallel, 0.5 unit} 1650 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2400 0 0 {name=R15 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2370 0 0 {name=l446 lab=lb13}
C {lab_pin.sym} 1600 2430 0 0 {name=l447 lab=lb14}
C {lab_pin.sym} 1580 2400 0 0 {name=l448 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 2550 0 0 {name=R16 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2520 0 0 {name=l449 lab=lb14}
C {lab_pin.sym} 1600 2580 0 0 {name=l450 lab=lb15x}
C {lab_pin.sym} 1580 2550 0 0 {name=l451 lab=vss}
T {0.4 unit: two in series beside two in parallel; hi + 0.4 unit is the tap for V_T near 1.8 steps} 1650 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2700 0 0 {name=R17 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2670 0 0 {name=l452 lab=lb15x}
C {lab_pin.sym} 1600 2730 0 0 {name=l453 lab=hi}
C {lab_pin.sym} 1580 2700 0 0 {name=l454 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 2850 0 0 {name=R18 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2820 0 0 {name=l455 lab=lb14}
C {lab_pin.sym} 1600 2880 0 0 {name=l456 lab=hi}
C {lab_pin.sym} 1580 2850 0 0 {name=l457 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 3000 0 0 {name=R19 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2970 0 0 {name=l458 lab=lb14}
C {lab_pin.sym} 1600 3030 0 0 {name=l459 lab=hi}
C {lab_pin.sym} 1580 3000 0 0 {name=l460 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 3150 0 0 {name=R20 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 3120 0 0 {name=l461 lab=hi}
C {lab_pin.sym} 1600 3180 0 0 {name=l462 lab=mid}
C {lab_pin.sym} 1580 3150 0 0 {name=l463 lab=vss}
T {0.5 unit from hi to mid, 25 mV at I = V_CM / 14.4 units} 1650 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 3300 0 0 {name=R21 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 3270 0 0 {name=l464 lab=hi}
C {lab_pin.sym} 1600 3330 0 0 {name=l465 lab=mid}
C {lab_pin.sym} 1580 3300 0 0 {name=l466 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 3450 0 0 {name=R22 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 3420 0 0 {name=l467 lab=mid}
C {lab_pin.sym} 1600 3480 0 0 {name=l468 lab=lo}
C {lab_pin.sym} 1580 3450 0 0 {name=l469 lab=vss}
T {0.5 unit from mid to lo, so hi - lo = (vdd - vcm_ref) / 14.4} 1650 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 3600 0 0 {name=R23 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 3570 0 0 {name=l470 lab=mid}
C {lab_pin.sym} 1600 3630 0 0 {name=l471 lab=lo}
C {lab_pin.sym} 1580 3600 0 0 {name=l472 lab=vss}
T {Reference string from vdd to sense} 2200 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 2200 150 0 0 {name=R24 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 120 0 0 {name=l473 lab=vdd}
C {lab_pin.sym} 2200 180 0 0 {name=l474 lab=ra1}
C {lab_pin.sym} 2180 150 0 0 {name=l475 lab=vss}
T {same unit as the ladder, 14.4 units in all, so the resistor corner cancels} 2250 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 300 0 0 {name=R25 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 270 0 0 {name=l476 lab=ra1}
C {lab_pin.sym} 2200 330 0 0 {name=l477 lab=ra2}
C {lab_pin.sym} 2180 300 0 0 {name=l478 lab=vss}
T {same as R24, in series to R37} 2250 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 450 0 0 {name=R26 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 420 0 0 {name=l479 lab=ra2}
C {lab_pin.sym} 2200 480 0 0 {name=l480 lab=ra3}
C {lab_pin.sym} 2180 450 0 0 {name=l481 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 600 0 0 {name=R27 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 570 0 0 {name=l482 lab=ra3}
C {lab_pin.sym} 2200 630 0 0 {name=l483 lab=ra4}
C {lab_pin.sym} 2180 600 0 0 {name=l484 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 750 0 0 {name=R28 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 720 0 0 {name=l485 lab=ra4}
C {lab_pin.sym} 2200 780 0 0 {name=l486 lab=ra5}
C {lab_pin.sym} 2180 750 0 0 {name=l487 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 900 0 0 {name=R29 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 870 0 0 {name=l488 lab=ra5}
C {lab_pin.sym} 2200 930 0 0 {name=l489 lab=ra6}
C {lab_pin.sym} 2180 900 0 0 {name=l490 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 1050 0 0 {name=R30 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1020 0 0 {name=l491 lab=ra6}
C {lab_pin.sym} 2200 1080 0 0 {name=l492 lab=ra7}
C {lab_pin.sym} 2180 1050 0 0 {name=l493 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 1200 0 0 {name=R31 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1170 0 0 {name=l494 lab=ra7}
C {lab_pin.sym} 2200 1230 0 0 {name=l495 lab=ra8}
C {lab_pin.sym} 2180 1200 0 0 {name=l496 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 1350 0 0 {name=R32 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1320 0 0 {name=l497 lab=ra8}
C {lab_pin.sym} 2200 1380 0 0 {name=l498 lab=ra9}
C {lab_pin.sym} 2180 1350 0 0 {name=l499 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 1500 0 0 {name=R33 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1470 0 0 {name=l500 lab=ra9}
C {lab_pin.sym} 2200 1530 0 0 {name=l501 lab=ra10}
C {lab_pin.sym} 2180 1500 0 0 {name=l502 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 1650 0 0 {name=R34 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1620 0 0 {name=l503 lab=ra10}
C {lab_pin.sym} 2200 1680 0 0 {name=l504 lab=ra11}
C {lab_pin.sym} 2180 1650 0 0 {name=l505 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 1800 0 0 {name=R35 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1770 0 0 {name=l506 lab=ra11}
C {lab_pin.sym} 2200 1830 0 0 {name=l507 lab=ra12}
C {lab_pin.sym} 2180 1800 0 0 {name=l508 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 1950 0 0 {name=R36 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1920 0 0 {name=l509 lab=ra12}
C {lab_pin.sym} 2200 1980 0 0 {name=l510 lab=ra13}
C {lab_pin.sym} 2180 1950 0 0 {name=l511 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 2100 0 0 {name=R37 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 2070 0 0 {name=l512 lab=ra13}
C {lab_pin.sym} 2200 2130 0 0 {name=l513 lab=ra14}
C {lab_pin.sym} 2180 2100 0 0 {name=l514 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 2250 0 0 {name=R38 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 2220 0 0 {name=l515 lab=ra14}
C {lab_pin.sym} 2200 2280 0 0 {name=l516 lab=ra15x}
C {lab_pin.sym} 2180 2250 0 0 {name=l517 lab=vss}
T {0.4 unit as R16 to R19, makes the string exactly 14.4 units} 2250 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 2400 0 0 {name=R39 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 2370 0 0 {name=l518 lab=ra15x}
C {lab_pin.sym} 2200 2430 0 0 {name=l519 lab=sense}
C {lab_pin.sym} 2180 2400 0 0 {name=l520 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 2550 0 0 {name=R40 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 2520 0 0 {name=l521 lab=ra14}
C {lab_pin.sym} 2200 2580 0 0 {name=l522 lab=sense}
C {lab_pin.sym} 2180 2550 0 0 {name=l523 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 2700 0 0 {name=R41 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 2670 0 0 {name=l524 lab=ra14}
C {lab_pin.sym} 2200 2730 0 0 {name=l525 lab=sense}
C {lab_pin.sym} 2180 2700 0 0 {name=l526 lab=vss}
T {Amplifier holding sense at vcm_ref} 4600 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 150 0 0 {name=M13 L=2 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 120 0 0 {name=l527 lab=ib}
C {lab_pin.sym} 4580 150 0 0 {name=l528 lab=nd}
C {lab_pin.sym} 4620 180 0 0 {name=l529 lab=vss}
C {lab_pin.sym} 4620 150 0 0 {name=l530 lab=vss}
T {ib diode, twice each tail, wide with M40 and M46 for a low V_DSsat} 4650 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 300 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 270 0 0 {name=l531 lab=ib}
C {lab_pin.sym} 4580 300 0 0 {name=l532 lab=en}
C {lab_pin.sym} 4620 330 0 0 {name=l533 lab=nd}
C {lab_pin.sym} 4620 300 0 0 {name=l534 lab=vss}
T {diode switch, no DC current, lvt for drive at ss_cold} 4650 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 450 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 420 0 0 {name=l535 lab=nd}
C {lab_pin.sym} 4580 450 0 0 {name=l536 lab=enb}
C {lab_pin.sym} 4620 480 0 0 {name=l537 lab=vss}
C {lab_pin.sym} 4620 450 0 0 {name=l538 lab=vss}
T {holds the tails off, so ib rises to vdd and draws nothing} 4650 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 600 0 0 {name=M40 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 570 0 0 {name=l539 lab=tail_a}
C {lab_pin.sym} 4580 600 0 0 {name=l540 lab=nd}
C {lab_pin.sym} 4620 630 0 0 {name=l541 lab=vss}
C {lab_pin.sym} 4620 600 0 0 {name=l542 lab=vss}
T {tail of M41, half of M13, 32 um keeps 50 mV over saturation with vcm_ref at 0.85 V} 4650 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 750 0 0 {name=M46 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 720 0 0 {name=l543 lab=tail_b}
C {lab_pin.sym} 4580 750 0 0 {name=l544 lab=nd}
C {lab_pin.sym} 4620 780 0 0 {name=l545 lab=vss}
C {lab_pin.sym} 4620 750 0 0 {name=l546 lab=vss}
T {tail of M42, same as M40} 4650 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 900 0 0 {name=M41 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 870 0 0 {name=l547 lab=mirror}
C {lab_pin.sym} 4580 900 0 0 {name=l548 lab=vcm_ref}
C {lab_pin.sym} 4620 930 0 0 {name=l549 lab=tail_a}
C {lab_pin.sym} 4620 900 0 0 {name=l550 lab=vss}
T {lvt input, its low V_GS leaves the tail room at 0.85 V} 4650 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 1050 0 0 {name=M42 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 1020 0 0 {name=l551 lab=pg}
C {lab_pin.sym} 4580 1050 0 0 {name=l552 lab=sense}
C {lab_pin.sym} 4620 1080 0 0 {name=l553 lab=tail_b}
C {lab_pin.sym} 4620 1050 0 0 {name=l554 lab=vss}
T {same as M41; sense is on this side because the sinks invert once more} 4650 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4600 1200 0 0 {name=R42 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4600 1170 0 0 {name=l555 lab=tail_a}
C {lab_pin.sym} 4600 1230 0 0 {name=l556 lab=degen}
C {lab_pin.sym} 4580 1200 0 0 {name=l557 lab=vss}
T {splits the tails, see the note} 4650 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4600 1350 0 0 {name=R43 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4600 1320 0 0 {name=l558 lab=degen}
C {lab_pin.sym} 4600 1380 0 0 {name=l559 lab=tail_b}
C {lab_pin.sym} 4580 1350 0 0 {name=l560 lab=vss}
T {same as R42} 4650 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 1500 0 0 {name=M43 L=2 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 1470 0 0 {name=l561 lab=mirror}
C {lab_pin.sym} 4580 1500 0 0 {name=l562 lab=mirror}
C {lab_pin.sym} 4620 1530 0 0 {name=l563 lab=vdd}
C {lab_pin.sym} 4620 1500 0 0 {name=l564 lab=vdd}
T {mirror diode at the current density of M17, so pg rests at the mirror's level} 4650 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 1650 0 0 {name=M44 L=2 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 1620 0 0 {name=l565 lab=pg}
C {lab_pin.sym} 4580 1650 0 0 {name=l566 lab=mirror}
C {lab_pin.sym} 4620 1680 0 0 {name=l567 lab=vdd}
C {lab_pin.sym} 4620 1650 0 0 {name=l568 lab=vdd}
T {mirror output, same as M43} 4650 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 1800 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 1770 0 0 {name=l569 lab=pg}
C {lab_pin.sym} 4580 1800 0 0 {name=l570 lab=en}
C {lab_pin.sym} 4620 1830 0 0 {name=l571 lab=vdd}
C {lab_pin.sym} 4620 1800 0 0 {name=l572 lab=vdd}
T {holds pg at vdd in normal mode} 4650 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 1950 0 0 {name=M48 L=5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 1920 0 0 {name=l573 lab=vdd}
C {lab_pin.sym} 4580 1950 0 0 {name=l574 lab=pg}
C {lab_pin.sym} 4620 1980 0 0 {name=l575 lab=vdd}
C {lab_pin.sym} 4620 1950 0 0 {name=l576 lab=vdd}
T {compensation, about 0.8 pF once inverted; near cut-off while pg starts from vdd, so pg slews fast} 4650 1940 0 0 0.2 0.2 {}
T {R42 and R43 lower the amplifier's gm, and M48 sets the dominant pole at pg. The loop} 4600 2140 0 0 0.2 0.2 {}
T {crosses near 13 to 19 MHz with about 70 deg of margin, below the pole at sense (30 kohm).} 4600 2180 0 0 0.2 0.2 {}
T {Sinks} 5200 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 150 0 0 {name=M17 L=2 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5220 120 0 0 {name=l577 lab=sink}
C {lab_pin.sym} 5180 150 0 0 {name=l578 lab=pg}
C {lab_pin.sym} 5220 180 0 0 {name=l579 lab=vdd}
C {lab_pin.sym} 5220 150 0 0 {name=l580 lab=vdd}
T {driver, half of M43 at half its current, so pg sits at the mirror's level} 5250 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 300 0 0 {name=M18 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 270 0 0 {name=l581 lab=sink}
C {lab_pin.sym} 5180 300 0 0 {name=l582 lab=sink}
C {lab_pin.sym} 5220 330 0 0 {name=l583 lab=vss}
C {lab_pin.sym} 5220 300 0 0 {name=l584 lab=vss}
T {sink diode at half the current of M47} 5250 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 450 0 0 {name=M47 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 420 0 0 {name=l585 lab=sense}
C {lab_pin.sym} 5180 450 0 0 {name=l586 lab=sink}
C {lab_pin.sym} 5220 480 0 0 {name=l587 lab=vss}
C {lab_pin.sym} 5220 450 0 0 {name=l588 lab=vss}
T {reference sink, carries (vdd - vcm_ref) / 14.4 units out of sense} 5250 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 600 0 0 {name=M16 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 570 0 0 {name=l589 lab=lo}
C {lab_pin.sym} 5180 600 0 0 {name=l590 lab=sink}
C {lab_pin.sym} 5220 630 0 0 {name=l591 lab=vss}
C {lab_pin.sym} 5220 600 0 0 {name=l592 lab=vss}
T {ladder sink, same as M47; its drain sits 25 mV from that of M47} 5250 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 750 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 720 0 0 {name=l593 lab=sink}
C {lab_pin.sym} 5180 750 0 0 {name=l594 lab=enb}
C {lab_pin.sym} 5220 780 0 0 {name=l595 lab=vss}
C {lab_pin.sym} 5220 750 0 0 {name=l596 lab=vss}
T {holds the sinks off in normal mode} 5250 740 0 0 0.2 0.2 {}
T {same as R1, in series} 1650 590 0 0 0.2 0.2 {}
T {same as R1, in series} 1650 740 0 0 0.2 0.2 {}
T {same as R1, in series} 1650 890 0 0 0.2 0.2 {}
T {same as R1, in series} 1650 1040 0 0 0.2 0.2 {}
T {same as R1, in series} 1650 1190 0 0 0.2 0.2 {}
T {same as R1, in series} 1650 1340 0 0 0.2 0.2 {}
T {same as R1, in series} 1650 1490 0 0 0.2 0.2 {}
T {same as R1, in series} 1650 1640 0 0 0.2 0.2 {}
T {same as R1, in series} 1650 1790 0 0 0.2 0.2 {}
T {same as R1, in series} 1650 1940 0 0 0.2 0.2 {}
T {same as R1, in series} 1650 2090 0 0 0.2 0.2 {}
T {same as R14, in parallel with it} 1650 2390 0 0 0.2 0.2 {}
T {same as R16, part of the 0.4 unit} 1650 2690 0 0 0.2 0.2 {}
T {same as R16, part of the 0.4 unit} 1650 2840 0 0 0.2 0.2 {}
T {same as R16, part of the 0.4 unit} 1650 2990 0 0 0.2 0.2 {}
T {same as R20, in parallel with it} 1650 3290 0 0 0.2 0.2 {}
T {same as R22, in parallel with it} 1650 3590 0 0 0.2 0.2 {}
T {same as R24, in series} 2250 440 0 0 0.2 0.2 {}
T {same as R24, in series} 2250 590 0 0 0.2 0.2 {}
T {same as R24, in series} 2250 740 0 0 0.2 0.2 {}
T {same as R24, in series} 2250 890 0 0 0.2 0.2 {}
T {same as R24, in series} 2250 1040 0 0 0.2 0.2 {}
T {same as R24, in series} 2250 1190 0 0 0.2 0.2 {}
T {same as R24, in series} 2250 1340 0 0 0.2 0.2 {}
T {same as R24, in series} 2250 1490 0 0 0.2 0.2 {}
T {same as R24, in series} 2250 1640 0 0 0.2 0.2 {}
T {same as R24, in series} 2250 1790 0 0 0.2 0.2 {}
T {same as R24, in series} 2250 1940 0 0 0.2 0.2 {}
T {same as R24, in series} 2250 2090 0 0 0.2 0.2 {}
T {same as R38, part of the 0.4 unit} 2250 2390 0 0 0.2 0.2 {}
T {same as R38, part of the 0.4 unit} 2250 2540 0 0 0.2 0.2 {}
T {same as R38, part of the 0.4 unit} 2250 2690 0 0 0.2 0.2 {}
