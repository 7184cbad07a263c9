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
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=M1 L=0.18 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 380 150 0 0 {name=l5 lab=g1}
C {lab_pin.sym} 420 180 0 0 {name=l6 lab=ai}
C {lab_pin.sym} 420 150 0 0 {name=l7 lab=vdd}
T {gyrator CS device, standard Vt at 0.18 um for a small gate, V_th still keeps M2 saturated at ff, 1.98 V, 100 C} 450 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 150 0 0 {name=M2 L=0.35 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l8 lab=ai}
C {lab_pin.sym} 980 150 0 0 {name=l9 lab=bp}
C {lab_pin.sym} 1020 180 0 0 {name=l10 lab=g1}
C {lab_pin.sym} 1020 150 0 0 {name=l11 lab=vdd}
T {gyrator CG device, 11 um2 gate, narrow so its C_gs loads ai less} 1050 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=J1 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l12 lab=g1}
C {lab_pin.sym} 980 300 0 0 {name=l13 lab=cm_ctl}
C {lab_pin.sym} 1020 330 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l15 lab=vss}
T {narrow and long, so cm_ctl sits near 1 V, inside the CMFB output range at 1.62 V and 1.98 V} 1050 290 0 0 0.2 0.2 {}
T {Gate bias of M2} 400 390 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=MB L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l16 lab=ib}
C {lab_pin.sym} 380 500 0 0 {name=l17 lab=ib}
C {lab_pin.sym} 420 530 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=l19 lab=vss}
T {diode for the 50 uA from rx_bias, reference of MS and JR} 450 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 500 0 0 {name=MS L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l20 lab=bp}
C {lab_pin.sym} 980 500 0 0 {name=l21 lab=ib}
C {lab_pin.sym} 1020 530 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1020 500 0 0 {name=l23 lab=vss}
T {sink, 50 uA from ib into the gate diode MG} 1050 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 650 0 0 {name=MG L=0.18 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 620 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 380 650 0 0 {name=l61 lab=bp}
C {lab_pin.sym} 420 680 0 0 {name=l62 lab=bp}
C {lab_pin.sym} 420 650 0 0 {name=l63 lab=vdd}
T {hvt diode from vdd, follows V_SG2 plus the window, so M2 holds 100 to 180 uA over process and temperature} 450 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 650 0 0 {name=MGC L=5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 620 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 980 650 0 0 {name=l65 lab=bp}
C {lab_pin.sym} 1020 680 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1020 650 0 0 {name=l67 lab=vdd}
T {MOS decoupling of M2 gate to vdd, lvt so it stays inverted} 1050 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 650 0 0 {name=MCG L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 620 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1580 650 0 0 {name=l91 lab=g1}
C {lab_pin.sym} 1620 680 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 1620 650 0 0 {name=l93 lab=vss}
T {C1 trim, about 35 fF, lvt so it stays inverted at g1, sets L for the peaking with a short g1 wire} 1650 640 0 0 0.2 0.2 {}
T {Bias-tracking injector} 1600 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 150 0 0 {name=MC L=0.18 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 120 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 1580 150 0 0 {name=l25 lab=g1}
C {lab_pin.sym} 1620 180 0 0 {name=l26 lab=s}
C {lab_pin.sym} 1620 150 0 0 {name=l27 lab=vdd}
T {sensing copy of M1 at a quarter size (k = 4), same device} 1650 140 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 2200 450 0 0 {name=MN L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 420 0 0 {name=l36 lab=p}
C {lab_pin.sym} 2180 450 0 0 {name=l37 lab=s}
C {lab_pin.sym} 2220 480 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 2220 450 0 0 {name=l39 lab=vss}
T {gain 0.75, sets the tracking gain near 0.2 for Q and settling at ss_cold} 2250 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 150 0 0 {name=MP L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 120 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 2180 150 0 0 {name=l41 lab=p}
C {lab_pin.sym} 2220 180 0 0 {name=l42 lab=p}
C {lab_pin.sym} 2220 150 0 0 {name=l43 lab=vdd}
T {PMOS diode of the injector mirror at half of MI to save current, short for a fast mirror} 2250 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 300 0 0 {name=MI L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 2180 300 0 0 {name=l45 lab=p}
C {lab_pin.sym} 2220 330 0 0 {name=l46 lab=ai}
C {lab_pin.sym} 2220 300 0 0 {name=l47 lab=vdd}
T {injector, wide for saturation at 1.62 V, short for a fast mirror} 2250 290 0 0 0.2 0.2 {}
