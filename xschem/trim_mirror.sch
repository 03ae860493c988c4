v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
trim_mirror.sch   Trimmed bias mirror for the input stage
============================================================} 0 -1260 0 0 0.4 0.4 {}
N 40 -1000 1420 -1000 {}
N 1420 -1000 1620 -1000 {}
N 1620 -1000 1820 -1000 {}
N 1820 -1000 2020 -1000 {}
N 2020 -1000 2220 -1000 {}
N 2220 -1000 2420 -1000 {}
N 40 -680 480 -680 {}
N 480 -680 480 -560 {}
N 40 -710 680 -710 {}
N 680 -710 680 -560 {}
N 40 -740 880 -740 {}
N 880 -740 880 -560 {}
N 40 -770 1080 -770 {}
N 1080 -770 1080 -560 {}
N 40 -800 1280 -800 {}
N 1280 -800 1280 -560 {}
N 280 -560 260 -560 {}
N 320 -590 320 -640 {}
N 520 -590 520 -640 {}
N 720 -590 720 -640 {}
N 920 -590 920 -640 {}
N 1120 -590 1120 -640 {}
N 1320 -590 1320 -640 {}
N 320 -640 520 -640 {}
N 520 -640 720 -640 {}
N 720 -640 920 -640 {}
N 920 -640 1120 -640 {}
N 1120 -640 1320 -640 {}
N 1320 -640 1380 -640 {}
N 320 -560 410 -560 {}
N 520 -560 610 -560 {}
N 720 -560 810 -560 {}
N 920 -560 1010 -560 {}
N 1120 -560 1210 -560 {}
N 1320 -560 1410 -560 {}
N 320 -530 320 -430 {}
N 520 -530 520 -430 {}
N 720 -530 720 -430 {}
N 920 -530 920 -430 {}
N 1120 -530 1120 -430 {}
N 1320 -530 1320 -430 {}
N 40 -480 80 -480 {}
N 80 -480 80 -400 {}
N 80 -480 120 -480 {}
N 120 -480 120 -430 {}
N 120 -480 280 -480 {}
N 280 -480 280 -400 {}
N 280 -480 480 -480 {}
N 480 -480 480 -400 {}
N 480 -480 680 -480 {}
N 680 -480 680 -400 {}
N 680 -480 880 -480 {}
N 880 -480 880 -400 {}
N 880 -480 1080 -480 {}
N 1080 -480 1080 -400 {}
N 1080 -480 1280 -480 {}
N 1280 -480 1280 -400 {}
N 120 -400 120 -370 {}
N 320 -400 320 -370 {}
N 520 -400 520 -370 {}
N 720 -400 720 -370 {}
N 920 -400 920 -370 {}
N 1120 -400 1120 -370 {}
N 1320 -400 1320 -370 {}
N 120 -370 120 -300 {}
N 320 -370 320 -300 {}
N 520 -370 520 -300 {}
N 720 -370 720 -300 {}
N 920 -370 920 -300 {}
N 1120 -370 1120 -300 {}
N 1320 -370 1320 -300 {}
N 40 -300 120 -300 {}
N 120 -300 320 -300 {}
N 320 -300 520 -300 {}
N 520 -300 720 -300 {}
N 720 -300 920 -300 {}
N 920 -300 1120 -300 {}
N 1120 -300 1320 -300 {}
N 1320 -300 1620 -300 {}
N 1620 -300 1820 -300 {}
N 1420 -940 1420 -970 {}
N 1620 -940 1620 -970 {}
N 1820 -940 1820 -970 {}
N 2020 -940 2020 -970 {}
N 2220 -940 2220 -970 {}
N 2420 -940 2420 -970 {}
N 1420 -970 1420 -1000 {}
N 1620 -970 1620 -1000 {}
N 1820 -970 1820 -1000 {}
N 2020 -970 2020 -1000 {}
N 2220 -970 2220 -1000 {}
N 2420 -970 2420 -1000 {}
N 1380 -940 1380 -870 {}
N 1580 -940 1580 -870 {}
N 1780 -940 1780 -870 {}
N 1980 -940 1980 -870 {}
N 2180 -940 2180 -870 {}
N 2380 -940 2380 -870 {}
N 1380 -870 1420 -870 {}
N 1420 -870 1580 -870 {}
N 1580 -870 1780 -870 {}
N 1780 -870 1980 -870 {}
N 1980 -870 2180 -870 {}
N 2180 -870 2380 -870 {}
N 1380 -870 1380 -640 {}
N 1420 -910 1420 -870 {}
N 2020 -910 2020 -780 {}
N 2020 -780 2600 -780 {}
N 2220 -910 2220 -810 {}
N 2220 -810 2600 -810 {}
N 2420 -910 2420 -840 {}
N 2420 -840 2600 -840 {}
N 1620 -910 1620 -700 {}
N 1620 -700 1620 -580 {}
N 1620 -580 1620 -550 {}
N 1620 -700 2600 -700 {}
N 1620 -580 1780 -580 {}
N 1600 -520 1580 -520 {}
N 1620 -490 1620 -460 {}
N 1620 -460 1620 -430 {}
N 1580 -400 1560 -400 {}
N 1560 -400 1560 -460 {}
N 1560 -460 1620 -460 {}
N 1620 -400 1620 -370 {}
N 1620 -370 1620 -300 {}
N 1820 -910 1820 -640 {}
N 1820 -640 1820 -610 {}
N 1820 -580 1890 -580 {}
N 1820 -550 1820 -430 {}
N 1820 -400 1820 -370 {}
N 1820 -370 1820 -300 {}
N 1820 -640 2000 -640 {}
N 2000 -640 2000 -400 {}
N 2000 -400 1860 -400 {}
N 2000 -640 2140 -640 {}
N 2140 -640 2140 -620 {}
N 2140 -640 2600 -640 {}
N 2120 -590 2100 -590 {}
N 2140 -560 2140 -520 {}
N 2140 -520 2600 -520 {}
C {ipin.sym} 40 -480 0 0 {name=p1 lab=iref}
C {ipin.sym} 40 -800 0 0 {name=p2 lab=trim4}
C {ipin.sym} 40 -770 0 0 {name=p3 lab=trim3}
C {ipin.sym} 40 -740 0 0 {name=p4 lab=trim2}
C {ipin.sym} 40 -710 0 0 {name=p5 lab=trim1}
C {ipin.sym} 40 -680 0 0 {name=p6 lab=trim0}
C {ipin.sym} 2600 -520 0 1 {name=p7 lab=i_adapt}
C {opin.sym} 2600 -640 0 0 {name=p8 lab=vb}
C {opin.sym} 2600 -700 0 0 {name=p9 lab=vcas}
C {opin.sym} 2600 -780 0 0 {name=p10 lab=ibias2}
C {opin.sym} 2600 -810 0 0 {name=p11 lab=ibias_det}
C {opin.sym} 2600 -840 0 0 {name=p12 lab=ibias_agc}
C {iopin.sym} 40 -1000 0 1 {name=p13 lab=vdd}
C {iopin.sym} 40 -300 0 1 {name=p14 lab=vss}
T {Reference and trim DAC
----------------------} 100 -950 0 0 0.3 0.3 {}
T {k = (36 + code) / 47, from 0.766 to 1.426 in 2.1% steps, code 11 nominal and at reset} 100 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=MR W=94 L=8 nf=47 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {47 units of 2/8, long L
for matching and a small
Early error} 130 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MD0 W=72 L=8 nf=36 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {36 units, always on} 330 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -560 0 0 {name=MS0 W=36 L=0.15 nf=36 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -560 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 410 -560 0 1 {name=l2 lab=vss}
T {dummy switch, gives
the base the same drop} 330 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=MD1 W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 unit} 530 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -560 0 0 {name=MS1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 610 -560 0 1 {name=l3 lab=vss}
T {1 um a unit,
drop under 2 mV} 530 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=MD2 W=4 L=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 units} 730 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -560 0 0 {name=MS2 W=2 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 810 -560 0 1 {name=l4 lab=vss}
T {1 um a unit,
drop under 2 mV} 730 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MD3 W=8 L=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 units} 930 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -560 0 0 {name=MS3 W=4 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1010 -560 0 1 {name=l5 lab=vss}
T {1 um a unit,
drop under 2 mV} 930 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -400 0 0 {name=MD4 W=16 L=8 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8 units} 1130 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -560 0 0 {name=MS4 W=8 L=0.15 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1210 -560 0 1 {name=l6 lab=vss}
T {1 um a unit,
drop under 2 mV} 1130 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -400 0 0 {name=MD5 W=32 L=8 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {16 units} 1330 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -560 0 0 {name=MS5 W=16 L=0.15 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1410 -560 0 1 {name=l7 lab=vss}
T {1 um a unit,
drop under 2 mV} 1330 -525 0 0 0.2 0.2 {}
T {PMOS turnaround and copies
--------------------------} 1380 -1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -940 0 0 {name=MP0 W=100 L=2 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {diode, 10 units
of 10/2 at 5 uA} 1430 -855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -940 0 0 {name=MP1 W=1000 L=2 nf=100 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {100 units, 500 uA into MB} 1830 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -940 0 0 {name=MP2 W=100 L=2 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {10 units} 2030 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -940 0 0 {name=MP3 W=20 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2 units} 2230 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -940 0 0 {name=MP4 W=50 L=2 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {5 units} 2430 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -940 0 0 {name=MP5 W=30 L=2 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {3 units for the cascode bias} 1630 -860 0 0 0.2 0.2 {}
T {First-stage replica
-------------------} 1760 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -580 0 0 {name=MBc W=30 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1890 -580 0 1 {name=l8 lab=vss}
T {6 fingers, not 4. The lower
density offsets the DIBL of
M2 at its higher VDS and
gives MB the VDS of M1.} 1830 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -400 0 1 {name=MB W=20 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M1 / 10} 1830 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2140 -590 2 1 {name=RA W=5.73 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -590 0 0 {name=l9 lab=vss}
T {200 ohm, 0.1 V at 500 uA} 2160 -510 0 0 0.2 0.2 {}
T {Cascode bias
------------} 1540 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1620 -520 0 0 {name=RV W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1580 -520 0 0 {name=l10 lab=vss}
T {19 kohm, 0.3 V at 15 uA} 1635 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=MV W=0.6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MB current density. A long-L
diode here drifts 0.6 mV/K
against MB.} 1630 -365 0 0 0.2 0.2 {}
