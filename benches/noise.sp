lvfia1 output noise in the integrator loop at its end-of-auto-zero bias

* The amplifier is dynamic, so .noise needs a static replica of the amplification slots.
* The gates, the reservoir and the cascode biases are held at the levels that a transient of
* the integrator reached (gates at the end of auto-zero, reservoir after its release, cascode
* biases after the amp edge). Each pmos gate is held through 10 Gohm from its own output, shifted
* by the stored level, because with every gate fixed the two halves never carry the same current
* and the output would sit at a rail. The holds act below about 10 Hz only.
.param rate=2e6
.param gate_pp=0.8
.param gate_pn=0.8
.param gate_np=0.3
.param gate_nn=0.3
.param top=1.2
.param bottom=0
.param pcasc=0.45
.param ncasc=0.62
.param hold=10g

* supplies and references through their source resistance, as in the transient benches
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 1
Cvdd vdd 0 1n
Vvss vss 0 0
Vrefp refp_src 0 {vrefp}
Rrefp refp_src refp 100
Vrefn refn_src 0 {vrefn}
Rrefn refn_src refn 100
Vvcm vcm_src 0 {(vrefp+vrefn)/2}
Rvcm vcm_src vcm 100
Vflo flo_node 0 {rate/16}

* amplification slots: reservoir released, cascodes on, reset and auto-zero off
Vres res 0 0
Vresb res_b 0 {vdd}
Vamp amp 0 {vdd}
Vampb amp_b 0 0
Vrst rst 0 0
Vrstb rst_b 0 {vdd}
Vaz az 0 0
Vazb az_b 0 {vdd}

* stored levels
Vtop xdut.rtop 0 {top}
Vbottom xdut.rbot 0 {bottom}
Vgnp gnp 0 {gate_np}
Vgnn gnn 0 {gate_nn}
Rgnp xdut.ngate_p gnp {hold}
Rgnn xdut.ngate_n gnn {hold}
Vgpp gpp yp {gate_pp-(vrefp+vrefn)/2}
Vgpn gpn yn {gate_pn-(vrefp+vrefn)/2}
Rgpp xdut.pgate_p gpp {hold}
Rgpn xdut.pgate_n gpn {hold}
Vpc pc 0 {pcasc}
Vnc nc 0 {ncasc}
Rpc xdut.pbias pc {hold}
Rnc xdut.nbias nc {hold}

* integrator loop: cs1 to the input, ci1 from x to y, x held at refn for dc only
Vin sp 0 dc 0 ac 1
Vinn sn 0 0
XCSP xp sp cap_cmim w=36.4u l=36.4u
XCSN xn sn cap_cmim w=36.4u l=36.4u
XCIP1 xp yp cap_cmim w=36.4u l=36.4u
XCIP2 xp yp cap_cmim w=36.4u l=36.4u
XCIP3 xp yp cap_cmim w=36.4u l=36.4u
XCIP4 xp yp cap_cmim w=36.4u l=36.4u
XCIP5 xp yp cap_cmim w=36.4u l=36.4u
XCIN1 xn yn cap_cmim w=36.4u l=36.4u
XCIN2 xn yn cap_cmim w=36.4u l=36.4u
XCIN3 xn yn cap_cmim w=36.4u l=36.4u
XCIN4 xn yn cap_cmim w=36.4u l=36.4u
XCIN5 xn yn cap_cmim w=36.4u l=36.4u
Rxp xp refn {hold}
Rxn xn refn {hold}
XWXP xp vss cparasitic c=50f
XWXN xn vss cparasitic c=50f

* next stage, cs2 and comparator with wiring
XLP yp vss cap_cmim w=25.8u l=25.8u
XLN yn vss cap_cmim w=25.8u l=25.8u

XDUT xp xn yp yn vdd vss refp refn vcm res res_b amp amp_b rst rst_b az az_b lvfia1

* voltage across both ci1, the part of the output noise that ci1 keeps when it opens
Bci ci_across 0 v = v(yp) - v(xp) - v(yn) + v(xn)

* the klu solver breaks .noise
.option sparse

.control
set num_threads=1
op
let flo = v(flo_node)
let ydc = v(yp) - v(yn)
let ycm = (v(yp) + v(yn)) / 2
echo "noise_output_dc = $&ydc"
echo "noise_output_cm = $&ycm"
set flo = $&flo
noise v(yp,yn) vin dec 20 $flo 10g
setplot noise2
let amplifier_uv = onoise_total * 1e6
echo "noise_amplifier_uv = $&amplifier_uv"
noise v(ci_across) vin dec 20 $flo 10g
setplot noise4
let stored_uv = onoise_total * 1e6
echo "noise_stored_uv = $&stored_uv"
.endc
.end
