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
xbuf2n divdel divdel_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; two flops and the fixed delay
xbuf2p divdel divdel_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; twice nmos

* local clock and helper enable
xclkn clk_n clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 ; four clocked gates in two flops
xclkp clk_n clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 as=0.3712 ad=0.3712 ps=3.14 pd=3.14 ; twice nmos
xhelpn helper_b helper_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, static
xhelpp helper_b helper_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; twice nmos, static

* the c2mos flops do not regenerate. calibration keeps divdel a quarter period
* from the sampling edge of the retiming flop, and h1 reaches din through h2 and
* two synchronisers.

* retiming flop
xrhead retime_rail vss vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; always on, wide for the fb driver surge
xretimem1 retime_m1 divdel retime_rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; stacked pair, twice nmos
xretimem2 retime_master clk_b retime_m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; stacked pair, twice nmos
xretimem3 retime_master clk_n retime_m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xretimem4 retime_m2 divdel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xretimes1 retime_s1 retime_master retime_rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; stacked pair, twice nmos
xretimes2 retime_slave clk_n retime_s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; stacked pair, twice nmos
xretimes3 retime_slave clk_b retime_s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xretimes4 retime_s2 retime_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xretimeon retime_out_b retime_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, light load on the slave node
xretimeop retime_out_b retime_slave retime_rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; twice nmos
xretimedn fb retime_out_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; three tdc inputs and the wire
xretimedp fb retime_out_b retime_rail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; twice nmos

* helper h1
* h1 shares clk_n and divdel with the retiming flop, so both sample at one point.
* the helpers are switched off at their rails only, so clk_b and divdel keep
* the same gate load.
xh1head h1_rail helper_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; same as the retiming header
xh1drain h1_rail helper_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, grounds the idle rail
xh1m1 h1_m1 divdel h1_rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; same as the retiming flop
xh1m2 h1_master clk_b h1_m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; same as the retiming flop
xh1m3 h1_master clk_n h1_m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; same as the retiming flop
xh1m4 h1_m2 divdel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; same as the retiming flop
xh1s1 h1_s1 h1_master h1_rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; same as the retiming flop
xh1s2 h1_slave clk_n h1_s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; same as the retiming flop
xh1s3 h1_slave clk_b h1_s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; same as the retiming flop
xh1s4 h1_s2 h1_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; same as the retiming flop
xh1on h1_out_b h1_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; same as the retiming flop
xh1op h1_out_b h1_slave h1_rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; same as the retiming flop
xh1dn h1q h1_out_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; copy of the fb driver
xh1dp h1q h1_out_b h1_rail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; copy of the fb driver

* fixed delay
xh2head h2_rail helper_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; light load, toggles at the reference rate
xh2drain h2_rail helper_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, grounds the idle rail
xtau0n tau0 divdel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long l tracks the line step, sets the window
xtau0p tau0 divdel h2_rail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; equal rise and fall
xtau1n tau1 tau0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long l tracks the line step, sets the window
xtau1p tau1 tau0 h2_rail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; equal rise and fall
xtau2n tau2 tau1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long l tracks the line step, sets the window
xtau2p tau2 tau1 h2_rail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; equal rise and fall
xtau3n tau3 tau2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long l tracks the line step, sets the window
xtau3p tau3 tau2 h2_rail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; equal rise and fall
xck2nn ck2_n tau3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, sharpens the clock
xck2np ck2_n tau3 h2_rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; twice nmos
xck2n ck2 ck2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xck2p ck2 ck2_n h2_rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; twice nmos

* helper h2
xh2m1 h2_m1 h1q h2_rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; stacked pair, twice nmos
xh2m2 h2_master ck2 h2_m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; stacked pair, twice nmos
xh2m3 h2_master ck2_n h2_m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xh2m4 h2_m2 h1q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xh2s1 h2_s1 h2_master h2_rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; stacked pair, twice nmos
xh2s2 h2_slave ck2_n h2_s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; stacked pair, twice nmos
xh2s3 h2_slave ck2 h2_s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xh2s4 h2_s2 h2_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xh2on din_b h2_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, light load on the slave node
xh2op din_b h2_slave h2_rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; twice nmos
xh2dn din din_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; one synchroniser input
xh2dp din din_b h2_rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; twice nmos
xdinoff din helper_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; holds din low while the helpers are off

* wires leaving the cell
cw_fb fb vss 10f ; wire estimate, 100 um to the tdc
cw_din din vss 15f ; wire estimate, 150 um to the logic
.ends retime_cell
