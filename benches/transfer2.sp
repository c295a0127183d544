second integrator charge transfer against the step

* t = 0 is the start of slot 0, and sample 0 only charges the reservoir. Each later sample
* holds a new y1 from slot 1, which cs2 tracks and keeps at slot 7, and d follows the sign of
* the y2 that the comparator saw, as in the loop. y2 walks out to about +-0.15 V differential,
* and steps y1 - b d of 0.1 to 0.7 vref of both signs are taken from y2 of both signs, the large
* ones toward rest as in the loop.
* The stimulus lines are written by scripts/transfer2_stimulus.py from its list of samples.
.param rate=2e6
.param samples=17
.param tol=1e-4
.param slot_steps=5
.param slot={1/(16*rate)} edge=0.2n rline=200
.param period={16*slot} first={16*slot} clear_end={8*slot}
* the first integrator is absent, so its lines stay low
.param lines1=0 lines2=1 core2=1
.param track2=1 dac2=1 strobe=1
.param y1_source=1k
.param tstop={samples*period+14.5*slot}

* supplies, references with their 100 ohm and 10 pF as in the core
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
cdec vdd 0 1n
vss vss 0 0
vrefp refp_src 0 {vrefp}
rrefp refp_src refp 100
vrefn refn_src 0 {vrefn}
rrefn refn_src refn 100
xdecp1 refp vss cap_cmim w=57.7u l=57.7u
xdecp2 refp vss cap_cmim w=57.7u l=57.7u
xdecn1 refn vss cap_cmim w=57.7u l=57.7u
xdecn2 refn vss cap_cmim w=57.7u l=57.7u
xvcm refp refn vcm vss vcm_gen
vtstop tstop_node 0 {tstop}
vslot slot_node 0 {slot}
vtol tol_node 0 {tol}
vsamples samples_node 0 {samples}
vsteps steps_node 0 {slot_steps}

* stimulus written by scripts/transfer2_stimulus.py
* (y1, d) of each sample: (-0.5, +1) (-0.5, -1) (+0.1, -1) (-0.5, -1) (+0.5, -1) (-0.3, -1) (-0.1, -1) (-0.1, -1) (+0.5, -1) (+0.1, +1) (+0.5, +1) (+0.5, +1) (-0.3, +1) (-0.5, +1) (-0.1, -1) (+0.3, -1) (+0.5, +1)
vy1p y1p_s 0 pwl(
+ 0 {(vrefp+vrefn)/2} {17*slot} {(vrefp+vrefn)/2} {17.8*slot} {(vrefp+vrefn)/2-0.5*(vrefp-vrefn)/2}
+ {33*slot} {(vrefp+vrefn)/2-0.5*(vrefp-vrefn)/2} {33.8*slot} {(vrefp+vrefn)/2-0.5*(vrefp-vrefn)/2} {49*slot} {(vrefp+vrefn)/2-0.5*(vrefp-vrefn)/2} {49.8*slot} {(vrefp+vrefn)/2+0.1*(vrefp-vrefn)/2}
+ {65*slot} {(vrefp+vrefn)/2+0.1*(vrefp-vrefn)/2} {65.8*slot} {(vrefp+vrefn)/2-0.5*(vrefp-vrefn)/2} {81*slot} {(vrefp+vrefn)/2-0.5*(vrefp-vrefn)/2} {81.8*slot} {(vrefp+vrefn)/2+0.5*(vrefp-vrefn)/2}
+ {97*slot} {(vrefp+vrefn)/2+0.5*(vrefp-vrefn)/2} {97.8*slot} {(vrefp+vrefn)/2-0.3*(vrefp-vrefn)/2} {113*slot} {(vrefp+vrefn)/2-0.3*(vrefp-vrefn)/2} {113.8*slot} {(vrefp+vrefn)/2-0.1*(vrefp-vrefn)/2}
+ {129*slot} {(vrefp+vrefn)/2-0.1*(vrefp-vrefn)/2} {129.8*slot} {(vrefp+vrefn)/2-0.1*(vrefp-vrefn)/2} {145*slot} {(vrefp+vrefn)/2-0.1*(vrefp-vrefn)/2} {145.8*slot} {(vrefp+vrefn)/2+0.5*(vrefp-vrefn)/2}
+ {161*slot} {(vrefp+vrefn)/2+0.5*(vrefp-vrefn)/2} {161.8*slot} {(vrefp+vrefn)/2+0.1*(vrefp-vrefn)/2} {177*slot} {(vrefp+vrefn)/2+0.1*(vrefp-vrefn)/2} {177.8*slot} {(vrefp+vrefn)/2+0.5*(vrefp-vrefn)/2}
+ {193*slot} {(vrefp+vrefn)/2+0.5*(vrefp-vrefn)/2} {193.8*slot} {(vrefp+vrefn)/2+0.5*(vrefp-vrefn)/2} {209*slot} {(vrefp+vrefn)/2+0.5*(vrefp-vrefn)/2} {209.8*slot} {(vrefp+vrefn)/2-0.3*(vrefp-vrefn)/2}
+ {225*slot} {(vrefp+vrefn)/2-0.3*(vrefp-vrefn)/2} {225.8*slot} {(vrefp+vrefn)/2-0.5*(vrefp-vrefn)/2} {241*slot} {(vrefp+vrefn)/2-0.5*(vrefp-vrefn)/2} {241.8*slot} {(vrefp+vrefn)/2-0.1*(vrefp-vrefn)/2}
+ {257*slot} {(vrefp+vrefn)/2-0.1*(vrefp-vrefn)/2} {257.8*slot} {(vrefp+vrefn)/2+0.3*(vrefp-vrefn)/2} {273*slot} {(vrefp+vrefn)/2+0.3*(vrefp-vrefn)/2} {273.8*slot} {(vrefp+vrefn)/2+0.5*(vrefp-vrefn)/2})
vy1n y1n_s 0 pwl(
+ 0 {(vrefp+vrefn)/2} {17*slot} {(vrefp+vrefn)/2} {17.8*slot} {(vrefp+vrefn)/2+0.5*(vrefp-vrefn)/2}
+ {33*slot} {(vrefp+vrefn)/2+0.5*(vrefp-vrefn)/2} {33.8*slot} {(vrefp+vrefn)/2+0.5*(vrefp-vrefn)/2} {49*slot} {(vrefp+vrefn)/2+0.5*(vrefp-vrefn)/2} {49.8*slot} {(vrefp+vrefn)/2-0.1*(vrefp-vrefn)/2}
+ {65*slot} {(vrefp+vrefn)/2-0.1*(vrefp-vrefn)/2} {65.8*slot} {(vrefp+vrefn)/2+0.5*(vrefp-vrefn)/2} {81*slot} {(vrefp+vrefn)/2+0.5*(vrefp-vrefn)/2} {81.8*slot} {(vrefp+vrefn)/2-0.5*(vrefp-vrefn)/2}
+ {97*slot} {(vrefp+vrefn)/2-0.5*(vrefp-vrefn)/2} {97.8*slot} {(vrefp+vrefn)/2+0.3*(vrefp-vrefn)/2} {113*slot} {(vrefp+vrefn)/2+0.3*(vrefp-vrefn)/2} {113.8*slot} {(vrefp+vrefn)/2+0.1*(vrefp-vrefn)/2}
+ {129*slot} {(vrefp+vrefn)/2+0.1*(vrefp-vrefn)/2} {129.8*slot} {(vrefp+vrefn)/2+0.1*(vrefp-vrefn)/2} {145*slot} {(vrefp+vrefn)/2+0.1*(vrefp-vrefn)/2} {145.8*slot} {(vrefp+vrefn)/2-0.5*(vrefp-vrefn)/2}
+ {161*slot} {(vrefp+vrefn)/2-0.5*(vrefp-vrefn)/2} {161.8*slot} {(vrefp+vrefn)/2-0.1*(vrefp-vrefn)/2} {177*slot} {(vrefp+vrefn)/2-0.1*(vrefp-vrefn)/2} {177.8*slot} {(vrefp+vrefn)/2-0.5*(vrefp-vrefn)/2}
+ {193*slot} {(vrefp+vrefn)/2-0.5*(vrefp-vrefn)/2} {193.8*slot} {(vrefp+vrefn)/2-0.5*(vrefp-vrefn)/2} {209*slot} {(vrefp+vrefn)/2-0.5*(vrefp-vrefn)/2} {209.8*slot} {(vrefp+vrefn)/2+0.3*(vrefp-vrefn)/2}
+ {225*slot} {(vrefp+vrefn)/2+0.3*(vrefp-vrefn)/2} {225.8*slot} {(vrefp+vrefn)/2+0.5*(vrefp-vrefn)/2} {241*slot} {(vrefp+vrefn)/2+0.5*(vrefp-vrefn)/2} {241.8*slot} {(vrefp+vrefn)/2+0.1*(vrefp-vrefn)/2}
+ {257*slot} {(vrefp+vrefn)/2+0.1*(vrefp-vrefn)/2} {257.8*slot} {(vrefp+vrefn)/2-0.3*(vrefp-vrefn)/2} {273*slot} {(vrefp+vrefn)/2-0.3*(vrefp-vrefn)/2} {273.8*slot} {(vrefp+vrefn)/2-0.5*(vrefp-vrefn)/2})
vd s_d 0 pwl(
+ 0 {vdd} {31*slot} {vdd} {31*slot+edge} 0 {159*slot} 0 {159*slot+edge} {vdd}
+ {239*slot} {vdd} {239*slot+edge} 0 {271*slot} 0 {271*slot+edge} {vdd})
* end of stimulus

ry1p y1p_s y1p {y1_source}
ry1n y1n_s y1n {y1_source}
rd s_d d 1k

.include $ROOT/benches/phases.inc
.include $ROOT/circuits/integrator2.sp

xint2 y1p y1n y2p y2n x2p x2n vdd vss refp refn vcm
+ x2h x2h_b tr2 tr2_b res2 res2_b amp2 amp2_b rst2 rst2_b az2 az2_b clr clr_b dp2 dp2_b dn2 dn2_b integrator2
xcmp y2p y2n bit bit_b vdd vss cmp cmp_b clr clr_b comparator
xwy1p y1p vss cparasitic c=20f
xwy1n y1n vss cparasitic c=20f
xwy2p y2p vss cparasitic c=10f
xwy2n y2n vss cparasitic c=10f
xwbit bit vss cparasitic c=15f

.control
set num_threads=1
save v(y1p) v(y1n) v(y2p) v(y2n) v(refp) v(refn) v(dp2) v(dn2)
+ v(tstop_node) v(slot_node) v(tol_node) v(samples_node) v(steps_node)
op
let tstop = v(tstop_node)
let slot = v(slot_node)
let tol = v(tol_node)
let samples = v(samples_node)
let vntol = tol * 1e-2
let tmax = slot / v(steps_node)
set slot = $&slot
set samples = $&samples
option reltol=$&tol
option vntol=$&vntol
tran $&tmax $&tstop 0 $&tmax

* y1 just before cs2's x side opens at slot 7 and y2 just before the strobe, where the
* comparator decides, each 0.02 slot ahead of its edge. A measurement keeps seven digits,
* so y2 is printed with its rest apart.
let vy1 = v(y1p) - v(y1n)
let vy2 = v(y2p) - v(y2n)
let vr = v(refp) - v(refn)
let k = 1
while k <= $samples
  let at_y1 = (16 * k + 7 - 0.02) * $slot
  let at_y2 = (16 * k + 14 - 0.02) * $slot
  let at_d = (16 * k + 11) * $slot
  let index = k - 1
  set index = $&index
  meas tran held_$index find vy2 at=$&at_y2
  let vy2_rest = vy2 - held_$index
  meas tran rest_$index find vy2_rest at=$&at_y2
  meas tran input_$index find vy1 at=$&at_y1
  meas tran reference_$index find vr at=$&at_y2
  meas tran dp_$index find v(dp2) at=$&at_d
  meas tran dn_$index find v(dn2) at=$&at_d
  print held_$index
  print rest_$index
  print input_$index
  print reference_$index
  print dp_$index
  print dn_$index
  let k = k + 1
end
rusage traniter tranpoints
.endc
.end
