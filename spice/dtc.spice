.subckt dtc in code0 code1 code2 code3 code4 early late vdd vss

* taps sit on the inverted midpoint of each buffer, so the nmos trees pass the
* timed edge falling, at full gate drive. code4 is used only by the last mux stage
* in the retime cell.
*
* each tree device has a pmos beside it for the rising trailing edge. through nmos
* alone the tree stops a threshold below vdd, and at ss, -40 C and 1.71 V that left
* the inverter below its trip point for about 8 ns, so divdel stayed high past the
* next code change.

* delay line
xtapn0 tap0 in vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp0 tap0 in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn0 link0 tap0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp0 link0 tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn1 tap1 link0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp1 tap1 link0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn1 link1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp1 link1 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn2 tap2 link1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp2 tap2 link1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn2 link2 tap2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp2 link2 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn3 tap3 link2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp3 tap3 link2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn3 link3 tap3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp3 link3 tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn4 tap4 link3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp4 tap4 link3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn4 link4 tap4 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp4 link4 tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn5 tap5 link4 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp5 tap5 link4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn5 link5 tap5 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp5 link5 tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn6 tap6 link5 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp6 tap6 link5 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn6 link6 tap6 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp6 link6 tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn7 tap7 link6 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp7 tap7 link6 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn7 link7 tap7 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp7 link7 tap7 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn8 tap8 link7 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp8 tap8 link7 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn8 link8 tap8 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp8 link8 tap8 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn9 tap9 link8 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp9 tap9 link8 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn9 link9 tap9 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp9 link9 tap9 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn10 tap10 link9 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp10 tap10 link9 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn10 link10 tap10 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp10 link10 tap10 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn11 tap11 link10 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp11 tap11 link10 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn11 link11 tap11 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp11 link11 tap11 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn12 tap12 link11 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp12 tap12 link11 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn12 link12 tap12 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp12 link12 tap12 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn13 tap13 link12 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp13 tap13 link12 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn13 link13 tap13 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp13 link13 tap13 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn14 tap14 link13 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp14 tap14 link13 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn14 link14 tap14 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp14 link14 tap14 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn15 tap15 link14 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp15 tap15 link14 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn15 link15 tap15 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp15 link15 tap15 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn16 tap16 link15 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp16 tap16 link15 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn16 link16 tap16 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp16 link16 tap16 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn17 tap17 link16 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp17 tap17 link16 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn17 link17 tap17 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp17 link17 tap17 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn18 tap18 link17 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp18 tap18 link17 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn18 link18 tap18 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp18 link18 tap18 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn19 tap19 link18 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp19 tap19 link18 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn19 link19 tap19 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp19 link19 tap19 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn20 tap20 link19 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp20 tap20 link19 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn20 link20 tap20 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp20 link20 tap20 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn21 tap21 link20 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp21 tap21 link20 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn21 link21 tap21 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp21 link21 tap21 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn22 tap22 link21 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp22 tap22 link21 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn22 link22 tap22 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp22 link22 tap22 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn23 tap23 link22 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp23 tap23 link22 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn23 link23 tap23 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp23 link23 tap23 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn24 tap24 link23 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp24 tap24 link23 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn24 link24 tap24 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp24 link24 tap24 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn25 tap25 link24 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp25 tap25 link24 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn25 link25 tap25 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp25 link25 tap25 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn26 tap26 link25 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp26 tap26 link25 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn26 link26 tap26 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp26 link26 tap26 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn27 tap27 link26 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp27 tap27 link26 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn27 link27 tap27 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp27 link27 tap27 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn28 tap28 link27 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp28 tap28 link27 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn28 link28 tap28 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp28 link28 tap28 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn29 tap29 link28 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp29 tap29 link28 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn29 link29 tap29 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp29 link29 tap29 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn30 tap30 link29 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp30 tap30 link29 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xlinkn30 link30 tap30 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step
xlinkp30 link30 tap30 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
xtapn31 tap31 link30 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; l sets half a step, 3x width swamps the tree load
xtapp31 tap31 link30 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal rise and fall
* a mim capacitor stands in for the gate of the missing next stage
xend tap31 vss sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9 ; trimmed for an even last step at tt

* select complements
xcodn0 code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, static
xcodp0 code0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; twice nmos, static
xcodn1 code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, static
xcodp1 code1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; twice nmos, static
xcodn2 code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, static
xcodp2 code2_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; twice nmos, static
xcodn3 code3_b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, static
xcodp3 code3_b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; twice nmos, static

* early tree
xearly0_0 tap0 code0_b early0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly0_0p tap0 code0 early0_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly0_1 tap1 code0 early0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly0_1p tap1 code0_b early0_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly0_2 tap2 code0_b early0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly0_2p tap2 code0 early0_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly0_3 tap3 code0 early0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly0_3p tap3 code0_b early0_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly0_4 tap4 code0_b early0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly0_4p tap4 code0 early0_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly0_5 tap5 code0 early0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly0_5p tap5 code0_b early0_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly0_6 tap6 code0_b early0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly0_6p tap6 code0 early0_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly0_7 tap7 code0 early0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly0_7p tap7 code0_b early0_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly0_8 tap8 code0_b early0_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly0_8p tap8 code0 early0_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly0_9 tap9 code0 early0_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly0_9p tap9 code0_b early0_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly0_10 tap10 code0_b early0_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly0_10p tap10 code0 early0_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly0_11 tap11 code0 early0_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly0_11p tap11 code0_b early0_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly0_12 tap12 code0_b early0_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly0_12p tap12 code0 early0_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly0_13 tap13 code0 early0_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly0_13p tap13 code0_b early0_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly0_14 tap14 code0_b early0_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly0_14p tap14 code0 early0_7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly0_15 tap15 code0 early0_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly0_15p tap15 code0_b early0_7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly1_0 early0_0 code1_b early1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly1_0p early0_0 code1 early1_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly1_1 early0_1 code1 early1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly1_1p early0_1 code1_b early1_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly1_2 early0_2 code1_b early1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly1_2p early0_2 code1 early1_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly1_3 early0_3 code1 early1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly1_3p early0_3 code1_b early1_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly1_4 early0_4 code1_b early1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly1_4p early0_4 code1 early1_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly1_5 early0_5 code1 early1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly1_5p early0_5 code1_b early1_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly1_6 early0_6 code1_b early1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly1_6p early0_6 code1 early1_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly1_7 early0_7 code1 early1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly1_7p early0_7 code1_b early1_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly2_0 early1_0 code2_b early2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly2_0p early1_0 code2 early2_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly2_1 early1_1 code2 early2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly2_1p early1_1 code2_b early2_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly2_2 early1_2 code2_b early2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly2_2p early1_2 code2 early2_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly2_3 early1_3 code2 early2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly2_3p early1_3 code2_b early2_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly3_0 early2_0 code3_b early_tree vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly3_0p early2_0 code3 early_tree vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearly3_1 early2_1 code3 early_tree vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xearly3_1p early2_1 code3_b early_tree vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xearlyn early early_tree vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; low trip point, sized for an nmos-only tree
xearlyp early early_tree vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 ; drives the mux and the wire
xearlykeep early_tree early vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak keeper, four tree devices override it

* late tree
xlate0_0 tap16 code0_b late0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate0_0p tap16 code0 late0_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate0_1 tap17 code0 late0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate0_1p tap17 code0_b late0_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate0_2 tap18 code0_b late0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate0_2p tap18 code0 late0_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate0_3 tap19 code0 late0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate0_3p tap19 code0_b late0_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate0_4 tap20 code0_b late0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate0_4p tap20 code0 late0_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate0_5 tap21 code0 late0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate0_5p tap21 code0_b late0_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate0_6 tap22 code0_b late0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate0_6p tap22 code0 late0_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate0_7 tap23 code0 late0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate0_7p tap23 code0_b late0_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate0_8 tap24 code0_b late0_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate0_8p tap24 code0 late0_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate0_9 tap25 code0 late0_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate0_9p tap25 code0_b late0_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate0_10 tap26 code0_b late0_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate0_10p tap26 code0 late0_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate0_11 tap27 code0 late0_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate0_11p tap27 code0_b late0_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate0_12 tap28 code0_b late0_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate0_12p tap28 code0 late0_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate0_13 tap29 code0 late0_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate0_13p tap29 code0_b late0_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate0_14 tap30 code0_b late0_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate0_14p tap30 code0 late0_7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate0_15 tap31 code0 late0_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate0_15p tap31 code0_b late0_7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate1_0 late0_0 code1_b late1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate1_0p late0_0 code1 late1_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate1_1 late0_1 code1 late1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate1_1p late0_1 code1_b late1_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate1_2 late0_2 code1_b late1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate1_2p late0_2 code1 late1_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate1_3 late0_3 code1 late1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate1_3p late0_3 code1_b late1_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate1_4 late0_4 code1_b late1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate1_4p late0_4 code1 late1_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate1_5 late0_5 code1 late1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate1_5p late0_5 code1_b late1_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate1_6 late0_6 code1_b late1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate1_6p late0_6 code1 late1_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate1_7 late0_7 code1 late1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate1_7p late0_7 code1_b late1_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate2_0 late1_0 code2_b late2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate2_0p late1_0 code2 late2_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate2_1 late1_1 code2 late2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate2_1p late1_1 code2_b late2_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate2_2 late1_2 code2_b late2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate2_2p late1_2 code2 late2_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate2_3 late1_3 code2 late2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate2_3p late1_3 code2_b late2_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate3_0 late2_0 code3_b late_tree vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate3_0p late2_0 code3 late_tree vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlate3_1 late2_1 code3 late_tree vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on the taps
xlate3_1p late2_1 code3_b late_tree vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, restores the trailing edge
xlaten late late_tree vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; low trip point, sized for an nmos-only tree
xlatep late late_tree vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 ; drives the mux and the wire
xlatekeep late_tree late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak keeper, four tree devices override it

* wires to the retime cell
cw_early early vss 5f ; wire estimate, 60 um
cw_late late vss 5f ; wire estimate, 60 um
.ends dtc
