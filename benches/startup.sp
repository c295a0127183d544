texel-gauge start-up from enable, both lvfia biases and the comparator decision

.param tclk={1/(16*fs)}
* en stays low for 8 clk and whole samples of at least 16 us, five time constants of the vcm
* divider, so the state held at enable does not depend on the operating point, which fails at tt
.param ten={(8 + 16*ceil(16u*fs))*tclk}
.param tstop={ten + 10*16*tclk}

* supplies and references through their source resistance
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
* decoupling of the chip's supply network
cdec vdd 0 1n
vrefp refp_src 0 {vrefp}
rrefp refp_src refp 100
vrefn refn_src 0 {vrefn}
rrefn refn_src refn 100

* zero differential input at 0.5 V
vinp inp_src 0 0.5
vinn inn_src 0 0.5
rinp inp_src inp 100
rinn inn_src inn 100

* phase generator, synthesised netlist in icarus
* en is requested at ten and launched by a register on the falling clk edge
.model phase_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/phase_gen.vvp"] delay=10p
aclock 0 dclk clock_model
.model clock_model d_osc cntl_array=[-1 1] freq_array=[{16*fs} {16*fs}] duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p
* Icarus cannot step back. A step rejected after the logic had been run to a clk edge was
* retried across that edge, and the run stopped with timestep too small at the rst1 to az1
* edge. This source only holds an analog breakpoint on every clk edge from 4 clk before enable,
* because the logic is held in reset until then. Its edges take 50 ps and end on the clk edge,
* because 1 ps edges cut the step to about 0.08 ps at every clk edge.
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

* second comparator on the same strobe, 1 mV at 0.5 V common mode
vtp tp_src 0 0.5005
vtn tn_src 0 0.4995
rtp tp_src tp 100
rtn tn_src tn 100
xdecide tp tn dt dt_b vdd 0 xcore.cmp xcore.cmp_b xcore.clr xcore.clr_b comparator

.save v(ph_az1) v(ph_az2) v(ph_amp1) v(ph_amp2) v(xcore.cmp)
+ v(xcore.xint1.xamp.pgate_p) v(xcore.xint1.xamp.ngate_p) v(xcore.xint1.xamp.pgate_n) v(xcore.xint1.xamp.ngate_n)
+ v(xcore.xint2.xamp.pgate_p) v(xcore.xint2.xamp.ngate_p) v(xcore.xint2.xamp.pgate_n) v(xcore.xint2.xamp.ngate_n)
+ v(xcore.y1p) v(xcore.y1n) v(xcore.y2p) v(xcore.y2n) v(xdecide.outa) v(xdecide.outb)
* logic event breakpoints merged with the clk marks, as in the dc bench
.option minbreak=25p
.tran {tclk/5} {tstop} 0 {tclk/5}

.control
set num_threads=1
* without this ngspice tightens trtol to 1 for every circuit with XSPICE devices
set xtrtol=7
run
wrdata startup.txt v(ph_az1) v(ph_az2) v(ph_amp1) v(ph_amp2) v(xcore.cmp) v(xcore.xint1.xamp.pgate_p) v(xcore.xint1.xamp.ngate_p) v(xcore.xint1.xamp.pgate_n) v(xcore.xint1.xamp.ngate_n) v(xcore.xint2.xamp.pgate_p) v(xcore.xint2.xamp.ngate_p) v(xcore.xint2.xamp.pgate_n) v(xcore.xint2.xamp.ngate_n) v(xcore.y1p) v(xcore.y1n) v(xcore.y2p) v(xcore.y2n) v(xdecide.outa) v(xdecide.outb)
.endc
.end
