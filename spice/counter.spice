.subckt counter in win clr cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 cnt10 cnt11 vdd vss

* synchroniser, two falling-edge tspc flops on in
* each flop inverts, so s1 is win inverted and en is win
* a slow precharge of y keeps the rising edge of in from pulling en up through p4 and p5
xp1_s1 x_s1 win vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, hvt against leakage
xn2_s1 x_s1 in a_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xn1_s1 a_s1 win vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xp3_s1 b_s1 in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; 2x for the pmos stack
xp2_s1 y_s1 x_s1 b_s1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; 2x for the pmos stack
xn3_s1 y_s1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; long, so y falls after p5 is off
xp4_s1 e_s1 y_s1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; 2x for the pmos stack
xp5_s1 s1 in e_s1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; 2x for the pmos stack
xn4_s1 s1 y_s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min

* second flop, sized as the first
xp1_s2 x_s2 s1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xn2_s2 x_s2 in a_s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xn1_s2 a_s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp3_s2 b_s2 in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xp2_s2 y_s2 x_s2 b_s2 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xn3_s2 y_s2 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp4_s2 e_s2 y_s2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xp5_s2 en in e_s2 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xn4_s2 en y_s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* clock gate
* en changes only while in is low, so the gate never passes a cut pulse
xpg1 gclkb in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; 2x, matches the nmos stack
xpg2 gclkb en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; 2x, matches the nmos stack
xng1 gclkb en ng vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; 2x for the stack
xng2 ng in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; 2x for the stack
xpg3 gclk gclkb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 ; 3x, drives the bit 0 clock
xng3 gclk gclkb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; 1.5x, drives the bit 0 clock

* clear
xpc clrb clr vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xnc clrb clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min

* bit 0
* q0 holds the bit inverted and an inverter drives the bus and the bit 1 clock,
* because no tspc output stage can slew the bus wire within half a cycle at 1.9 GHz
xp1_0 x0 q0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xn2_0 x0 gclk a0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xn1_0 a0 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xpr_0 x0 clrb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, clear sets q0
xp3_0 b0 gclk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; 2x for the pmos stack
xp2_0 y0 x0 b0 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; 2x for the pmos stack, short for 1.9 GHz
xn3_0 y0 gclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xnr_0 y0 clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, clear sets q0
xp4_0 e0 y0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; 2x for the pmos stack
xp5_0 q0 gclk e0 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; 2x for the pmos stack
xn4_0 q0 y0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xpo_0 cnt0 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; bus wire and bit 1 clock at 1.9 GHz
xno_0 cnt0 q0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bus wire and bit 1 clock at 1.9 GHz

* bits 1 to 11, falling-edge tspc toggles, each clocked by the bit below
* the clock nmos sits next to x and the clock pmos at the rail, so no stack node
* shares charge into a floating x or y while the count is held
* y floats low through a long idle clock phase when the bit is 1, so p2 of bits 2 to 11
* is drawn at l = 0.35, which cuts its leakage into y some hundred times at 125 C
* a 0 floats under a high clock, so p5 is drawn at l = 0.25 for the same reason,
* because a leaking output would reach the next stage as a slow clock edge
* clr pulls x low, so each stage settles at 0 once its clock is low
* bit 1
xp1_1 x1 cnt1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xn2_1 x1 cnt0 a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xn1_1 a1 cnt1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xnr_1 x1 clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, overpowers p1 during clear
xp3_1 b1 cnt0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 ; 3x for the pmos stack and the output gates
xp2_1 y1 x1 b1 vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 ; 3x for the stack, short for speed, xp4_1 holds the bit
xn3_1 y1 cnt0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xp4_1 e1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; low vt, its leakage is held off by n4
xp5_1 cnt1 cnt0 e1 vdd sky130_fd_pr__pfet_01v8_hvt w=3.5 l=0.25 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; long hvt holds a low output through a long high clock
xn4_1 cnt1 y1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bus wire within one clock phase

* bit 2
xp1_2 x2 cnt2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xn2_2 x2 cnt1 a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xn1_2 a2 cnt2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xnr_2 x2 clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, overpowers p1 during clear
xp3_2 b2 cnt1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; 2x for the pmos stack and the output gates
xp2_2 y2 x2 b2 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; 2x for the stack, long against leakage
xn3_2 y2 cnt1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xp4_2 e2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 ; low vt, its leakage is held off by n4
xp5_2 cnt2 cnt1 e2 vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.25 as=0.487 ad=0.487 ps=3.94 pd=3.94 ; long hvt holds a low output through a long high clock
xn4_2 cnt2 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 ; bus wire within one clock phase

* bit 3, sized as bit 2
xp1_3 x3 cnt3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xn2_3 x3 cnt2 a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xn1_3 a3 cnt3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xnr_3 x3 clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp3_3 b3 cnt2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xp2_3 y3 x3 b3 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 as=0.244 ad=0.244 ps=2.26 pd=2.26
xn3_3 y3 cnt2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp4_3 e3 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1
xp5_3 cnt3 cnt2 e3 vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.25 as=0.487 ad=0.487 ps=3.94 pd=3.94
xn4_3 cnt3 y3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86

* bit 4
xp1_4 x4 cnt4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xn2_4 x4 cnt3 a4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xn1_4 a4 cnt4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xnr_4 x4 clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min, overpowers p1 during clear
xp3_4 b4 cnt3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; 2x for the pmos stack and the output gates
xp2_4 y4 x4 b4 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; 2x for the stack, long against leakage
xn3_4 y4 cnt3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min
xp4_4 e4 y4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; 2x for the pmos stack
xp5_4 cnt4 cnt3 e4 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26 ; long hvt holds a low output through a long high clock
xn4_4 cnt4 y4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; min

* bit 5, sized as bit 4
xp1_5 x5 cnt5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xn2_5 x5 cnt4 a5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xn1_5 a5 cnt5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xnr_5 x5 clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp3_5 b5 cnt4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xp2_5 y5 x5 b5 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 as=0.244 ad=0.244 ps=2.26 pd=2.26
xn3_5 y5 cnt4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp4_5 e5 y5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xp5_5 cnt5 cnt4 e5 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26
xn4_5 cnt5 y5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* bit 6, sized as bit 4
xp1_6 x6 cnt6 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xn2_6 x6 cnt5 a6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xn1_6 a6 cnt6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xnr_6 x6 clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp3_6 b6 cnt5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xp2_6 y6 x6 b6 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 as=0.244 ad=0.244 ps=2.26 pd=2.26
xn3_6 y6 cnt5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp4_6 e6 y6 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xp5_6 cnt6 cnt5 e6 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26
xn4_6 cnt6 y6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* bit 7, sized as bit 4
xp1_7 x7 cnt7 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xn2_7 x7 cnt6 a7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xn1_7 a7 cnt7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xnr_7 x7 clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp3_7 b7 cnt6 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xp2_7 y7 x7 b7 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 as=0.244 ad=0.244 ps=2.26 pd=2.26
xn3_7 y7 cnt6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp4_7 e7 y7 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xp5_7 cnt7 cnt6 e7 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26
xn4_7 cnt7 y7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* bit 8, sized as bit 4
xp1_8 x8 cnt8 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xn2_8 x8 cnt7 a8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xn1_8 a8 cnt8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xnr_8 x8 clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp3_8 b8 cnt7 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xp2_8 y8 x8 b8 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 as=0.244 ad=0.244 ps=2.26 pd=2.26
xn3_8 y8 cnt7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp4_8 e8 y8 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xp5_8 cnt8 cnt7 e8 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26
xn4_8 cnt8 y8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* bit 9, sized as bit 4
xp1_9 x9 cnt9 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xn2_9 x9 cnt8 a9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xn1_9 a9 cnt9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xnr_9 x9 clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp3_9 b9 cnt8 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xp2_9 y9 x9 b9 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 as=0.244 ad=0.244 ps=2.26 pd=2.26
xn3_9 y9 cnt8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp4_9 e9 y9 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xp5_9 cnt9 cnt8 e9 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26
xn4_9 cnt9 y9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* bit 10, sized as bit 4
xp1_10 x10 cnt10 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xn2_10 x10 cnt9 a10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xn1_10 a10 cnt10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xnr_10 x10 clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp3_10 b10 cnt9 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xp2_10 y10 x10 b10 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 as=0.244 ad=0.244 ps=2.26 pd=2.26
xn3_10 y10 cnt9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp4_10 e10 y10 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xp5_10 cnt10 cnt9 e10 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26
xn4_10 cnt10 y10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* bit 11, sized as bit 4
xp1_11 x11 cnt11 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xn2_11 x11 cnt10 a11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xn1_11 a11 cnt11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xnr_11 x11 clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp3_11 b11 cnt10 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xp2_11 y11 x11 b11 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 as=0.244 ad=0.244 ps=2.26 pd=2.26
xn3_11 y11 cnt10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp4_11 e11 y11 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xp5_11 cnt11 cnt10 e11 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26
xn4_11 cnt11 y11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* bus to the logic
cw_cnt0 cnt0 vss 20f ; wire estimate
cw_cnt1 cnt1 vss 20f ; wire estimate
cw_cnt2 cnt2 vss 20f ; wire estimate
cw_cnt3 cnt3 vss 20f ; wire estimate
cw_cnt4 cnt4 vss 20f ; wire estimate
cw_cnt5 cnt5 vss 20f ; wire estimate
cw_cnt6 cnt6 vss 20f ; wire estimate
cw_cnt7 cnt7 vss 20f ; wire estimate
cw_cnt8 cnt8 vss 20f ; wire estimate
cw_cnt9 cnt9 vss 20f ; wire estimate
cw_cnt10 cnt10 vss 20f ; wire estimate
cw_cnt11 cnt11 vss 20f ; wire estimate
.ends counter
