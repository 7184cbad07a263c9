v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================} 0 -140 0 0 0.3 0.3 {}
T {rx_strongarm.sch    StrongARM comparator with reference pair} 0 -110 0 0 0.3 0.3 {}
T {========================================} 0 -80 0 0 0.3 0.3 {}
C {ipin.sym} 50 50 0 0 {name=p1 lab=inp}
C {ipin.sym} 50 80 0 0 {name=p2 lab=inn}
C {ipin.sym} 50 110 0 0 {name=p3 lab=refp}
C {ipin.sym} 50 140 0 0 {name=p4 lab=refn}
C {ipin.sym} 50 170 0 0 {name=p5 lab=clk}
C {opin.sym} 50 200 0 0 {name=p6 lab=dout}
C {ipin.sym} 50 230 0 0 {name=p7 lab=test_en}
C {iopin.sym} 50 260 0 0 {name=p8 lab=vdd}
C {iopin.sym} 50 290 0 0 {name=p9 lab=vss}
T {StrongARM latch} 400 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 380 150 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 420 180 0 0 {name=l3 lab=op}
C {lab_pin.sym} 420 150 0 0 {name=l4 lab=vdd}
T {precharge, resets op well inside half a period} 450 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 980 150 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 1020 180 0 0 {name=l7 lab=on}
C {lab_pin.sym} 1020 150 0 0 {name=l8 lab=vdd}
T {same as M7} 1050 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l10 lab=on}
C {lab_pin.sym} 420 330 0 0 {name=l11 lab=op}
C {lab_pin.sym} 420 300 0 0 {name=l12 lab=vdd}
T {latch PMOS, regenerates late, small} 450 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 980 300 0 0 {name=l14 lab=op}
C {lab_pin.sym} 1020 330 0 0 {name=l15 lab=on}
C {lab_pin.sym} 1020 300 0 0 {name=l16 lab=vdd}
T {same as M5} 1050 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 420 0 0 {name=l17 lab=op}
C {lab_pin.sym} 380 450 0 0 {name=l18 lab=on}
C {lab_pin.sym} 420 480 0 0 {name=l19 lab=xp}
C {lab_pin.sym} 420 450 0 0 {name=l20 lab=vss}
T {latch NMOS at 2 um2, at 1/0.15 it added near 12 mV of offset} 450 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 450 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 420 0 0 {name=l21 lab=on}
C {lab_pin.sym} 980 450 0 0 {name=l22 lab=op}
C {lab_pin.sym} 1020 480 0 0 {name=l23 lab=xn}
C {lab_pin.sym} 1020 450 0 0 {name=l24 lab=vss}
T {same as M3} 1050 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 420 630 0 0 {name=l27 lab=xp}
C {lab_pin.sym} 420 600 0 0 {name=l28 lab=vdd}
T {precharge of xp, clears the last decision} 450 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 1020 630 0 0 {name=l31 lab=xn}
C {lab_pin.sym} 1020 600 0 0 {name=l32 lab=vdd}
T {same as M9} 1050 590 0 0 0.2 0.2 {}
T {Input and reference pairs} 400 640 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=M1 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l33 lab=xp}
C {lab_pin.sym} 380 750 0 0 {name=l34 lab=gip}
C {lab_pin.sym} 420 780 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 420 750 0 0 {name=l36 lab=vss}
T {input at 8 um2, 2.6 mV sigma with the reference pair at 1.62 V, 100 C} 450 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 750 0 0 {name=M2 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 720 0 0 {name=l37 lab=xn}
C {lab_pin.sym} 980 750 0 0 {name=l38 lab=gin}
C {lab_pin.sym} 1020 780 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 1020 750 0 0 {name=l40 lab=vss}
T {same as M1, drawn as a matched pair} 1050 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M33 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l41 lab=xp}
C {lab_pin.sym} 380 900 0 0 {name=l42 lab=refn}
C {lab_pin.sym} 420 930 0 0 {name=l43 lab=tailr}
C {lab_pin.sym} 420 900 0 0 {name=l44 lab=vss}
T {reference pair, same as M1 so V_T keeps its ratio} 450 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=M34 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l45 lab=xn}
C {lab_pin.sym} 980 900 0 0 {name=l46 lab=refp}
C {lab_pin.sym} 1020 930 0 0 {name=l47 lab=tailr}
C {lab_pin.sym} 1020 900 0 0 {name=l48 lab=vss}
T {same as M33} 1050 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1050 0 0 {name=M0 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1020 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 380 1050 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 420 1080 0 0 {name=l51 lab=csm}
C {lab_pin.sym} 420 1050 0 0 {name=l52 lab=vss}
T {switch of the main pair's tail, on with ck} 450 1040 0 0 0.2 0.2 {}
T {Clock gate, ck = clk and test_en} 1500 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 150 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 120 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1480 150 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 1520 180 0 0 {name=l55 lab=ckb}
C {lab_pin.sym} 1520 150 0 0 {name=l56 lab=vdd}
T {NAND2 pull-up, logic size} 1550 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 150 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 120 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2080 150 0 0 {name=l58 lab=test_en}
C {lab_pin.sym} 2120 180 0 0 {name=l59 lab=ckb}
C {lab_pin.sym} 2120 150 0 0 {name=l60 lab=vdd}
T {same as M11} 2150 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l61 lab=ckb}
C {lab_pin.sym} 1480 300 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 1520 330 0 0 {name=l63 lab=ng}
C {lab_pin.sym} 1520 300 0 0 {name=l64 lab=vss}
T {NAND2 pull-down, same as M14} 1550 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l65 lab=ng}
C {lab_pin.sym} 2080 300 0 0 {name=l66 lab=test_en}
C {lab_pin.sym} 2120 330 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2120 300 0 0 {name=l68 lab=vss}
T {NAND2 at logic size} 2150 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 450 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 420 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1480 450 0 0 {name=l70 lab=ckb}
C {lab_pin.sym} 1520 480 0 0 {name=l71 lab=ck}
C {lab_pin.sym} 1520 450 0 0 {name=l72 lab=vdd}
T {ck inverter, p twice the n for even edges} 1550 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 450 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 420 0 0 {name=l73 lab=ck}
C {lab_pin.sym} 2080 450 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 2120 480 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2120 450 0 0 {name=l76 lab=vss}
T {driver of the two tail switches and four precharge gates} 2150 440 0 0 0.2 0.2 {}
T {Buffers, the same load on op and on} 1500 640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 750 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 720 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1480 750 0 0 {name=l78 lab=op}
C {lab_pin.sym} 1520 780 0 0 {name=l79 lab=opb}
C {lab_pin.sym} 1520 750 0 0 {name=l80 lab=vdd}
T {NAND2 with one input tied high, a copy of the on side} 1550 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 750 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 720 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2080 750 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 2120 780 0 0 {name=l83 lab=opb}
C {lab_pin.sym} 2120 750 0 0 {name=l84 lab=vdd}
T {held off, matches M22} 2150 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l85 lab=opb}
C {lab_pin.sym} 1480 900 0 0 {name=l86 lab=op}
C {lab_pin.sym} 1520 930 0 0 {name=l87 lab=sa}
C {lab_pin.sym} 1520 900 0 0 {name=l88 lab=vss}
T {same as M23} 1550 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l89 lab=sa}
C {lab_pin.sym} 2080 900 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 2120 930 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2120 900 0 0 {name=l92 lab=vss}
T {held on, matches M24} 2150 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1050 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1020 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1480 1050 0 0 {name=l94 lab=on}
C {lab_pin.sym} 1520 1080 0 0 {name=l95 lab=onb}
C {lab_pin.sym} 1520 1050 0 0 {name=l96 lab=vdd}
T {NAND2 pull-up, logic size} 1550 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1050 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1020 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 2080 1050 0 0 {name=l98 lab=test_en}
C {lab_pin.sym} 2120 1080 0 0 {name=l99 lab=onb}
C {lab_pin.sym} 2120 1050 0 0 {name=l100 lab=vdd}
T {test_en low holds onb high, so dout = 0} 2150 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l101 lab=onb}
C {lab_pin.sym} 1480 1200 0 0 {name=l102 lab=on}
C {lab_pin.sym} 1520 1230 0 0 {name=l103 lab=sb}
C {lab_pin.sym} 1520 1200 0 0 {name=l104 lab=vss}
T {NAND2 pull-down, logic size} 1550 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l105 lab=sb}
C {lab_pin.sym} 2080 1200 0 0 {name=l106 lab=test_en}
C {lab_pin.sym} 2120 1230 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 2120 1200 0 0 {name=l108 lab=vss}
T {same as M23} 2150 1190 0 0 0.2 0.2 {}
T {Set-reset latch of NOR gates} 2400 640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 750 0 0 {name=M25 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 720 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 2380 750 0 0 {name=l110 lab=onb}
C {lab_pin.sym} 2420 780 0 0 {name=l111 lab=pa}
C {lab_pin.sym} 2420 750 0 0 {name=l112 lab=vdd}
T {NOR2 pull-up, two in series at twice the width} 2450 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 750 0 0 {name=M26 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 720 0 0 {name=l113 lab=pa}
C {lab_pin.sym} 2980 750 0 0 {name=l114 lab=dout_b}
C {lab_pin.sym} 3020 780 0 0 {name=l115 lab=dout}
C {lab_pin.sym} 3020 750 0 0 {name=l116 lab=vdd}
T {same as M25} 3050 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l117 lab=dout}
C {lab_pin.sym} 2380 900 0 0 {name=l118 lab=onb}
C {lab_pin.sym} 2420 930 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2420 900 0 0 {name=l120 lab=vss}
T {NOR2 pull-down, logic size, reset by onb high} 2450 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 900 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 870 0 0 {name=l121 lab=dout}
C {lab_pin.sym} 2980 900 0 0 {name=l122 lab=dout_b}
C {lab_pin.sym} 3020 930 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 3020 900 0 0 {name=l124 lab=vss}
T {same as M27} 3050 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1050 0 0 {name=M29 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1020 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 2380 1050 0 0 {name=l126 lab=opb}
C {lab_pin.sym} 2420 1080 0 0 {name=l127 lab=pb}
C {lab_pin.sym} 2420 1050 0 0 {name=l128 lab=vdd}
T {same as M25} 2450 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1050 0 0 {name=M30 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1020 0 0 {name=l129 lab=pb}
C {lab_pin.sym} 2980 1050 0 0 {name=l130 lab=dout}
C {lab_pin.sym} 3020 1080 0 0 {name=l131 lab=dout_b}
C {lab_pin.sym} 3020 1050 0 0 {name=l132 lab=vdd}
T {same as M25} 3050 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l133 lab=dout_b}
C {lab_pin.sym} 2380 1200 0 0 {name=l134 lab=opb}
C {lab_pin.sym} 2420 1230 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2420 1200 0 0 {name=l136 lab=vss}
T {same as M27, set by opb high} 2450 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 0 {name=l137 lab=dout_b}
C {lab_pin.sym} 2980 1200 0 0 {name=l138 lab=dout}
C {lab_pin.sym} 3020 1230 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 3020 1200 0 0 {name=l140 lab=vss}
T {same as M27} 3050 1190 0 0 0.2 0.2 {}
T {Input switches, open outside the test} 400 1140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 1250 0 0 {name=M35 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 1220 0 0 {name=l900 lab=inp}
C {lab_pin.sym} 380 1250 0 0 {name=l901 lab=test_en}
C {lab_pin.sym} 420 1280 0 0 {name=l902 lab=gip}
C {lab_pin.sym} 420 1250 0 0 {name=l903 lab=vss}
T {native, like the reference switches; open, it leaves under 2 fF of the pairs on outp} 450 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 1250 0 0 {name=M37 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1020 1220 0 0 {name=l904 lab=inn}
C {lab_pin.sym} 980 1250 0 0 {name=l905 lab=test_en}
C {lab_pin.sym} 1020 1280 0 0 {name=l906 lab=gin}
C {lab_pin.sym} 1020 1250 0 0 {name=l907 lab=vss}
T {same as M35} 1050 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1400 0 0 {name=M36 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l908 lab=inp}
C {lab_pin.sym} 380 1400 0 0 {name=l909 lab=ten_b}
C {lab_pin.sym} 420 1430 0 0 {name=l910 lab=gip}
C {lab_pin.sym} 420 1400 0 0 {name=l911 lab=vdd}
T {lvt PMOS beside M35, as in the reference switches} 450 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1400 0 0 {name=M38 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l912 lab=inn}
C {lab_pin.sym} 980 1400 0 0 {name=l913 lab=ten_b}
C {lab_pin.sym} 1020 1430 0 0 {name=l914 lab=gin}
C {lab_pin.sym} 1020 1400 0 0 {name=l915 lab=vdd}
T {same as M36} 1050 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 1550 0 0 {name=M39 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 1520 0 0 {name=l916 lab=gip}
C {lab_pin.sym} 380 1550 0 0 {name=l917 lab=ten_b}
C {lab_pin.sym} 420 1580 0 0 {name=l918 lab=refn}
C {lab_pin.sym} 420 1550 0 0 {name=l919 lab=vss}
T {holds gip at refn, vcm_ref outside the test; a tie to vss lets the native M35 conduct} 450 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 1550 0 0 {name=M40 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1020 1520 0 0 {name=l920 lab=gin}
C {lab_pin.sym} 980 1550 0 0 {name=l921 lab=ten_b}
C {lab_pin.sym} 1020 1580 0 0 {name=l922 lab=refp}
C {lab_pin.sym} 1020 1550 0 0 {name=l923 lab=vss}
T {same as M39} 1050 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1700 0 0 {name=M43 L=8 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1670 0 0 {name=l924 lab=vss}
C {lab_pin.sym} 380 1700 0 0 {name=l925 lab=gip}
C {lab_pin.sym} 420 1730 0 0 {name=l926 lab=vss}
C {lab_pin.sym} 420 1700 0 0 {name=l927 lab=vss}
T {MOS capacitor near 230 fF; with half of it the kickback dip added 0.5 mV of offset} 450 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1700 0 0 {name=M44 L=8 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1670 0 0 {name=l928 lab=vss}
C {lab_pin.sym} 980 1700 0 0 {name=l929 lab=gin}
C {lab_pin.sym} 1020 1730 0 0 {name=l930 lab=vss}
C {lab_pin.sym} 1020 1700 0 0 {name=l931 lab=vss}
T {same as M43} 1050 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1850 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1820 0 0 {name=l932 lab=vdd}
C {lab_pin.sym} 380 1850 0 0 {name=l933 lab=test_en}
C {lab_pin.sym} 420 1880 0 0 {name=l934 lab=ten_b}
C {lab_pin.sym} 420 1850 0 0 {name=l935 lab=vdd}
T {test_en inverter, logic size} 450 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1850 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1820 0 0 {name=l936 lab=ten_b}
C {lab_pin.sym} 980 1850 0 0 {name=l937 lab=test_en}
C {lab_pin.sym} 1020 1880 0 0 {name=l938 lab=vss}
C {lab_pin.sym} 1020 1850 0 0 {name=l939 lab=vss}
T {inverter pull-down, minimum} 1050 1840 0 0 0.2 0.2 {}
T {Tails, a fixed current for each pair} 400 1940 0 0 0.4 0.4 {}
T {A shared tail let the pair at the higher common mode take more current and gain, so the trip} 400 1970 0 0 0.2 0.2 {}
T {followed the outputs' common-mode error. Each pair now steers a current of its own.} 400 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2100 0 0 {name=M45 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2070 0 0 {name=l950 lab=tailr}
C {lab_pin.sym} 980 2100 0 0 {name=l951 lab=ck}
C {lab_pin.sym} 1020 2130 0 0 {name=l952 lab=csr}
C {lab_pin.sym} 1020 2100 0 0 {name=l953 lab=vss}
T {same as M0, for the reference pair} 1050 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2250 0 0 {name=M46 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2220 0 0 {name=l954 lab=csm}
C {lab_pin.sym} 380 2250 0 0 {name=l955 lab=vb}
C {lab_pin.sym} 420 2280 0 0 {name=l956 lab=vss}
C {lab_pin.sym} 420 2250 0 0 {name=l957 lab=vss}
T {current source of the main pair, four times M48} 450 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2250 0 0 {name=M47 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2220 0 0 {name=l958 lab=csr}
C {lab_pin.sym} 980 2250 0 0 {name=l959 lab=vb}
C {lab_pin.sym} 1020 2280 0 0 {name=l960 lab=vss}
C {lab_pin.sym} 1020 2250 0 0 {name=l961 lab=vss}
T {same as M46, for the reference pair} 1050 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=M48 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l962 lab=vb}
C {lab_pin.sym} 380 2400 0 0 {name=l963 lab=vb}
C {lab_pin.sym} 420 2430 0 0 {name=l964 lab=vss}
C {lab_pin.sym} 420 2400 0 0 {name=l965 lab=vss}
T {bias diode, near 25 uA at 1.8 V} 450 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2400 0 0 {name=M49 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 0 {name=l966 lab=vdd}
C {lab_pin.sym} 980 2400 0 0 {name=l967 lab=ten_b}
C {lab_pin.sym} 1020 2430 0 0 {name=l968 lab=vbr}
C {lab_pin.sym} 1020 2400 0 0 {name=l969 lab=vdd}
T {bias on only in test mode} 1050 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 2550 0 0 {name=R1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2520 0 0 {name=l990 lab=vbr}
C {lab_pin.sym} 400 2580 0 0 {name=l991 lab=vb}
C {lab_pin.sym} 380 2550 0 0 {name=l992 lab=vss}
T {37 kohm sets the bias; its corner moves both tails alike, so the trip keeps its ratio} 450 2540 0 0 0.2 0.2 {}
