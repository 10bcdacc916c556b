.subckt retime_cell early late sel clk_b helper_en fb din vdd vss

* last mux stage
xseln sel_b sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, static
xselp sel_b sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; twice nmos, static
xmuxen early sel_b mux vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; low on-resistance for a short fixed delay
xmuxep early sel mux vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; passes the rising edge
xmuxln late sel mux vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; same as the early branch
xmuxlp late sel_b mux vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; same as the early branch
xbuf1n divdel_b mux vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xbuf1p divdel_b mux vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; twice nmos
xbuf2n divdel divdel_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; two flop inputs and the fixed delay
xbuf2p divdel divdel_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; twice nmos

* local clocks and helper enable
xretimeckn retime_clk_n clk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; four clocked gates and the next inverter
xretimeckp retime_clk_n clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; twice nmos
xretimecbn retime_clk retime_clk_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; four clocked gates
xretimecbp retime_clk retime_clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; twice nmos
xh1ckn h1_clk_n clk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as the retiming flop
xh1ckp h1_clk_n clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; same as the retiming flop
xh1cbn h1_clk h1_clk_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as the retiming flop
xh1cbp h1_clk h1_clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; same as the retiming flop
xhelpn helper_b helper_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, static
xhelpp helper_b helper_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; twice nmos, static

* retiming flop, static master-slave on the rising edge of clk_b
xrhead retime_rail vss vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; always on, matches the switched h1 header
xretimemi1 retime_mi1 divdel retime_rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; stacked pair, twice nmos
xretimemi2 retime_mb retime_clk retime_mi1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; stacked pair, twice nmos
xretimemi3 retime_mb retime_clk_n retime_mi2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on divdel
xretimemi4 retime_mi2 divdel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, least load on divdel
xretimemln retime_m retime_mb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; lvt, gain at mid rail sets the time constant
xretimemlp retime_m retime_mb retime_rail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; equal to nmos, pmos adds more load than gain
xretimemf1 retime_mf1 retime_clk_n retime_rail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; wide clock device, keeps the stack strong
xretimemf2 retime_mb retime_m retime_mf1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; data device at the latch node, least load
xretimemf3 retime_mb retime_m retime_mf2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; lvt, data device at the latch node
xretimemf4 retime_mf2 retime_clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; wide clock device, keeps the stack strong

xretimesi1 retime_si1 retime_m retime_rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; stacked pair, twice nmos
xretimesi2 retime_sb retime_clk_n retime_si1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; stacked pair, twice nmos
xretimesi3 retime_sb retime_clk retime_si2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xretimesi4 retime_si2 retime_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xretimesln retime_s retime_sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, feedback only
xretimeslp retime_s retime_sb retime_rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; twice nmos
xretimesf1 retime_sf1 retime_s retime_rail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak feedback, holds while the master samples
xretimesf2 retime_sb retime_clk retime_sf1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak feedback
xretimesf3 retime_sb retime_clk_n retime_sf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak feedback
xretimesf4 retime_sf2 retime_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak feedback
xretimedn fb retime_sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; three tdc inputs and the wire
xretimedp fb retime_sb retime_rail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; twice nmos

* helper h1
* h1 is switched off at its rail only. its clock inverters above stay on, so
* clk_b and divdel keep the same load with the helpers off.
xh1head h1_rail helper_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; same as the retiming header
xh1drain h1_rail helper_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, grounds the idle rail
xh1mi1 h1_mi1 divdel h1_rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; same as the retiming flop
xh1mi2 h1_mb h1_clk h1_mi1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; same as the retiming flop
xh1mi3 h1_mb h1_clk_n h1_mi2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; same as the retiming flop
xh1mi4 h1_mi2 divdel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; same as the retiming flop
xh1mln h1_m h1_mb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as the retiming flop
xh1mlp h1_m h1_mb h1_rail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as the retiming flop
xh1mf1 h1_mf1 h1_clk_n h1_rail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; same as the retiming flop
xh1mf2 h1_mb h1_m h1_mf1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as the retiming flop
xh1mf3 h1_mb h1_m h1_mf2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as the retiming flop
xh1mf4 h1_mf2 h1_clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; same as the retiming flop

xh1si1 h1_si1 h1_m h1_rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; same as the retiming flop
xh1si2 h1_sb h1_clk_n h1_si1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; same as the retiming flop
xh1si3 h1_sb h1_clk h1_si2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; same as the retiming flop
xh1si4 h1_si2 h1_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; same as the retiming flop
xh1sln h1_s h1_sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; same as the retiming flop
xh1slp h1_s h1_sb h1_rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; same as the retiming flop
xh1sf1 h1_sf1 h1_s h1_rail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; same as the retiming flop
xh1sf2 h1_sb h1_clk h1_sf1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; same as the retiming flop
xh1sf3 h1_sb h1_clk_n h1_sf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; same as the retiming flop
xh1sf4 h1_sf2 h1_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; same as the retiming flop
xh1dn h1q h1_sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as the retiming flop
xh1dp h1q h1_sb h1_rail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; same as the retiming flop
xh1loadn vss h1q vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 as=0.5655 ad=0.5655 ps=4.48 pd=4.48 ; gates of three tdc inputs, so h1q carries the fb load
xh1loadp vdd h1q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; gates of three tdc inputs
xh1wire h1q vss sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9 ; the fb wire less the h2 input

* fixed delay
xh2head h2_rail helper_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; light load, toggles at the reference rate
xh2drain h2_rail helper_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, grounds the idle rail
xtau0n tau0 divdel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long l tracks the line step, sets the window
xtau0p tau0 divdel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; always on, so divdel keeps its load with the helpers off
xtau1n tau1 tau0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long l tracks the line step, sets the window
xtau1p tau1 tau0 h2_rail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; equal rise and fall
xtau2n tau2 tau1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long l tracks the line step, sets the window
xtau2p tau2 tau1 h2_rail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; equal rise and fall
xtau3n tau3 tau2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long l tracks the line step, sets the window
xtau3p tau3 tau2 h2_rail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; equal rise and fall
xck2nn ck2_n tau3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, sharpens the clock
xck2np ck2_n tau3 h2_rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; twice nmos
xck2n ck2 ck2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xck2p ck2 ck2_n h2_rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; twice nmos

* helper h2
xh2mi1 h2_mi1 h1q h2_rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; stacked pair, twice nmos
xh2mi2 h2_mb ck2 h2_mi1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; stacked pair, twice nmos
xh2mi3 h2_mb ck2_n h2_mi2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, light load on h1q
xh2mi4 h2_mi2 h1q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, light load on h1q
xh2mln h2_m h2_mb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 ; static, holds din for a reference cycle
xh2mlp h2_m h2_mb h2_rail vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 as=0.3712 ad=0.3712 ps=3.14 pd=3.14 ; twice nmos
xh2mf1 h2_mf1 h2_m h2_rail vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 as=0.3712 ad=0.3712 ps=3.14 pd=3.14 ; feedback, closes on the clock edge
xh2mf2 h2_mb ck2_n h2_mf1 vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 as=0.3712 ad=0.3712 ps=3.14 pd=3.14 ; feedback
xh2mf3 h2_mb ck2 h2_mf2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 ; feedback
xh2mf4 h2_mf2 h2_m vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 ; feedback

xh2si1 h2_si1 h2_m h2_rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; stacked pair, twice nmos
xh2si2 h2_sb ck2_n h2_si1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; stacked pair, twice nmos
xh2si3 h2_sb ck2 h2_si2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xh2si4 h2_si2 h2_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xh2sln h2_s h2_sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, feedback only
xh2slp h2_s h2_sb h2_rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; twice nmos
xh2sf1 h2_sf1 h2_s h2_rail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak feedback, holds while the master samples
xh2sf2 h2_sb ck2 h2_sf1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak feedback
xh2sf3 h2_sb ck2_n h2_sf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak feedback
xh2sf4 h2_sf2 h2_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak feedback
xh2dn din h2_sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; one synchroniser input
xh2dp din h2_sb h2_rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; twice nmos
xdinoff din helper_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; holds din low while the helpers are off
.ends retime_cell
