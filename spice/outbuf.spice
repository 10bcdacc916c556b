.subckt outbuf in out vdd vss

* taper of about 4.5 a stage from a buf_2 sized input
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, buf_2 input
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; buf_2 input
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 5.5 um with xp2, 5x stage 1
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; 1.75x the nmos
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; 25 um with xp3, 4.5x stage 2
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 1.8x the nmos
xn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=6 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; 30 um, fall near 100 ps into 0.5 pF
xp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=13 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; 78 um, 2.6x the nmos for equal edges

* wire to the pad
cw_out out vss 30f ; wire estimate
.ends outbuf
