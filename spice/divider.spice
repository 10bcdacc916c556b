.subckt divider in rst n0 n1 n2 n3 n4 slip slip_dir out vdd vss

* every flop is a positive-edge tspc with its logic folded into the first stage.
* all pmos are hvt because standard pmos leak enough at 125 C to flip a held
* dynamic node within a few nanoseconds.

* reset
xrstn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, static
xrstp rstb rst vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; 2x for pmos

* cell 0, toggle t0 (output t0b), held for a cycle while s0 is high
xt0p1 t0p t0b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; full-rate toggle loop
xt0p2 t0p s0b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; full-rate toggle loop
xt0p3 t0x in t0p vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; series with the data pair
xt0n1 t0x t0b t0a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; stack of 2
xt0n2 t0a s0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; stack of 2
xt0p4 t0r rst vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; blocks precharge in reset
xt0p5 t0y in t0r vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; precharge within half a cycle
xt0n3 t0y t0x t0m vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; fast fall limits the output dip
xt0n4 t0m in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; fast fall limits the output dip
xt0n5 t0y rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, parks t0 low
xt0p6 t0b t0y vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; drives t0 inverter and the loop
xt0n6 t0b in t0z vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; weaker than stage 2 against the dip
xt0n7 t0z t0y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; weaker than stage 2 against the dip
xt0in t0 t0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; clocks cell 1, about 20 fF
xt0ip t0 t0b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; clocks cell 1, about 20 fF

* down slip: t0b is floating while in is low, so this stack pulls it high
* without a fight. t0 then rises one dco cycle early. it acts only in the
* last cycle of the output pulse, the only low phase there with t0 high.
xk1 k1 in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; stack of 4 lifts t0b in 0.3 ns
xk2 k2 slip_dir k1 vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; stack of 4
xk3 k3 actb k2 vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; stack of 4
xk4 t0b outb k3 vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; stack of 4

* cell 0 swallow s0 (output s0b): t0 & (m1 & n0 | out & act & slip_dir)
* the second term is the up slip, sampled at the end of the output pulse.
xs0p1 s0p t0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; full-rate path
xs0p2 s0g m1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; stack of 2
xs0p3 s0g n0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; stack of 2
xs0p4 s0p out s0g vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; stack of 2
xs0p5 s0p act s0g vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; stack of 2
xs0p6 s0p slip_dir s0g vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; stack of 2
xs0p7 s0x in s0p vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; series with the network
xs0n1 s0x t0 s0a vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 ; stack of 4
xs0n2 s0a m1 s0c vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 ; stack of 3, late input
xs0n3 s0c n0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 ; stack of 3
xs0n4 s0a out s0d vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 ; stack of 4
xs0n5 s0d act s0e vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 ; stack of 4
xs0n6 s0e slip_dir vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 ; stack of 4
xs0p8 s0y in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; precharge within half a cycle
xs0n7 s0y s0x s0m vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; fast fall limits the output dip
xs0n8 s0m in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; fast fall limits the output dip
xs0p9 s0b s0y vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; one nand input of t0
xs0n9 s0b in s0z vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; weaker than stage 2
xs0n10 s0z s0y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; weaker than stage 2

* cell 1, toggle t1 clocked by t0, held while m1 & n1
xt1p1 t1g t1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; stack of 3
xt1p2 t1p m1 t1g vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; stack of 3
xt1p3 t1p n1 t1g vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; stack of 3
xt1p4 t1x t0 t1p vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; stack of 3
xt1n1 t1x t1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; half rate
xt1n2 t1x m1 t1a vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; half rate, stack of 2
xt1n3 t1a n1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; half rate, stack of 2
xt1p5 t1y t0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; precharge
xt1n4 t1y t1x t1m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; fast fall limits the output dip
xt1n5 t1m t0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; fast fall limits the output dip
xt1p6 t1 t1y vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; clocks cell 2 directly
xt1n6 t1 t0 t1z vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; weaker than stage 2
xt1n7 t1z t1y vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; weaker than stage 2
xt1n8 t1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, t0 is parked low in reset

* cell 1 modulus m1 (output m1b): t1 & m2
xm1p1 m1p t1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; half rate
xm1p2 m1p m2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; half rate
xm1p3 m1x t0 m1p vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; series with the pair
xm1n1 m1x t1 m1a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; stack of 2
xm1n2 m1a m2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; stack of 2
xm1p4 m1y t0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; precharge
xm1n3 m1y m1x m1m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; fast fall limits the output dip
xm1n4 m1m t0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; fast fall limits the output dip
xm1p5 m1b m1y vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 ; m1 inverter and stage loads
xm1n5 m1b t0 m1z vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; weaker than stage 2
xm1n6 m1z m1y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; weaker than stage 2
xm1p6 m1b rstb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, t0 is parked low in reset
xm1in m1 m1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; about 15 fF of gates
xm1ip m1 m1b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; about 15 fF of gates

* cell 2, toggle t2 clocked by t1, held while m2 & n2
xt2p1 t2g t2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; quarter rate, stack of 3
xt2p2 t2p m2 t2g vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; stack of 3
xt2p3 t2p n2 t2g vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; stack of 3
xt2p4 t2x t1 t2p vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; stack of 3
xt2n1 t2x t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xt2n2 t2x m2 t2a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; stack of 2
xt2n3 t2a n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; stack of 2
xt2p5 t2y t1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; precharge
xt2n4 t2y t2x t2m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; fast fall limits the output dip
xt2n5 t2m t1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; fast fall limits the output dip
xt2p6 t2 t2y vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; clocks cell 3 directly
xt2n6 t2 t1 t2z vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; weaker than stage 2
xt2n7 t2z t2y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; weaker than stage 2
xt2n8 t2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, t1 is parked low in reset
xt2in t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, one gate load
xt2ip t2b t2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; 2x for pmos

* cell 2 modulus m2: t2 & !(t3 & n4), held high below 8 (n3 = n4 = 0) so
* that cell 1 is the last cell and cell 2 stops. cell 3 is idle below 16.
xm2p1 m2g t2b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; stack of 3
xm2p2 m2p t3 m2g vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; stack of 3
xm2p3 m2p n4 m2g vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; stack of 3
xm2p4 m2h n3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; static, stack of 3
xm2p5 m2p n4 m2h vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; static, stack of 3
xm2p6 m2x t1 m2p vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; stack of 3
xm2n1 m2x t2b m2a vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; stack of 2
xm2n2 m2x t3 m2c vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; stack of 3
xm2n3 m2c n4 m2a vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; stack of 3
xm2n4 m2a n3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; static, stack of 3
xm2n5 m2a n4 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; static, stack of 3
xm2p7 m2y t1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; precharge
xm2n6 m2y m2x m2m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; fast fall limits the output dip
xm2n7 m2m t1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; fast fall limits the output dip
xm2p8 m2 m2y vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; two gate loads
xm2n8 m2 t1 m2z vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; weaker than stage 2
xm2n9 m2z m2y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; weaker than stage 2
xm2n10 m2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, t1 is parked low in reset

* cell 3, plain toggle t3 clocked by t2
xt3p1 t3p t3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; eighth rate
xt3p2 t3x t2 t3p vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; eighth rate
xt3n1 t3x t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xt3p3 t3y t2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; precharge
xt3n2 t3y t3x t3m vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; fast fall limits the output dip
xt3n3 t3m t2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; fast fall limits the output dip
xt3p4 t3 t3y vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; two gate loads
xt3n4 t3 t2 t3z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xt3n5 t3z t3y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xt3n6 t3 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, t2 is parked low in reset

* output flop: m1 retimed by in, so out rises one flop delay after an in edge
* and stays high for the two or three cycles of m1
xo1p1 o1p m1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; full rate
xo1p2 o1x in o1p vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; full rate
xo1n1 o1x m1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; full rate
xo1p3 o1y in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; precharge within half a cycle
xo1n2 o1y o1x o1m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; fast fall limits the output dip
xo1n3 o1m in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; fast fall limits the output dip
xo1p4 outb o1y vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; about 12 fF: out inverter, kill, q2 and q3
xo1n4 outb in o1z vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; sets the timing edge
xo1n5 o1z o1y vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; sets the timing edge
xoin out outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; dtc input, wire and s0
xoip out outb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; rising edge into about 15 fF

* synchroniser clocks. in reset the three flops run on in, so q2 and q3
* both take the level of slip and act is low at release, whatever slip is.
xsync1p1 sync1_p m1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; aoi, stack of 2
xsync1p2 sync1_p rstb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; aoi, stack of 2
xsync1p3 sync1_clk_b in sync1_p vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; aoi, stack of 2
xsync1p4 sync1_clk_b rst sync1_p vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; aoi, stack of 2
xsync1n1 sync1_clk_b m1 sync1_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, stack of 2
xsync1n2 sync1_a rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, stack of 2
xsync1n3 sync1_clk_b in sync1_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, stack of 2
xsync1n4 sync1_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, stack of 2
xsync1in sync1_clk sync1_clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; four flop gates
xsync1ip sync1_clk sync1_clk_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.28 l=0.15 as=0.371 ad=0.371 ps=3.14 pd=3.14 ; 2x for pmos
xsync2p1 sync2_p outb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; aoi, stack of 2
xsync2p2 sync2_p rstb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; aoi, stack of 2
xsync2p3 sync2_clk_b in sync2_p vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; aoi, stack of 2
xsync2p4 sync2_clk_b rst sync2_p vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; aoi, stack of 2
xsync2n1 sync2_clk_b outb sync2_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, stack of 2
xsync2n2 sync2_a rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, stack of 2
xsync2n3 sync2_clk_b in sync2_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, stack of 2
xsync2n4 sync2_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, stack of 2
xsync2in sync2_clk sync2_clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; eight flop gates
xsync2ip sync2_clk sync2_clk_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.28 l=0.15 as=0.371 ad=0.371 ps=3.14 pd=3.14 ; 2x for pmos

* slip synchroniser. q1 samples slip as m1 rises, q2 and q3 sample as the
* output pulse ends, two or three cycles later. act then holds for exactly
* one output cycle and is steady at both slip instants.
xq1p1 q1p slip vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; output rate
xq1p2 q1x sync1_clk q1p vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; output rate
xq1n1 q1x slip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xq1p3 q1y sync1_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; precharge
xq1n2 q1y q1x q1m vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; fast fall limits the output dip
xq1n3 q1m sync1_clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; fast fall limits the output dip
xq1p4 q1b q1y vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; one gate load
xq1n4 q1b sync1_clk q1z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xq1n5 q1z q1y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min

* q2 and q3 hold their stage 2 node through a long clock-high phase, so a
* weak pmos keeps it high while the output is low
xq2p1 q2p q1b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; output rate
xq2p2 q2x sync2_clk q2p vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; output rate
xq2n1 q2x q1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xq2p3 q2y sync2_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; precharge
xq2n2 q2y q2x q2m vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; beats the keeper
xq2n3 q2m sync2_clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; beats the keeper
xq2p4 q2 q2y vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; two gate loads
xq2n4 q2 sync2_clk q2z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xq2n5 q2z q2y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xq2k q2y q2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; weak keeper, long channel
xq3p1 q3p q2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; output rate
xq3p2 q3x sync2_clk q3p vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; output rate
xq3n1 q3x q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xq3p3 q3y sync2_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; precharge
xq3n2 q3y q3x q3m vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; beats the keeper
xq3n3 q3m sync2_clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; beats the keeper
xq3p4 q3b q3y vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; one gate load
xq3n4 q3b sync2_clk q3z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xq3n5 q3z q3y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xq3k q3y q3b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; weak keeper, long channel

* act = q2 xor q3, buffered so the pass-gate xor sees driven inputs
xb2n q2b q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, static
xb2p q2b q2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; 2x for pmos
xb3n q3 q3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, static
xb3p q3 q3b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; 2x for pmos
xxan q2n q2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, static
xxap q2n q2b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; 2x for pmos
xxtn actb q2n q3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min pass gate
xxtp actb q2b q3 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min pass gate
xxip actb q3 q2b vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; inverts q3 when q2b is high
xxin actb q3 q2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; inverts q3 when q2b is high
xain act actb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, static
xaip act actb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; 2x for pmos

* wire estimates on the nets that leave the block
cw_out out vss 10f ; wire estimate, to the dtc
cw_in in vss 5f ; wire estimate, dco clock tap
cw_rst rst vss 3f ; wire estimate, from the logic
cw_n0 n0 vss 3f ; wire estimate, from the logic
cw_n1 n1 vss 3f ; wire estimate, from the logic
cw_n2 n2 vss 3f ; wire estimate, from the logic
cw_n3 n3 vss 3f ; wire estimate, from the logic
cw_n4 n4 vss 3f ; wire estimate, from the logic
cw_slip slip vss 3f ; wire estimate, from the logic
cw_dir slip_dir vss 3f ; wire estimate, from the logic
.ends divider
