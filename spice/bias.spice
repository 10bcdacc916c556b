.subckt bias en vbn vbp vdd vss

* enable
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, static load only
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; 2x for pmos mobility
xoffp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; parks vbp at vdd when off
xoffn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; parks vbn at vss when off

* beta-multiplier core, 25 uA a branch
xpa vbn pcore vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; wide, so pcore sits near 0.7 V and xn2 stays saturated
xpb pcore pcore vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; matches xpa
xn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; 50 uA/um, same density as the w=2 reference
xn2 pcore vbn rs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; k = 4
xr rs vss vss sky130_fd_pr__res_high_po_0p35 l=7 ; about 8 kohm, its positive tc evens out the corners

* vbp output branch
* the w=4 l=0.5 reference needs about 1.6 V of gate drive at 100 uA, so the sink
* below the diode works in triode with only 0.2 V across it
xmo vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; half the reference at 50 uA
xmi vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78 ; triode sink for 50 uA

* start-up
xsp st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; weak pull-up, about 2 uA
xsn st vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; overpowers xsp once vbn is up
xsd st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; holds st low when off
xsi pcore st vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; kicks the core pmos on

* decoupling
xcp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; about 0.15 pF against ring kickback
xcn vss vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; about 0.15 pF against ring kickback

* wires to the dco
cw_vbn vbn vss 20f ; wire estimate
cw_vbp vbp vss 20f ; wire estimate
.ends bias
