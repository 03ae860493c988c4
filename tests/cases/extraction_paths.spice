* ============================================================================
* extraction_paths.spice   Two M1 and two Msh fingers with their wiring
* ============================================================================
.subckt lna_core g src lsh vg_shunt vss
X1 g__t0 gate__t0 sky130_fd_pr__cap_mim_m3_1 l=22 w=22
R1 gate__t0 gate__n1 2
R2 gate__n1 gate__t1 100
R3 gate__n1 gate__t2 100
X2 mid gate__t1 src__t1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X3 src__t2 gate__t2 mid vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
R4 src src__t1 1
R5 src src__t2 1
X4 lsh shunt__t0 sky130_fd_pr__cap_mim_m3_1 l=23 w=23
R6 shunt__t0 shunt__t1 3
R7 shunt__t0 shunt__t2 6
X5 shunt__t1 vg_shunt vss__t1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X6 vss__t2 vg_shunt shunt__t2 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
R8 vss vss__n1 0.5
R9 vss__n1 vss__t1 4
R10 vss__n1 vss__t2 4
.ends
