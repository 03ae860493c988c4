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
X4 lsh plate__t0 sky130_fd_pr__cap_mim_m3_1 l=23 w=23
X7 lsh plate sky130_fd_pr__cap_mim_m3_1 l=23 w=23
R6 plate__t0 plate__n1 4
R7 plate plate__n1 4
R11 plate__n1 plate__t1 12
X8 plate__t1 drain__t0 sky130_fd_pr__res_generic_po w=20 l=6.2
R12 drain__t0 drain__n1 1
R13 drain__n1 drain__t1 3
R14 drain__n1 drain__t2 6
X5 drain__t1 vg_shunt vss__t1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X6 vss__t2 vg_shunt drain__t2 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
R8 vss vss__n1 0.5
R9 vss__n1 vss__t1 4
R10 vss__n1 vss__t2 4
.ends
