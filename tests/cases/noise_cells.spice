* stages for the driver search of the noise bench
.subckt stage en in out line vdd vss
xp1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xp2 out en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn1 out in mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ as=0.58 ad=0.58
xn2 mid en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ; series with xn1
xcap out plate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsw plate en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xkeep plate en out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xvar line out line vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.23
xnext next out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
cw_out out vss 4f
.ends stage

.subckt railed in out vdd vss
xhead rail vss vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xsleep gated sleep vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xp out in rail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends railed
