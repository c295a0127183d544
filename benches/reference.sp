reference seen by the dac switches under the loads of both integrators

* t = 0 is the start of slot 8. Both integrators with their amplifiers, the vcm divider and
* the 10 pF decoupling per reference hold every load of refp and refn (dac, virtual-ground,
* clear and precharge switches, the vcm divider). Seven samples step d and u, and the
* differential reference is read where each dac charge is frozen. The switch drivers and the
* comparator draw nothing from the references and are left out.
.param rate=2e6
.param samples=7
.param tol=1e-4
* time steps per slot, at most
.param slot_steps=50
.param period={1/rate} ts={1/(16*rate)} edge=0.5n
.param vin=0.5
.param tstop={(samples-1)*period+16*ts}

* supplies, references with their 100 ohm and 10 pF as in the core
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 1
Cvdd vdd 0 1n
Vrefp refp_src 0 {vrefp}
Rrefp refp_src refp 100
Vrefn refn_src 0 {vrefn}
Rrefn refn_src refn 100
XDECP1 refp vss cap_cmim w=57.7u l=57.7u
XDECP2 refp vss cap_cmim w=57.7u l=57.7u
XDECN1 refn vss cap_cmim w=57.7u l=57.7u
XDECN2 refn vss cap_cmim w=57.7u l=57.7u
XVCM refp refn vcm vss vcm_gen
Vvss vss 0 0
Vtstop tstop_node 0 {tstop}
Vts ts_node 0 {ts}
Vtol tol_node 0 {tol}
Vsamples samples_node 0 {samples}
Vvref vref_node 0 {vrefp-vrefn}
Vslot_steps slot_steps_node 0 {slot_steps}

* phases
Vres res_s 0 PULSE({vdd} 0 {8.5*ts} {edge} {edge} {6.5*ts-edge} {period})
Vresb resb_s 0 PULSE(0 {vdd} {8.5*ts} {edge} {edge} {6.5*ts-edge} {period})
Vamp amp_s 0 PULSE(0 {vdd} {9*ts} {edge} {edge} {6*ts-edge} {period})
Vampb ampb_s 0 PULSE({vdd} 0 {9*ts} {edge} {edge} {6*ts-edge} {period})
Vff ff_s 0 PULSE(0 {vdd} {9*ts} {edge} {edge} {ts-edge} {period})
Vffb ffb_s 0 PULSE({vdd} 0 {9*ts} {edge} {edge} {ts-edge} {period})
Vrst rst_s 0 PULSE({vdd} 0 {ts} {edge} {edge} {15*ts-edge} {period})
Vrstb rstb_s 0 PULSE(0 {vdd} {ts} {edge} {edge} {15*ts-edge} {period})
Vaz az_s 0 PULSE(0 {vdd} {ts} {edge} {edge} {ts-edge} {period})
Vazb azb_s 0 PULSE({vdd} 0 {ts} {edge} {edge} {ts-edge} {period})
Vxh xh_s 0 PULSE({vdd} 0 {8*ts} {edge} {edge} {8*ts-edge} {period})
Vxhb xhb_s 0 PULSE(0 {vdd} {8*ts} {edge} {edge} {8*ts-edge} {period})
Vtr tr_s 0 PULSE(0 {vdd} {2*ts} {edge} {edge} {6.5*ts-edge} {period})
Vtrb trb_s 0 PULSE({vdd} 0 {2*ts} {edge} {edge} {6.5*ts-edge} {period})
Vclr clr_s 0 PULSE({vdd} 0 {8*ts} {edge} {edge} {1} {2})
Vclrb clrb_s 0 PULSE(0 {vdd} {8*ts} {edge} {edge} {1} {2})
Rres res_s res 100
Rresb resb_s res_b 100
Ramp amp_s amp 100
Rampb ampb_s amp_b 100
Rff ff_s ff 100
Rffb ffb_s ff_b 100
Rrst rst_s rst 100
Rrstb rstb_s rst_b 100
Raz az_s az 100
Razb azb_s az_b 100
Rxh xh_s xh 100
Rxhb xhb_s xh_b 100
Rtr tr_s tr 100
Rtrb trb_s tr_b 100
Rclr clr_s clr 100
Rclrb clrb_s clr_b 100

* second integrator, eight slots later: amp in slots 8 to 13, reset in slot 0, auto-zero in
* slot 1, cs2 on y1 from slot 2 to mid-slot 7, x2 held from slot 0 to the start of slot 7
Vres2 res2_s 0 PULSE({vdd} 0 {15.5*ts} {edge} {edge} {6.5*ts-edge} {period})
Vresb2 resb2_s 0 PULSE(0 {vdd} {15.5*ts} {edge} {edge} {6.5*ts-edge} {period})
Vamp2 amp2_s 0 PULSE(0 {vdd} {16*ts} {edge} {edge} {6*ts-edge} {period})
Vampb2 ampb2_s 0 PULSE({vdd} 0 {16*ts} {edge} {edge} {6*ts-edge} {period})
Vrst2 rst2_s 0 PULSE({vdd} 0 {9*ts} {edge} {edge} {15*ts-edge} {period})
Vrstb2 rstb2_s 0 PULSE(0 {vdd} {9*ts} {edge} {edge} {15*ts-edge} {period})
Vaz2 az2_s 0 PULSE(0 {vdd} {9*ts} {edge} {edge} {ts-edge} {period})
Vazb2 azb2_s 0 PULSE({vdd} 0 {9*ts} {edge} {edge} {ts-edge} {period})
Vxh2 xh2_s 0 PULSE(0 {vdd} {8*ts} {edge} {edge} {7*ts-edge} {period})
Vxhb2 xhb2_s 0 PULSE({vdd} 0 {8*ts} {edge} {edge} {7*ts-edge} {period})
Vtr2 tr2_s 0 PULSE(0 {vdd} {10*ts} {edge} {edge} {5.5*ts-edge} {period})
Vtrb2 trb2_s 0 PULSE({vdd} 0 {10*ts} {edge} {edge} {5.5*ts-edge} {period})
Rres2 res2_s res2 100
Rresb2 resb2_s res2_b 100
Ramp2 amp2_s amp2 100
Rampb2 ampb2_s amp2_b 100
Rrst2 rst2_s rst2 100
Rrstb2 rstb2_s rst2_b 100
Raz2 az2_s az2 100
Razb2 azb2_s az2_b 100
Rxh2 xh2_s xh2 100
Rxhb2 xhb2_s xh2_b 100
Rtr2 tr2_s tr2 100
Rtrb2 trb2_s tr2_b 100

* input changes in slot 4, and the dac switches of both integrators follow d of the sample
* The held y1 swings to both signs and back, so that a reference term that follows it separates
* from the u and d terms.
.param u0=0.6 u1=-0.6 u2=0.6 u3=-0.6 u4=-0.6 u5=0.6 u6=-0.6
.param d0=-1 d1=-1 d2=1 d3=1 d4=1 d5=1 d6=-1
Vinp inp_s 0 pwl(
+ 0 {vin+u0*(vrefp-vrefn)/2} {12*ts} {vin+u0*(vrefp-vrefn)/2} {12*ts+edge} {vin+u1*(vrefp-vrefn)/2}
+ {28*ts} {vin+u1*(vrefp-vrefn)/2} {28*ts+edge} {vin+u2*(vrefp-vrefn)/2} {44*ts} {vin+u2*(vrefp-vrefn)/2}
+ {44*ts+edge} {vin+u3*(vrefp-vrefn)/2} {60*ts} {vin+u3*(vrefp-vrefn)/2} {60*ts+edge} {vin+u4*(vrefp-vrefn)/2}
+ {76*ts} {vin+u4*(vrefp-vrefn)/2} {76*ts+edge} {vin+u5*(vrefp-vrefn)/2} {92*ts} {vin+u5*(vrefp-vrefn)/2}
+ {92*ts+edge} {vin+u6*(vrefp-vrefn)/2})
Vinn inn_s 0 pwl(
+ 0 {vin-u0*(vrefp-vrefn)/2} {12*ts} {vin-u0*(vrefp-vrefn)/2} {12*ts+edge} {vin-u1*(vrefp-vrefn)/2}
+ {28*ts} {vin-u1*(vrefp-vrefn)/2} {28*ts+edge} {vin-u2*(vrefp-vrefn)/2} {44*ts} {vin-u2*(vrefp-vrefn)/2}
+ {44*ts+edge} {vin-u3*(vrefp-vrefn)/2} {60*ts} {vin-u3*(vrefp-vrefn)/2} {60*ts+edge} {vin-u4*(vrefp-vrefn)/2}
+ {76*ts} {vin-u4*(vrefp-vrefn)/2} {76*ts+edge} {vin-u5*(vrefp-vrefn)/2} {92*ts} {vin-u5*(vrefp-vrefn)/2}
+ {92*ts+edge} {vin-u6*(vrefp-vrefn)/2})
Vdp dp_s 0 pwl(
+ 0 0 {9*ts} 0 {9*ts+edge} {d0 > 0 ? vdd : 0}
+ {15*ts} {d0 > 0 ? vdd : 0} {15*ts+edge} 0 {25*ts} 0
+ {25*ts+edge} {d1 > 0 ? vdd : 0} {31*ts} {d1 > 0 ? vdd : 0} {31*ts+edge} 0
+ {41*ts} 0 {41*ts+edge} {d2 > 0 ? vdd : 0} {47*ts} {d2 > 0 ? vdd : 0}
+ {47*ts+edge} 0 {57*ts} 0 {57*ts+edge} {d3 > 0 ? vdd : 0}
+ {63*ts} {d3 > 0 ? vdd : 0} {63*ts+edge} 0 {73*ts} 0
+ {73*ts+edge} {d4 > 0 ? vdd : 0} {79*ts} {d4 > 0 ? vdd : 0} {79*ts+edge} 0
+ {89*ts} 0 {89*ts+edge} {d5 > 0 ? vdd : 0} {95*ts} {d5 > 0 ? vdd : 0}
+ {95*ts+edge} 0 {105*ts} 0 {105*ts+edge} {d6 > 0 ? vdd : 0}
+ {111*ts} {d6 > 0 ? vdd : 0} {111*ts+edge} 0)
Vdpb dpb_s 0 pwl(
+ 0 {vdd} {9*ts} {vdd} {9*ts+edge} {d0 > 0 ? 0 : vdd}
+ {15*ts} {d0 > 0 ? 0 : vdd} {15*ts+edge} {vdd} {25*ts} {vdd}
+ {25*ts+edge} {d1 > 0 ? 0 : vdd} {31*ts} {d1 > 0 ? 0 : vdd} {31*ts+edge} {vdd}
+ {41*ts} {vdd} {41*ts+edge} {d2 > 0 ? 0 : vdd} {47*ts} {d2 > 0 ? 0 : vdd}
+ {47*ts+edge} {vdd} {57*ts} {vdd} {57*ts+edge} {d3 > 0 ? 0 : vdd}
+ {63*ts} {d3 > 0 ? 0 : vdd} {63*ts+edge} {vdd} {73*ts} {vdd}
+ {73*ts+edge} {d4 > 0 ? 0 : vdd} {79*ts} {d4 > 0 ? 0 : vdd} {79*ts+edge} {vdd}
+ {89*ts} {vdd} {89*ts+edge} {d5 > 0 ? 0 : vdd} {95*ts} {d5 > 0 ? 0 : vdd}
+ {95*ts+edge} {vdd} {105*ts} {vdd} {105*ts+edge} {d6 > 0 ? 0 : vdd}
+ {111*ts} {d6 > 0 ? 0 : vdd} {111*ts+edge} {vdd})
Vdn dn_s 0 pwl(
+ 0 0 {9*ts} 0 {9*ts+edge} {d0 < 0 ? vdd : 0}
+ {15*ts} {d0 < 0 ? vdd : 0} {15*ts+edge} 0 {25*ts} 0
+ {25*ts+edge} {d1 < 0 ? vdd : 0} {31*ts} {d1 < 0 ? vdd : 0} {31*ts+edge} 0
+ {41*ts} 0 {41*ts+edge} {d2 < 0 ? vdd : 0} {47*ts} {d2 < 0 ? vdd : 0}
+ {47*ts+edge} 0 {57*ts} 0 {57*ts+edge} {d3 < 0 ? vdd : 0}
+ {63*ts} {d3 < 0 ? vdd : 0} {63*ts+edge} 0 {73*ts} 0
+ {73*ts+edge} {d4 < 0 ? vdd : 0} {79*ts} {d4 < 0 ? vdd : 0} {79*ts+edge} 0
+ {89*ts} 0 {89*ts+edge} {d5 < 0 ? vdd : 0} {95*ts} {d5 < 0 ? vdd : 0}
+ {95*ts+edge} 0 {105*ts} 0 {105*ts+edge} {d6 < 0 ? vdd : 0}
+ {111*ts} {d6 < 0 ? vdd : 0} {111*ts+edge} 0)
Vdnb dnb_s 0 pwl(
+ 0 {vdd} {9*ts} {vdd} {9*ts+edge} {d0 < 0 ? 0 : vdd}
+ {15*ts} {d0 < 0 ? 0 : vdd} {15*ts+edge} {vdd} {25*ts} {vdd}
+ {25*ts+edge} {d1 < 0 ? 0 : vdd} {31*ts} {d1 < 0 ? 0 : vdd} {31*ts+edge} {vdd}
+ {41*ts} {vdd} {41*ts+edge} {d2 < 0 ? 0 : vdd} {47*ts} {d2 < 0 ? 0 : vdd}
+ {47*ts+edge} {vdd} {57*ts} {vdd} {57*ts+edge} {d3 < 0 ? 0 : vdd}
+ {63*ts} {d3 < 0 ? 0 : vdd} {63*ts+edge} {vdd} {73*ts} {vdd}
+ {73*ts+edge} {d4 < 0 ? 0 : vdd} {79*ts} {d4 < 0 ? 0 : vdd} {79*ts+edge} {vdd}
+ {89*ts} {vdd} {89*ts+edge} {d5 < 0 ? 0 : vdd} {95*ts} {d5 < 0 ? 0 : vdd}
+ {95*ts+edge} {vdd} {105*ts} {vdd} {105*ts+edge} {d6 < 0 ? 0 : vdd}
+ {111*ts} {d6 < 0 ? 0 : vdd} {111*ts+edge} {vdd})
Vdp2 dp2_s 0 pwl(
+ 0 0 {16*ts} 0 {16*ts+edge} {d0 > 0 ? vdd : 0}
+ {22*ts} {d0 > 0 ? vdd : 0} {22*ts+edge} 0 {32*ts} 0
+ {32*ts+edge} {d1 > 0 ? vdd : 0} {38*ts} {d1 > 0 ? vdd : 0} {38*ts+edge} 0
+ {48*ts} 0 {48*ts+edge} {d2 > 0 ? vdd : 0} {54*ts} {d2 > 0 ? vdd : 0}
+ {54*ts+edge} 0 {64*ts} 0 {64*ts+edge} {d3 > 0 ? vdd : 0}
+ {70*ts} {d3 > 0 ? vdd : 0} {70*ts+edge} 0 {80*ts} 0
+ {80*ts+edge} {d4 > 0 ? vdd : 0} {86*ts} {d4 > 0 ? vdd : 0} {86*ts+edge} 0
+ {96*ts} 0 {96*ts+edge} {d5 > 0 ? vdd : 0} {102*ts} {d5 > 0 ? vdd : 0}
+ {102*ts+edge} 0 {112*ts} 0 {112*ts+edge} {d6 > 0 ? vdd : 0}
+ {118*ts} {d6 > 0 ? vdd : 0} {118*ts+edge} 0)
Vdpb2 dpb2_s 0 pwl(
+ 0 {vdd} {16*ts} {vdd} {16*ts+edge} {d0 > 0 ? 0 : vdd}
+ {22*ts} {d0 > 0 ? 0 : vdd} {22*ts+edge} {vdd} {32*ts} {vdd}
+ {32*ts+edge} {d1 > 0 ? 0 : vdd} {38*ts} {d1 > 0 ? 0 : vdd} {38*ts+edge} {vdd}
+ {48*ts} {vdd} {48*ts+edge} {d2 > 0 ? 0 : vdd} {54*ts} {d2 > 0 ? 0 : vdd}
+ {54*ts+edge} {vdd} {64*ts} {vdd} {64*ts+edge} {d3 > 0 ? 0 : vdd}
+ {70*ts} {d3 > 0 ? 0 : vdd} {70*ts+edge} {vdd} {80*ts} {vdd}
+ {80*ts+edge} {d4 > 0 ? 0 : vdd} {86*ts} {d4 > 0 ? 0 : vdd} {86*ts+edge} {vdd}
+ {96*ts} {vdd} {96*ts+edge} {d5 > 0 ? 0 : vdd} {102*ts} {d5 > 0 ? 0 : vdd}
+ {102*ts+edge} {vdd} {112*ts} {vdd} {112*ts+edge} {d6 > 0 ? 0 : vdd}
+ {118*ts} {d6 > 0 ? 0 : vdd} {118*ts+edge} {vdd})
Vdn2 dn2_s 0 pwl(
+ 0 0 {16*ts} 0 {16*ts+edge} {d0 < 0 ? vdd : 0}
+ {22*ts} {d0 < 0 ? vdd : 0} {22*ts+edge} 0 {32*ts} 0
+ {32*ts+edge} {d1 < 0 ? vdd : 0} {38*ts} {d1 < 0 ? vdd : 0} {38*ts+edge} 0
+ {48*ts} 0 {48*ts+edge} {d2 < 0 ? vdd : 0} {54*ts} {d2 < 0 ? vdd : 0}
+ {54*ts+edge} 0 {64*ts} 0 {64*ts+edge} {d3 < 0 ? vdd : 0}
+ {70*ts} {d3 < 0 ? vdd : 0} {70*ts+edge} 0 {80*ts} 0
+ {80*ts+edge} {d4 < 0 ? vdd : 0} {86*ts} {d4 < 0 ? vdd : 0} {86*ts+edge} 0
+ {96*ts} 0 {96*ts+edge} {d5 < 0 ? vdd : 0} {102*ts} {d5 < 0 ? vdd : 0}
+ {102*ts+edge} 0 {112*ts} 0 {112*ts+edge} {d6 < 0 ? vdd : 0}
+ {118*ts} {d6 < 0 ? vdd : 0} {118*ts+edge} 0)
Vdnb2 dnb2_s 0 pwl(
+ 0 {vdd} {16*ts} {vdd} {16*ts+edge} {d0 < 0 ? 0 : vdd}
+ {22*ts} {d0 < 0 ? 0 : vdd} {22*ts+edge} {vdd} {32*ts} {vdd}
+ {32*ts+edge} {d1 < 0 ? 0 : vdd} {38*ts} {d1 < 0 ? 0 : vdd} {38*ts+edge} {vdd}
+ {48*ts} {vdd} {48*ts+edge} {d2 < 0 ? 0 : vdd} {54*ts} {d2 < 0 ? 0 : vdd}
+ {54*ts+edge} {vdd} {64*ts} {vdd} {64*ts+edge} {d3 < 0 ? 0 : vdd}
+ {70*ts} {d3 < 0 ? 0 : vdd} {70*ts+edge} {vdd} {80*ts} {vdd}
+ {80*ts+edge} {d4 < 0 ? 0 : vdd} {86*ts} {d4 < 0 ? 0 : vdd} {86*ts+edge} {vdd}
+ {96*ts} {vdd} {96*ts+edge} {d5 < 0 ? 0 : vdd} {102*ts} {d5 < 0 ? 0 : vdd}
+ {102*ts+edge} {vdd} {112*ts} {vdd} {112*ts+edge} {d6 < 0 ? 0 : vdd}
+ {118*ts} {d6 < 0 ? 0 : vdd} {118*ts+edge} {vdd})
Rinp inp_s inp 100
Rinn inn_s inn 100
Rdp dp_s dp 100
Rdpb dpb_s dp_b 100
Rdn dn_s dn 100
Rdnb dnb_s dn_b 100
Rdp2 dp2_s dp2 100
Rdpb2 dpb2_s dp2_b 100
Rdn2 dn2_s dn2 100
Rdnb2 dnb2_s dn2_b 100

* comparator input and wiring, as capacitance, because the comparator draws nothing from the references
XLP y2p vss cparasitic c=20f
XLN y2n vss cparasitic c=20f

.include $ROOT/circuits/tgate.sp
.include $ROOT/circuits/integrator1.sp
.include $ROOT/circuits/integrator2.sp

XINT1 inp inn y1p y1n x1p x1n vdd vss refp refn vcm xh xh_b tr tr_b res res_b amp amp_b rst rst_b az az_b clr clr_b dp dp_b dn dn_b ff ff_b integrator1
XINT2 y1p y1n y2p y2n x2p x2n vdd vss refp refn vcm xh2 xh2_b tr2 tr2_b res2 res2_b amp2 amp2_b rst2 rst2_b az2 az2_b clr clr_b dp2 dp2_b dn2 dn2_b integrator2
XWY1P y1p vss cparasitic c=20f
XWY1N y1n vss cparasitic c=20f

.control
set num_threads=1
save v(inp) v(inn) v(refp) v(refn) v(dp) v(dn) v(y1p) v(y1n) v(y2p) v(y2n) v(vcm)
+ v(tstop_node) v(ts_node) v(tol_node) v(samples_node) v(vref_node) v(slot_steps_node)
op
let tstop = v(tstop_node) + 8 * v(ts_node)
let ts = v(ts_node)
let tol = v(tol_node)
let samples = v(samples_node)
let vntol = tol * 1e-2
let tmax = ts / v(slot_steps_node)
set ts = $&ts
set samples = $&samples
option reltol=$&tol
option vntol=$&vntol
tran $&tmax $&tstop 0 $&tmax

* the first dac charge is frozen at the end of slot 6, the second at the end of slot 13, and y1
* is held from the first
* The drops are printed in uV, because a measurement keeps only seven digits.
let vu = v(inp) - v(inn)
let vr = (v(vref_node) - v(refp) + v(refn)) * 1e6
let y1 = v(y1p) - v(y1n)
let y2 = v(y2p) - v(y2n)
let k = 0
while k < $samples
  let at_input = (16 * k + 8.5) * $ts - 2e-9
  let at_dac1 = (16 * k + 15) * $ts - 1e-9
  let at_dac2 = (16 * k + 22) * $ts - 1e-9
  let at_d = (16 * k + 12) * $ts
  let index = k
  set index = $&index
  meas tran input_$index find vu at=$&at_input
  meas tran drop1_uv_$index find vr at=$&at_dac1
  meas tran drop2_uv_$index find vr at=$&at_dac2
  meas tran held_$index find y1 at=$&at_dac1
  meas tran dp_$index find v(dp) at=$&at_d
  meas tran dn_$index find v(dn) at=$&at_d
  print input_$index
  print drop1_uv_$index
  print drop2_uv_$index
  print held_$index
  print dp_$index
  print dn_$index
  let k = k + 1
end
meas tran y1_peak max y1
meas tran y1_trough min y1
meas tran y2_peak max y2
meas tran y2_trough min y2
rusage traniter tranpoints
.endc
.end
