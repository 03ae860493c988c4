v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
agc_driver.sch   AGC control to shunt gate and bias current
============================================================} 0 -420 0 0 0.4 0.4 {}
T {Written by tools/schematics from its device list; edit that, not this file.} 0 -330 0 0 0.25 0.25 {}
T {Bias
----} 0 -140 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1 W=10 L=2 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {ibias_agc diode, 5 units of 2/2 at 5 uA} 140 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -30 0 1 {name=p1 lab=ibias_agc}
C {lab_pin.sym} 80 0 0 0 {name=p2 lab=ibias_agc}
C {lab_pin.sym} 120 30 0 1 {name=p3 lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M2 W=4 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {10 uA to the pfet bias} 460 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -30 0 1 {name=p5 lab=bias_p}
C {lab_pin.sym} 400 0 0 0 {name=p6 lab=ibias_agc}
C {lab_pin.sym} 440 30 0 1 {name=p7 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 0 0 0 {name=M3 W=20 L=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {pfet bias diode} 780 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 -30 0 1 {name=p9 lab=vdd}
C {lab_pin.sym} 720 0 0 0 {name=p10 lab=bias_p}
C {lab_pin.sym} 760 30 0 1 {name=p11 lab=bias_p}
C {lab_pin.sym} 760 0 0 1 {name=p12 lab=vdd}
T {Level shifters
--------------} 0 220 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 360 0 0 {name=M4 W=20 L=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {10 uA, 100 um2 to match} 140 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 330 0 1 {name=p13 lab=vdd}
C {lab_pin.sym} 80 360 0 0 {name=p14 lab=bias_p}
C {lab_pin.sym} 120 390 0 1 {name=p15 lab=shift_ctl}
C {lab_pin.sym} 120 360 0 1 {name=p16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 360 0 0 {name=M5 W=20 L=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {10 uA, 100 um2 to match} 460 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 330 0 1 {name=p17 lab=vdd}
C {lab_pin.sym} 400 360 0 0 {name=p18 lab=bias_p}
C {lab_pin.sym} 440 390 0 1 {name=p19 lab=shift_ref}
C {lab_pin.sym} 440 360 0 1 {name=p20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 360 0 0 {name=M6 W=200 L=1 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {own well, 200 um2 for 0.6 mV offset} 780 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 330 0 1 {name=p21 lab=shift_ctl}
C {lab_pin.sym} 720 360 0 0 {name=p22 lab=vctl}
C {lab_pin.sym} 760 390 0 1 {name=p23 lab=vss}
C {lab_pin.sym} 760 360 0 1 {name=p24 lab=shift_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 1060 360 0 0 {name=M7 W=200 L=1 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {own well, 200 um2 for 0.6 mV offset} 1100 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 330 0 1 {name=p25 lab=shift_ref}
C {lab_pin.sym} 1040 360 0 0 {name=p26 lab=vref}
C {lab_pin.sym} 1080 390 0 1 {name=p27 lab=vss}
C {lab_pin.sym} 1080 360 0 1 {name=p28 lab=shift_ref}
T {V-to-I pair
-----------} 0 580 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 720 0 0 {name=M8 W=60 L=1 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {20 uA near weak inversion} 140 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 690 0 1 {name=p29 lab=fold_ctl}
C {lab_pin.sym} 80 720 0 0 {name=p30 lab=shift_ctl}
C {lab_pin.sym} 120 750 0 1 {name=p31 lab=source_ctl}
C {lab_pin.sym} 120 720 0 1 {name=p32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 720 0 0 {name=M9 W=60 L=1 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {20 uA near weak inversion} 460 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 690 0 1 {name=p33 lab=fold_ref}
C {lab_pin.sym} 400 720 0 0 {name=p34 lab=shift_ref}
C {lab_pin.sym} 440 750 0 1 {name=p35 lab=source_ref}
C {lab_pin.sym} 440 720 0 1 {name=p36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 740 720 0 0 {name=R1 W=2.85 L=10 model=res_high_po spiceprefix=X mult=1}
T {1.2 kohm, wide for matching} 780 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 690 0 1 {name=p37 lab=source_ctl}
C {lab_pin.sym} 740 750 0 1 {name=p38 lab=tail}
C {lab_pin.sym} 720 720 0 1 {name=p39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1060 720 0 0 {name=R2 W=2.85 L=10 model=res_high_po spiceprefix=X mult=1}
T {1.2 kohm, wide for matching} 1100 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 690 0 1 {name=p40 lab=source_ref}
C {lab_pin.sym} 1060 750 0 1 {name=p41 lab=tail}
C {lab_pin.sym} 1040 720 0 1 {name=p42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 720 0 0 {name=M10 W=16 L=2 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {8 units, 40 uA tail} 1420 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 690 0 1 {name=p43 lab=tail}
C {lab_pin.sym} 1360 720 0 0 {name=p44 lab=ibias_agc}
C {lab_pin.sym} 1400 750 0 1 {name=p45 lab=vss}
C {lab_pin.sym} 1400 720 0 1 {name=p46 lab=vss}
T {Fold, subtraction and threshold
-------------------------------} 0 940 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1080 0 0 {name=M11 W=52 L=5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {25 uA, sets the output limit} 140 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1050 0 1 {name=p47 lab=vdd}
C {lab_pin.sym} 80 1080 0 0 {name=p48 lab=bias_p}
C {lab_pin.sym} 120 1110 0 1 {name=p49 lab=fold_ctl}
C {lab_pin.sym} 120 1080 0 1 {name=p50 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 1080 0 0 {name=M12 W=52 L=5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {25 uA, sets the output limit} 460 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1050 0 1 {name=p51 lab=vdd}
C {lab_pin.sym} 400 1080 0 0 {name=p52 lab=bias_p}
C {lab_pin.sym} 440 1110 0 1 {name=p53 lab=fold_ref}
C {lab_pin.sym} 440 1080 0 1 {name=p54 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 1080 0 0 {name=M13 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {gate on vss, holds fold_ctl near 1.2 V} 780 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 1050 0 1 {name=p55 lab=fold_ctl}
C {lab_pin.sym} 720 1080 0 0 {name=p56 lab=vss}
C {lab_pin.sym} 760 1110 0 1 {name=p57 lab=sum}
C {lab_pin.sym} 760 1080 0 1 {name=p58 lab=fold_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1080 0 0 {name=M14 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {gate on vss, holds fold_ref near 1.2 V} 1100 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 1050 0 1 {name=p59 lab=fold_ref}
C {lab_pin.sym} 1040 1080 0 0 {name=p60 lab=vss}
C {lab_pin.sym} 1080 1110 0 1 {name=p61 lab=mirror}
C {lab_pin.sym} 1080 1080 0 1 {name=p62 lab=fold_ref}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1080 0 0 {name=M15 W=6 L=3 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {reference-side diode} 1420 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 1050 0 1 {name=p63 lab=mirror}
C {lab_pin.sym} 1360 1080 0 0 {name=p64 lab=mirror}
C {lab_pin.sym} 1400 1110 0 1 {name=p65 lab=vss}
C {lab_pin.sym} 1400 1080 0 1 {name=p66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1080 0 0 {name=M16 W=6 L=3 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {subtracts the reference side} 1740 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 1050 0 1 {name=p67 lab=sum}
C {lab_pin.sym} 1680 1080 0 0 {name=p68 lab=mirror}
C {lab_pin.sym} 1720 1110 0 1 {name=p69 lab=vss}
C {lab_pin.sym} 1720 1080 0 1 {name=p70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 1300 0 0 {name=M17 W=2 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {threshold, 1.9 uA, about 7 mV of vctl - vref} 140 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1270 0 1 {name=p71 lab=mirror}
C {lab_pin.sym} 80 1300 0 0 {name=p72 lab=ibias_agc}
C {lab_pin.sym} 120 1330 0 1 {name=p73 lab=vss}
C {lab_pin.sym} 120 1300 0 1 {name=p74 lab=vss}
T {Output mirror and shunt gate
----------------------------} 0 1520 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1660 0 0 {name=M18 W=6 L=0.35 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {output diode, 3 fingers} 140 1600 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1630 0 1 {name=p75 lab=vdd}
C {lab_pin.sym} 80 1660 0 0 {name=p76 lab=sum}
C {lab_pin.sym} 120 1690 0 1 {name=p77 lab=sum}
C {lab_pin.sym} 120 1660 0 1 {name=p78 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 1660 0 0 {name=M19 W=26 L=0.35 nf=13 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {x4.3 into the gate resistor} 460 1600 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1630 0 1 {name=p79 lab=vdd}
C {lab_pin.sym} 400 1660 0 0 {name=p80 lab=sum}
C {lab_pin.sym} 440 1690 0 1 {name=p81 lab=vg_shunt}
C {lab_pin.sym} 440 1660 0 1 {name=p82 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 1660 0 0 {name=M20 W=20 L=0.35 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {x3.3 copy for i_adapt} 780 1600 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 1630 0 1 {name=p83 lab=vdd}
C {lab_pin.sym} 720 1660 0 0 {name=p84 lab=sum}
C {lab_pin.sym} 760 1690 0 1 {name=p85 lab=adapt_sum}
C {lab_pin.sym} 760 1660 0 1 {name=p86 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1060 1660 0 0 {name=R3 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {20 kohm, gate pole above 30 MHz when hot} 1100 1600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1630 0 1 {name=p87 lab=vg_shunt}
C {lab_pin.sym} 1060 1690 0 1 {name=p88 lab=rest}
C {lab_pin.sym} 1040 1660 0 1 {name=p89 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1660 0 0 {name=M21 W=5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {one finger of the shunt} 1420 1600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 1630 0 1 {name=p90 lab=rest}
C {lab_pin.sym} 1360 1660 0 0 {name=p91 lab=rest}
C {lab_pin.sym} 1400 1690 0 1 {name=p92 lab=vss}
C {lab_pin.sym} 1400 1660 0 1 {name=p93 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1660 0 0 {name=M22 W=0.42 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {0.38 uA, rest 80 to 140 mV below threshold} 1740 1600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 1630 0 1 {name=p94 lab=vdd}
C {lab_pin.sym} 1680 1660 0 0 {name=p95 lab=bias_p}
C {lab_pin.sym} 1720 1690 0 1 {name=p96 lab=rest}
C {lab_pin.sym} 1720 1660 0 1 {name=p97 lab=vdd}
T {Adaptive bias output
--------------------} 0 1880 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2020 0 0 {name=M23 W=1.7 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {adapt threshold, 4 uA} 140 1960 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1990 0 1 {name=p98 lab=adapt_sum}
C {lab_pin.sym} 80 2020 0 0 {name=p99 lab=ibias_agc}
C {lab_pin.sym} 120 2050 0 1 {name=p100 lab=vss}
C {lab_pin.sym} 120 2020 0 1 {name=p101 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 2020 0 0 {name=M24 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {adapt diode} 460 1960 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1990 0 1 {name=p102 lab=adapt_sum}
C {lab_pin.sym} 400 2020 0 0 {name=p103 lab=adapt_sum}
C {lab_pin.sym} 440 2050 0 1 {name=p104 lab=vss}
C {lab_pin.sym} 440 2020 0 1 {name=p105 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 2020 0 0 {name=M25 W=16 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {x4} 780 1960 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 1990 0 1 {name=p106 lab=adapt_gate}
C {lab_pin.sym} 720 2020 0 0 {name=p107 lab=adapt_sum}
C {lab_pin.sym} 760 2050 0 1 {name=p108 lab=vss}
C {lab_pin.sym} 760 2020 0 1 {name=p109 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 2020 0 0 {name=M26 W=30 L=0.5 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {adapt output diode} 1100 1960 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 1990 0 1 {name=p110 lab=vdd}
C {lab_pin.sym} 1040 2020 0 0 {name=p111 lab=adapt_gate}
C {lab_pin.sym} 1080 2050 0 1 {name=p112 lab=adapt_gate}
C {lab_pin.sym} 1080 2020 0 1 {name=p113 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2020 0 0 {name=M27 W=180 L=0.5 nf=36 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {x6, 500 uA into a pin at 0.8 to 1 V} 1420 1960 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 1990 0 1 {name=p114 lab=vdd}
C {lab_pin.sym} 1360 2020 0 0 {name=p115 lab=adapt_gate}
C {lab_pin.sym} 1400 2050 0 1 {name=p116 lab=i_adapt}
C {lab_pin.sym} 1400 2020 0 1 {name=p117 lab=vdd}
C {iopin.sym} -200 -300 0 0 {name=p118 lab=vctl}
C {iopin.sym} -200 -280 0 0 {name=p119 lab=vref}
C {iopin.sym} -200 -260 0 0 {name=p120 lab=i_adapt}
C {iopin.sym} -200 -240 0 0 {name=p121 lab=vg_shunt}
C {iopin.sym} -200 -220 0 0 {name=p122 lab=ibias_agc}
C {iopin.sym} -200 -200 0 0 {name=p123 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p124 lab=vss}
