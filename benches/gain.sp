lvfia1 open-loop gain at the end of amplification

* the gain is taken inside the integrator loop as -dy/dx at the end of slot 6, from a positive
* and a negative input step, because an open-loop output is still slewing at that time. Any
* settling residue left at x lowers the figure, so it is a lower bound. The large-signal gain is the
* same pair of steps around a held output of +0.2 V and -0.2 V. Ci1 is reset to that output, as it
* would carry it from earlier samples, because a 1 pC step in the same sample would measure the
* input kick of the largest dac step instead of the output range.

* t = 0 is the start of slot 0. Every switch is integrator1's own transmission gate, driven by the
* switch driver from clean phase lines, so each complement comes one inverter after its line as
* in the whole circuit. The first amplification is one period in (after rst1 and az1 in slots 8
* and 9), and the gain is read in the last of the samples.
.param slot={1/(16*fs)} edge=0.2n rline=200
.param period={16*slot} first={16*slot} clear_end={8*slot}
* the second integrator is absent, so its lines stay low
.param lines1=1 lines2=0
.param samples=2
.param vin=0.5 step=10m held=0
* time steps per slot, at most
.param slot_steps=150
.param tend={8*slot+samples*period}
.param tgain={first+(samples-1)*period+7*slot-1n}
.param taz={(samples-1)*period+9.95*slot}

* supplies and references, with the chip's decoupling, because the driver draws its edges from vdd
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 2
Cdec vdd 0 1n
Vrefp refp_src 0 {vrefp}
Rrefp refp_src refp 50
Vrefn refn_src 0 {vrefn}
Rrefn refn_src refn 50
Vvcm vcm_src 0 {(vrefp+vrefn)/2}
Rvcm vcm_src vcm 100
Vheldp heldp_src 0 {(vrefp+vrefn)/2+held/2}
Rheldp heldp_src heldp 100
Vheldn heldn_src 0 {(vrefp+vrefn)/2-held/2}
Rheldn heldn_src heldn 100
Vtime tgain_node 0 {tgain}
Vtend tend_node 0 {tend}
Vtstep tstep_node 0 {slot/slot_steps}
Vtaz taz_node 0 {taz}
Vvss vss 0 0

* phase lines and the switch driver; d is held, the bench has no dac
Vd d 0 0
.include $ROOT/benches/phases.inc

* input step through the sampling capacitors, applied for the amplification slots
Vinp inp_s 0 PULSE({vin} {vin+step} {first+slot} {edge} {edge} {6*slot-edge} {period})
Vinn inn_s 0 PULSE({vin} {vin-step} {first+slot} {edge} {edge} {6*slot-edge} {period})
Rinp inp_s sp 100
Rinn inn_s sn 100
XCSP sp xp cap_cmim w=36.4u l=36.4u
XCSN sn xn cap_cmim w=36.4u l=36.4u

* virtual grounds held at refn, integrator1's x-hold gates
XTXP xp refn x1h x1h_b vdd vss tgate wn=2u wp=4u l=0.3u
XTXN xn refn x1h x1h_b vdd vss tgate wn=2u wp=4u l=0.3u

* integrating capacitors and their switches as in integrator1, five 2 pF units a side
XCIP1 cxp cyp cap_cmim w=36.4u l=36.4u
XCIP2 cxp cyp cap_cmim w=36.4u l=36.4u
XCIP3 cxp cyp cap_cmim w=36.4u l=36.4u
XCIP4 cxp cyp cap_cmim w=36.4u l=36.4u
XCIP5 cxp cyp cap_cmim w=36.4u l=36.4u
XCIN1 cxn cyn cap_cmim w=36.4u l=36.4u
XCIN2 cxn cyn cap_cmim w=36.4u l=36.4u
XCIN3 cxn cyn cap_cmim w=36.4u l=36.4u
XCIN4 cxn cyn cap_cmim w=36.4u l=36.4u
XCIN5 cxn cyn cap_cmim w=36.4u l=36.4u
XTAXP cxp xp amp1 amp1_b vdd vss tgate wn=4u wp=8u l=0.3u
XTAXN cxn xn amp1 amp1_b vdd vss tgate wn=4u wp=8u l=0.3u
XTAYP cyp yp amp1 amp1_b vdd vss tgate wn=8u wp=16u l=0.3u ng=4
XTAYN cyn yn amp1 amp1_b vdd vss tgate wn=8u wp=16u l=0.3u ng=4
* integrator1's clear gates, open after the first slots
XTCYP cyp vcm clr clr_b vdd vss tgate wn=1u wp=2u l=0.3u
XTCYN cyn vcm clr clr_b vdd vss tgate wn=1u wp=2u l=0.3u
XTCXP cxp refn clr clr_b vdd vss tgate wn=1u wp=2u l=0.3u
XTCXN cxn refn clr clr_b vdd vss tgate wn=1u wp=2u l=0.3u
* the bench's own preset of ci1 to the held output and refn, which the circuit does not have, on a
* line of its own: closed in slots 8 to 15 with the x hold and open a slot before the
* amplification, so it loads no line of the driver, with 8u/16u gates that settle 10 pF well
* within eight slots at 2 MHz
* (the clear gates' 1u/2u in slot 8 alone left about a quarter of the held output unset at 2 MHz).
* ci1 then floats with that charge into the amplification, as it would hold it from earlier samples.
Vpre pre_s 0 PULSE(0 {vdd} {8*slot} {edge} {edge} {8*slot-edge} {period})
Vpreb preb_s 0 PULSE({vdd} 0 {8*slot} {edge} {edge} {8*slot-edge} {period})
Rpre pre_s pre 100
Rpreb preb_s pre_b 100
XTPYP cyp heldp pre pre_b vdd vss tgate wn=8u wp=16u l=0.3u ng=4
XTPYN cyn heldn pre pre_b vdd vss tgate wn=8u wp=16u l=0.3u ng=4
XTPXP cxp refn pre pre_b vdd vss tgate wn=8u wp=16u l=0.3u ng=4
XTPXN cxn refn pre pre_b vdd vss tgate wn=8u wp=16u l=0.3u ng=4

* next stage, cs2 and comparator with wiring
XLP yp vss cap_cmim w=25.8u l=25.8u
XLN yn vss cap_cmim w=25.8u l=25.8u

* wiring as in integrator1
XWXP xp vss cparasitic c=30f
XWXN xn vss cparasitic c=30f
XWSP sp vss cparasitic c=20f
XWSN sn vss cparasitic c=20f
XWCXP cxp vss cparasitic c=20f
XWCXN cxn vss cparasitic c=20f
XWCYP cyp vss cparasitic c=20f
XWCYN cyn vss cparasitic c=20f

* feedforward capacitors as in integrator1, on the output in slot 1 and at vcm in the x-hold phase
XCFP cfp sn cap_cmim w=32.6u l=32.6u
XCFN cfn sp cap_cmim w=32.6u l=32.6u
XTFAP cfp cfsp amp1 amp1_b vdd vss tgate wn=8u wp=16u l=0.3u ng=4
XTFAN cfn cfsn amp1 amp1_b vdd vss tgate wn=8u wp=16u l=0.3u ng=4
XTFYP cfsp yp ff1 ff1_b vdd vss tgate wn=8u wp=16u l=0.3u ng=4
XTFYN cfsn yn ff1 ff1_b vdd vss tgate wn=8u wp=16u l=0.3u ng=4
XTFVP cfp vcm x1h x1h_b vdd vss tgate wn=2u wp=4u l=0.3u
XTFVN cfn vcm x1h x1h_b vdd vss tgate wn=2u wp=4u l=0.3u
XWCFP cfp vss cparasitic c=20f
XWCFN cfn vss cparasitic c=20f
XWCFSP cfsp vss cparasitic c=10f
XWCFSN cfsn vss cparasitic c=10f

.include $ROOT/circuits/tgate.sp
.include $ROOT/circuits/switch_driver.sp
XDUT xp xn yp yn vdd vss refp refn vcm res1 res1_b amp1 amp1_b rst1 rst1_b az1 az1_b lvfia1

.control
set num_threads=1
save v(yp) v(yn) v(xp) v(xn) v(tgain_node) v(taz_node) v(tend_node) v(tstep_node)
+ v(xdut.pgate_p) v(xdut.ngate_p) v(xdut.rtop) v(xdut.rbot)

op
let tstop = v(tend_node)
let tstep = v(tstep_node)
let tg = v(tgain_node)
let ta = v(taz_node)
set tstop = $&tstop
set tstep = $&tstep
set tg = $&tg
set ta = $&ta

* positive step
alterparam step=10m
reset
tran $tstep $tstop
let yd = v(yp) - v(yn)
let xd = v(xp) - v(xn)
meas tran y_pos find yd at=$tg
meas tran x_pos find xd at=$tg
let dgate_p = deriv(v(xdut.pgate_p))
let dgate_n = deriv(v(xdut.ngate_p))
meas tran slope_p find dgate_p at=$ta
meas tran slope_n find dgate_n at=$ta
meas tran gate_p find v(xdut.pgate_p) at=$ta
meas tran gate_n find v(xdut.ngate_p) at=$ta
meas tran top find v(xdut.rtop) at=$ta
meas tran bottom find v(xdut.rbot) at=$ta
set ypos = $&y_pos
set xpos = $&x_pos

* input pair just before the end of auto-zero, current from the discharge slope of its 2 pF gate capacitor
let az_id_p_ua = 2e-12 * slope_p * 1e6
let az_id_n_ua = -2e-12 * slope_n * 1e6
let az_vsg_p = top - gate_p
let az_vgs_n = gate_n - bottom
echo "az_id_p_ua = $&az_id_p_ua"
echo "az_id_n_ua = $&az_id_n_ua"
echo "az_vsg_p = $&az_vsg_p"
echo "az_vgs_n = $&az_vgs_n"

* negative step
alterparam step=-10m
reset
tran $tstep $tstop
let yd = v(yp) - v(yn)
let xd = v(xp) - v(xn)
meas tran y_neg find yd at=$tg
meas tran x_neg find xd at=$tg

let dy = $ypos - y_neg
let dx = $xpos - x_neg
let gain = abs(dy / dx)
let gain_db = 20 * log10(gain)
let closed_gain = dy / 0.04
let dy_mv = dy * 1e3
let dx_uv = dx * 1e6
echo "gain_db = $&gain_db"
echo "closed_loop_gain = $&closed_gain"
echo "dy_mv = $&dy_mv"
echo "dx_uv = $&dx_uv"

* held output of +0.2 V
alterparam held=0.2
alterparam step=10m
reset
tran $tstep $tstop
let yd = v(yp) - v(yn)
let xd = v(xp) - v(xn)
meas tran y_high_pos find yd at=$tg
meas tran x_high_pos find xd at=$tg
set yhp = $&y_high_pos
set xhp = $&x_high_pos
alterparam step=-10m
reset
tran $tstep $tstop
let yd = v(yp) - v(yn)
let xd = v(xp) - v(xn)
meas tran y_high_neg find yd at=$tg
meas tran x_high_neg find xd at=$tg
let gain_high = 20 * log10(abs(($yhp - y_high_neg) / ($xhp - x_high_neg)))
let held_high = ($yhp + y_high_neg) / 2 * 1e3
set gain_high = $&gain_high
set held_high = $&held_high

* held output of -0.2 V
alterparam held=-0.2
alterparam step=10m
reset
tran $tstep $tstop
let yd = v(yp) - v(yn)
let xd = v(xp) - v(xn)
meas tran y_low_pos find yd at=$tg
meas tran x_low_pos find xd at=$tg
set ylp = $&y_low_pos
set xlp = $&x_low_pos
alterparam step=-10m
reset
tran $tstep $tstop
let yd = v(yp) - v(yn)
let xd = v(xp) - v(xn)
meas tran y_low_neg find yd at=$tg
meas tran x_low_neg find xd at=$tg
let gain_low = 20 * log10(abs(($ylp - y_low_neg) / ($xlp - x_low_neg)))
let held_low = ($ylp + y_low_neg) / 2 * 1e3

let gain_high = $gain_high
if gain_high < gain_low
  let gain_large = gain_high
else
  let gain_large = gain_low
end
echo "held_high_mv = $held_high"
echo "held_low_mv = $&held_low"
echo "gain_high_db = $&gain_high"
echo "gain_low_db = $&gain_low"
echo "gain_large_db = $&gain_large"
.endc
.end
