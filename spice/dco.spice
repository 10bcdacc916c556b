.subckt dco en vbn vbp band0 band1 band2 band3 ftw0 ftw1 ftw2 ftw3 ftw4 ftw5 ftw6 ftw7 ftw8 out out_b vdd vss

* the ring runs unstarved from vdd, so vbn and vbp only end here. A shared starving
* device would add its flicker noise to every stage at once and cost top-band speed
* at ss_hot, where the range is tightest.
cw_vbn vbn vss 5f ; wire estimate
cw_vbp vbp vss 5f ; wire estimate

* three-stage ring, nand stage holds it when en is low
xring1_p1 ring1 ring3 vdd vdd sky130_fd_pr__pfet_01v8 w=51.2 l=0.38 as=14.85 ad=14.85 ps=103 pd=103 ; 2x nmos for equal edges, 2.5x min l for flicker
xring1_p2 ring1 en vdd vdd sky130_fd_pr__pfet_01v8 w=51.2 l=0.38 as=14.85 ad=14.85 ps=103 pd=103 ; matches ring1_p1 so en adds no skew
xring1_n1 ring1 ring3 ring1_mid vss sky130_fd_pr__nfet_01v8 w=51.2 l=0.38 as=14.85 ad=14.85 ps=103 pd=103 ; 2x for the series stack
xring1_n2 ring1_mid en vss vss sky130_fd_pr__nfet_01v8 w=51.2 l=0.38 as=14.85 ad=14.85 ps=103 pd=103 ; 2x for the series stack
xring2_p ring2 ring1 vdd vdd sky130_fd_pr__pfet_01v8 w=51.2 l=0.38 as=14.85 ad=14.85 ps=103 pd=103 ; sets fmax at ss_hot with the band caps off
xring2_n ring2 ring1 vss vss sky130_fd_pr__nfet_01v8 w=25.6 l=0.38 as=7.424 ad=7.424 ps=51.78 pd=51.78 ; sets fmax at ss_hot with the band caps off
xring3_p ring3 ring2 vdd vdd sky130_fd_pr__pfet_01v8 w=51.2 l=0.38 as=14.85 ad=14.85 ps=103 pd=103 ; same as ring2
xring3_n ring3 ring2 vss vss sky130_fd_pr__nfet_01v8 w=25.6 l=0.38 as=7.424 ad=7.424 ps=51.78 pd=51.78 ; same as ring2
cw_ring1 ring1 vss 4f ; wire estimate
cw_ring2 ring2 vss 4f ; wire estimate
cw_ring3 ring3 vss 4f ; wire estimate

* band caps, binary mim on every ring node
* A keeper ties each open cap's bottom plate to its ring node. Without it the plate
* floats, pumps through the open switch and the frequency drifts by 3% over ten cycles.
cw_band0 band0 vss 5f ; wire estimate
xband0_inv_p band0_b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; static, min
xband0_inv_n band0_b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; static, min
xband0_ring1_cap ring1 band0_ring1 sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33 ; 84 fF less the edge growth
xband0_ring1_sw band0_ring1 band0_b vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 as=0.957 ad=0.957 ps=7.18 pd=7.18 ; ron*c near 10 ps
xband0_ring1_keep band0_ring1 band0 ring1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; min, carries only leakage
xband0_ring2_cap ring2 band0_ring2 sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33 ; 84 fF less the edge growth
xband0_ring2_sw band0_ring2 band0_b vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 as=0.957 ad=0.957 ps=7.18 pd=7.18 ; ron*c near 10 ps
xband0_ring2_keep band0_ring2 band0 ring2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; min, carries only leakage
xband0_ring3_cap ring3 band0_ring3 sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33 ; 84 fF less the edge growth
xband0_ring3_sw band0_ring3 band0_b vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 as=0.957 ad=0.957 ps=7.18 pd=7.18 ; ron*c near 10 ps
xband0_ring3_keep band0_ring3 band0 ring3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; min, carries only leakage

cw_band1 band1 vss 5f ; wire estimate
xband1_inv_p band1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; static, min
xband1_inv_n band1_b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; static, min
xband1_ring1_cap ring1 band1_ring1 sky130_fd_pr__cap_mim_m3_1 w=9.02 l=9.02 ; 168 fF less the edge growth
xband1_ring1_sw band1_ring1 band1_b vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 as=1.914 ad=1.914 ps=13.78 pd=13.78 ; scales with the cap
xband1_ring1_keep band1_ring1 band1 ring1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; min, carries only leakage
xband1_ring2_cap ring2 band1_ring2 sky130_fd_pr__cap_mim_m3_1 w=9.02 l=9.02 ; 168 fF less the edge growth
xband1_ring2_sw band1_ring2 band1_b vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 as=1.914 ad=1.914 ps=13.78 pd=13.78 ; scales with the cap
xband1_ring2_keep band1_ring2 band1 ring2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; min, carries only leakage
xband1_ring3_cap ring3 band1_ring3 sky130_fd_pr__cap_mim_m3_1 w=9.02 l=9.02 ; 168 fF less the edge growth
xband1_ring3_sw band1_ring3 band1_b vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 as=1.914 ad=1.914 ps=13.78 pd=13.78 ; scales with the cap
xband1_ring3_keep band1_ring3 band1 ring3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; min, carries only leakage

cw_band2 band2 vss 5f ; wire estimate
xband2_inv_p band2_b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; static, min
xband2_inv_n band2_b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; static, min
xband2_ring1_cap ring1 band2_ring1 sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8 ; 336 fF less the edge growth
xband2_ring1_sw band2_ring1 band2_b vss vss sky130_fd_pr__nfet_01v8 w=13.2 l=0.15 as=3.828 ad=3.828 ps=26.98 pd=26.98 ; scales with the cap
xband2_ring1_keep band2_ring1 band2 ring1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; min, carries only leakage
xband2_ring2_cap ring2 band2_ring2 sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8 ; 336 fF less the edge growth
xband2_ring2_sw band2_ring2 band2_b vss vss sky130_fd_pr__nfet_01v8 w=13.2 l=0.15 as=3.828 ad=3.828 ps=26.98 pd=26.98 ; scales with the cap
xband2_ring2_keep band2_ring2 band2 ring2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; min, carries only leakage
xband2_ring3_cap ring3 band2_ring3 sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8 ; 336 fF less the edge growth
xband2_ring3_sw band2_ring3 band2_b vss vss sky130_fd_pr__nfet_01v8 w=13.2 l=0.15 as=3.828 ad=3.828 ps=26.98 pd=26.98 ; scales with the cap
xband2_ring3_keep band2_ring3 band2 ring3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; min, carries only leakage

cw_band3 band3 vss 5f ; wire estimate
xband3_inv_p band3_b band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; static, min
xband3_inv_n band3_b band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; static, min
xband3_ring1_cap ring1 band3_ring1 sky130_fd_pr__cap_mim_m3_1 w=18.2 l=18.2 ; 672 fF less the edge growth
xband3_ring1_sw band3_ring1 band3_b vss vss sky130_fd_pr__nfet_01v8 w=26.4 l=0.15 as=7.656 ad=7.656 ps=53.38 pd=53.38 ; scales with the cap
xband3_ring1_keep band3_ring1 band3 ring1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; min, carries only leakage
xband3_ring2_cap ring2 band3_ring2 sky130_fd_pr__cap_mim_m3_1 w=18.2 l=18.2 ; 672 fF less the edge growth
xband3_ring2_sw band3_ring2 band3_b vss vss sky130_fd_pr__nfet_01v8 w=26.4 l=0.15 as=7.656 ad=7.656 ps=53.38 pd=53.38 ; scales with the cap
xband3_ring2_keep band3_ring2 band3 ring2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; min, carries only leakage
xband3_ring3_cap ring3 band3_ring3 sky130_fd_pr__cap_mim_m3_1 w=18.2 l=18.2 ; 672 fF less the edge growth
xband3_ring3_sw band3_ring3 band3_b vss vss sky130_fd_pr__nfet_01v8 w=26.4 l=0.15 as=7.656 ad=7.656 ps=53.38 pd=53.38 ; scales with the cap
xband3_ring3_keep band3_ring3 band3 ring3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; min, carries only leakage

* fine word, pmos varactors on ring3 in binary slices
* Fixed fine caps add the same charge in every band, so the fine range falls from 27% of
* the frequency in band 15 to 8% in band 0. The band step falls the same way, because
* the band caps are linear in the band code, and the overlap stays near 40% of the fine
* range in every band at tt. A line high puts the varactor in inversion over most of
* the swing. Each slice repeats the unit driver and varactor 2^i times, so the word is
* monotonic by construction.
cw_ftw0 ftw0 vss 5f ; wire estimate
xfine0_inv_p fine0_line ftw0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; unit driver
xfine0_inv_n fine0_line ftw0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; unit driver
xfine0_var fine0_line ring3 fine0_line vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.23 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; unit sets the lsb

cw_ftw1 ftw1 vss 5f ; wire estimate
xfine1_inv_p fine1_line ftw1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 2 unit drivers
xfine1_inv_n fine1_line ftw1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; 2 unit drivers
xfine1_var fine1_line ring3 fine1_line vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.23 m=2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 2 units

cw_ftw2 ftw2 vss 5f ; wire estimate
xfine2_inv_p fine2_line ftw2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 4 unit drivers
xfine2_inv_n fine2_line ftw2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; 4 unit drivers
xfine2_var fine2_line ring3 fine2_line vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.23 m=4 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 4 units

cw_ftw3 ftw3 vss 5f ; wire estimate
xfine3_inv_p fine3_line ftw3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=8 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 8 unit drivers
xfine3_inv_n fine3_line ftw3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; 8 unit drivers
xfine3_var fine3_line ring3 fine3_line vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.23 m=8 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 8 units

cw_ftw4 ftw4 vss 5f ; wire estimate
xfine4_inv_p fine4_line ftw4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=16 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 16 unit drivers
xfine4_inv_n fine4_line ftw4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; 16 unit drivers
xfine4_var fine4_line ring3 fine4_line vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.23 m=16 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 16 units

cw_ftw5 ftw5 vss 5f ; wire estimate
xfine5_inv_p fine5_line ftw5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=32 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 32 unit drivers
xfine5_inv_n fine5_line ftw5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; 32 unit drivers
xfine5_var fine5_line ring3 fine5_line vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.23 m=32 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 32 units

cw_ftw6 ftw6 vss 5f ; wire estimate
xfine6_inv_p fine6_line ftw6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=64 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 64 unit drivers
xfine6_inv_n fine6_line ftw6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=64 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; 64 unit drivers
xfine6_var fine6_line ring3 fine6_line vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.23 m=64 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 64 units

cw_ftw7 ftw7 vss 5f ; wire estimate
xfine7_inv_p fine7_line ftw7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=128 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 128 unit drivers
xfine7_inv_n fine7_line ftw7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=128 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; 128 unit drivers
xfine7_var fine7_line ring3 fine7_line vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.23 m=128 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 128 units

cw_ftw8 ftw8 vss 5f ; wire estimate
xfine8_inv_p fine8_line ftw8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=256 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 256 unit drivers
xfine8_inv_n fine8_line ftw8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=256 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; 256 unit drivers
xfine8_var fine8_line ring3 fine8_line vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.23 m=256 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 256 units

* clock buffers
cw_en en vss 5f ; wire estimate
xtap_p tap ring2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; small tap load on the ring
xtap_n tap ring2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; small tap load on the ring
xout1_p out1 tap vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; taper of 2
xout1_n out1 tap vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; taper of 2
xout2_p out out1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; drives outbuf, divider and counter
xout2_n out out1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; drives outbuf, divider and counter
xoutb1_p outb1 tap vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; one stage more than out, so smaller
xoutb1_n outb1 tap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; one stage more than out, so smaller
xoutb2_p outb2 outb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; same
xoutb2_n outb2 outb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; same
xoutb3_p out_b outb2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; drives the retime clock
xoutb3_n out_b outb2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; drives the retime clock
cw_out out vss 15f ; wire estimate to three loads
cw_out_b out_b vss 8f ; wire estimate
.ends dco
