texel-gauge modulator with a dc input, phase generator co-simulated

* the specification's record, 256 samples after en with the first 32 discarded
.param samples=256
.param tclk={1/(16*fs)}
.param ten={8*tclk}
.param tstop={ten + 0.5*tclk + (samples + 2)*16*tclk}
* a tenth of a clk period, because at a fifth one run on the drawn core stopped with timestep
* too small as the comparator regenerated after a strobe
.param tmax={tclk/10}

* supplies and references through their source resistance
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
* decoupling of the chip's supply network
cdec vdd 0 1n
vrefp refp_src 0 {vrefp}
rrefp refp_src refp 100
vrefn refn_src 0 {vrefn}
rrefn refn_src refn 100

* differential input around 0.5 V, dcin in units of full scale
vinp inp_src 0 {0.5 + dcin*(vrefp-vrefn)/2}
vinn inn_src 0 {0.5 - dcin*(vrefp-vrefn)/2}
rinp inp_src inp 100
rinn inn_src inn 100

* phase generator, synthesised netlist in icarus
* en is requested at ten and launched by a register on the falling clk edge
.model phase_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/phase_gen.vvp"] delay=10p
aclock 0 dclk clock_model
.model clock_model d_osc cntl_array=[-1 1] freq_array=[{16*fs} {16*fs}] duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p
* Icarus cannot step back. A step rejected after the logic had been run to a clk edge was
* retried across that edge, and the run stopped with timestep too small on the next one.
* This source only holds an analog breakpoint on every clk edge. Its edges take 50 ps and end on
* the clk edge, because 1 ps edges cut the step to about 0.08 ps at every clk edge.
vmark clk_mark 0 pulse(0 {vdd} {ten-4*tclk+tclk/2-50p} 50p 50p {tclk/2-50p} {tclk})
rmark clk_mark 0 1meg
ven_request en_request 0 pwl(0 0 {ten} 0 {ten+0.2n} {vdd})
vfs fs_level 0 {fs > 1e6 ? vdd : 0}
aen_bridge [en_request fs_level] [en_level dfs_sel] bridge_in
.model bridge_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
aclock_inv dclk dclk_b clock_inverter
.model clock_inverter d_inverter rise_delay=10p fall_delay=10p
aen_reg en_level dclk_b null null den den_b en_register
.model en_register d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0
agen [dclk den dfs_sel] [d_x1h d_tr1 d_res1 d_amp1 d_rst1 d_az1 d_x2h d_tr2 d_res2 d_amp2 d_rst2 d_az2 d_cmp d_clr] phase_logic
aphases [d_x1h d_tr1 d_res1 d_amp1 d_rst1 d_az1 d_x2h d_tr2 d_res2 d_amp2 d_rst2 d_az2 d_cmp d_clr]
+ [ph_x1h ph_tr1 ph_res1 ph_amp1 ph_rst1 ph_az1 ph_x2h ph_tr2 ph_res2 ph_amp2 ph_rst2 ph_az2 ph_cmp ph_clr] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

.include $ROOT/circuits/integrator1.sp
.include $ROOT/circuits/integrator2.sp
.include $ROOT/circuits/modulator_core.sp

xcore inp inn bit vdd 0 refp refn ph_x1h ph_tr1 ph_res1 ph_amp1 ph_rst1 ph_az1
+ ph_x2h ph_tr2 ph_res2 ph_amp2 ph_rst2 ph_az2 ph_cmp ph_clr modulator_core
xbitload bit 0 cparasitic c=10f

* the step limit, reltol 1e-3 and chgtol 3e-14 keep a sample near 6 seconds of one core at tt
* The charges of the small devices set the step after every clk edge, and chgtol is the floor of
* their error bound. Against the default, 3e-14 moved the 256-sample figures at tt by 2.3 % or less.
* minbreak merges the logic's event breakpoints and both ends of each clk mark's edge into one.
* At 100 ps it cut the Newton iterations by 9 to 14 % against 25 ps (32 and 64 samples on the
* drawn core at tt, ss_cold and ff_hot, 2 MHz and tt, 250 kHz, outside signoff, 2026-12-21).
.option reltol=1e-3 chgtol=3e-14 rshunt=1e12 minbreak=100p
.save v(bit) v(ph_cmp) v(ph_res1) v(xcore.y1p) v(xcore.y1n) v(xcore.y2p) v(xcore.y2n)
.tran {tmax} {tstop} 0 {tmax}

.control
set num_threads=1
* without this ngspice tightens trtol to 1 for every circuit with XSPICE devices
set xtrtol=7
run
wrdata waves.txt v(bit) v(ph_cmp) v(ph_res1) v(xcore.y1p) v(xcore.y1n) v(xcore.y2p) v(xcore.y2n)
rusage totiter traniter tranpoints
.endc
.end
