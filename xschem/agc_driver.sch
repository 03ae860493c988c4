v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
agc_driver.sch   AGC control to shunt gate and bias current
============================================================} 0 -1800 0 0 0.4 0.4 {}
T {The threshold current makes the no-signal output zero. R5 then holds vg_shunt at ground, over 0.6 V under the threshold
of Msh, so that Msh adds no intermodulation at rest; about 3 uA of output lifts the gate to M21 and R3, which shape the
shunt's control as before. The copies into i_adapt (first stage) and i_adapt2 (stage 2) start later than the shunt.} 0 -1700 0 0 0.25 0.25 {}
N 200 -310 200 -160 {}
N 200 -340 160 -340 {}
N 40 -420 200 -420 {}
N 200 -420 240 -420 {}
N 240 -420 240 -340 {}
N 240 -340 240 -260 {}
N 200 -370 200 -420 {}
N 360 -310 360 -160 {}
N 360 -340 400 -340 {}
N 320 -340 320 -260 {}
N 360 -1250 360 -1300 {}
N 360 -1220 400 -1220 {}
N 320 -1220 320 -1140 {}
N 320 -1140 360 -1140 {}
N 360 -1190 360 -1140 {}
N 360 -1140 360 -700 {}
N 360 -700 360 -370 {}
N 560 -1250 560 -1300 {}
N 560 -1220 600 -1220 {}
N 520 -1220 520 -1140 {}
N 560 -880 600 -880 {}
N 600 -880 600 -940 {}
N 600 -940 560 -940 {}
N 560 -1190 560 -1000 {}
N 560 -1000 560 -940 {}
N 560 -940 560 -910 {}
N 560 -850 560 -160 {}
N 720 -1250 720 -1300 {}
N 720 -1220 760 -1220 {}
N 680 -1220 680 -1140 {}
N 720 -880 760 -880 {}
N 760 -880 760 -940 {}
N 760 -940 720 -940 {}
N 720 -1190 720 -1040 {}
N 720 -1040 720 -940 {}
N 720 -940 720 -910 {}
N 720 -850 720 -160 {}
N 420 -880 520 -880 {}
N 420 -760 660 -760 {}
N 660 -760 660 -880 {}
N 660 -880 680 -880 {}
N 920 -1250 920 -1300 {}
N 920 -1220 960 -1220 {}
N 880 -1220 880 -1140 {}
N 920 -640 960 -640 {}
N 920 -1190 920 -800 {}
N 920 -800 920 -670 {}
N 900 -520 880 -520 {}
N 920 -610 920 -580 {}
N 920 -580 920 -550 {}
N 920 -490 920 -440 {}
N 1120 -1250 1120 -1300 {}
N 1120 -1220 1160 -1220 {}
N 1080 -1220 1080 -1140 {}
N 1120 -640 1160 -640 {}
N 1120 -1190 1120 -840 {}
N 1120 -840 1120 -670 {}
N 1100 -520 1080 -520 {}
N 1120 -610 1120 -580 {}
N 1120 -580 1120 -550 {}
N 1120 -490 1120 -440 {}
N 560 -1000 860 -1000 {}
N 860 -1000 860 -640 {}
N 860 -640 880 -640 {}
N 720 -1040 1060 -1040 {}
N 1060 -1040 1060 -640 {}
N 1060 -640 1080 -640 {}
N 920 -440 1020 -440 {}
N 1020 -440 1120 -440 {}
N 1020 -310 1020 -160 {}
N 1020 -340 1060 -340 {}
N 1020 -370 1020 -440 {}
N 980 -340 980 -260 {}
N 1260 -700 1240 -700 {}
N 1300 -700 1340 -700 {}
N 1340 -700 1340 -760 {}
N 1340 -760 1300 -760 {}
N 1300 -800 1300 -760 {}
N 1300 -760 1300 -730 {}
N 1420 -700 1400 -700 {}
N 1460 -700 1500 -700 {}
N 1500 -700 1500 -760 {}
N 1500 -760 1460 -760 {}
N 1460 -840 1460 -760 {}
N 1460 -760 1460 -730 {}
N 920 -800 1300 -800 {}
N 1120 -840 1460 -840 {}
N 1300 -670 1300 -560 {}
N 1300 -560 1300 -370 {}
N 1460 -670 1460 -620 {}
N 1460 -620 1460 -480 {}
N 1460 -480 1460 -420 {}
N 1460 -420 1460 -370 {}
N 1300 -310 1300 -160 {}
N 1300 -340 1260 -340 {}
N 1460 -310 1460 -160 {}
N 1460 -340 1500 -340 {}
N 1340 -340 1380 -340 {}
N 1380 -340 1420 -340 {}
N 1380 -340 1380 -420 {}
N 1380 -420 1460 -420 {}
N 1600 -310 1600 -160 {}
N 1600 -340 1640 -340 {}
N 1600 -370 1600 -480 {}
N 1600 -480 1460 -480 {}
N 1560 -340 1560 -260 {}
N 1900 -760 2000 -760 {}
N 1840 -1250 1840 -1300 {}
N 1840 -1220 1880 -1220 {}
N 1800 -1220 1800 -1100 {}
N 1800 -1100 1840 -1100 {}
N 1840 -1190 1840 -1100 {}
N 1840 -1100 1840 -560 {}
N 1300 -560 1380 -560 {}
N 1380 -560 1840 -560 {}
N 2000 -1250 2000 -1300 {}
N 2000 -1220 2040 -1220 {}
N 1960 -1220 1960 -1100 {}
N 2000 -1190 2000 -960 {}
N 2000 -960 2000 -910 {}
N 2000 -960 2060 -960 {}
N 2060 -960 2120 -960 {}
N 2120 -960 2120 -910 {}
N 2100 -880 2080 -880 {}
N 2120 -850 2120 -820 {}
N 1980 -880 1960 -880 {}
N 2000 -850 2000 -760 {}
N 2000 -760 2000 -700 {}
N 2000 -700 2000 -670 {}
N 2000 -640 2040 -640 {}
N 1960 -640 1940 -640 {}
N 1940 -640 1940 -700 {}
N 1940 -700 2000 -700 {}
N 2000 -610 2000 -160 {}
N 2240 -1250 2240 -1300 {}
N 2240 -1220 2280 -1220 {}
N 2200 -1220 2200 -1100 {}
N 1840 -1100 1960 -1100 {}
N 1960 -1100 2200 -1100 {}
N 2240 -1190 2240 -700 {}
N 2240 -700 2240 -480 {}
N 2240 -480 2240 -420 {}
N 2240 -420 2240 -370 {}
N 2080 -310 2080 -160 {}
N 2080 -340 2120 -340 {}
N 2080 -370 2080 -480 {}
N 2080 -480 2240 -480 {}
N 2040 -340 2040 -260 {}
N 2240 -310 2240 -160 {}
N 2240 -340 2200 -340 {}
N 2440 -310 2440 -160 {}
N 2440 -340 2480 -340 {}
N 2280 -340 2340 -340 {}
N 2340 -340 2400 -340 {}
N 2340 -340 2340 -420 {}
N 2340 -420 2240 -420 {}
N 2440 -370 2440 -700 {}
N 2440 -700 2440 -1160 {}
N 2440 -1160 2440 -1190 {}
N 2440 -1250 2440 -1300 {}
N 2440 -1220 2400 -1220 {}
N 2600 -1250 2600 -1300 {}
N 2600 -1220 2640 -1220 {}
N 2480 -1220 2520 -1220 {}
N 2520 -1220 2560 -1220 {}
N 2520 -1220 2520 -1160 {}
N 2520 -1160 2440 -1160 {}
N 2600 -1190 2600 -1000 {}
N 2600 -1000 2680 -1000 {}
N 40 -1300 360 -1300 {}
N 360 -1300 560 -1300 {}
N 560 -1300 720 -1300 {}
N 720 -1300 920 -1300 {}
N 920 -1300 1120 -1300 {}
N 1120 -1300 1680 -1300 {}
N 1680 -1300 1840 -1300 {}
N 1840 -1300 2000 -1300 {}
N 2000 -1300 2240 -1300 {}
N 2240 -1300 2440 -1300 {}
N 2440 -1300 2600 -1300 {}
N 40 -160 200 -160 {}
N 200 -160 360 -160 {}
N 360 -160 560 -160 {}
N 560 -160 720 -160 {}
N 720 -160 1020 -160 {}
N 1020 -160 1300 -160 {}
N 1300 -160 1460 -160 {}
N 1460 -160 1600 -160 {}
N 1600 -160 2000 -160 {}
N 2000 -160 2080 -160 {}
N 2080 -160 2240 -160 {}
N 2240 -160 2440 -160 {}
N 2440 -160 2760 -160 {}
N 360 -1140 520 -1140 {}
N 520 -1140 680 -1140 {}
N 680 -1140 880 -1140 {}
N 880 -1140 1080 -1140 {}
N 240 -260 320 -260 {}
N 320 -260 980 -260 {}
N 980 -260 1560 -260 {}
N 1560 -260 2040 -260 {}
N 2340 -420 2720 -420 {}
N 2720 -420 2720 -340 {}
N 2760 -310 2760 -160 {}
N 2760 -340 2800 -340 {}
N 2760 -370 2760 -560 {}
N 2760 -560 2900 -560 {}
C {ipin.sym} 420 -880 0 0 {name=p1 lab=vctl}
C {ipin.sym} 420 -760 0 0 {name=p2 lab=vref}
C {opin.sym} 2680 -1000 0 0 {name=p3 lab=i_adapt}
C {opin.sym} 2060 -960 0 0 {name=p4 lab=vg_shunt}
C {ipin.sym} 40 -420 0 0 {name=p5 lab=ibias_agc}
C {iopin.sym} 40 -1300 0 1 {name=p6 lab=vdd}
C {iopin.sym} 40 -160 0 1 {name=p7 lab=vss}
T {Bias
----} 140 -1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 -340 0 1 {name=M1 W=10 L=2 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -340 0 0 {name=l1 lab=vss}
T {ibias_agc diode,
5 units of 2/2 at 5 uA} 80 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -340 0 0 {name=M2 W=4 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -340 0 1 {name=l2 lab=vss}
T {10 uA to the
pfet bias} 380 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -1220 0 0 {name=M3 W=20 L=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -1220 0 1 {name=l3 lab=vdd}
C {lab_wire.sym} 360 -700 0 0 {name=l4 lab=bias_p}
T {pfet bias diode} 380 -1170 0 0 0.2 0.2 {}
T {Level shifters
--------------} 480 -1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -1220 0 0 {name=M4 W=20 L=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -1220 0 1 {name=l5 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 -880 0 0 {name=M6 W=200 L=1 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 560 -1000 0 0 {name=l6 lab=shift_ctl}
T {10 uA, 100 um2
to match} 580 -1170 0 0 0.2 0.2 {}
T {own well, 200 um2
for 0.6 mV offset} 580 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1220 0 0 {name=M5 W=20 L=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -1220 0 1 {name=l7 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -880 0 0 {name=M7 W=200 L=1 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 720 -1040 0 0 {name=l8 lab=shift_ref}
T {10 uA, 100 um2
to match} 740 -1170 0 0 0.2 0.2 {}
T {own well, 200 um2
for 0.6 mV offset} 740 -835 0 0 0.2 0.2 {}
T {V-to-I pair
-----------} 880 -1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1220 0 0 {name=M11 W=52 L=5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -1220 0 1 {name=l9 lab=vdd}
T {25 uA, sets the
output limit} 940 -1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -640 0 0 {name=M8 W=60 L=1 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -640 0 1 {name=l10 lab=vss}
T {20 uA near
weak inversion} 940 -595 0 0 0.2 0.2 {}
C {lab_wire.sym} 920 -800 0 0 {name=l11 lab=fold_ctl}
C {sky130_fd_pr/res_high_po.sym} 920 -520 0 0 {name=R1 W=2.85 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 -520 0 0 {name=l12 lab=vss}
C {lab_wire.sym} 920 -580 0 0 {name=l13 lab=source_ctl}
T {1.2 kohm, wide
for matching} 940 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1220 0 0 {name=M12 W=52 L=5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -1220 0 1 {name=l14 lab=vdd}
T {25 uA, sets the
output limit} 1140 -1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -640 0 0 {name=M9 W=60 L=1 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -640 0 1 {name=l15 lab=vss}
T {20 uA near
weak inversion} 1140 -595 0 0 0.2 0.2 {}
C {lab_wire.sym} 1120 -840 0 0 {name=l16 lab=fold_ref}
C {sky130_fd_pr/res_high_po.sym} 1120 -520 0 0 {name=R2 W=2.85 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -520 0 0 {name=l17 lab=vss}
C {lab_wire.sym} 1120 -580 0 0 {name=l18 lab=source_ref}
T {1.2 kohm, wide
for matching} 1140 -490 0 0 0.2 0.2 {}
C {lab_wire.sym} 1020 -440 0 0 {name=l19 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -340 0 0 {name=M10 W=16 L=2 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -340 0 1 {name=l20 lab=vss}
T {8 units,
40 uA tail} 1040 -300 0 0 0.2 0.2 {}
T {Fold, subtraction and threshold
-------------------------------} 1260 -1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -700 0 0 {name=M13 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 -700 0 0 {name=l21 lab=vss}
T {gate on vss, holds
fold_ctl near 1.2 V} 1320 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -700 0 0 {name=M14 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -700 0 0 {name=l22 lab=vss}
T {gate on vss, holds
fold_ref near 1.2 V} 1480 -655 0 0 0.2 0.2 {}
C {lab_wire.sym} 1380 -560 0 0 {name=l23 lab=sum}
C {lab_wire.sym} 1460 -620 0 0 {name=l24 lab=mirror}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -340 0 1 {name=M16 W=6 L=3 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -340 0 0 {name=l25 lab=vss}
T {subtracts the
reference side} 1170 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -340 0 0 {name=M15 W=6 L=3 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -340 0 1 {name=l26 lab=vss}
T {reference-side
diode} 1480 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -340 0 0 {name=M17 W=2 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -340 0 1 {name=l27 lab=vss}
T {threshold, 1.9 uA,
about 7 mV of
vctl - vref} 1620 -420 0 0 0.2 0.2 {}
T {Output mirror and shunt gate
----------------------------} 1640 -1420 0 0 0.3 0.3 {}
C {lab_wire.sym} 1900 -760 0 0 {name=l29 lab=rest}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -1220 0 0 {name=M18 W=6 L=0.35 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -1220 0 1 {name=l30 lab=vdd}
T {output diode,
3 fingers} 1860 -1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -1220 0 0 {name=M19 W=18 L=0.35 nf=9 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 -1220 0 1 {name=l31 lab=vdd}
T {x3 into the gate:
more gave the loop
35 deg at -25 dBm} 2020 -1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -880 0 0 {name=R3 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1960 -880 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2120 -880 0 0 {name=R5 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 -880 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 2120 -820 0 0 {name=l39 lab=vss}
T {150 kohm rest pull-down,
3 uA lifts the gate
to M21} 2060 -790 0 0 0.2 0.2 {}
T {20 kohm, gate pole
above 30 MHz when hot} 1850 -930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -640 0 0 {name=M21 W=5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 -640 0 1 {name=l33 lab=vss}
T {one finger
of the shunt} 2020 -595 0 0 0.2 0.2 {}
T {Adaptive bias output
--------------------} 2160 -1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -1220 0 0 {name=M20 W=20 L=0.35 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 -1220 0 1 {name=l34 lab=vdd}
T {x3.3 copy
for i_adapt} 2260 -1170 0 0 0.2 0.2 {}
C {lab_wire.sym} 2240 -700 0 0 {name=l35 lab=adapt_sum}
C {sky130_fd_pr/nfet_01v8.sym} 2060 -340 0 0 {name=M23 W=3.2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -340 0 1 {name=l36 lab=vss}
T {adapt threshold,
8.5 uA, after the
shunt's lift} 2100 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -340 0 1 {name=M24 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 -340 0 0 {name=l37 lab=vss}
T {adapt diode} 2260 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2420 -340 0 0 {name=M25 W=16 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -340 0 1 {name=l38 lab=vss}
T {x4} 2460 -300 0 0 0.2 0.2 {}
C {lab_wire.sym} 2440 -700 0 0 {name=l39 lab=adapt_gate}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -1220 0 1 {name=M26 W=30 L=0.5 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 -1220 0 0 {name=l40 lab=vdd}
T {adapt output
diode} 2460 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -1220 0 0 {name=M27 W=360 L=0.5 nf=72 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 -1220 0 1 {name=l41 lab=vdd}
T {x12 into a pin at 0.8 to 1 V:
M1 near 13 mA at -20 dBm,
where its IM3 no longer limits} 2620 -1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2740 -340 0 0 {name=M28 W=24 L=0.5 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2800 -340 0 1 {name=l42 lab=vss}
T {x6, about 0.1 mA out of
stage 2 at -20 dBm} 2780 -300 0 0 0.2 0.2 {}
C {opin.sym} 2900 -560 0 0 {name=p8 lab=i_adapt2}
