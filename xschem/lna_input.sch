v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
lna_input.sch   Inductively degenerated cascode input stage
============================================================} 0 -700 0 0 0.4 0.4 {}
T {Iq of 5 mA comes from the trim mirror through Rb, with M1:MB = 10:1} 0 -600 0 0 0.25 0.25 {}
N 40 -260 160 -260 {}
N 160 -260 300 -260 {}
N 300 -260 440 -260 {}
N 440 -260 580 -260 {}
N 160 -200 300 -200 {}
N 300 -200 440 -200 {}
N 440 -200 580 -200 {}
N 580 -200 740 -200 {}
N 740 -200 920 -200 {}
N 920 -200 1180 -200 {}
N 740 -200 740 -180 {}
N 740 -120 740 -60 {}
N 40 -60 740 -60 {}
N 720 -150 700 -150 {}
N 920 -140 920 -100 {}
N 920 -100 1220 -100 {}
N 1220 -100 1380 -100 {}
N 1220 -170 1220 -100 {}
N 1220 -200 1290 -200 {}
N 1220 -370 1220 -300 {}
N 1220 -300 1220 -230 {}
N 1220 -400 1290 -400 {}
N 1220 -430 1220 -500 {}
N 1220 -500 1380 -500 {}
N 40 -400 300 -400 {}
N 300 -400 440 -400 {}
N 440 -400 1180 -400 {}
N 300 -340 300 -320 {}
N 440 -340 440 -320 {}
N 40 -320 300 -320 {}
N 300 -320 440 -320 {}
C {ipin.sym} 40 -260 0 0 {name=p1 lab=g}
C {iopin.sym} 1380 -100 0 0 {name=p2 lab=src}
C {opin.sym} 1380 -500 0 0 {name=p3 lab=d1}
C {ipin.sym} 40 -60 0 0 {name=p4 lab=vb}
C {ipin.sym} 40 -400 0 0 {name=p5 lab=vcas}
C {iopin.sym} 40 -320 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -230 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -230 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -230 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -230 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {Cdc 4 x 1 pF, 16 ohm at 2.44 GHz} 150 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -170 0 0 {name=C5 model=cap_mim_m3_1 W=12.8 L=12.8 MF=1 spiceprefix=X}
T {Cex 0.34 pF, less the drawn gate wiring, so Lg stays near 7.5 nH} 935 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 740 -150 2 1 {name=R1 W=0.69 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -150 0 0 {name=l1 lab=vss}
T {Rb 10 kohm, noise under 0.2 dB, gate pole near 5 MHz} 760 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M1 W=200 L=0.15 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1290 -200 0 1 {name=l2 lab=vss}
T {M1 40 x 5 um, 49 mS at 5 mA, Re(Zin) = gm Ls / Ct} 1250 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=M2 W=200 L=0.15 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1290 -400 0 1 {name=l3 lab=vss}
C {lab_wire.sym} 1220 -300 0 0 {name=l4 lab=mid}
T {M2 as M1, so MBc:M2 = 1:10 keeps VDS(M1) = VDS(MB)} 1250 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -370 0 0 {name=C6 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -370 0 0 {name=C7 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {2 pF holds the cascode gate at RF ground} 290 -450 0 0 0.2 0.2 {}
