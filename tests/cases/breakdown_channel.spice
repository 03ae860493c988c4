* ============================================================================
* breakdown_channel.spice   Channel with Msh and M3 for the breakdown's finder
* ============================================================================

.subckt tatgain rf_in rf_out iref trim4 trim3 trim2 trim1 trim0 vdd vddlna vss
xcore g src d1 lsh vg_shunt ibias2 vdd vss lna_core
xstage2 d1 d1 rf_out ibias2 vdd vss stage2
.ends tatgain

.subckt lna_core g src d1 lsh vg_shunt ibias2 vdd vss
X3 d1 g src vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40
X12 vss vg_shunt shunt_drain vss sky130_fd_pr__nfet_01v8 ad=16.5 pd=106.6 as=17.95 ps=117.18 w=100 l=0.15 nf=20
X20 lsh shunt_drain sky130_fd_pr__cap_mim_m3_1 l=23 w=23
.ends

.subckt stage2 in fb out ibias vdd vss
XC2 gate in sky130_fd_pr__cap_mim_m3_1 W=60 L=60 MF=1 m=1
XM4 ibias ibias net2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
XM9 drain gate net1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=300 nf=100
+ ad='int((nf+1)/2) * W/nf * 0.29' sa=0 sb=0 sd=0 mult=1 m=1
XR2 drain vdd vss sky130_fd_pr__res_high_po W=5.73 L=7.0 mult=1 m=1
XC3 drain out sky130_fd_pr__cap_mim_m3_1 W=90 L=90 MF=1 m=1
.ends
