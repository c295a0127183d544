first integrator charge transfer against the step, read at the held output

* t = 0 is the start of slot 0, and sample k amplifies in slots 1 to 6 of period k + 1. The
* samples of one transient step the input and the dac through s = u - d in units of vref, and
* ci1 keeps its charge from sample to sample. The held y1 walks out to about +-0.31 V
* differential, as in a -3 dBFS record, and steps of up to 1.71 are taken near rest and near
* both held extremes, so the fit separates a state term and a cross term of step and state
* from g(s). Within the input range d is always the opposite sign of s, so the steps at u = d
* (s = 0) are what separate a dac charge that follows d from an odd term of g(s).
* The stimulus lines are written by scripts/transfer_stimulus.py from its list of samples.
.param rate=2e6
.param samples=22
.param tol=1e-4
.param slot={1/(16*rate)} edge=0.2n rline=200
.param first={16*slot} clear_end={8*slot}
.param lines1=1 lines2=1 core2=0
.param track2=1 dac2=0 strobe=0
.param vin=0.5
.param tstop={(16*samples+8)*slot}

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
Vslot slot_node 0 {slot}
Vtol tol_node 0 {tol}
Vsamples samples_node 0 {samples}

* stimulus written by scripts/transfer_stimulus.py
* (u, d) of each sample: (+0.71, -1) (+0, +1) (+0.71, -1) (+0, +1) (-0.3, -1) (-0.6, -1) (-0.71, +1) (+0.71, -1) (-1, -1) (+1, +1) (+1, +1) (+1, +1) (+0, +1) (-0.71, +1) (+0.71, -1) (-0.71, +1) (-0.71, +1) (+0.3, +1) (-1, -1) (+1, +1) (+0.71, -1) (+0, +1)
Vinp inp_s 0 pwl(
+ 0 {vin+0.71*(vrefp-vrefn)/2} {20*slot} {vin+0.71*(vrefp-vrefn)/2} {20*slot+edge} {vin+0*(vrefp-vrefn)/2} {36*slot} {vin+0*(vrefp-vrefn)/2}
+ {36*slot+edge} {vin+0.71*(vrefp-vrefn)/2} {52*slot} {vin+0.71*(vrefp-vrefn)/2} {52*slot+edge} {vin+0*(vrefp-vrefn)/2} {68*slot} {vin+0*(vrefp-vrefn)/2}
+ {68*slot+edge} {vin-0.3*(vrefp-vrefn)/2} {84*slot} {vin-0.3*(vrefp-vrefn)/2} {84*slot+edge} {vin-0.6*(vrefp-vrefn)/2} {100*slot} {vin-0.6*(vrefp-vrefn)/2}
+ {100*slot+edge} {vin-0.71*(vrefp-vrefn)/2} {116*slot} {vin-0.71*(vrefp-vrefn)/2} {116*slot+edge} {vin+0.71*(vrefp-vrefn)/2} {132*slot} {vin+0.71*(vrefp-vrefn)/2}
+ {132*slot+edge} {vin-1*(vrefp-vrefn)/2} {148*slot} {vin-1*(vrefp-vrefn)/2} {148*slot+edge} {vin+1*(vrefp-vrefn)/2} {164*slot} {vin+1*(vrefp-vrefn)/2}
+ {164*slot+edge} {vin+1*(vrefp-vrefn)/2} {180*slot} {vin+1*(vrefp-vrefn)/2} {180*slot+edge} {vin+1*(vrefp-vrefn)/2} {196*slot} {vin+1*(vrefp-vrefn)/2}
+ {196*slot+edge} {vin+0*(vrefp-vrefn)/2} {212*slot} {vin+0*(vrefp-vrefn)/2} {212*slot+edge} {vin-0.71*(vrefp-vrefn)/2} {228*slot} {vin-0.71*(vrefp-vrefn)/2}
+ {228*slot+edge} {vin+0.71*(vrefp-vrefn)/2} {244*slot} {vin+0.71*(vrefp-vrefn)/2} {244*slot+edge} {vin-0.71*(vrefp-vrefn)/2} {260*slot} {vin-0.71*(vrefp-vrefn)/2}
+ {260*slot+edge} {vin-0.71*(vrefp-vrefn)/2} {276*slot} {vin-0.71*(vrefp-vrefn)/2} {276*slot+edge} {vin+0.3*(vrefp-vrefn)/2} {292*slot} {vin+0.3*(vrefp-vrefn)/2}
+ {292*slot+edge} {vin-1*(vrefp-vrefn)/2} {308*slot} {vin-1*(vrefp-vrefn)/2} {308*slot+edge} {vin+1*(vrefp-vrefn)/2} {324*slot} {vin+1*(vrefp-vrefn)/2}
+ {324*slot+edge} {vin+0.71*(vrefp-vrefn)/2} {340*slot} {vin+0.71*(vrefp-vrefn)/2} {340*slot+edge} {vin+0*(vrefp-vrefn)/2})
Vinn inn_s 0 pwl(
+ 0 {vin-0.71*(vrefp-vrefn)/2} {20*slot} {vin-0.71*(vrefp-vrefn)/2} {20*slot+edge} {vin-0*(vrefp-vrefn)/2} {36*slot} {vin-0*(vrefp-vrefn)/2}
+ {36*slot+edge} {vin-0.71*(vrefp-vrefn)/2} {52*slot} {vin-0.71*(vrefp-vrefn)/2} {52*slot+edge} {vin-0*(vrefp-vrefn)/2} {68*slot} {vin-0*(vrefp-vrefn)/2}
+ {68*slot+edge} {vin+0.3*(vrefp-vrefn)/2} {84*slot} {vin+0.3*(vrefp-vrefn)/2} {84*slot+edge} {vin+0.6*(vrefp-vrefn)/2} {100*slot} {vin+0.6*(vrefp-vrefn)/2}
+ {100*slot+edge} {vin+0.71*(vrefp-vrefn)/2} {116*slot} {vin+0.71*(vrefp-vrefn)/2} {116*slot+edge} {vin-0.71*(vrefp-vrefn)/2} {132*slot} {vin-0.71*(vrefp-vrefn)/2}
+ {132*slot+edge} {vin+1*(vrefp-vrefn)/2} {148*slot} {vin+1*(vrefp-vrefn)/2} {148*slot+edge} {vin-1*(vrefp-vrefn)/2} {164*slot} {vin-1*(vrefp-vrefn)/2}
+ {164*slot+edge} {vin-1*(vrefp-vrefn)/2} {180*slot} {vin-1*(vrefp-vrefn)/2} {180*slot+edge} {vin-1*(vrefp-vrefn)/2} {196*slot} {vin-1*(vrefp-vrefn)/2}
+ {196*slot+edge} {vin-0*(vrefp-vrefn)/2} {212*slot} {vin-0*(vrefp-vrefn)/2} {212*slot+edge} {vin+0.71*(vrefp-vrefn)/2} {228*slot} {vin+0.71*(vrefp-vrefn)/2}
+ {228*slot+edge} {vin-0.71*(vrefp-vrefn)/2} {244*slot} {vin-0.71*(vrefp-vrefn)/2} {244*slot+edge} {vin+0.71*(vrefp-vrefn)/2} {260*slot} {vin+0.71*(vrefp-vrefn)/2}
+ {260*slot+edge} {vin+0.71*(vrefp-vrefn)/2} {276*slot} {vin+0.71*(vrefp-vrefn)/2} {276*slot+edge} {vin-0.3*(vrefp-vrefn)/2} {292*slot} {vin-0.3*(vrefp-vrefn)/2}
+ {292*slot+edge} {vin+1*(vrefp-vrefn)/2} {308*slot} {vin+1*(vrefp-vrefn)/2} {308*slot+edge} {vin-1*(vrefp-vrefn)/2} {324*slot} {vin-1*(vrefp-vrefn)/2}
+ {324*slot+edge} {vin-0.71*(vrefp-vrefn)/2} {340*slot} {vin-0.71*(vrefp-vrefn)/2} {340*slot+edge} {vin-0*(vrefp-vrefn)/2})
Vd d_s 0 pwl(
+ 0 0 {31*slot} 0 {31*slot+edge} {vdd} {47*slot} {vdd} {47*slot+edge} 0
+ {63*slot} 0 {63*slot+edge} {vdd} {79*slot} {vdd} {79*slot+edge} 0 {111*slot} 0 {111*slot+edge} {vdd}
+ {127*slot} {vdd} {127*slot+edge} 0 {159*slot} 0 {159*slot+edge} {vdd} {239*slot} {vdd} {239*slot+edge} 0
+ {255*slot} 0 {255*slot+edge} {vdd} {303*slot} {vdd} {303*slot+edge} 0 {319*slot} 0 {319*slot+edge} {vdd}
+ {335*slot} {vdd} {335*slot+edge} 0 {351*slot} 0 {351*slot+edge} {vdd})
* end of stimulus

Rinp inp_s inp 100
Rinn inn_s inn 100
Rd d_s d 1k

* phase lines and switch drivers as in the core
.include $ROOT/benches/phases.inc
.include $ROOT/circuits/integrator1.sp

XINT1 inp inn y1p y1n x1p x1n vdd vss refp refn vcm
+ x1h x1h_b tr1 tr1_b res1 res1_b amp1 amp1_b rst1 rst1_b az1 az1_b clr clr_b dp1 dp1_b dn1 dn1_b ff1 ff1_b integrator1

* y1 is loaded by the second integrator's input, cs2 with its three switches as in the core.
* x2 is held at refn while cs2 tracks and opens only as y1 is read, so lvfia2, ci2 and cd2 take
* no charge from the held y1. Leaving them out cut the run at tt, 2 MHz from 285 to 165 s of cpu,
* with g, the late share and the spreads within 7e-5 (scratch runs, schematic, 2026-12-21).
XCS2P x2p s2p cap_cmim w=18.2u l=18.2u
XCS2N x2n s2n cap_cmim w=18.2u l=18.2u
XT2IP s2p y1p tr2 tr2_b vdd vss tgate wn=1u wp=2u l=0.3u
XT2IN s2n y1n tr2 tr2_b vdd vss tgate wn=1u wp=2u l=0.3u
XT2VP s2p vcm amp2 amp2_b vdd vss tgate wn=1u wp=2u l=0.3u
XT2VN s2n vcm amp2 amp2_b vdd vss tgate wn=1u wp=2u l=0.3u
XT2XP x2p refn x2h x2h_b vdd vss tgate wn=1u wp=2u l=0.3u
XT2XN x2n refn x2h x2h_b vdd vss tgate wn=1u wp=2u l=0.3u
XW2XP x2p vss cparasitic c=20f
XW2XN x2n vss cparasitic c=20f
XW2SP s2p vss cparasitic c=10f
XW2SN s2n vss cparasitic c=10f
XWY1P y1p vss cparasitic c=20f
XWY1N y1n vss cparasitic c=20f

.control
set num_threads=1
save v(y1p) v(y1n) v(xint1.cyp) v(xint1.cxp) v(xint1.cyn) v(xint1.cxn) v(inp) v(inn) v(refp) v(refn) v(dp1) v(dn1)
+ v(tstop_node) v(slot_node) v(tol_node) v(samples_node)
+ v(xint1.xamp.pgate_p) v(xint1.xamp.pgate_n) v(xint1.xamp.ngate_p) v(xint1.xamp.ngate_n)
+ v(xint1.xamp.rtop) v(xint1.xamp.rbot) v(xint1.xamp.pbias) v(xint1.xamp.nbias)
op
let tstop = v(tstop_node)
let slot = v(slot_node)
let tol = v(tol_node)
let samples = v(samples_node)
let vntol = tol * 1e-2
let tmax = slot / 20
set slot = $&slot
set samples = $&samples
option reltol=$&tol
option vntol=$&vntol
tran $&tmax $&tstop 0 $&tmax

* y1 of sample k 0.02 slot before cs2 keeps it at the start of slot 7, as the dc bench reads it,
* and the charge that ci1 keeps, across it in the middle of slot 7 after its switches opened;
* the input just before cs1 opens at mid-slot 0, the references at the end of the dac slots.
* A measurement keeps seven digits, so each held voltage is printed with its rest apart.
let y1 = v(y1p) - v(y1n)
let vci = (v(xint1.cyp) - v(xint1.cxp)) - (v(xint1.cyn) - v(xint1.cxn))
let vu = v(inp) - v(inn)
let vr = v(refp) - v(refn)
let at_start = 16.5 * $slot
meas tran held_start find y1 at=$&at_start
echo "held_start = $&held_start"
meas tran kept_start find vci at=$&at_start
echo "kept_start = $&kept_start"
let k = 0
while k < $samples
  let at_held = (16 * k + 22.98) * $slot
  let at_input = (16 * k + 16.5) * $slot - 2e-9
  let at_dac = (16 * k + 23) * $slot - 1e-9
  let at_d = (16 * k + 20) * $slot
  let index = k
  set index = $&index
  meas tran held_$index find y1 at=$&at_held
  let y1_rest = y1 - held_$index
  meas tran rest_$index find y1_rest at=$&at_held
  let at_kept = (16 * k + 23.5) * $slot
  meas tran kept_$index find vci at=$&at_kept
  let vci_rest = vci - kept_$index
  meas tran kept_rest_$index find vci_rest at=$&at_kept
  meas tran input_$index find vu at=$&at_input
  meas tran reference_$index find vr at=$&at_dac
  meas tran dp_$index find v(dp1) at=$&at_d
  meas tran dn_$index find v(dn1) at=$&at_d
  print held_$index
  print rest_$index
  print kept_$index
  print kept_rest_$index
  print input_$index
  print reference_$index
  print dp_$index
  print dn_$index
  let k = k + 1
end

* bias of lvfia1 in the last sample, for the noise bench: gates at the end of auto-zero,
* reservoir after its release, cascode biases after the amp edge
let last = $samples - 1
let at_az = (16 * last + 9.95) * $slot
let at_release = (16 * last + 16.95) * $slot
let at_amp = (16 * last + 17.5) * $slot
meas tran bias_gate_pp find v(xint1.xamp.pgate_p) at=$&at_az
meas tran bias_gate_pn find v(xint1.xamp.pgate_n) at=$&at_az
meas tran bias_gate_np find v(xint1.xamp.ngate_p) at=$&at_az
meas tran bias_gate_nn find v(xint1.xamp.ngate_n) at=$&at_az
meas tran bias_top find v(xint1.xamp.rtop) at=$&at_release
meas tran bias_bottom find v(xint1.xamp.rbot) at=$&at_release
meas tran bias_pcasc find v(xint1.xamp.pbias) at=$&at_amp
meas tran bias_ncasc find v(xint1.xamp.nbias) at=$&at_amp
print bias_gate_pp bias_gate_pn bias_gate_np bias_gate_nn bias_top bias_bottom bias_pcasc bias_ncasc
rusage traniter tranpoints
.endc
.end
