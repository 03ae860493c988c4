v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
gain_shunt.sch   Triode shunt on the first-stage load
============================================================} 0 -480 0 0 0.4 0.4 {}
N 40 -300 200 -300 {}
N 200 -300 340 -300 {}
N 200 -240 340 -240 {}
N 340 -240 500 -240 {}
N 500 -240 900 -240 {}
N 500 -240 500 -190 {}
N 900 -240 900 -200 {}
N 40 -160 460 -160 {}
N 500 -160 500 -130 {}
N 500 -130 500 -80 {}
N 900 -140 900 -80 {}
N 880 -170 860 -170 {}
N 40 -80 500 -80 {}
N 500 -80 900 -80 {}
C {iopin.sym} 40 -300 0 1 {name=p1 lab=lsh}
C {ipin.sym} 40 -160 0 0 {name=p2 lab=vg_shunt}
C {iopin.sym} 40 -80 0 1 {name=p3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -270 0 0 {name=C1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -270 0 0 {name=C2 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
T {Cblk 2.1 pF, resonant with Lsh = 2 nH at 2.44 GHz} 190 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -170 0 0 {name=R1 W=0.69 L=39 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 -170 0 0 {name=l1 lab=vss}
T {Rdc 20 kohm, 100 times the on resistance of Msh, holds the drain at 0 V} 915 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -160 0 0 {name=M1 W=25 L=0.15 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Msh 5 x 5 um, 13 mS at 0.3 V or more overdrive in the -20 dBm state} 520 -125 0 0 0.2 0.2 {}
