v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
detector.sch   RF level detector with a matched replica
============================================================} 0 -1500 0 0 0.4 0.4 {}
T {vref comes from a copy of the chain with no RF. vctl rises above it by about 5 mV at -22 dBm on rf.} 0 -1400 0 0 0.25 0.25 {}
N 500 -940 500 -910 {}
N 500 -910 500 -890 {}
N 460 -860 440 -860 {}
N 440 -860 440 -910 {}
N 440 -910 500 -910 {}
N 500 -860 540 -860 {}
N 500 -830 500 -760 {}
N 500 -760 500 -720 {}
N 500 -720 500 -690 {}
N 460 -660 440 -660 {}
N 440 -660 440 -720 {}
N 440 -720 500 -720 {}
N 500 -660 540 -660 {}
N 330 -760 400 -760 {}
N 400 -760 500 -760 {}
N 500 -630 500 -560 {}
N 500 -560 500 -430 {}
N 400 -560 500 -560 {}
N 500 -560 560 -560 {}
N 560 -560 650 -560 {}
N 400 -560 400 -530 {}
N 400 -470 400 -450 {}
N 680 -540 680 -520 {}
N 710 -560 800 -560 {}
N 800 -560 920 -560 {}
N 800 -560 800 -530 {}
N 800 -470 800 -450 {}
N 500 -400 460 -400 {}
N 540 -400 540 -280 {}
N 500 -370 500 -160 {}
N 40 -760 270 -760 {}
N 1200 -940 1200 -910 {}
N 1200 -910 1200 -890 {}
N 1160 -860 1140 -860 {}
N 1140 -860 1140 -910 {}
N 1140 -910 1200 -910 {}
N 1200 -860 1240 -860 {}
N 1200 -830 1200 -760 {}
N 1200 -760 1200 -720 {}
N 1200 -720 1200 -690 {}
N 1160 -660 1140 -660 {}
N 1140 -660 1140 -720 {}
N 1140 -720 1200 -720 {}
N 1200 -660 1240 -660 {}
N 1030 -760 1100 -760 {}
N 1100 -760 1200 -760 {}
N 1200 -630 1200 -560 {}
N 1200 -560 1200 -430 {}
N 1100 -560 1200 -560 {}
N 1200 -560 1260 -560 {}
N 1260 -560 1350 -560 {}
N 1100 -560 1100 -530 {}
N 1100 -470 1100 -450 {}
N 1380 -540 1380 -520 {}
N 1410 -560 1500 -560 {}
N 1500 -560 1620 -560 {}
N 1500 -560 1500 -530 {}
N 1500 -470 1500 -450 {}
N 1200 -400 1160 -400 {}
N 1240 -400 1240 -280 {}
N 1200 -370 1200 -160 {}
N 970 -760 950 -760 {}
N 1760 -940 1760 -910 {}
N 1760 -850 1760 -830 {}
N 1940 -940 1940 -910 {}
N 1940 -910 1940 -890 {}
N 1900 -860 1880 -860 {}
N 1880 -860 1880 -910 {}
N 1880 -910 1940 -910 {}
N 1940 -860 1980 -860 {}
N 1940 -830 1940 -760 {}
N 1940 -760 1940 -720 {}
N 1940 -720 1940 -690 {}
N 1900 -660 1880 -660 {}
N 1880 -660 1880 -720 {}
N 1880 -720 1940 -720 {}
N 1940 -660 1980 -660 {}
N 1940 -630 1940 -160 {}
N 2100 -400 2140 -400 {}
N 2060 -280 2060 -400 {}
N 2060 -400 2060 -460 {}
N 2060 -460 2100 -460 {}
N 2100 -460 2220 -460 {}
N 2220 -460 2220 -400 {}
N 2100 -430 2100 -460 {}
N 2100 -370 2100 -160 {}
N 2260 -400 2300 -400 {}
N 2260 -370 2260 -160 {}
N 2260 -430 2260 -700 {}
N 2260 -700 2260 -960 {}
N 2100 -1020 2060 -1020 {}
N 2100 -1050 2100 -1100 {}
N 2100 -990 2100 -940 {}
N 2260 -1020 2300 -1020 {}
N 2260 -1050 2260 -1100 {}
N 2140 -1020 2180 -1020 {}
N 2180 -1020 2220 -1020 {}
N 2180 -1020 2180 -960 {}
N 2180 -960 2260 -960 {}
N 2260 -990 2260 -960 {}
N 40 -1100 2100 -1100 {}
N 2100 -1100 2260 -1100 {}
N 40 -160 500 -160 {}
N 500 -160 1200 -160 {}
N 1200 -160 1940 -160 {}
N 1940 -160 2100 -160 {}
N 2100 -160 2260 -160 {}
N 500 -940 800 -940 {}
N 800 -940 1200 -940 {}
N 1200 -940 1760 -940 {}
N 1760 -940 1940 -940 {}
N 1940 -940 2100 -940 {}
N 40 -280 540 -280 {}
N 540 -280 1240 -280 {}
N 1240 -280 2060 -280 {}
C {ipin.sym} 40 -760 0 0 {name=p1 lab=rf}
C {opin.sym} 920 -560 0 0 {name=p2 lab=vctl}
C {opin.sym} 1620 -560 0 0 {name=p3 lab=vref}
C {ipin.sym} 40 -280 0 0 {name=p4 lab=ibias_det}
C {iopin.sym} 40 -1100 0 1 {name=p5 lab=vdd}
C {iopin.sym} 40 -160 0 1 {name=p6 lab=vss}
T {Signal chain
------------} 380 -1220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -860 0 0 {name=M7 W=28 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -860 0 1 {name=l1 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -660 0 0 {name=M8 W=40 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -660 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -760 1 0 {name=C2 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_wire.sym} 400 -760 0 0 {name=l3 lab=pump}
C {lab_wire.sym} 560 -560 0 0 {name=l4 lab=hold}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -500 0 0 {name=C3 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -450 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 680 -560 3 0 {name=R1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 680 -520 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -500 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -450 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 -400 0 1 {name=M9 W=12 L=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -400 0 0 {name=l8 lab=vss}
T {Cdet 1.35 pF, bottom plate on rf} 60 -810 0 0 0.2 0.2 {}
T {source-pumped diode,
14 um2 for matching} 520 -815 0 0 0.2 0.2 {}
T {gate-pumped diode,
20 um2, weak inversion} 520 -615 0 0 0.2 0.2 {}
T {hold, keeps the M8
source quiet at RF} 200 -485 0 0 0.2 0.2 {}
T {2 units, 2.5 uA
chain current} 560 -380 0 0 0.2 0.2 {}
T {200 kohm} 690 -540 0 0 0.2 0.2 {}
T {0.98 pF, tau near 240 ns
with the chain output} 740 -440 0 0 0.2 0.2 {}
T {Replica chain, no RF
--------------------} 1080 -1220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 -860 0 0 {name=M10 W=28 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 -860 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 -660 0 0 {name=M11 W=40 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 -660 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -760 1 0 {name=C5 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_wire.sym} 1100 -760 0 0 {name=l11 lab=pump_replica}
C {lab_wire.sym} 1260 -560 0 0 {name=l12 lab=hold_replica}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -500 0 0 {name=C6 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -450 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1380 -560 3 0 {name=R2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1380 -520 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -500 0 0 {name=C7 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -450 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -400 0 1 {name=M12 W=12 L=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -400 0 0 {name=l16 lab=vss}
T {Cdet copy, bottom plate on vss} 760 -810 0 0 0.2 0.2 {}
T {as M7} 1220 -815 0 0 0.2 0.2 {}
T {as M8} 1220 -615 0 0 0.2 0.2 {}
T {as C3} 1010 -440 0 0 0.2 0.2 {}
T {as M9} 1260 -380 0 0 0.2 0.2 {}
T {as R1 and C4} 1440 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 950 -760 0 0 {name=l17 lab=vss}
T {Bias
----} 1760 -1220 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -880 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 -830 0 0 {name=l18 lab=vss}
T {RF ground for both
chains, 0.8 pF} 1640 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 -860 0 0 {name=M5 W=28 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 -860 0 1 {name=l19 lab=vss}
T {copy of M7, tracks
the diode drops} 1960 -815 0 0 0.2 0.2 {}
C {lab_wire.sym} 1940 -760 0 0 {name=l20 lab=stack}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -660 0 0 {name=M6 W=2 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -660 0 1 {name=l21 lab=vss}
T {narrow, holds the sinks
0.1 V out of triode} 1960 -615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -400 0 0 {name=M1 W=48 L=20 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 -400 0 1 {name=l22 lab=vss}
T {ibias_det diode,
8 units of 6/20} 2120 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -400 0 0 {name=M2 W=36 L=20 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 -400 0 1 {name=l23 lab=vss}
T {6 units, 7.5 uA
base feed} 2280 -340 0 0 0.2 0.2 {}
C {lab_wire.sym} 2260 -700 0 0 {name=l24 lab=feed}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -1020 0 1 {name=M4 W=16 L=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 -1020 0 0 {name=l25 lab=vdd}
T {feeds base from vdd so the
ibias_det pin sits near 0.7 V} 1980 -930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -1020 0 0 {name=M3 W=16 L=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 -1020 0 1 {name=l26 lab=vdd}
T {feed mirror} 2280 -970 0 0 0.2 0.2 {}
C {lab_wire.sym} 800 -940 0 0 {name=l27 lab=base}
