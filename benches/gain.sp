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
Vtstep tstep_node 0 {ts/150}
Vtaz taz_node 0 {taz}

* phases
Vres res_s 0 PULSE({vdd} 0 {8.5*ts} {edge} {edge} {6.5*ts-edge} {period})
Vresb resb_s 0 PULSE(0 {vdd} {8.5*ts} {edge} {edge} {6.5*ts-edge} {period})
Vamp amp_s 0 PULSE(0 {vdd} {9*ts} {edge} {edge} {6*ts-edge} {period})
Vampb ampb_s 0 PULSE({vdd} 0 {9*ts} {edge} {edge} {6*ts-edge} {period})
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
Rrst rst_s rst 100
Rrstb rstb_s rst_b 100
Raz az_s az 100
Razb azb_s az_b 100
Rxh xh_s xh 100
Rxhb xhb_s xh_b 100
Vtr tr_s 0 PULSE(0 {vdd} {2*ts} {edge} {edge} {6.5*ts-edge} {period})
Vtrb trb_s 0 PULSE({vdd} 0 {2*ts} {edge} {edge} {6.5*ts-edge} {period})
Vclr clr_s 0 PULSE({vdd} 0 {8*ts} {edge} {edge} {1} {2})
Vclrb clrb_s 0 PULSE(0 {vdd} {8*ts} {edge} {edge} {1} {2})
Vdac dac_s 0 PULSE(0 {vdd} {9*ts} {edge} {edge} {6*ts-edge} {period})
Vdacb dacb_s 0 PULSE({vdd} 0 {9*ts} {edge} {edge} {6*ts-edge} {period})
Vdacoff dacoff_s 0 0
Vdacoffb dacoffb_s 0 {vdd}
Rtr tr_s tr 100
Rtrb trb_s tr_b 100
Rclr clr_s clr 100
Rclrb clrb_s clr_b 100
Rdac dac_s dac 100
Rdacb dacb_s dac_b 100
Rdacoff dacoff_s dacoff 100
Rdacoffb dacoffb_s dacoff_b 100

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

* settling of the first integrator at its smallest and largest dac step, first amplification
* small step u = 0.9 with d = +1 (0.06 pC per side), large step u = +0.6 with d = -1 (0.96 pC per side)
Vsmallp smallp_s 0 {vin+0.27}
Vsmalln smalln_s 0 {vin-0.27}
Vlargep largep_s 0 {vin+0.18}
Vlargen largen_s 0 {vin-0.18}
Rsmallp smallp_s smallp 100
Rsmalln smalln_s smalln 100
Rlargep largep_s largep 100
Rlargen largen_s largen 100
.include $ROOT/circuits/tgate.sp
.include $ROOT/circuits/integrator1.sp

XINTS smallp smalln sy_p sy_n sx_p sx_n vdd vss refp refn vcm xh xh_b tr tr_b res res_b amp amp_b rst rst_b az az_b clr clr_b
+ dac dac_b dacoff dacoff_b integrator1
XINTL largep largen ly_p ly_n lx_p lx_n vdd vss refp refn vcm xh xh_b tr tr_b res res_b amp amp_b rst rst_b az az_b clr clr_b
+ dacoff dacoff_b dac dac_b integrator1
XSLP sy_p vss cap_cmim w=25.8u l=25.8u
XSLN sy_n vss cap_cmim w=25.8u l=25.8u
XLLP ly_p vss cap_cmim w=25.8u l=25.8u
XLLN ly_n vss cap_cmim w=25.8u l=25.8u
Vqa qa_node 0 {9*ts-1n}
Vqb qb_node 0 {15*ts-1n}

Vvss vss 0 0
XDUT xp xn yp yn vdd vss refp refn vcm res res_b amp amp_b rst rst_b az az_b lvfia1

.control
set num_threads=1
save v(yp) v(yn) v(xp) v(xn) v(tgain_node) v(taz_node) v(tend_node) v(tstep_node) v(qa_node) v(qb_node)
+ v(xints.cyp) v(xints.cxp) v(xints.cyn) v(xints.cxn) v(xintl.cyp) v(xintl.cxp) v(xintl.cyn) v(xintl.cxn)
+ v(xdut.pgate_p) v(xdut.ngate_p) v(xdut.rtop) v(xdut.rbot)

op
let tstop = v(tend_node)
let tstep = v(tstep_node)
let tg = v(tgain_node)
let ta = v(taz_node)
let qa = v(qa_node)
let qb = v(qb_node)
set tstop = $&tstop
set tstep = $&tstep
set tg = $&tg
set ta = $&ta
set qa = $&qa
set qb = $&qb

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

* charge into ci1, 10 pF, mean of both sides
let vci_s = (v(xints.cyp) - v(xints.cxp)) - (v(xints.cyn) - v(xints.cxn))
let vci_l = (v(xintl.cyp) - v(xintl.cxp)) - (v(xintl.cyn) - v(xintl.cxn))
meas tran vs_a find vci_s at=$qa
meas tran vs_b find vci_s at=$qb
meas tran vl_a find vci_l at=$qa
meas tran vl_b find vci_l at=$qb
let q_small_fc = abs(vs_b - vs_a) / 2 * 10e-12 * 1e15
let q_large_fc = abs(vl_b - vl_a) / 2 * 10e-12 * 1e15
let q_small_rel = q_small_fc / 60
let q_large_rel = q_large_fc / 960
let q_ratio = q_large_rel / q_small_rel
echo "q_small_fc = $&q_small_fc"
echo "q_large_fc = $&q_large_fc"
echo "q_small_rel = $&q_small_rel"
echo "q_large_rel = $&q_large_rel"
echo "q_ratio = $&q_ratio"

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
