v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
stage2.sch   Shunt-feedback common-source second stage
============================================================} 0 -1000 0 0 0.4 0.4 {}
T {Iq 4.0 mA from 53 uA on ibias through a 75 to 1 mirror. Stage 2 sets the high-gain intercept, and the channel has gain to spare,
so Rs trades stage 2's gain for linearity: IIP3 is stage 2's OIP3 (about +6 dBm at 4 mA) less the whole S21.
In the -20 dBm state the driver sinks i_adapt2 from M5. M6 adds that current to M4, so M3 gains 75 times it, and M7 supplies
the same 75 times into the drain, so RL's drop and M3's headroom stay as at rest. With no signal M5 to M7 carry no current.} 0 -900 0 0 0.25 0.25 {}
N 40 -760 160 -760 {}
N 160 -760 320 -760 {}
N 320 -760 760 -760 {}
N 760 -760 820 -760 {}
N 820 -760 980 -760 {}
N 980 -760 1080 -760 {}
N 820 -760 820 -690 {}
N 980 -760 980 -690 {}
N 800 -660 780 -660 {}
N 960 -660 940 -660 {}
N 820 -630 820 -560 {}
N 980 -630 980 -560 {}
N 820 -560 980 -560 {}
N 980 -560 1080 -560 {}
N 1080 -560 1110 -560 {}
N 1170 -560 1300 -560 {}
N 650 -560 820 -560 {}
N 620 -540 620 -520 {}
N 470 -560 530 -560 {}
N 530 -560 590 -560 {}
N 40 -560 410 -560 {}
N 820 -470 820 -560 {}
N 820 -440 860 -440 {}
N 820 -410 820 -330 {}
N 820 -270 820 -120 {}
N 800 -300 780 -300 {}
N 40 -440 370 -440 {}
N 430 -440 540 -440 {}
N 540 -440 780 -440 {}
N 540 -440 540 -400 {}
N 520 -370 500 -370 {}
N 540 -340 540 -320 {}
N 40 -320 260 -320 {}
N 260 -320 320 -320 {}
N 320 -320 540 -320 {}
N 320 -270 320 -320 {}
N 280 -240 260 -240 {}
N 260 -240 260 -320 {}
N 320 -240 360 -240 {}
N 320 -210 320 -200 {}
N 320 -140 320 -120 {}
N 300 -170 280 -170 {}
N 40 -120 320 -120 {}
N 320 -120 820 -120 {}
N 160 -710 160 -760 {}
N 160 -680 200 -680 {}
N 120 -680 120 -620 {}
N 160 -650 160 -620 {}
N 40 -620 120 -620 {}
N 120 -620 160 -620 {}
N 160 -620 260 -620 {}
N 260 -620 260 -680 {}
N 260 -680 280 -680 {}
N 320 -710 320 -760 {}
N 320 -680 360 -680 {}
N 320 -650 320 -320 {}
N 260 -620 700 -620 {}
N 660 -650 680 -650 {}
N 700 -680 700 -700 {}
N 700 -700 760 -700 {}
N 760 -700 1040 -700 {}
N 1040 -700 1040 -680 {}
N 1080 -710 1080 -760 {}
N 1080 -680 1120 -680 {}
N 1080 -650 1080 -560 {}
C {ipin.sym} 40 -440 0 0 {name=p1 lab=in}
C {iopin.sym} 40 -560 0 1 {name=p2 lab=fb}
C {opin.sym} 1300 -560 0 0 {name=p3 lab=out}
C {ipin.sym} 40 -320 0 0 {name=p4 lab=ibias}
C {iopin.sym} 40 -760 0 1 {name=p5 lab=vdd}
C {iopin.sym} 40 -120 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -440 1 0 {name=C2 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
T {Cc2 7.2 pF, 7% drop to the gate} 170 -470 0 0 0.2 0.2 {}
C {lab_wire.sym} 540 -440 0 0 {name=l1 lab=gate}
C {sky130_fd_pr/res_high_po.sym} 540 -370 2 1 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -370 0 0 {name=l2 lab=vss}
T {21 kohm gate feed} 560 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 0 {name=M4 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -240 0 1 {name=l3 lab=vss}
T {one 4 um finger, 75 to 1 mirror} 340 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 -170 0 0 {name=R6 W=0.69 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 -170 0 0 {name=l11 lab=vss}
T {Rs4 1.5 kohm, 75 x Rs,
same 80 mV drop} 345 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -440 0 0 {name=M3 W=300 L=0.15 nf=100 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -440 0 1 {name=l4 lab=vss}
T {100 fingers of 3 um at 4.0 mA: near weak inversion,
gm/I highest for the degeneration} 840 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 -300 0 0 {name=R5[5:0] W=5.73 L=0.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 -300 0 0 {name=l10 lab=vss}
T {Rs 20 ohm, six 120 ohm strips: gm Rs near 1,
so IM3 falls faster than the gain} 845 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 -660 0 0 {name=R2 W=5.73 L=7.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 -660 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 -660 0 0 {name=R3 W=5.73 L=7.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 940 -660 0 0 {name=l6 lab=vss}
T {RL 236 ohm as two 470 ohm halves, drain
near 0.88 V like M4's, 0.35 mA per um of width} 1060 -680 0 0 0.2 0.2 {}
C {lab_wire.sym} 980 -560 0 0 {name=l7 lab=drain}
C {sky130_fd_pr/res_high_po.sym} 620 -560 1 1 {name=R4 W=2.85 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 -520 0 0 {name=l8 lab=vss}
T {Rf 390 ohm} 640 -530 0 0 0.2 0.2 {}
C {lab_wire.sym} 530 -560 0 0 {name=l9 lab=feedback}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -560 1 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
T {Cf 2 pF, 33 ohm at 2.44 GHz} 170 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -560 3 0 {name=C3 model=cap_mim_m3_1 W=90 L=90 MF=1 spiceprefix=X}
T {Co 16 pF, 4 ohm into 50 ohm} 1185 -590 0 0 0.2 0.2 {}
C {iopin.sym} 40 -620 0 1 {name=p7 lab=adapt}
C {sky130_fd_pr/pfet_01v8.sym} 140 -680 0 0 {name=M5 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -680 0 1 {name=l12 lab=vdd}
T {i_adapt2 diode, unit} 60 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -680 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -680 0 1 {name=l13 lab=vdd}
T {unit into M4} 340 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -650 0 0 {name=R7 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 -650 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -730 0 0 {name=C4 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
T {R7 10 kohm, C4 1 pF: M7's gate held
at RF against its Cgd, pole near 16 MHz} 560 -830 0 0 0.2 0.2 {}
C {lab_wire.sym} 900 -700 0 0 {name=l15 lab=adapt_rf}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -680 0 0 {name=M7 W=150 L=0.5 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -680 0 1 {name=l16 lab=vdd}
T {75 units, the current
M3 adds, kept off RL} 1130 -730 0 0 0.2 0.2 {}
