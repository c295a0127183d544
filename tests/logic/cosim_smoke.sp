phase generator cosimulation smoke test

* gate netlist in Icarus
* sim_args is relative to the working directory, which must hold build/logic.
.model phase_gen_logic d_cosim simulation="ivlng" sim_args=["build/logic/phase_gen.vvp"] delay=10p

* digital clock, rising edges at 15.625 ns + n 31.25 ns
aclock 0 clk clock_32m
.model clock_32m d_osc cntl_array=[-1 1] freq_array=[32e6 32e6] duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p

* en request, launched by a register on the falling clk edge
ven_request en_request 0 pwl(0 0 40n 0 40.2n 1.2)
aen_bridge [en_request] [en_level] bridge_in
.model bridge_in adc_bridge in_low=0.4 in_high=0.8 rise_delay=10p fall_delay=10p
aclk_b clk clk_b clock_inverter
.model clock_inverter d_inverter rise_delay=10p fall_delay=10p
aen_reg en_level clk_b null null en en_b en_register
.model en_register d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0

* fs_sel = 1 (2 MHz)
afs_sel fs_sel fs_high
.model fs_high d_pullup

agen [clk en fs_sel] [d_x1h d_tr1 d_res1 d_amp1 d_rst1 d_az1 d_x2h d_tr2 d_res2 d_amp2 d_rst2 d_az2 d_cmp d_clr] phase_gen_logic

* phase lines at 0/1.2 V with 200 ps edges into a 10 fF load
aphases [d_x1h d_tr1 d_res1 d_amp1 d_rst1 d_az1 d_x2h d_tr2 d_res2 d_amp2 d_rst2 d_az2 d_cmp d_clr] [x1h tr1 res1 amp1 rst1 az1 x2h tr2 res2 amp2 rst2 az2 cmp clr] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=200p t_fall=200p
cx1h x1h 0 10f
ctr1 tr1 0 10f
cres1 res1 0 10f
camp1 amp1 0 10f
crst1 rst1 0 10f
caz1 az1 0 10f
cx2h x2h 0 10f
ctr2 tr2 0 10f
cres2 res2 0 10f
camp2 amp2 0 10f
crst2 rst2 0 10f
caz2 az2 0 10f
ccmp cmp 0 10f
cclr clr 0 10f

.control
set num_threads=1
tran 50p 1u 0 100p

* edge times at 0.6 V, and the slot they fall in
* en rises on the falling clk edge at 62.5 ns and slot 8 starts at 78.125 ns,
* so an edge at slot k.0 (k.5) lies on the rising (falling) edge of slot k.
let period = 31.25n
let slot8 = 78.125n
foreach phase x1h tr1 res1 amp1 rst1 az1 x2h tr2 res2 amp2 rst2 az2 cmp clr
  foreach edge rise fall
    foreach count 1 2 3
      let edge_time = -1
      meas tran edge_time when v($phase)=0.6 $edge=$count
      if edge_time > 0
        if edge_time > 62.5n
          let slot = (edge_time - slot8) / period + 8
          let slot = slot - 16 * floor(slot / 16)
          echo {$phase}_{$edge}{$count} = $&edge_time slot = $&slot
        else
          echo {$phase}_{$edge}{$count} = $&edge_time before en
        end
      end
    end
  end
end
* ngspice -b runs the transient a second time after the control block
* unless it quits here.
quit
.endc

.end
