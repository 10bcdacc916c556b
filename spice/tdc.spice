.subckt tdc start stop therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 vdd vss

* the latches are transparent from fb1 rising to fb8 falling, delayed by the window
* chain, and hold their outputs until the next fb edge. pre1 adds the chain delay to
* the reference path, so that zero phase error reads 8.
* odd taps fall as the edge passes, so their latches add an output inverter.

* reference input
xstartn start_b start vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, same as a line stage
xstartp start_b start vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; same input load as stop
* delay matching the sampling window generator
xpre1n start_d start_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; fanout 3 sets code 8 at zero error
xpre1p start_d start_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 ; fanout 3 sets code 8 at zero error
xpre2n tap0 start_d vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, same as a line stage
xpre2p tap0 start_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; same as a line stage

* delay line, one inverter a step
xline1n tap1 tap0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, 1.2/1.8 gives 41 ps at ss_hot
xline1p tap1 tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; balances rise and fall
xline2n tap2 tap1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, step
xline2p tap2 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; rise and fall
xline3n tap3 tap2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, step
xline3p tap3 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; rise and fall
xline4n tap4 tap3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, step
xline4p tap4 tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; rise and fall
xline5n tap5 tap4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, step
xline5p tap5 tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; rise and fall
xline6n tap6 tap5 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, step
xline6p tap6 tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; rise and fall
xline7n tap7 tap6 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, step
xline7p tap7 tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; rise and fall
xline8n tap8 tap7 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, step
xline8p tap8 tap7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; rise and fall
xline9n tap9 tap8 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, step
xline9p tap9 tap8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; rise and fall
xline10n tap10 tap9 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, step
xline10p tap10 tap9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; rise and fall
xline11n tap11 tap10 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, step
xline11p tap11 tap10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; rise and fall
xline12n tap12 tap11 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, step
xline12p tap12 tap11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; rise and fall
xline13n tap13 tap12 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, step
xline13p tap13 tap12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; rise and fall
xline14n tap14 tap13 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, step
xline14p tap14 tap13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; rise and fall
xline15n tap15 tap14 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, step
xline15p tap15 tap14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; rise and fall
xline16n tap16 tap15 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, step
xline16p tap16 tap15 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; rise and fall
xline_end vss tap16 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; gate load of a next stage

* fb input and matching stop line
xstopn stop_b stop vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, same as a line stage
xstopp stop_b stop vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; same input load as start
xfb1n fb1 stop_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, matches line stage
xfb1p fb1 stop_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; matches line stage
xfb2n fb2 fb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, matches line stage
xfb2p fb2 fb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; matches line stage
xfb2_load vss fb2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; close to one latch input
xfb3n fb3 fb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, matches line stage
xfb3p fb3 fb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; matches line stage
xfb3_load vss fb3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; close to one latch input
xfb4n fb4 fb3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, matches line stage
xfb4p fb4 fb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; matches line stage
xfb4_load vss fb4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; close to one latch input
xfb5n fb5 fb4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, matches line stage
xfb5p fb5 fb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; matches line stage
xfb5_load vss fb5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; close to one latch input
xfb6n fb6 fb5 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, matches line stage
xfb6p fb6 fb5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; matches line stage
xfb6_load vss fb6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; close to one latch input
xfb7n fb7 fb6 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, matches line stage
xfb7p fb7 fb6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; matches line stage
xfb7_load vss fb7 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; close to one latch input
xfb8n fb8 fb7 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; lvt, matches line stage
xfb8p fb8 fb7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; matches line stage

* sampling window
xwin_na window_b fb1 win_x vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; lvt, opens on fb1 rise
xwin_nb win_x fb8 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; lvt, fb8 fall closes
xwin_pa window_b fb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; light load on fb1
xwin_pb window_b fb8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; sharp closing edge
xwinn window window_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; lvt, fanout 3
xwinp window window_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; fanout 3
xdrvn window_x window vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; lvt, drives clk gates and pass gate
xdrvp window_x window vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; drives sample_b through the pass gate
xclkn sample window_x vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; lvt, 16 latch loads
xclkp sample window_x vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; 16 latch loads
xpass_n sample_b vdd window_x vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; lvt, sets the odd to even bit spacing
xpass_p sample_b vss window_x vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; sets the odd to even bit spacing

* latch 0, tap1 rises
xl0_pd up0 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; input, pull-up writes the odd bits
xl0_pc hold0 sample_b up0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; clocked, wider for the slower pmos write
xl0_nc hold0 sample dn0 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, clocked, fast write at ss_hot
xl0_nd dn0 tap1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, input, fast write at ss_hot
xl0_invn therm0 hold0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; fast on the output load, which the feedback sees
xl0_invp therm0 hold0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; fast on the output load
xl0_fp fu0 therm0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
xl0_fpc hold0 sample fu0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl0_fnc hold0 sample_b fd0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl0_fn fd0 therm0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
* latch 1, tap2 falls
xl1_pd up1 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; input, pull-up writes the odd bits
xl1_pc hold1 sample_b up1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; clocked, wider for the slower pmos write
xl1_nc hold1 sample dn1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, clocked, fast write at ss_hot
xl1_nd dn1 tap2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, input, fast write at ss_hot
xl1_invn keep1 hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xl1_invp keep1 hold1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 ; minimum
xl1_fp fu1 keep1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
xl1_fpc hold1 sample fu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl1_fnc hold1 sample_b fd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl1_fn fd1 keep1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
xl1_outn therm1 keep1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; restores polarity, drives the logic input
xl1_outp therm1 keep1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 ; restores polarity
* latch 2, tap3 rises
xl2_pd up2 tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; input, pull-up writes the odd bits
xl2_pc hold2 sample_b up2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; clocked, wider for the slower pmos write
xl2_nc hold2 sample dn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, clocked, fast write at ss_hot
xl2_nd dn2 tap3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, input, fast write at ss_hot
xl2_invn therm2 hold2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; fast on the output load, which the feedback sees
xl2_invp therm2 hold2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; fast on the output load
xl2_fp fu2 therm2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
xl2_fpc hold2 sample fu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl2_fnc hold2 sample_b fd2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl2_fn fd2 therm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
* latch 3, tap4 falls
xl3_pd up3 tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; input, pull-up writes the odd bits
xl3_pc hold3 sample_b up3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; clocked, wider for the slower pmos write
xl3_nc hold3 sample dn3 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, clocked, fast write at ss_hot
xl3_nd dn3 tap4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, input, fast write at ss_hot
xl3_invn keep3 hold3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xl3_invp keep3 hold3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 ; minimum
xl3_fp fu3 keep3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
xl3_fpc hold3 sample fu3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl3_fnc hold3 sample_b fd3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl3_fn fd3 keep3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
xl3_outn therm3 keep3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; restores polarity, drives the logic input
xl3_outp therm3 keep3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 ; restores polarity
* latch 4, tap5 rises
xl4_pd up4 tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; input, pull-up writes the odd bits
xl4_pc hold4 sample_b up4 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; clocked, wider for the slower pmos write
xl4_nc hold4 sample dn4 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, clocked, fast write at ss_hot
xl4_nd dn4 tap5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, input, fast write at ss_hot
xl4_invn therm4 hold4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; fast on the output load, which the feedback sees
xl4_invp therm4 hold4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; fast on the output load
xl4_fp fu4 therm4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
xl4_fpc hold4 sample fu4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl4_fnc hold4 sample_b fd4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl4_fn fd4 therm4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
* latch 5, tap6 falls
xl5_pd up5 tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; input, pull-up writes the odd bits
xl5_pc hold5 sample_b up5 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; clocked, wider for the slower pmos write
xl5_nc hold5 sample dn5 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, clocked, fast write at ss_hot
xl5_nd dn5 tap6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, input, fast write at ss_hot
xl5_invn keep5 hold5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xl5_invp keep5 hold5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 ; minimum
xl5_fp fu5 keep5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
xl5_fpc hold5 sample fu5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl5_fnc hold5 sample_b fd5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl5_fn fd5 keep5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
xl5_outn therm5 keep5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; restores polarity, drives the logic input
xl5_outp therm5 keep5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 ; restores polarity
* latch 6, tap7 rises
xl6_pd up6 tap7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; input, pull-up writes the odd bits
xl6_pc hold6 sample_b up6 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; clocked, wider for the slower pmos write
xl6_nc hold6 sample dn6 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, clocked, fast write at ss_hot
xl6_nd dn6 tap7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, input, fast write at ss_hot
xl6_invn therm6 hold6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; fast on the output load, which the feedback sees
xl6_invp therm6 hold6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; fast on the output load
xl6_fp fu6 therm6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
xl6_fpc hold6 sample fu6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl6_fnc hold6 sample_b fd6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl6_fn fd6 therm6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
* latch 7, tap8 falls
xl7_pd up7 tap8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; input, pull-up writes the odd bits
xl7_pc hold7 sample_b up7 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; clocked, wider for the slower pmos write
xl7_nc hold7 sample dn7 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, clocked, fast write at ss_hot
xl7_nd dn7 tap8 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, input, fast write at ss_hot
xl7_invn keep7 hold7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xl7_invp keep7 hold7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 ; minimum
xl7_fp fu7 keep7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
xl7_fpc hold7 sample fu7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl7_fnc hold7 sample_b fd7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl7_fn fd7 keep7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
xl7_outn therm7 keep7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; restores polarity, drives the logic input
xl7_outp therm7 keep7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 ; restores polarity
* latch 8, tap9 rises
xl8_pd up8 tap9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; input, pull-up writes the odd bits
xl8_pc hold8 sample_b up8 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; clocked, wider for the slower pmos write
xl8_nc hold8 sample dn8 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, clocked, fast write at ss_hot
xl8_nd dn8 tap9 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, input, fast write at ss_hot
xl8_invn therm8 hold8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; fast on the output load, which the feedback sees
xl8_invp therm8 hold8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; fast on the output load
xl8_fp fu8 therm8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
xl8_fpc hold8 sample fu8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl8_fnc hold8 sample_b fd8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl8_fn fd8 therm8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
* latch 9, tap10 falls
xl9_pd up9 tap10 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; input, pull-up writes the odd bits
xl9_pc hold9 sample_b up9 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; clocked, wider for the slower pmos write
xl9_nc hold9 sample dn9 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, clocked, fast write at ss_hot
xl9_nd dn9 tap10 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, input, fast write at ss_hot
xl9_invn keep9 hold9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xl9_invp keep9 hold9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 ; minimum
xl9_fp fu9 keep9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
xl9_fpc hold9 sample fu9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl9_fnc hold9 sample_b fd9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl9_fn fd9 keep9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
xl9_outn therm9 keep9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; restores polarity, drives the logic input
xl9_outp therm9 keep9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 ; restores polarity
* latch 10, tap11 rises
xl10_pd up10 tap11 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; input, pull-up writes the odd bits
xl10_pc hold10 sample_b up10 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; clocked, wider for the slower pmos write
xl10_nc hold10 sample dn10 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, clocked, fast write at ss_hot
xl10_nd dn10 tap11 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, input, fast write at ss_hot
xl10_invn therm10 hold10 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; fast on the output load, which the feedback sees
xl10_invp therm10 hold10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; fast on the output load
xl10_fp fu10 therm10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
xl10_fpc hold10 sample fu10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl10_fnc hold10 sample_b fd10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl10_fn fd10 therm10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
* latch 11, tap12 falls
xl11_pd up11 tap12 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; input, pull-up writes the odd bits
xl11_pc hold11 sample_b up11 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; clocked, wider for the slower pmos write
xl11_nc hold11 sample dn11 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, clocked, fast write at ss_hot
xl11_nd dn11 tap12 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, input, fast write at ss_hot
xl11_invn keep11 hold11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xl11_invp keep11 hold11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 ; minimum
xl11_fp fu11 keep11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
xl11_fpc hold11 sample fu11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl11_fnc hold11 sample_b fd11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl11_fn fd11 keep11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
xl11_outn therm11 keep11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; restores polarity, drives the logic input
xl11_outp therm11 keep11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 ; restores polarity
* latch 12, tap13 rises
xl12_pd up12 tap13 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; input, pull-up writes the odd bits
xl12_pc hold12 sample_b up12 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; clocked, wider for the slower pmos write
xl12_nc hold12 sample dn12 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, clocked, fast write at ss_hot
xl12_nd dn12 tap13 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, input, fast write at ss_hot
xl12_invn therm12 hold12 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; fast on the output load, which the feedback sees
xl12_invp therm12 hold12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; fast on the output load
xl12_fp fu12 therm12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
xl12_fpc hold12 sample fu12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl12_fnc hold12 sample_b fd12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl12_fn fd12 therm12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
* latch 13, tap14 falls
xl13_pd up13 tap14 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; input, pull-up writes the odd bits
xl13_pc hold13 sample_b up13 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; clocked, wider for the slower pmos write
xl13_nc hold13 sample dn13 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, clocked, fast write at ss_hot
xl13_nd dn13 tap14 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, input, fast write at ss_hot
xl13_invn keep13 hold13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xl13_invp keep13 hold13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 ; minimum
xl13_fp fu13 keep13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
xl13_fpc hold13 sample fu13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl13_fnc hold13 sample_b fd13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl13_fn fd13 keep13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
xl13_outn therm13 keep13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; restores polarity, drives the logic input
xl13_outp therm13 keep13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 ; restores polarity
* latch 14, tap15 rises
xl14_pd up14 tap15 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; input, pull-up writes the odd bits
xl14_pc hold14 sample_b up14 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; clocked, wider for the slower pmos write
xl14_nc hold14 sample dn14 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, clocked, fast write at ss_hot
xl14_nd dn14 tap15 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, input, fast write at ss_hot
xl14_invn therm14 hold14 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; fast on the output load, which the feedback sees
xl14_invp therm14 hold14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; fast on the output load
xl14_fp fu14 therm14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
xl14_fpc hold14 sample fu14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl14_fnc hold14 sample_b fd14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl14_fn fd14 therm14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
* latch 15, tap16 falls
xl15_pd up15 tap16 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; input, pull-up writes the odd bits
xl15_pc hold15 sample_b up15 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; clocked, wider for the slower pmos write
xl15_nc hold15 sample dn15 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, clocked, fast write at ss_hot
xl15_nd dn15 tap16 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; lvt, input, fast write at ss_hot
xl15_invn keep15 hold15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xl15_invp keep15 hold15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 ; minimum
xl15_fp fu15 keep15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
xl15_fpc hold15 sample fu15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl15_fnc hold15 sample_b fd15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off while sampling
xl15_fn fd15 keep15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, minimum
xl15_outn therm15 keep15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; restores polarity, drives the logic input
xl15_outp therm15 keep15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 ; restores polarity

* wire estimates
cw_start start vss 5f ; route from the reference buffer
cw_stop stop vss 5f ; route from the retime cell
cw_therm0 therm0 vss 5f ; route to the logic
cw_therm1 therm1 vss 5f ; route to the logic
cw_therm2 therm2 vss 5f ; route to the logic
cw_therm3 therm3 vss 5f ; route to the logic
cw_therm4 therm4 vss 5f ; route to the logic
cw_therm5 therm5 vss 5f ; route to the logic
cw_therm6 therm6 vss 5f ; route to the logic
cw_therm7 therm7 vss 5f ; route to the logic
cw_therm8 therm8 vss 5f ; route to the logic
cw_therm9 therm9 vss 5f ; route to the logic
cw_therm10 therm10 vss 5f ; route to the logic
cw_therm11 therm11 vss 5f ; route to the logic
cw_therm12 therm12 vss 5f ; route to the logic
cw_therm13 therm13 vss 5f ; route to the logic
cw_therm14 therm14 vss 5f ; route to the logic
cw_therm15 therm15 vss 5f ; route to the logic
cw_sample sample vss 8f ; across the 16 latches
cw_sample_b sample_b vss 8f ; across the 16 latches
.ends tdc
