* behavioural oscillator for the settling run

* The deck defines dco_fit, a d_osc whose control is 512 band + ftw and whose table comes
* from the DCO bench at the corner. Each output leaves through a kit clock buffer, so the
* transistor loads see a real edge.
.subckt dco_beh en vbn vbp band0 band1 band2 band3 ftw0 ftw1 ftw2 ftw3 ftw4 ftw5 ftw6 ftw7 ftw8 out out_b vdd vss
* the control is linear in the pin voltages, so it stays continuous while a bit switches
bcode code vss v = (v(ftw0,vss) + 2*v(ftw1,vss) + 4*v(ftw2,vss) + 8*v(ftw3,vss) + 16*v(ftw4,vss)
+ + 32*v(ftw5,vss) + 64*v(ftw6,vss) + 128*v(ftw7,vss) + 256*v(ftw8,vss)
+ + 512*v(band0,vss) + 1024*v(band1,vss) + 2048*v(band2,vss) + 4096*v(band3,vss)) / v(vdd,vss)
aoscillator code clock dco_fit
aenable [en] [enabled] from_rails
agate [clock enabled] running gate
ainvert running running_b inverter
adrive [running running_b] [drive drive_b] to_rails
xout drive vss vss vdd vdd out sky130_fd_sc_hd__clkbuf_4
xout_b drive_b vss vss vdd vdd out_b sky130_fd_sc_hd__clkbuf_4
.model from_rails adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model gate d_and(rise_delay=1e-12 fall_delay=1e-12)
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model to_rails dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.ends
