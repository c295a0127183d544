* clean phase lines and the switch driver, shared by the block benches
* t = 0 is the start of slot 0. The bench sets slot, edge, rline, first (the delay before the
* first amplification of either integrator and the second integrator's first reset) and
* clear_end, and drives the node d. lines1 and lines2 are 1 where the bench holds the first
* or the second integrator's switches and 0 where it holds none of them, which keeps those
* lines low with no breakpoint. core2 does the same for the lines of lvfia2 and the comparator
* (res2, rst2, cmp), which a bench that loads y1 with cs2 alone does not need. az2 always runs,
* because the first integrator's ff1 line comes from it.
* track2, dac2 and strobe are 1 where the bench holds cs2's track switches, the second
* integrator's dac switches or the comparator, and 0 where it does not. Only the driver sections
* whose lines reach a switch of the bench are placed, because the driver's MOSFETs cost as much
* time as those of the blocks. dac2 needs lines2, which brings amp2. A flag must not take the
* name of a subcircuit, which ngspice then leaves undefined in .if.

* phase lines in slot order, each from its own source through the line resistance
vph_x1h s_x1h 0 pulse(0 {vdd*lines1} {lines1 > 0 ? 8*slot : 1} {edge} {edge} {8*slot-edge} {16*slot})
vph_tr1 s_tr1 0 pulse(0 {vdd*lines1} {lines1 > 0 ? 10*slot : 1} {edge} {edge} {6.5*slot-edge} {16*slot})
vph_res1 s_res1 0 pulse(0 {vdd*lines1} {lines1 > 0 ? 7*slot : 1} {edge} {edge} {9.5*slot-edge} {16*slot})
vph_amp1 s_amp1 0 pulse(0 {vdd*lines1} {lines1 > 0 ? first+slot : 1} {edge} {edge} {6*slot-edge} {16*slot})
vph_rst1 s_rst1 0 pulse(0 {vdd*lines1} {lines1 > 0 ? 8*slot : 1} {edge} {edge} {slot-edge} {16*slot})
vph_az1 s_az1 0 pulse(0 {vdd*lines1} {lines1 > 0 ? 9*slot : 1} {edge} {edge} {slot-edge} {16*slot})
vph_x2h s_x2h 0 pulse(0 {vdd*lines2} {lines2 > 0 ? 0 : 1} {edge} {edge} {7*slot-edge} {16*slot})
vph_tr2 s_tr2 0 pulse(0 {vdd*lines2} {lines2 > 0 ? 2*slot : 1} {edge} {edge} {5.5*slot-edge} {16*slot})
vph_res2 s_res2 0 pulse(0 {vdd*core2} {core2 > 0 ? 14*slot : 1} {edge} {edge} {9.5*slot-edge} {16*slot})
vph_amp2 s_amp2 0 pulse(0 {vdd*lines2} {lines2 > 0 ? first+8*slot : 1} {edge} {edge} {6*slot-edge} {16*slot})
vph_rst2 s_rst2 0 pulse(0 {vdd*core2} {core2 > 0 ? first : 1} {edge} {edge} {slot-edge} {16*slot})
vph_az2 s_az2 0 pulse(0 {vdd} {first+slot} {edge} {edge} {slot-edge} {16*slot})
vph_cmp s_cmp 0 pulse(0 {vdd*core2} {core2 > 0 ? 14*slot : 1} {edge} {edge} {3*slot-edge} {16*slot})
vph_clr s_clr 0 pwl(0 {vdd} {clear_end} {vdd} {clear_end+edge} 0)
rph_x1h s_x1h ph_x1h {rline}
rph_tr1 s_tr1 ph_tr1 {rline}
rph_res1 s_res1 ph_res1 {rline}
rph_amp1 s_amp1 ph_amp1 {rline}
rph_rst1 s_rst1 ph_rst1 {rline}
rph_az1 s_az1 ph_az1 {rline}
rph_x2h s_x2h ph_x2h {rline}
rph_tr2 s_tr2 ph_tr2 {rline}
rph_res2 s_res2 ph_res2 {rline}
rph_amp2 s_amp2 ph_amp2 {rline}
rph_rst2 s_rst2 ph_rst2 {rline}
rph_az2 s_az2 ph_az2 {rline}
rph_cmp s_cmp ph_cmp {rline}
rph_clr s_clr ph_clr {rline}

* driver sections of the lines that the bench connects
* The sections are read here, because signoff adds switch_driver to a bench's netlist only where
* the deck instantiates it whole.
.include ../circuits/switch_driver.sp
.if (lines1 > 0)
xdrv_first ph_x1h ph_tr1 ph_res1 ph_amp1 ph_rst1 ph_az1 ph_az2 d d_bar
+ x1h x1h_b tr1 tr1_b res1 res1_b amp1 amp1_b rst1 rst1_b az1 az1_b dp1 dp1_b dn1 dn1_b ff1 ff1_b vdd vss switch_driver_first
.endif
.if (lines2 > 0)
xdrv_x2h_amp2 ph_x2h ph_amp2 x2h x2h_b amp2 amp2_b vdd vss switch_driver_x2h_amp2
.endif
.if (track2 > 0)
xdrv_tr2 ph_tr2 tr2 tr2_b vdd vss switch_driver_tr2
.endif
.if (core2 > 0)
xdrv_lvfia2 ph_res2 ph_rst2 ph_az2 res2 res2_b rst2 rst2_b az2 az2_b vdd vss switch_driver_lvfia2
.endif
.if (dac2 > 0)
xdrv_dac2 amp2 d d_bar dp2 dp2_b dn2 dn2_b vdd vss switch_driver_dac2
.endif
.if (strobe > 0)
xdrv_cmp ph_cmp cmp cmp_b vdd vss switch_driver_cmp
.endif
xdrv_clr ph_clr clr clr_b vdd vss switch_driver_clr
.if ((lines1 > 0) || (dac2 > 0))
xdrv_d_bar d d_bar vdd vss switch_driver_d_bar
.endif
