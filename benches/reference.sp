reference seen by the dac switches under the loads of both integrators

* t = 0 is the start of slot 0, and sample k amplifies in slots 1 to 6 of period k + 1. Both
* integrators with their amplifiers and switch drivers, the vcm divider and the 10 pF
* decoupling per reference hold every load of refp and refn (dac, virtual-ground, clear and
* precharge switches, the vcm divider). Seven samples step d and u, and the differential
* reference is read where each dac charge is frozen. The comparator draws nothing from the
* references and is left out.
.param rate=2e6
.param samples=7
.param tol=1e-4
* time steps per slot, at most
.param slot_steps=50
.param slot={1/(16*rate)} edge=0.2n rline=200
.param first={16*slot} clear_end={8*slot}
.param lines1=1 lines2=1 core2=1
.param track2=1 dac2=1 strobe=0
.param vin=0.5
.param tstop={(16*samples+14.5)*slot}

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
Vslot slot_node 0 {slot}
Vtol tol_node 0 {tol}
Vsamples samples_node 0 {samples}
Vvref vref_node 0 {vrefp-vrefn}
Vslot_steps slot_steps_node 0 {slot_steps}

* input changes in slot 4 of the sample before, d in slot 15 as the comparator's decision does
* The held y1 swings to both signs and back, so that a reference term that follows it separates
* from the u and d terms.
.param u0=0.6 u1=-0.6 u2=0.6 u3=-0.6 u4=-0.6 u5=0.6 u6=-0.6
.param d0=-1 d1=-1 d2=1 d3=1 d4=1 d5=1 d6=-1
Vinp inp_s 0 pwl(
+ 0 {vin+u0*(vrefp-vrefn)/2} {20*slot} {vin+u0*(vrefp-vrefn)/2} {20*slot+edge} {vin+u1*(vrefp-vrefn)/2}
+ {36*slot} {vin+u1*(vrefp-vrefn)/2} {36*slot+edge} {vin+u2*(vrefp-vrefn)/2} {52*slot} {vin+u2*(vrefp-vrefn)/2}
+ {52*slot+edge} {vin+u3*(vrefp-vrefn)/2} {68*slot} {vin+u3*(vrefp-vrefn)/2} {68*slot+edge} {vin+u4*(vrefp-vrefn)/2}
+ {84*slot} {vin+u4*(vrefp-vrefn)/2} {84*slot+edge} {vin+u5*(vrefp-vrefn)/2} {100*slot} {vin+u5*(vrefp-vrefn)/2}
+ {100*slot+edge} {vin+u6*(vrefp-vrefn)/2})
Vinn inn_s 0 pwl(
+ 0 {vin-u0*(vrefp-vrefn)/2} {20*slot} {vin-u0*(vrefp-vrefn)/2} {20*slot+edge} {vin-u1*(vrefp-vrefn)/2}
+ {36*slot} {vin-u1*(vrefp-vrefn)/2} {36*slot+edge} {vin-u2*(vrefp-vrefn)/2} {52*slot} {vin-u2*(vrefp-vrefn)/2}
+ {52*slot+edge} {vin-u3*(vrefp-vrefn)/2} {68*slot} {vin-u3*(vrefp-vrefn)/2} {68*slot+edge} {vin-u4*(vrefp-vrefn)/2}
+ {84*slot} {vin-u4*(vrefp-vrefn)/2} {84*slot+edge} {vin-u5*(vrefp-vrefn)/2} {100*slot} {vin-u5*(vrefp-vrefn)/2}
+ {100*slot+edge} {vin-u6*(vrefp-vrefn)/2})
Vd d_s 0 pwl(
+ 0 {d0 > 0 ? vdd : 0} {31*slot} {d0 > 0 ? vdd : 0} {31*slot+edge} {d1 > 0 ? vdd : 0}
+ {47*slot} {d1 > 0 ? vdd : 0} {47*slot+edge} {d2 > 0 ? vdd : 0} {63*slot} {d2 > 0 ? vdd : 0} {63*slot+edge} {d3 > 0 ? vdd : 0}
+ {79*slot} {d3 > 0 ? vdd : 0} {79*slot+edge} {d4 > 0 ? vdd : 0} {95*slot} {d4 > 0 ? vdd : 0} {95*slot+edge} {d5 > 0 ? vdd : 0}
+ {111*slot} {d5 > 0 ? vdd : 0} {111*slot+edge} {d6 > 0 ? vdd : 0})
Rinp inp_s inp 100
Rinn inn_s inn 100
Rd d_s d 1k

* phase lines and switch drivers as in the core
.include $ROOT/benches/phases.inc

* comparator input and wiring, as capacitance, because the comparator draws nothing from the references
XLP y2p vss cparasitic c=20f
XLN y2n vss cparasitic c=20f

.include $ROOT/circuits/integrator1.sp
.include $ROOT/circuits/integrator2.sp

XINT1 inp inn y1p y1n x1p x1n vdd vss refp refn vcm
+ x1h x1h_b tr1 tr1_b res1 res1_b amp1 amp1_b rst1 rst1_b az1 az1_b clr clr_b dp1 dp1_b dn1 dn1_b ff1 ff1_b integrator1
XINT2 y1p y1n y2p y2n x2p x2n vdd vss refp refn vcm
+ x2h x2h_b tr2 tr2_b res2 res2_b amp2 amp2_b rst2 rst2_b az2 az2_b clr clr_b dp2 dp2_b dn2 dn2_b integrator2
XWY1P y1p vss cparasitic c=20f
XWY1N y1n vss cparasitic c=20f

.control
set num_threads=1
save v(inp) v(inn) v(refp) v(refn) v(dp1) v(dn1) v(y1p) v(y1n) v(y2p) v(y2n)
+ v(tstop_node) v(slot_node) v(tol_node) v(samples_node) v(vref_node) v(slot_steps_node)
op
let tstop = v(tstop_node)
let slot = v(slot_node)
let tol = v(tol_node)
let samples = v(samples_node)
let vntol = tol * 1e-2
let tmax = slot / v(slot_steps_node)
set slot = $&slot
set samples = $&samples
option reltol=$&tol
option vntol=$&vntol
tran $&tmax $&tstop 0 $&tmax

* the first dac charge is frozen at the end of slot 6, the second at the end of slot 13, and y1
* is read where cs2 keeps it, 0.02 slot before the start of slot 7
* The drops are printed in uV, because a measurement keeps only seven digits.
let vu = v(inp) - v(inn)
let vr = (v(vref_node) - v(refp) + v(refn)) * 1e6
let y1 = v(y1p) - v(y1n)
let y2 = v(y2p) - v(y2n)
let k = 0
while k < $samples
  let at_input = (16 * k + 16.5) * $slot - 2e-9
  let at_dac1 = (16 * k + 23) * $slot - 1e-9
  let at_dac2 = (16 * k + 30) * $slot - 1e-9
  let at_held = (16 * k + 22.98) * $slot
  let at_d = (16 * k + 20) * $slot
  let index = k
  set index = $&index
  meas tran input_$index find vu at=$&at_input
  meas tran drop1_uv_$index find vr at=$&at_dac1
  meas tran drop2_uv_$index find vr at=$&at_dac2
  meas tran held_$index find y1 at=$&at_held
  meas tran dp_$index find v(dp1) at=$&at_d
  meas tran dn_$index find v(dn1) at=$&at_d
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
