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
T {small, its gate area costs more than it conducts at 1.0 V} 450 290 0 0 0.2 0.2 {}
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
T {Ladder about vcm_ref, on only in test mode} 1600 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1600 150 0 0 {name=R1 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 120 0 0 {name=l201 lab=hi}
C {lab_pin.sym} 1600 180 0 0 {name=l202 lab=vcm_ref}
C {lab_pin.sym} 1580 150 0 0 {name=l203 lab=vss}
T {unit of 2.1 kohm, four in parallel from hi to vcm_ref} 1650 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=R2 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 270 0 0 {name=l204 lab=hi}
C {lab_pin.sym} 1600 330 0 0 {name=l205 lab=vcm_ref}
C {lab_pin.sym} 1580 300 0 0 {name=l206 lab=vss}
T {same as R1} 1650 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 450 0 0 {name=R3 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 420 0 0 {name=l207 lab=hi}
C {lab_pin.sym} 1600 480 0 0 {name=l208 lab=vcm_ref}
C {lab_pin.sym} 1580 450 0 0 {name=l209 lab=vss}
T {same as R1} 1650 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=R4 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 570 0 0 {name=l210 lab=hi}
C {lab_pin.sym} 1600 630 0 0 {name=l211 lab=vcm_ref}
C {lab_pin.sym} 1580 600 0 0 {name=l212 lab=vss}
T {same as R1} 1650 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 750 0 0 {name=R5 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 720 0 0 {name=l213 lab=vcm_ref}
C {lab_pin.sym} 1600 780 0 0 {name=l214 lab=lo}
C {lab_pin.sym} 1580 750 0 0 {name=l215 lab=vss}
T {four in parallel from vcm_ref to lo, as R1 to R4} 1650 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 900 0 0 {name=R6 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 870 0 0 {name=l216 lab=vcm_ref}
C {lab_pin.sym} 1600 930 0 0 {name=l217 lab=lo}
C {lab_pin.sym} 1580 900 0 0 {name=l218 lab=vss}
T {same as R1} 1650 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1050 0 0 {name=R7 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1020 0 0 {name=l219 lab=vcm_ref}
C {lab_pin.sym} 1600 1080 0 0 {name=l220 lab=lo}
C {lab_pin.sym} 1580 1050 0 0 {name=l221 lab=vss}
T {same as R1} 1650 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=R8 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l222 lab=vcm_ref}
C {lab_pin.sym} 1600 1230 0 0 {name=l223 lab=lo}
C {lab_pin.sym} 1580 1200 0 0 {name=l224 lab=vss}
T {same as R1} 1650 1190 0 0 0.2 0.2 {}
T {Reference resistor, same unit as the ladder} 2200 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 2200 150 0 0 {name=R9 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 120 0 0 {name=l225 lab=sense}
C {lab_pin.sym} 2200 180 0 0 {name=l226 lab=ref1}
C {lab_pin.sym} 2180 150 0 0 {name=l227 lab=vss}
T {ten units in series, so the step is vcm_ref / 20} 2250 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 300 0 0 {name=R10 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 270 0 0 {name=l228 lab=ref1}
C {lab_pin.sym} 2200 330 0 0 {name=l229 lab=ref2}
C {lab_pin.sym} 2180 300 0 0 {name=l230 lab=vss}
T {same as R1, in series} 2250 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 450 0 0 {name=R11 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 420 0 0 {name=l231 lab=ref2}
C {lab_pin.sym} 2200 480 0 0 {name=l232 lab=ref3}
C {lab_pin.sym} 2180 450 0 0 {name=l233 lab=vss}
T {same as R1, in series} 2250 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 600 0 0 {name=R12 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 570 0 0 {name=l234 lab=ref3}
C {lab_pin.sym} 2200 630 0 0 {name=l235 lab=ref4}
C {lab_pin.sym} 2180 600 0 0 {name=l236 lab=vss}
T {same as R1, in series} 2250 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 750 0 0 {name=R13 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 720 0 0 {name=l237 lab=ref4}
C {lab_pin.sym} 2200 780 0 0 {name=l238 lab=ref5}
C {lab_pin.sym} 2180 750 0 0 {name=l239 lab=vss}
T {same as R1, in series} 2250 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 900 0 0 {name=R14 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 870 0 0 {name=l240 lab=ref5}
C {lab_pin.sym} 2200 930 0 0 {name=l241 lab=ref6}
C {lab_pin.sym} 2180 900 0 0 {name=l242 lab=vss}
T {same as R1, in series} 2250 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 1050 0 0 {name=R15 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1020 0 0 {name=l243 lab=ref6}
C {lab_pin.sym} 2200 1080 0 0 {name=l244 lab=ref7}
C {lab_pin.sym} 2180 1050 0 0 {name=l245 lab=vss}
T {same as R1, in series} 2250 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 1200 0 0 {name=R16 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1170 0 0 {name=l246 lab=ref7}
C {lab_pin.sym} 2200 1230 0 0 {name=l247 lab=ref8}
C {lab_pin.sym} 2180 1200 0 0 {name=l248 lab=vss}
T {same as R1, in series} 2250 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 1350 0 0 {name=R17 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1320 0 0 {name=l249 lab=ref8}
C {lab_pin.sym} 2200 1380 0 0 {name=l250 lab=ref9}
C {lab_pin.sym} 2180 1350 0 0 {name=l251 lab=vss}
T {same as R1, in series} 2250 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 1500 0 0 {name=R18 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1470 0 0 {name=l252 lab=ref9}
C {lab_pin.sym} 2200 1530 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 2180 1500 0 0 {name=l254 lab=vss}
T {same as R1, in series} 2250 1490 0 0 0.2 0.2 {}
T {Amplifier holding sense at vcm_ref} 4600 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 150 0 0 {name=M13 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 120 0 0 {name=l255 lab=ib}
C {lab_pin.sym} 4580 150 0 0 {name=l256 lab=nd}
C {lab_pin.sym} 4620 180 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 4620 150 0 0 {name=l258 lab=vss}
T {ib diode, twice the rx_bias reference, so the tails run at a low V_DSsat} 4650 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 300 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 270 0 0 {name=l259 lab=ib}
C {lab_pin.sym} 4580 300 0 0 {name=l260 lab=en}
C {lab_pin.sym} 4620 330 0 0 {name=l261 lab=nd}
C {lab_pin.sym} 4620 300 0 0 {name=l262 lab=vss}
T {diode switch, no DC current, lvt for drive at ss_cold} 4650 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 450 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 420 0 0 {name=l263 lab=nd}
C {lab_pin.sym} 4580 450 0 0 {name=l264 lab=enb}
C {lab_pin.sym} 4620 480 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 4620 450 0 0 {name=l266 lab=vss}
T {holds the tails off, so ib rises to vdd and draws nothing} 4650 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 600 0 0 {name=M40 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 570 0 0 {name=l267 lab=tail_a}
C {lab_pin.sym} 4580 600 0 0 {name=l268 lab=nd}
C {lab_pin.sym} 4620 630 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 4620 600 0 0 {name=l270 lab=vss}
T {tail of M41, half of M13, wide for saturation at 1.62 V and 100 C} 4650 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 750 0 0 {name=M46 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 720 0 0 {name=l271 lab=tail_b}
C {lab_pin.sym} 4580 750 0 0 {name=l272 lab=nd}
C {lab_pin.sym} 4620 780 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 4620 750 0 0 {name=l274 lab=vss}
T {tail of M42, same as M40} 4650 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 900 0 0 {name=M41 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 870 0 0 {name=l275 lab=mirror}
C {lab_pin.sym} 4580 900 0 0 {name=l276 lab=sense}
C {lab_pin.sym} 4620 930 0 0 {name=l277 lab=tail_a}
C {lab_pin.sym} 4620 900 0 0 {name=l278 lab=vss}
T {NMOS input, sense sits at 1.00 V} 4650 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 1050 0 0 {name=M42 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 1020 0 0 {name=l279 lab=pg}
C {lab_pin.sym} 4580 1050 0 0 {name=l280 lab=vcm_ref}
C {lab_pin.sym} 4620 1080 0 0 {name=l281 lab=tail_b}
C {lab_pin.sym} 4620 1050 0 0 {name=l282 lab=vss}
T {same as M41} 4650 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4600 1200 0 0 {name=R19 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4600 1170 0 0 {name=l283 lab=tail_a}
C {lab_pin.sym} 4600 1230 0 0 {name=l284 lab=degen}
C {lab_pin.sym} 4580 1200 0 0 {name=l285 lab=vss}
T {splits the tails, see the note} 4650 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4600 1350 0 0 {name=R20 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4600 1320 0 0 {name=l286 lab=degen}
C {lab_pin.sym} 4600 1380 0 0 {name=l287 lab=tail_b}
C {lab_pin.sym} 4580 1350 0 0 {name=l288 lab=vss}
T {same as R19} 4650 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 1500 0 0 {name=M43 L=2 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 1470 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 4580 1500 0 0 {name=l290 lab=mirror}
C {lab_pin.sym} 4620 1530 0 0 {name=l291 lab=mirror}
C {lab_pin.sym} 4620 1500 0 0 {name=l292 lab=vdd}
T {mirror diode at the current density of M39, so no offset} 4650 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 1650 0 0 {name=M44 L=2 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 1620 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 4580 1650 0 0 {name=l294 lab=mirror}
C {lab_pin.sym} 4620 1680 0 0 {name=l295 lab=pg}
C {lab_pin.sym} 4620 1650 0 0 {name=l296 lab=vdd}
T {mirror output, same as M43} 4650 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 1800 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 1770 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 4580 1800 0 0 {name=l298 lab=en}
C {lab_pin.sym} 4620 1830 0 0 {name=l299 lab=pg}
C {lab_pin.sym} 4620 1800 0 0 {name=l300 lab=vdd}
T {holds pg at vdd in normal mode} 4650 1790 0 0 0.2 0.2 {}
T {R19 and R20 lower the amplifier's gm about sixfold, so the loop crosses near 35 MHz,} 4600 1990 0 0 0.2 0.2 {}
T {well below the pole at sense (21 kohm and its capacitance), with about 60 deg of margin.} 4600 2030 0 0 0.2 0.2 {}
T {The tails still carry their whole current, so pg slews from vdd within about 20 ns.} 4600 2070 0 0 0.2 0.2 {}
T {Mirrors into the ladder} 5200 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 150 0 0 {name=M39 L=2 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5220 120 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 5180 150 0 0 {name=l302 lab=pg}
C {lab_pin.sym} 5220 180 0 0 {name=l303 lab=sense}
C {lab_pin.sym} 5220 150 0 0 {name=l304 lab=vdd}
T {master, carries vcm_ref over R9 to R18} 5250 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 300 0 0 {name=M19 L=2 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5220 270 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 5180 300 0 0 {name=l306 lab=pg}
C {lab_pin.sym} 5220 330 0 0 {name=l307 lab=hi}
C {lab_pin.sym} 5220 300 0 0 {name=l308 lab=vdd}
T {ladder source, same as M39} 5250 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 450 0 0 {name=M17 L=2 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5220 420 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 5180 450 0 0 {name=l310 lab=pg}
C {lab_pin.sym} 5220 480 0 0 {name=l311 lab=sink}
C {lab_pin.sym} 5220 450 0 0 {name=l312 lab=vdd}
T {same as M39, feeds the sink diode} 5250 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 600 0 0 {name=M18 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 570 0 0 {name=l313 lab=sink}
C {lab_pin.sym} 5180 600 0 0 {name=l314 lab=sink}
C {lab_pin.sym} 5220 630 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 5220 600 0 0 {name=l316 lab=vss}
T {sink diode, same size as the rx_bias reference} 5250 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 750 0 0 {name=M16 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 720 0 0 {name=l317 lab=lo}
C {lab_pin.sym} 5180 750 0 0 {name=l318 lab=sink}
C {lab_pin.sym} 5220 780 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 5220 750 0 0 {name=l320 lab=vss}
T {ladder sink, same as M18} 5250 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 900 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 870 0 0 {name=l321 lab=sink}
C {lab_pin.sym} 5180 900 0 0 {name=l322 lab=enb}
C {lab_pin.sym} 5220 930 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 5220 900 0 0 {name=l324 lab=vss}
T {holds the sink off in normal mode} 5250 890 0 0 0.2 0.2 {}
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
