lvfia2 open-loop gain at the end of amplification

* the gain is taken inside the integrator loop as -dy/dx at the end of slot 13, the last slot of
* amp2, from a positive and a negative input step, as gain.sp does for lvfia1. Any settling
* residue left at x lowers the figure, so it is a lower bound. The large-signal gain is the same
* pair of steps around a held output of +held_large and -held_large, to which ci2 is preset.
* held_large is 0.15 V, because the held y2 of a -3 dBFS record peaks near 150 mV differential.

* t = 0 is the start of slot 0. lvfia2 sits among integrator2's own gates and capacitors, every
* gate driven by the switch driver from clean phase lines, and y2 is loaded by the comparator,
* strobed by cmp. The first amplification of lvfia2 is in slots 8 to 13 of the second sample
* (after rst2 and az2 in its slots 0 and 1), and the gain is read in the last of the samples.
.param slot={1/(16*fs)} edge=0.2n rline=200
.param period={16*slot} first={16*slot} clear_end={8*slot}
* the first integrator is absent, so its lines stay low
.param lines1=0 lines2=1 core2=1
* no tr2 switch, and no dac switch with cd2 at vcm
.param track2=0 dac2=0 strobe=1
.param samples=2
.param vin=0.5 step=10m held=0
.param held_large=0.15
* time steps per slot, at most
.param slot_steps=150
.param tend={first+(samples-1)*period+15*slot}
.param tgain={first+(samples-1)*period+14*slot-1n}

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
Vheld_large held_large_node 0 {held_large}
Vvss vss 0 0

* phase lines and the switch driver; d is held, and cd2 stays at vcm, so no dac charge moves
Vd d 0 0
.include $ROOT/benches/phases.inc

* input step on the sampling capacitors' bottom plates, applied for the amplification slots
* (integrator2 tracks y1 there and then takes them to vcm, which the step stands for)
Vinp inp_s 0 PULSE({vin} {vin+step} {first+8*slot} {edge} {edge} {6*slot-edge} {period})
Vinn inn_s 0 PULSE({vin} {vin-step} {first+8*slot} {edge} {edge} {6*slot-edge} {period})
Rinp inp_s sp 100
Rinn inn_s sn 100
XCSP xp sp cap_cmim w=18.2u l=18.2u
XCSN xn sn cap_cmim w=18.2u l=18.2u
* cd2, its dac plate held at vcm, loads x as in integrator2
XCDP xp dacp cap_cmim w=8.1u l=8.1u
XCDN xn dacn cap_cmim w=8.1u l=8.1u
Rdacp vcm dacp 1
Rdacn vcm dacn 1

* virtual grounds held at refn, integrator2's x-hold gates
XTXP xp refn x2h x2h_b vdd vss tgate wn=1u wp=2u l=0.3u
XTXN xn refn x2h x2h_b vdd vss tgate wn=1u wp=2u l=0.3u

* integrating capacitors and their switches as in integrator2, four 0.5 pF units a side
XCIP1 cxp cyp cap_cmim w=18.2u l=18.2u
XCIP2 cxp cyp cap_cmim w=18.2u l=18.2u
XCIP3 cxp cyp cap_cmim w=18.2u l=18.2u
XCIP4 cxp cyp cap_cmim w=18.2u l=18.2u
XCIN1 cxn cyn cap_cmim w=18.2u l=18.2u
XCIN2 cxn cyn cap_cmim w=18.2u l=18.2u
XCIN3 cxn cyn cap_cmim w=18.2u l=18.2u
XCIN4 cxn cyn cap_cmim w=18.2u l=18.2u
XTAXP cxp xp amp2 amp2_b vdd vss tgate wn=1u wp=2u l=0.3u
XTAXN cxn xn amp2 amp2_b vdd vss tgate wn=1u wp=2u l=0.3u
XTAYP cyp yp amp2 amp2_b vdd vss tgate wn=2u wp=4u l=0.3u
XTAYN cyn yn amp2 amp2_b vdd vss tgate wn=2u wp=4u l=0.3u
* integrator2's clear gates, open after the first slots
XTCYP cyp vcm clr clr_b vdd vss tgate wn=1u wp=2u l=0.3u
XTCYN cyn vcm clr clr_b vdd vss tgate wn=1u wp=2u l=0.3u
XTCXP cxp refn clr clr_b vdd vss tgate wn=1u wp=2u l=0.3u
XTCXN cxn refn clr clr_b vdd vss tgate wn=1u wp=2u l=0.3u
* the bench's own preset of ci2 to the held output and refn, which the circuit does not have, on
* a line of its own: closed in slots 0 to 6 with the x hold and open a slot before the
* amplification, so it loads no line of the driver. ci2 then floats with that charge into the
* amplification, as it would hold it from earlier samples.
Vpre pre_s 0 PULSE(0 {vdd} 0 {edge} {edge} {7*slot-edge} {period})
Vpreb preb_s 0 PULSE({vdd} 0 0 {edge} {edge} {7*slot-edge} {period})
Rpre pre_s pre 100
Rpreb preb_s pre_b 100
XTPYP cyp heldp pre pre_b vdd vss tgate wn=2u wp=4u l=0.3u
XTPYN cyn heldn pre pre_b vdd vss tgate wn=2u wp=4u l=0.3u
XTPXP cxp refn pre pre_b vdd vss tgate wn=2u wp=4u l=0.3u
XTPXN cxn refn pre pre_b vdd vss tgate wn=2u wp=4u l=0.3u

* wiring as in integrator2 and modulator_core
XWXP xp vss cparasitic c=20f
XWXN xn vss cparasitic c=20f
XWSP sp vss cparasitic c=10f
XWSN sn vss cparasitic c=10f
XWDP dacp vss cparasitic c=10f
XWDN dacn vss cparasitic c=10f
XWCXP cxp vss cparasitic c=10f
XWCXN cxn vss cparasitic c=10f
XWCYP cyp vss cparasitic c=10f
XWCYN cyn vss cparasitic c=10f
XWY2P yp vss cparasitic c=10f
XWY2N yn vss cparasitic c=10f
XWBIT bit vss cparasitic c=15f

* next stage, the comparator, strobed by cmp from the driver
XCMP yp yn bit bit_b vdd vss cmp cmp_b clr clr_b comparator

.include $ROOT/circuits/tgate.sp
.include $ROOT/circuits/switch_driver.sp
.include $ROOT/circuits/comparator.sp
XDUT xp xn yp yn vdd vss refp refn vcm res2 res2_b amp2 amp2_b rst2 rst2_b az2 az2_b lvfia2

.control
set num_threads=1
save v(yp) v(yn) v(xp) v(xn) v(tgain_node) v(tend_node) v(tstep_node) v(held_large_node)

op
let tstop = v(tend_node)
let tstep = v(tstep_node)
let tg = v(tgain_node)
set tstop = $&tstop
set tstep = $&tstep
set tg = $&tg
let hl = v(held_large_node)
set hl = $&hl

* small signal, ci2 preset to no held output
alterparam held=0
alterparam step=10m
reset
tran $tstep $tstop
let yd = v(yp) - v(yn)
let xd = v(xp) - v(xn)
meas tran y_pos find yd at=$tg
meas tran x_pos find xd at=$tg
set ypos = $&y_pos
set xpos = $&x_pos
alterparam step=-10m
reset
tran $tstep $tstop
let yd = v(yp) - v(yn)
let xd = v(xp) - v(xn)
meas tran y_neg find yd at=$tg
meas tran x_neg find xd at=$tg
let dy = $ypos - y_neg
let dx = $xpos - x_neg
let gain2_db = 20 * log10(abs(dy / dx))
let gain2_closed_loop = dy / 0.04
let gain2_dy_mv = dy * 1e3
let gain2_dx_uv = dx * 1e6
echo "gain2_db = $&gain2_db"
echo "gain2_closed_loop = $&gain2_closed_loop"
echo "gain2_dy_mv = $&gain2_dy_mv"
echo "gain2_dx_uv = $&gain2_dx_uv"

* held output of +held_large
alterparam held=$hl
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
let gain2_high = 20 * log10(abs(($yhp - y_high_neg) / ($xhp - x_high_neg)))
let held2_high = ($yhp + y_high_neg) / 2 * 1e3
set gain2_high = $&gain2_high
set held2_high = $&held2_high

* held output of -held_large
alterparam held=-$hl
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
let gain2_low = 20 * log10(abs(($ylp - y_low_neg) / ($xlp - x_low_neg)))
let held2_low = ($ylp + y_low_neg) / 2 * 1e3

let gain2_high = $gain2_high
if gain2_high < gain2_low
  let gain2_large = gain2_high
else
  let gain2_large = gain2_low
end
echo "gain2_held_high_mv = $held2_high"
echo "gain2_held_low_mv = $&held2_low"
echo "gain2_high_db = $&gain2_high"
echo "gain2_low_db = $&gain2_low"
echo "gain2_large_db = $&gain2_large"
.endc
.end
