* stage, in the form of a flat capacitance-only extraction
.subckt stage en in out line vdd vss
X0 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 out en vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X2 out in net_1p2_0p4 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 net_1p2_0p4 en vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X4 out plate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X5 plate en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 plate en out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 line out line vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.23
X8 next out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 net_1p2_0p4 vss 0.312
Cw1 out vss 4.27
Cw2 in out 0.051
Cw3 plate vss 0.8
Cw4 net_3p1_2p0 vss 0.02
Rfloat0 net_3p1_2p0 0 1e15
.ends stage
