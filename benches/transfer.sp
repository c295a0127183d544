first integrator charge transfer against the step

* t = 0 is the start of slot 8. The samples of one transient step the input and the dac through
* s = u - d in units of vref, and ci1 keeps its charge from sample to sample. The held value walks
* out to about +-0.31 V differential, as in a -3 dBFS record, and steps of up to 1.71 are taken
* near rest and near both held extremes, so the fit separates a state term and a cross term of
* step and state from g(s). Within the input range d is always the opposite sign of s, so the
* steps at u = d (s = 0) are what separate a dac charge that follows d from an odd term of g(s).
* The stimulus lines are written by scripts/transfer_stimulus.py from its list of samples.
.param rate=2e6
.param samples=22
.param tol=1e-4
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
Vvcm vcm_src 0 {(vrefp+vrefn)/2}
Rvcm vcm_src vcm 100
Vvss vss 0 0
Vtstop tstop_node 0 {tstop}
Vts ts_node 0 {ts}
Vtol tol_node 0 {tol}
Vsamples samples_node 0 {samples}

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

* stimulus written by scripts/transfer_stimulus.py
* (u, d) of each sample: (+0.71, -1) (+0, +1) (+0.71, -1) (+0, +1) (-0.3, -1) (-0.6, -1) (-0.71, +1) (+0.71, -1) (-1, -1) (+1, +1) (+1, +1) (+1, +1) (+0, +1) (-0.71, +1) (+0.71, -1) (-0.71, +1) (-0.71, +1) (+0.3, +1) (-1, -1) (+1, +1) (+0.71, -1) (+0, +1)
Vinp inp_s 0 pwl(
+ 0 {vin+0.71*(vrefp-vrefn)/2} {12*ts} {vin+0.71*(vrefp-vrefn)/2} {12*ts+edge} {vin+0*(vrefp-vrefn)/2} {28*ts} {vin+0*(vrefp-vrefn)/2}
+ {28*ts+edge} {vin+0.71*(vrefp-vrefn)/2} {44*ts} {vin+0.71*(vrefp-vrefn)/2} {44*ts+edge} {vin+0*(vrefp-vrefn)/2} {60*ts} {vin+0*(vrefp-vrefn)/2}
+ {60*ts+edge} {vin-0.3*(vrefp-vrefn)/2} {76*ts} {vin-0.3*(vrefp-vrefn)/2} {76*ts+edge} {vin-0.6*(vrefp-vrefn)/2} {92*ts} {vin-0.6*(vrefp-vrefn)/2}
+ {92*ts+edge} {vin-0.71*(vrefp-vrefn)/2} {108*ts} {vin-0.71*(vrefp-vrefn)/2} {108*ts+edge} {vin+0.71*(vrefp-vrefn)/2} {124*ts} {vin+0.71*(vrefp-vrefn)/2}
+ {124*ts+edge} {vin-1*(vrefp-vrefn)/2} {140*ts} {vin-1*(vrefp-vrefn)/2} {140*ts+edge} {vin+1*(vrefp-vrefn)/2} {156*ts} {vin+1*(vrefp-vrefn)/2}
+ {156*ts+edge} {vin+1*(vrefp-vrefn)/2} {172*ts} {vin+1*(vrefp-vrefn)/2} {172*ts+edge} {vin+1*(vrefp-vrefn)/2} {188*ts} {vin+1*(vrefp-vrefn)/2}
+ {188*ts+edge} {vin+0*(vrefp-vrefn)/2} {204*ts} {vin+0*(vrefp-vrefn)/2} {204*ts+edge} {vin-0.71*(vrefp-vrefn)/2} {220*ts} {vin-0.71*(vrefp-vrefn)/2}
+ {220*ts+edge} {vin+0.71*(vrefp-vrefn)/2} {236*ts} {vin+0.71*(vrefp-vrefn)/2} {236*ts+edge} {vin-0.71*(vrefp-vrefn)/2} {252*ts} {vin-0.71*(vrefp-vrefn)/2}
+ {252*ts+edge} {vin-0.71*(vrefp-vrefn)/2} {268*ts} {vin-0.71*(vrefp-vrefn)/2} {268*ts+edge} {vin+0.3*(vrefp-vrefn)/2} {284*ts} {vin+0.3*(vrefp-vrefn)/2}
+ {284*ts+edge} {vin-1*(vrefp-vrefn)/2} {300*ts} {vin-1*(vrefp-vrefn)/2} {300*ts+edge} {vin+1*(vrefp-vrefn)/2} {316*ts} {vin+1*(vrefp-vrefn)/2}
+ {316*ts+edge} {vin+0.71*(vrefp-vrefn)/2} {332*ts} {vin+0.71*(vrefp-vrefn)/2} {332*ts+edge} {vin+0*(vrefp-vrefn)/2})
Vinn inn_s 0 pwl(
+ 0 {vin-0.71*(vrefp-vrefn)/2} {12*ts} {vin-0.71*(vrefp-vrefn)/2} {12*ts+edge} {vin-0*(vrefp-vrefn)/2} {28*ts} {vin-0*(vrefp-vrefn)/2}
+ {28*ts+edge} {vin-0.71*(vrefp-vrefn)/2} {44*ts} {vin-0.71*(vrefp-vrefn)/2} {44*ts+edge} {vin-0*(vrefp-vrefn)/2} {60*ts} {vin-0*(vrefp-vrefn)/2}
+ {60*ts+edge} {vin+0.3*(vrefp-vrefn)/2} {76*ts} {vin+0.3*(vrefp-vrefn)/2} {76*ts+edge} {vin+0.6*(vrefp-vrefn)/2} {92*ts} {vin+0.6*(vrefp-vrefn)/2}
+ {92*ts+edge} {vin+0.71*(vrefp-vrefn)/2} {108*ts} {vin+0.71*(vrefp-vrefn)/2} {108*ts+edge} {vin-0.71*(vrefp-vrefn)/2} {124*ts} {vin-0.71*(vrefp-vrefn)/2}
+ {124*ts+edge} {vin+1*(vrefp-vrefn)/2} {140*ts} {vin+1*(vrefp-vrefn)/2} {140*ts+edge} {vin-1*(vrefp-vrefn)/2} {156*ts} {vin-1*(vrefp-vrefn)/2}
+ {156*ts+edge} {vin-1*(vrefp-vrefn)/2} {172*ts} {vin-1*(vrefp-vrefn)/2} {172*ts+edge} {vin-1*(vrefp-vrefn)/2} {188*ts} {vin-1*(vrefp-vrefn)/2}
+ {188*ts+edge} {vin-0*(vrefp-vrefn)/2} {204*ts} {vin-0*(vrefp-vrefn)/2} {204*ts+edge} {vin+0.71*(vrefp-vrefn)/2} {220*ts} {vin+0.71*(vrefp-vrefn)/2}
+ {220*ts+edge} {vin-0.71*(vrefp-vrefn)/2} {236*ts} {vin-0.71*(vrefp-vrefn)/2} {236*ts+edge} {vin+0.71*(vrefp-vrefn)/2} {252*ts} {vin+0.71*(vrefp-vrefn)/2}
+ {252*ts+edge} {vin+0.71*(vrefp-vrefn)/2} {268*ts} {vin+0.71*(vrefp-vrefn)/2} {268*ts+edge} {vin-0.3*(vrefp-vrefn)/2} {284*ts} {vin-0.3*(vrefp-vrefn)/2}
+ {284*ts+edge} {vin+1*(vrefp-vrefn)/2} {300*ts} {vin+1*(vrefp-vrefn)/2} {300*ts+edge} {vin-1*(vrefp-vrefn)/2} {316*ts} {vin-1*(vrefp-vrefn)/2}
+ {316*ts+edge} {vin-0.71*(vrefp-vrefn)/2} {332*ts} {vin-0.71*(vrefp-vrefn)/2} {332*ts+edge} {vin-0*(vrefp-vrefn)/2})
Vdp dp_s 0 pwl(
+ 0 {0} {25*ts} {0} {25*ts+edge} {vdd} {31*ts} {vdd} {31*ts+edge} {0}
+ {57*ts} {0} {57*ts+edge} {vdd} {63*ts} {vdd} {63*ts+edge} {0} {105*ts} {0} {105*ts+edge} {vdd} {111*ts} {vdd} {111*ts+edge} {0}
+ {153*ts} {0} {153*ts+edge} {vdd} {159*ts} {vdd} {159*ts+edge} {0} {169*ts} {0} {169*ts+edge} {vdd} {175*ts} {vdd} {175*ts+edge} {0}
+ {185*ts} {0} {185*ts+edge} {vdd} {191*ts} {vdd} {191*ts+edge} {0} {201*ts} {0} {201*ts+edge} {vdd} {207*ts} {vdd} {207*ts+edge} {0}
+ {217*ts} {0} {217*ts+edge} {vdd} {223*ts} {vdd} {223*ts+edge} {0} {249*ts} {0} {249*ts+edge} {vdd} {255*ts} {vdd} {255*ts+edge} {0}
+ {265*ts} {0} {265*ts+edge} {vdd} {271*ts} {vdd} {271*ts+edge} {0} {281*ts} {0} {281*ts+edge} {vdd} {287*ts} {vdd} {287*ts+edge} {0}
+ {313*ts} {0} {313*ts+edge} {vdd} {319*ts} {vdd} {319*ts+edge} {0} {345*ts} {0} {345*ts+edge} {vdd} {351*ts} {vdd} {351*ts+edge} {0})
Vdpb dpb_s 0 pwl(
+ 0 {vdd} {25*ts} {vdd} {25*ts+edge} {0} {31*ts} {0} {31*ts+edge} {vdd}
+ {57*ts} {vdd} {57*ts+edge} {0} {63*ts} {0} {63*ts+edge} {vdd} {105*ts} {vdd} {105*ts+edge} {0} {111*ts} {0} {111*ts+edge} {vdd}
+ {153*ts} {vdd} {153*ts+edge} {0} {159*ts} {0} {159*ts+edge} {vdd} {169*ts} {vdd} {169*ts+edge} {0} {175*ts} {0} {175*ts+edge} {vdd}
+ {185*ts} {vdd} {185*ts+edge} {0} {191*ts} {0} {191*ts+edge} {vdd} {201*ts} {vdd} {201*ts+edge} {0} {207*ts} {0} {207*ts+edge} {vdd}
+ {217*ts} {vdd} {217*ts+edge} {0} {223*ts} {0} {223*ts+edge} {vdd} {249*ts} {vdd} {249*ts+edge} {0} {255*ts} {0} {255*ts+edge} {vdd}
+ {265*ts} {vdd} {265*ts+edge} {0} {271*ts} {0} {271*ts+edge} {vdd} {281*ts} {vdd} {281*ts+edge} {0} {287*ts} {0} {287*ts+edge} {vdd}
+ {313*ts} {vdd} {313*ts+edge} {0} {319*ts} {0} {319*ts+edge} {vdd} {345*ts} {vdd} {345*ts+edge} {0} {351*ts} {0} {351*ts+edge} {vdd})
Vdn dn_s 0 pwl(
+ 0 {0} {9*ts} {0} {9*ts+edge} {vdd} {15*ts} {vdd} {15*ts+edge} {0}
+ {41*ts} {0} {41*ts+edge} {vdd} {47*ts} {vdd} {47*ts+edge} {0} {73*ts} {0} {73*ts+edge} {vdd} {79*ts} {vdd} {79*ts+edge} {0}
+ {89*ts} {0} {89*ts+edge} {vdd} {95*ts} {vdd} {95*ts+edge} {0} {121*ts} {0} {121*ts+edge} {vdd} {127*ts} {vdd} {127*ts+edge} {0}
+ {137*ts} {0} {137*ts+edge} {vdd} {143*ts} {vdd} {143*ts+edge} {0} {233*ts} {0} {233*ts+edge} {vdd} {239*ts} {vdd} {239*ts+edge} {0}
+ {297*ts} {0} {297*ts+edge} {vdd} {303*ts} {vdd} {303*ts+edge} {0} {329*ts} {0} {329*ts+edge} {vdd} {335*ts} {vdd} {335*ts+edge} {0})
Vdnb dnb_s 0 pwl(
+ 0 {vdd} {9*ts} {vdd} {9*ts+edge} {0} {15*ts} {0} {15*ts+edge} {vdd}
+ {41*ts} {vdd} {41*ts+edge} {0} {47*ts} {0} {47*ts+edge} {vdd} {73*ts} {vdd} {73*ts+edge} {0} {79*ts} {0} {79*ts+edge} {vdd}
+ {89*ts} {vdd} {89*ts+edge} {0} {95*ts} {0} {95*ts+edge} {vdd} {121*ts} {vdd} {121*ts+edge} {0} {127*ts} {0} {127*ts+edge} {vdd}
+ {137*ts} {vdd} {137*ts+edge} {0} {143*ts} {0} {143*ts+edge} {vdd} {233*ts} {vdd} {233*ts+edge} {0} {239*ts} {0} {239*ts+edge} {vdd}
+ {297*ts} {vdd} {297*ts+edge} {0} {303*ts} {0} {303*ts+edge} {vdd} {329*ts} {vdd} {329*ts+edge} {0} {335*ts} {0} {335*ts+edge} {vdd})
* end of stimulus

Rinp inp_s inp 100
Rinn inn_s inn 100
Rdp dp_s dp 100
Rdpb dpb_s dp_b 100
Rdn dn_s dn 100
Rdnb dnb_s dn_b 100

* next stage, cs2 and comparator with wiring
XLP yp vss cap_cmim w=25.8u l=25.8u
XLN yn vss cap_cmim w=25.8u l=25.8u

.include $ROOT/circuits/tgate.sp
.include $ROOT/circuits/integrator1.sp

XINT inp inn yp yn xp xn vdd vss refp refn vcm xh xh_b tr tr_b res res_b amp amp_b rst rst_b az az_b clr clr_b dp dp_b dn dn_b ff ff_b integrator1

.control
set num_threads=1
save v(xint.cyp) v(xint.cxp) v(xint.cyn) v(xint.cxn) v(inp) v(inn) v(refp) v(refn) v(dp) v(dn)
+ v(tstop_node) v(ts_node) v(tol_node) v(samples_node)
+ v(xint.xamp.pgate_p) v(xint.xamp.pgate_n) v(xint.xamp.ngate_p) v(xint.xamp.ngate_n)
+ v(xint.xamp.rtop) v(xint.xamp.rbot) v(xint.xamp.pbias) v(xint.xamp.nbias)
op
let tstop = v(tstop_node)
let ts = v(ts_node)
let tol = v(tol_node)
let samples = v(samples_node)
let vntol = tol * 1e-2
let tmax = ts / 50
set ts = $&ts
set samples = $&samples
option reltol=$&tol
option vntol=$&vntol
tran $&tmax $&tstop 0 $&tmax

* ci1 voltage in the middle of slot 7, after its switches opened; the input just before cs1
* opens at mid-slot 0, the references at the end of the dac slots. A measurement keeps seven
* digits, so the held voltage is printed with its rest apart.
let vci = (v(xint.cyp) - v(xint.cxp)) - (v(xint.cyn) - v(xint.cxn))
let vu = v(inp) - v(inn)
let vr = v(refp) - v(refn)
let at_clear = 8.5 * $ts
meas tran held_start find vci at=$&at_clear
echo "held_start = $&held_start"
let k = 0
while k < $samples
  let at_held = (16 * k + 15.5) * $ts
  let at_input = (16 * k + 8.5) * $ts - 2e-9
  let at_dac = (16 * k + 15) * $ts - 1e-9
  let at_d = (16 * k + 12) * $ts
  let index = k
  set index = $&index
  meas tran held_$index find vci at=$&at_held
  let vci_rest = vci - held_$index
  meas tran rest_$index find vci_rest at=$&at_held
  meas tran input_$index find vu at=$&at_input
  meas tran reference_$index find vr at=$&at_dac
  meas tran dp_$index find v(dp) at=$&at_d
  meas tran dn_$index find v(dn) at=$&at_d
  print held_$index
  print rest_$index
  print input_$index
  print reference_$index
  print dp_$index
  print dn_$index
  let k = k + 1
end

* bias of lvfia1 in the last sample, for the noise bench: gates at the end of auto-zero,
* reservoir after its release, cascode biases after the amp edge
let last = $samples - 1
let at_az = (16 * last + 1.95) * $ts
let at_release = (16 * last + 8.95) * $ts
let at_amp = (16 * last + 9.5) * $ts
meas tran bias_gate_pp find v(xint.xamp.pgate_p) at=$&at_az
meas tran bias_gate_pn find v(xint.xamp.pgate_n) at=$&at_az
meas tran bias_gate_np find v(xint.xamp.ngate_p) at=$&at_az
meas tran bias_gate_nn find v(xint.xamp.ngate_n) at=$&at_az
meas tran bias_top find v(xint.xamp.rtop) at=$&at_release
meas tran bias_bottom find v(xint.xamp.rbot) at=$&at_release
meas tran bias_pcasc find v(xint.xamp.pbias) at=$&at_amp
meas tran bias_ncasc find v(xint.xamp.nbias) at=$&at_amp
print bias_gate_pp bias_gate_pn bias_gate_np bias_gate_nn bias_top bias_bottom bias_pcasc bias_ncasc
rusage traniter tranpoints
.endc
.end
