lvfia1 open-loop gain at the end of amplification

* t = 0 is the start of slot 8 (rst1), so every switched node starts from a driven level
.param period={1/fs} ts={1/(16*fs)} edge=0.5n
.param samples=3
.param vin=0.5 step=10m
.param tend={samples*period}
.param tgain={(samples-1)*period+15*ts-1n}
.param taz={(samples-1)*period+2*ts-1n}

* supplies and references
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 2
Vrefp refp_src 0 {vrefp}
Rrefp refp_src refp 50
Vrefn refn_src 0 {vrefn}
Rrefn refn_src refn 50
Vvcm vcm_src 0 {(vrefp+vrefn)/2}
Rvcm vcm_src vcm 100
Vtime tgain_node 0 {tgain}
Vtend tend_node 0 {tend}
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

* integrating capacitors, output plate at vcm outside amplification
XCIP1 xp cip cap_cmim w=57.7u l=57.7u
XCIP2 xp cip cap_cmim w=57.7u l=57.7u
XCIN1 xn cin cap_cmim w=57.7u l=57.7u
XCIN2 xn cin cap_cmim w=57.7u l=57.7u
XIAP1 cip amp yp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.48p ad=0.48p ps=4.48u pd=4.48u
XIAP2 cip amp_b yp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=0.96p ad=0.96p ps=8.48u pd=8.48u
XIAN1 cin amp yn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.48p ad=0.48p ps=4.48u pd=4.48u
XIAN2 cin amp_b yn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=0.96p ad=0.96p ps=8.48u pd=8.48u
XIRP1 cip amp_b vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.48p ad=0.48p ps=4.48u pd=4.48u
XIRP2 cip amp vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=0.96p ad=0.96p ps=8.48u pd=8.48u
XIRN1 cin amp_b vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.48p ad=0.48p ps=4.48u pd=4.48u
XIRN2 cin amp vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=0.96p ad=0.96p ps=8.48u pd=8.48u

* next stage, cs2 and comparator with wiring
XLP yp vss cap_cmim w=25.8u l=25.8u
XLN yn vss cap_cmim w=25.8u l=25.8u
XWXP xp vss cparasitic c=40f
XWXN xn vss cparasitic c=40f

Vvss vss 0 0
XDUT xp xn yp yn vdd vss refp refn vcm res res_b amp amp_b rst rst_b az az_b lvfia1

.control
set num_threads=1
save v(yp) v(yn) v(xp) v(xn) v(tgain_node) v(taz_node) v(tend_node)
+ v(xdut.pgate_p) v(xdut.ngate_p) v(xdut.rtop) v(xdut.rbot)

op
let tstop = v(tend_node)
let tg = v(tgain_node)
let ta = v(taz_node)
set tstop = $&tstop
set tg = $&tg
set ta = $&ta

* positive step
alterparam step=10m
reset
tran 0.2n $tstop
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

* input pair at the end of auto-zero, current from the discharge slope of its 2 pF gate capacitor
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
tran 0.2n $tstop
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
.endc
.end
