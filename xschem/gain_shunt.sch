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
N 500 -240 500 -210 {}
N 500 -150 500 -130 {}
N 900 -240 900 -200 {}
N 40 -100 460 -100 {}
N 500 -100 500 -70 {}
N 500 -70 500 -40 {}
N 880 -170 860 -170 {}
N 40 -40 500 -40 {}
N 500 -40 900 -40 {}
N 900 -140 900 -40 {}
C {iopin.sym} 40 -300 0 1 {name=p1 lab=lsh}
C {ipin.sym} 40 -100 0 0 {name=p2 lab=vg_shunt}
C {iopin.sym} 40 -40 0 1 {name=p3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -270 0 0 {name=C1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -270 0 0 {name=C2 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
T {Cblk 2.1 pF, resonant with Lsh = 2 nH at 2.44 GHz} 190 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -170 0 0 {name=R1 W=0.69 L=39 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 -170 0 0 {name=l1 lab=vss}
T {Rdc 20 kohm, far above the shunt's on resistance, holds the bottom plate at 0 V} 915 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 500 -180 0 0 {name=R2 W=20 L=6.2 model=res_generic_po spiceprefix=X mult=1}
T {Rlin 15 ohm, takes part of d1's swing off Msh, 20 um wide for 5 mA rms} 110 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -100 0 0 {name=M1 W=50 L=0.15 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Msh 10 x 5 um, about 30 mS at 0.4 V or more overdrive in the -20 dBm state} 520 -65 0 0 0.2 0.2 {}
