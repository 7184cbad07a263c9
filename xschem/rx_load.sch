v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================} 0 -140 0 0 0.3 0.3 {}
T {rx_load.sch    active-inductor load with bias-tracking injector} 0 -110 0 0 0.3 0.3 {}
T {========================================} 0 -80 0 0 0.3 0.3 {}
C {opin.sym} 50 50 0 0 {name=p1 lab=out}
C {ipin.sym} 50 80 0 0 {name=p2 lab=cm_ctl}
C {ipin.sym} 50 110 0 0 {name=p3 lab=ib}
C {iopin.sym} 50 140 0 0 {name=p4 lab=vdd}
C {iopin.sym} 50 170 0 0 {name=p5 lab=vss}
T {Active inductor} 400 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 420 300 2 0 {name=RD W=2.85 L=4.635 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 270 0 0 {name=l1 lab=ai}
C {lab_pin.sym} 420 330 0 0 {name=l2 lab=out}
C {lab_pin.sym} 440 300 0 0 {name=l3 lab=vss}
T {R_D 671 ohm with heads, sets the DC gain} 470 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 150 0 0 {name=M1 L=0.35 W=72 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 380 150 0 0 {name=l5 lab=g1}
C {lab_pin.sym} 420 180 0 0 {name=l6 lab=ai}
C {lab_pin.sym} 420 150 0 0 {name=l7 lab=vdd}
T {gyrator CS device, hvt lifts V_SG1 for M2 at 1.98 V, wide for saturation at 1.62 V} 450 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 150 0 0 {name=M2 L=0.35 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l8 lab=ai}
C {lab_pin.sym} 980 150 0 0 {name=l9 lab=ib}
C {lab_pin.sym} 1020 180 0 0 {name=l10 lab=g1}
C {lab_pin.sym} 1020 150 0 0 {name=l11 lab=vdd}
T {gyrator CG device, wide for a low V_SDsat at 1.98 V and 100 C, gate over 6 um2} 1050 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=J1 L=0.5 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l12 lab=g1}
C {lab_pin.sym} 980 300 0 0 {name=l13 lab=cm_ctl}
C {lab_pin.sym} 1020 330 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l15 lab=vss}
T {J1 about 60 to 250 uA, steered by the CMFB, short for saturation at 1.62 V} 1050 290 0 0 0.2 0.2 {}
T {Gate bias of M2} 400 390 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=MB L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l16 lab=ib}
C {lab_pin.sym} 380 500 0 0 {name=l17 lab=ib}
C {lab_pin.sym} 420 530 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=l19 lab=vss}
T {diode, narrow to lift M2 gate and cut its overdrive} 450 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 500 0 0 {name=MCAP L=5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 980 500 0 0 {name=l21 lab=ib}
C {lab_pin.sym} 1020 530 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1020 500 0 0 {name=l23 lab=vss}
T {MOS decoupling, M2 Cgs would couple ai into the bias} 1050 490 0 0 0.2 0.2 {}
T {Bias-tracking injector} 1600 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 150 0 0 {name=MC L=0.35 W=36 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1620 120 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 1580 150 0 0 {name=l25 lab=g1}
C {lab_pin.sym} 1620 180 0 0 {name=l26 lab=s}
C {lab_pin.sym} 1620 150 0 0 {name=l27 lab=vdd}
T {sensing copy of M1 at half size (k = 2), same hvt device} 1650 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=JR L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l28 lab=s}
C {lab_pin.sym} 1580 300 0 0 {name=l29 lab=ib}
C {lab_pin.sym} 1620 330 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l31 lab=vss}
T {reference J2, mirrored from the load bias} 1650 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 450 0 0 {name=MD L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 420 0 0 {name=l32 lab=s}
C {lab_pin.sym} 1580 450 0 0 {name=l33 lab=s}
C {lab_pin.sym} 1620 480 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1620 450 0 0 {name=l35 lab=vss}
T {diode takes k I_copy - J2} 1650 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 450 0 0 {name=MN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 420 0 0 {name=l36 lab=p}
C {lab_pin.sym} 2180 450 0 0 {name=l37 lab=s}
C {lab_pin.sym} 2220 480 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 2220 450 0 0 {name=l39 lab=vss}
T {gain 2 back to the scale of M1, short for a fast mirror} 2250 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 150 0 0 {name=MP L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 120 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 2180 150 0 0 {name=l41 lab=p}
C {lab_pin.sym} 2220 180 0 0 {name=l42 lab=p}
C {lab_pin.sym} 2220 150 0 0 {name=l43 lab=vdd}
T {PMOS diode of the injector mirror, short so the mirror pole stays above 3 GHz} 2250 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 300 0 0 {name=MI L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 2180 300 0 0 {name=l45 lab=p}
C {lab_pin.sym} 2220 330 0 0 {name=l46 lab=ai}
C {lab_pin.sym} 2220 300 0 0 {name=l47 lab=vdd}
T {injector, alpha k = 1, wide for saturation at 1.62 V, short for a fast mirror} 2250 290 0 0 0.2 0.2 {}
T {Output bleed} 400 640 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 750 0 0 {name=JB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l48 lab=bd}
C {lab_pin.sym} 380 750 0 0 {name=l49 lab=ib}
C {lab_pin.sym} 420 780 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 420 750 0 0 {name=l51 lab=vss}
T {half of MB, 25 uA into the bleed diode} 450 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 750 0 0 {name=MBD L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 720 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 980 750 0 0 {name=l53 lab=bd}
C {lab_pin.sym} 1020 780 0 0 {name=l54 lab=bd}
C {lab_pin.sym} 1020 750 0 0 {name=l55 lab=vdd}
T {bleed mirror diode} 1050 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 750 0 0 {name=MBL L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 720 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1580 750 0 0 {name=l57 lab=bd}
C {lab_pin.sym} 1620 780 0 0 {name=l58 lab=out}
C {lab_pin.sym} 1620 750 0 0 {name=l59 lab=vdd}
T {bleed, 50 uA of the side current bypasses R_D and moves ai down about 34 mV} 1650 740 0 0 0.2 0.2 {}
