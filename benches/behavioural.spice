* behavioural oscillator for the settling run

* The deck defines dco_fit, a d_osc whose control is 512 band + ftw and whose table comes
* from the DCO bench at the corner. Each output leaves through a kit clock buffer, so the
* transistor loads see a real edge.
.subckt dco_beh en vbn vbp band0 band1 band2 band3 ftw0 ftw1 ftw2 ftw3 ftw4 ftw5 ftw6 ftw7 ftw8 out out_b vdd vss
* Each pin is read as a bit against half of vdda with a steep but smooth step. A control
* linear in the pin voltages would scale the code by vddd over vdda, and with band 14 a
* difference of 0.1% between the supplies moves it by 7 fine-word LSB.
.func level(x) {0.5 + 0.5 * tanh(40 * (x - 0.5))}
bcode code vss v = level(v(ftw0,vss)/v(vdd,vss)) + 2*level(v(ftw1,vss)/v(vdd,vss)) + 4*level(v(ftw2,vss)/v(vdd,vss))
+ + 8*level(v(ftw3,vss)/v(vdd,vss)) + 16*level(v(ftw4,vss)/v(vdd,vss)) + 32*level(v(ftw5,vss)/v(vdd,vss))
+ + 64*level(v(ftw6,vss)/v(vdd,vss)) + 128*level(v(ftw7,vss)/v(vdd,vss)) + 256*level(v(ftw8,vss)/v(vdd,vss))
+ + 512*level(v(band0,vss)/v(vdd,vss)) + 1024*level(v(band1,vss)/v(vdd,vss)) + 2048*level(v(band2,vss)/v(vdd,vss))
+ + 4096*level(v(band3,vss)/v(vdd,vss))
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
