v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================} 0 -140 0 0 0.3 0.3 {}
T {rx_pair.sch    degenerated input pair with tail mirror} 0 -110 0 0 0.3 0.3 {}
T {========================================} 0 -80 0 0 0.3 0.3 {}
C {ipin.sym} 50 50 0 0 {name=p1 lab=gp}
C {ipin.sym} 50 80 0 0 {name=p2 lab=gn}
C {opin.sym} 50 110 0 0 {name=p3 lab=dp}
C {opin.sym} 50 140 0 0 {name=p4 lab=dn}
C {ipin.sym} 50 170 0 0 {name=p5 lab=ib}
C {iopin.sym} 50 200 0 0 {name=p6 lab=vss}
T {Degenerated pair} 400 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 150 0 0 {name=M1 L=0.15 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l1 lab=dp}
C {lab_pin.sym} 380 150 0 0 {name=l2 lab=gp}
C {lab_pin.sym} 420 180 0 0 {name=l3 lab=sp}
C {lab_pin.sym} 420 150 0 0 {name=l4 lab=vss}
T {moderate inversion, gm near 7 mS at 450 uA} 450 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 150 0 0 {name=M2 L=0.15 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l5 lab=dn}
C {lab_pin.sym} 980 150 0 0 {name=l6 lab=gn}
C {lab_pin.sym} 1020 180 0 0 {name=l7 lab=sn}
C {lab_pin.sym} 1020 150 0 0 {name=l8 lab=vss}
T {matched to M1} 1050 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 300 2 0 {name=R1A W=5.73 L=2.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 270 0 0 {name=l100 lab=sp}
C {lab_pin.sym} 420 330 0 0 {name=l101 lab=tail}
C {lab_pin.sym} 440 300 0 0 {name=l102 lab=vss}
T {four in parallel make 48.6 ohm with heads, as W = 12 did} 470 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 570 300 2 0 {name=R1B W=5.73 L=2.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 570 270 0 0 {name=l103 lab=sp}
C {lab_pin.sym} 570 330 0 0 {name=l104 lab=tail}
C {lab_pin.sym} 590 300 0 0 {name=l105 lab=vss}
T {same as R1A} 620 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 300 2 0 {name=R1C W=5.73 L=2.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 270 0 0 {name=l106 lab=sp}
C {lab_pin.sym} 720 330 0 0 {name=l107 lab=tail}
C {lab_pin.sym} 740 300 0 0 {name=l108 lab=vss}
T {same as R1A} 770 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 870 300 2 0 {name=R1D W=5.73 L=2.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 870 270 0 0 {name=l109 lab=sp}
C {lab_pin.sym} 870 330 0 0 {name=l110 lab=tail}
C {lab_pin.sym} 890 300 0 0 {name=l111 lab=vss}
T {same as R1A} 920 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 300 2 0 {name=R2A W=5.73 L=2.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 270 0 0 {name=l112 lab=sn}
C {lab_pin.sym} 1020 330 0 0 {name=l113 lab=tail}
C {lab_pin.sym} 1040 300 0 0 {name=l114 lab=vss}
T {matched to R1A to R1D, interleaved with them} 1070 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1170 300 2 0 {name=R2B W=5.73 L=2.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1170 270 0 0 {name=l115 lab=sn}
C {lab_pin.sym} 1170 330 0 0 {name=l116 lab=tail}
C {lab_pin.sym} 1190 300 0 0 {name=l117 lab=vss}
T {same as R1A} 1220 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 300 2 0 {name=R2C W=5.73 L=2.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 270 0 0 {name=l118 lab=sn}
C {lab_pin.sym} 1320 330 0 0 {name=l119 lab=tail}
C {lab_pin.sym} 1340 300 0 0 {name=l120 lab=vss}
T {same as R1A} 1370 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1470 300 2 0 {name=R2D W=5.73 L=2.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1470 270 0 0 {name=l121 lab=sn}
C {lab_pin.sym} 1470 330 0 0 {name=l122 lab=tail}
C {lab_pin.sym} 1490 300 0 0 {name=l123 lab=vss}
T {same as R1A} 1520 290 0 0 0.2 0.2 {}
T {Tail mirror} 400 390 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=M3 L=0.35 W=216 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 980 500 0 0 {name=l16 lab=ib}
C {lab_pin.sym} 1020 530 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1020 500 0 0 {name=l18 lab=vss}
T {tail, 18 times the diode, 900 uA, W/L for saturation with the input 50 mV under vcm_ref at ss, 1.62 V} 1050 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=M4 L=0.35 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l19 lab=ib}
C {lab_pin.sym} 380 500 0 0 {name=l20 lab=ib}
C {lab_pin.sym} 420 530 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=l22 lab=vss}
T {diode for the 50 uA from rx_bias, same L as the tail} 450 490 0 0 0.2 0.2 {}
