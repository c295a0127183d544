lvfia1 energy per sample at 250 kHz and 2 MHz

* t = 0 is the start of slot 8 (rst1), so every switched node starts from a driven level
.param rate=2e6
.param period={1/rate} ts={1/(16*rate)} edge=0.5n
.param vin=0.5 step=0

* supplies and references, the amplifier's own pins on separate sources
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 2
Vrefn refn_src 0 {vrefn}
Rrefn refn_src refn 50
Vvcm vcm_src 0 {(vrefp+vrefn)/2}
Rvcm vcm_src vcm 100
Vdutvdd dut_vdd_src 0 {vdd}
Rdutvdd dut_vdd_src dut_vdd 2
Vdutrefp dut_refp_src 0 {vrefp}
Rdutrefp dut_refp_src dut_refp 50
Vdutrefn dut_refn_src 0 {vrefn}
Rdutrefn dut_refn_src dut_refn 50
Vdutvcm dut_vcm_src 0 {(vrefp+vrefn)/2}
Rdutvcm dut_vcm_src dut_vcm 100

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

* sampling capacitors at a quiet input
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
* the switches carry mid-rail levels, so 0.5u lengths for the lower threshold at ss_cold
XCIP1 xp cip cap_cmim w=57.7u l=57.7u
XCIP2 xp cip cap_cmim w=57.7u l=57.7u
XCIN1 xn cin cap_cmim w=57.7u l=57.7u
XCIN2 xn cin cap_cmim w=57.7u l=57.7u
XIAP1 cip amp yp vss sg13_lv_nmos w=4u l=0.5u ng=1 as=0.96p ad=0.96p ps=8.48u pd=8.48u
XIAP2 cip amp_b yp vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.92p ad=1.92p ps=16.48u pd=16.48u
XIAN1 cin amp yn vss sg13_lv_nmos w=4u l=0.5u ng=1 as=0.96p ad=0.96p ps=8.48u pd=8.48u
XIAN2 cin amp_b yn vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.92p ad=1.92p ps=16.48u pd=16.48u
XIRP1 cip amp_b vcm vss sg13_lv_nmos w=4u l=0.5u ng=1 as=0.96p ad=0.96p ps=8.48u pd=8.48u
XIRP2 cip amp vcm vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.92p ad=1.92p ps=16.48u pd=16.48u
XIRN1 cin amp_b vcm vss sg13_lv_nmos w=4u l=0.5u ng=1 as=0.96p ad=0.96p ps=8.48u pd=8.48u
XIRN2 cin amp vcm vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.92p ad=1.92p ps=16.48u pd=16.48u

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
XDUT xp xn yp yn dut_vdd vss dut_refp dut_refn dut_vcm res res_b amp amp_b rst rst_b az az_b lvfia1

.control
set num_threads=1
save i(vdutvdd) i(vdutrefp) i(vdutrefn) i(vdutvcm)

* four samples at each rate, the last is measured
foreach rate 250e3 2e6
  alterparam rate=$rate
  reset
  let t2 = 4 / $rate
  let tstep = 1 / (16 * 150 * $rate)
  tran $&tstep $&t2
  wrdata energy_$rate i(vdutvdd) i(vdutrefp) i(vdutrefn) i(vdutvcm)
end
.endc
.end
