* behavioural stand-ins with the blocks' own ports, fitted to the block benches at the corner

.subckt dco_beh en vbn vbp band0 band1 band2 band3 ftw0 ftw1 ftw2 ftw3 ftw4 ftw5 ftw6 ftw7 ftw8 out out_b vdd vss
+ fzero=780e6 kdco=0.1e6
bword word vss v = (v(ftw0,vss) > v(vdd,vss)/2 ? 1 : 0) + (v(ftw1,vss) > v(vdd,vss)/2 ? 2 : 0)
+ + (v(ftw2,vss) > v(vdd,vss)/2 ? 4 : 0) + (v(ftw3,vss) > v(vdd,vss)/2 ? 8 : 0)
+ + (v(ftw4,vss) > v(vdd,vss)/2 ? 16 : 0) + (v(ftw5,vss) > v(vdd,vss)/2 ? 32 : 0)
+ + (v(ftw6,vss) > v(vdd,vss)/2 ? 64 : 0) + (v(ftw7,vss) > v(vdd,vss)/2 ? 128 : 0)
+ + (v(ftw8,vss) > v(vdd,vss)/2 ? 256 : 0)
aosc word clock ring
.model ring d_osc(cntl_array=[0 511] freq_array=[{fzero} {fzero+511*kdco}] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
ainv clock clock_b inverter
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
aout [clock clock_b] [out out_b] to_rails
.model to_rails dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.ends

.subckt divider_beh in rst n0 n1 n2 n3 n4 slip slip_dir out vdd vss modulus=16 delay=300p
ain [in] [clock] from_rails
.model from_rails adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
adiv clock divided counter
.model counter d_fdiv(div_factor={modulus} high_cycles={modulus/2} i_count=0 rise_delay={delay}
+ fall_delay={delay})
aout [divided] [out] to_rails
.model to_rails dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
.ends

.subckt dtc_beh in code0 code1 code2 code3 code4 early late vdd vss delay=1n
ain [in] [pulse] from_rails
.model from_rails adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
adelay pulse delayed chain
.model chain d_buffer(rise_delay={delay} fall_delay={delay})
aout [delayed delayed] [early late] to_rails
.model to_rails dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
.ends

.subckt retime_beh early late sel clk_b helper_en fb din vdd vss clock_to_q=80p
ain [early clk_b] [data clock] from_rails
.model from_rails adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
aflop data clock null null sampled sampled_b flop
.model flop d_dff(clk_delay={clock_to_q} rise_delay=1e-12 fall_delay=1e-12)
aout [sampled] [fb] to_rails
.model to_rails dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
rdin din vss 10k
.ends

.subckt tdc_beh start stop therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 vdd vss step=30p offset=0
ain [start stop] [tap0 strobe] from_rails
.model from_rails adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
adelay strobe strobe8 centre
.model centre d_buffer(rise_delay={8*step+offset} fall_delay={8*step+offset})
.model stage d_buffer(rise_delay={step} fall_delay={step})
.model flop d_dff(clk_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model to_rails dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
a1 tap0 tap1 stage
a2 tap1 tap2 stage
a3 tap2 tap3 stage
a4 tap3 tap4 stage
a5 tap4 tap5 stage
a6 tap5 tap6 stage
a7 tap6 tap7 stage
a8 tap7 tap8 stage
a9 tap8 tap9 stage
a10 tap9 tap10 stage
a11 tap10 tap11 stage
a12 tap11 tap12 stage
a13 tap12 tap13 stage
a14 tap13 tap14 stage
a15 tap14 tap15 stage
a16 tap15 tap16 stage
aflop1 tap1 strobe8 null null q0 qb0 flop
aflop2 tap2 strobe8 null null q1 qb1 flop
aflop3 tap3 strobe8 null null q2 qb2 flop
aflop4 tap4 strobe8 null null q3 qb3 flop
aflop5 tap5 strobe8 null null q4 qb4 flop
aflop6 tap6 strobe8 null null q5 qb5 flop
aflop7 tap7 strobe8 null null q6 qb6 flop
aflop8 tap8 strobe8 null null q7 qb7 flop
aflop9 tap9 strobe8 null null q8 qb8 flop
aflop10 tap10 strobe8 null null q9 qb9 flop
aflop11 tap11 strobe8 null null q10 qb10 flop
aflop12 tap12 strobe8 null null q11 qb11 flop
aflop13 tap13 strobe8 null null q12 qb12 flop
aflop14 tap14 strobe8 null null q13 qb13 flop
aflop15 tap15 strobe8 null null q14 qb14 flop
aflop16 tap16 strobe8 null null q15 qb15 flop
aout [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15]
+ [therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15]
+ to_rails
.ends

.subckt bias_beh en vbn vbp vdd vss
rbn vbn vss 10k
rbp vbp vdd 10k
.ends

.subckt outbuf_beh in out vdd vss
ain [in] [clock] from_rails
.model from_rails adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
aout [clock] [out] to_rails
.model to_rails dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.ends

.subckt counter_beh in win clr cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 cnt10 cnt11 vdd vss
rin in vss 100meg
.ends
