stability of both integrators, step overshoot during amplification

.param slot={1/(16*fs)} edge=0.2n rline=200
.param period={16*slot} first={16*slot} clear_end={8*slot}
.param lines1=1 lines2=1 core2=1
.param track2=1 dac2=1 strobe=1

* supply through its source resistance, with the chip's decoupling
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
cdec vdd 0 1n
vss vss 0 0
vrefp refp_src 0 {vrefp}
vrefn refn_src 0 {vrefn}
rrefp refp_src refp 50
rrefn refn_src refn 50

* 0.15 V differential input, a quarter of full scale
vinp inp_src 0 0.575
vinn inn_src 0 0.425
rinp inp_src inp 100
rinn inn_src inn 100

* forced decisions +1, -1, +1, -1, -1 in samples 1 to 5, changed in slot 15, so that every
* measured sample moves both outputs by 37 mV or more, in both directions
vd s_d 0 pwl(0 {vdd} {first+15*slot} {vdd} {first+15*slot+edge} 0 {first+31*slot} 0 {first+31*slot+edge} {vdd}
+ {first+47*slot} {vdd} {first+47*slot+edge} 0)
rd s_d d 1k

xvcm refp refn vcm vss vcm_gen
.include $ROOT/benches/phases.inc
.include $ROOT/circuits/integrator1.sp
.include $ROOT/circuits/integrator2.sp

xint1 inp inn y1p y1n x1p x1n vdd vss refp refn vcm
+ x1h x1h_b tr1 tr1_b res1 res1_b amp1 amp1_b rst1 rst1_b az1 az1_b clr clr_b dp1 dp1_b dn1 dn1_b ff1 ff1_b integrator1
xint2 y1p y1n y2p y2n x2p x2n vdd vss refp refn vcm
+ x2h x2h_b tr2 tr2_b res2 res2_b amp2 amp2_b rst2 rst2_b az2 az2_b clr clr_b dp2 dp2_b dn2 dn2_b integrator2
xcmp y2p y2n bit bit_b vdd vss cmp cmp_b clr clr_b comparator
xwy1p y1p vss cparasitic c=20f
xwy1n y1n vss cparasitic c=20f
xwy2p y2p vss cparasitic c=10f
xwy2n y2n vss cparasitic c=10f
xwbit bit vss cparasitic c=15f

.tran {slot/40} {first+6*period}

.control
set num_threads=1
save v(y1p) v(y1n) v(y2p) v(y2n)
run
wrdata stability.txt v(y1p) v(y1n) v(y2p) v(y2n)
.endc
.end
