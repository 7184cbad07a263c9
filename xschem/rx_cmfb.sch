v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================} 0 -140 0 0 0.3 0.3 {}
T {rx_cmfb.sch    common-mode sense and error amplifier} 0 -110 0 0 0.3 0.3 {}
T {========================================} 0 -80 0 0 0.3 0.3 {}
C {ipin.sym} 50 50 0 0 {name=p1 lab=outp}
C {ipin.sym} 50 80 0 0 {name=p2 lab=outn}
C {ipin.sym} 50 110 0 0 {name=p3 lab=vcm_ref}
C {opin.sym} 50 140 0 0 {name=p4 lab=cm_amp}
C {ipin.sym} 50 170 0 0 {name=p5 lab=ib}
C {iopin.sym} 50 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} 50 230 0 0 {name=p7 lab=vss}
T {Common-mode sense} 400 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 420 150 2 0 {name=RS1A W=0.35 L=20.515 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 120 0 0 {name=l100 lab=outp}
C {lab_pin.sym} 420 180 0 0 {name=l101 lab=midp}
C {lab_pin.sym} 440 150 0 0 {name=l102 lab=vss}
T {two segments, 42.75 kohm in all, loads R_D by under 2 %} 470 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 570 150 2 0 {name=RS1B W=0.35 L=20.515 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 570 120 0 0 {name=l103 lab=midp}
C {lab_pin.sym} 570 180 0 0 {name=l104 lab=sense}
C {lab_pin.sym} 590 150 0 0 {name=l105 lab=vss}
T {second segment, same as RS1A} 620 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 150 2 0 {name=RS2A W=0.35 L=20.515 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 120 0 0 {name=l106 lab=outn}
C {lab_pin.sym} 1020 180 0 0 {name=l107 lab=midn}
C {lab_pin.sym} 1040 150 0 0 {name=l108 lab=vss}
T {matched to RS1A and RS1B, interleaved with them} 1070 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1170 150 2 0 {name=RS2B W=0.35 L=20.515 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1170 120 0 0 {name=l109 lab=midn}
C {lab_pin.sym} 1170 180 0 0 {name=l110 lab=sense}
C {lab_pin.sym} 1190 150 0 0 {name=l111 lab=vss}
T {second segment, same as RS1A} 1220 140 0 0 0.2 0.2 {}
T {Error amplifier} 400 240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=M1 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l7 lab=x}
C {lab_pin.sym} 380 500 0 0 {name=l8 lab=vcm_ref}
C {lab_pin.sym} 420 530 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 420 500 0 0 {name=l10 lab=vss}
T {NMOS input at vcm_ref, 0.90 to 1.26 V, lvt so the tail keeps saturation at 1.62 V and 100 C} 450 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 500 0 0 {name=M2 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l11 lab=cm_amp}
C {lab_pin.sym} 980 500 0 0 {name=l12 lab=sense}
C {lab_pin.sym} 1020 530 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 1020 500 0 0 {name=l14 lab=vss}
T {sense side drives the output for negative feedback} 1050 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 350 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 320 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 380 350 0 0 {name=l16 lab=x}
C {lab_pin.sym} 420 380 0 0 {name=l17 lab=x}
C {lab_pin.sym} 420 350 0 0 {name=l18 lab=vdd}
T {mirror diode, lvt for output range} 450 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 350 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 320 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 980 350 0 0 {name=l20 lab=x}
C {lab_pin.sym} 1020 380 0 0 {name=l21 lab=cm_amp}
C {lab_pin.sym} 1020 350 0 0 {name=l22 lab=vdd}
T {mirror output} 1050 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 650 0 0 {name=M5 L=0.5 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 620 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 980 650 0 0 {name=l24 lab=ib}
C {lab_pin.sym} 1020 680 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1020 650 0 0 {name=l26 lab=vss}
T {tail, 50 uA, wide for saturation with vcm_ref 20 mV low at ss, 1.62 V, 100 C} 1050 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 650 0 0 {name=M6 L=0.5 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 620 0 0 {name=l27 lab=ib}
C {lab_pin.sym} 380 650 0 0 {name=l28 lab=ib}
C {lab_pin.sym} 420 680 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 420 650 0 0 {name=l30 lab=vss}
T {diode for the 50 uA from rx_bias, matched to the tail} 450 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 500 0 0 {name=CC model=cap_mim_m3_1 W=18 L=14.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l31 lab=cm_amp}
C {lab_pin.sym} 1620 530 0 0 {name=l32 lab=vss}
T {0.5 pF dominant pole, about 100 MHz unity gain} 1670 490 0 0 0.2 0.2 {}
