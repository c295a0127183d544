lvfia1 open-loop gain at the end of amplification

* the gain is taken inside the integrator loop as -dy/dx at the end of slot 6, from a positive
* and a negative input step, because an open-loop output is still slewing at that time. Any
* settling residue left at x lowers the figure, so it is a lower bound. The large-signal gain is the
* same pair of steps around a held output of +0.2 V and -0.2 V. Ci1 is reset to that output, as it
* would carry it from earlier samples, because a 1 pC step in the same sample would measure the
* input kick of the largest dac step instead of the output range.

* t = 0 is the start of slot 8 (rst1), so every switched node starts from a driven level
.param period={1/fs} ts={1/(16*fs)} edge=0.5n
.param samples=2
.param vin=0.5 step=10m held=0
* time steps per slot, at most
.param slot_steps=150
.param tend={samples*period}
.param tgain={(samples-1)*period+15*ts-1n}
.param taz={(samples-1)*period+1.95*ts}

* supplies and references
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 2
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
Vtstep tstep_node 0 {ts/slot_steps}
Vtaz taz_node 0 {taz}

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

* input step through the sampling capacitors, applied for the amplification slots
Vinp inp_s 0 PULSE({vin} {vin+step} {9*ts} {edge} {edge} {6*ts-edge} {period})
Vinn inn_s 0 PULSE({vin} {vin-step} {9*ts} {edge} {edge} {6*ts-edge} {period})
Rinp inp_s sp 100
Rinn inn_s sn 100
XCSP sp xp cap_cmim w=36.4u l=36.4u
XCSN sn xn cap_cmim w=36.4u l=36.4u

* virtual grounds held at refn
XXHP1 xp xh refn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.48p ad=0.48p ps=4.48u pd=4.48u
XXHP2 xp xh_b refn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.48p ad=0.48p ps=4.48u pd=4.48u
XXHN1 xn xh refn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.48p ad=0.48p ps=4.48u pd=4.48u
XXHN2 xn xh_b refn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.48p ad=0.48p ps=4.48u pd=4.48u

* integrating capacitors, output plate at vcm, or at the held output, outside amplification
* the switches carry mid-rail levels, so 0.5u lengths for the lower threshold at ss_cold
XCIP1 xp cip cap_cmim w=57.7u l=57.7u
XCIP2 xp cip cap_cmim w=57.7u l=57.7u
XCIN1 xn cin cap_cmim w=57.7u l=57.7u
XCIN2 xn cin cap_cmim w=57.7u l=57.7u
XIAP1 cip amp yp vss sg13_lv_nmos w=4u l=0.5u ng=1 as=0.96p ad=0.96p ps=8.48u pd=8.48u
XIAP2 cip amp_b yp vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.92p ad=1.92p ps=16.48u pd=16.48u
XIAN1 cin amp yn vss sg13_lv_nmos w=4u l=0.5u ng=1 as=0.96p ad=0.96p ps=8.48u pd=8.48u
XIAN2 cin amp_b yn vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.92p ad=1.92p ps=16.48u pd=16.48u
XIRP1 cip amp_b heldp vss sg13_lv_nmos w=4u l=0.5u ng=1 as=0.96p ad=0.96p ps=8.48u pd=8.48u
XIRP2 cip amp heldp vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.92p ad=1.92p ps=16.48u pd=16.48u
XIRN1 cin amp_b heldn vss sg13_lv_nmos w=4u l=0.5u ng=1 as=0.96p ad=0.96p ps=8.48u pd=8.48u
XIRN2 cin amp heldn vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.92p ad=1.92p ps=16.48u pd=16.48u

* next stage, cs2 and comparator with wiring
XLP yp vss cap_cmim w=25.8u l=25.8u
XLN yn vss cap_cmim w=25.8u l=25.8u
XWXP xp vss cparasitic c=40f
XWXN xn vss cparasitic c=40f

* feedforward capacitors as in integrator1, on the output in slot 1 and at vcm in the x-hold phase
XCFP cfp sn cap_cmim w=32.6u l=32.6u
XCFN cfn sp cap_cmim w=32.6u l=32.6u
XTFAP cfp cfsp amp amp_b vdd vss tgate wn=8u wp=16u l=0.3u ng=4
XTFAN cfn cfsn amp amp_b vdd vss tgate wn=8u wp=16u l=0.3u ng=4
XTFYP cfsp yp ff ff_b vdd vss tgate wn=8u wp=16u l=0.3u ng=4
XTFYN cfsn yn ff ff_b vdd vss tgate wn=8u wp=16u l=0.3u ng=4
XTFVP cfp vcm xh xh_b vdd vss tgate wn=2u wp=4u l=0.3u
XTFVN cfn vcm xh xh_b vdd vss tgate wn=2u wp=4u l=0.3u
XWCFP cfp vss cparasitic c=20f
XWCFN cfn vss cparasitic c=20f
XWCFSP cfsp vss cparasitic c=10f
XWCFSN cfsn vss cparasitic c=10f

.include $ROOT/circuits/tgate.sp
Vvss vss 0 0
XDUT xp xn yp yn vdd vss refp refn vcm res res_b amp amp_b rst rst_b az az_b lvfia1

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
