lvfia1 energy per sample at 250 kHz and 2 MHz

* t = 0 is the start of slot 0. Every switch is integrator1's own transmission gate, driven by the
* switch driver from clean phase lines, so each complement comes one inverter after its line as
* in the whole circuit. The first amplification is one period in, after rst1 and az1.
.param rate=2e6
.param slot={1/(16*rate)} edge=0.2n rline=200
.param period={16*slot} first={16*slot} clear_end={8*slot}
* the second integrator is absent, so its lines stay low
.param lines1=1 lines2=0
.param vin=0.5 step=0

* supplies and references, the amplifier's own pins on separate sources; the driver's edges
* come from the bench's vdd, with the chip's decoupling
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 2
Cdec vdd 0 1n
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
Vvss vss 0 0

* phase lines and the switch driver; d is held, the bench has no dac
Vd d 0 0
.include $ROOT/benches/phases.inc

* sampling capacitors at a quiet input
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
* the bench's own preset of ci1 to vcm and refn, which the circuit does not have, on a
* line of its own: closed in slots 8 to 15 with the x hold and open a slot before the
* amplification, so it loads no line of the driver, with 8u/16u gates that settle 10 pF well
* within eight slots at 2 MHz
* ci1 then floats with that charge into the amplification, as it would hold it from earlier samples.
Vpre pre_s 0 PULSE(0 {vdd} {8*slot} {edge} {edge} {8*slot-edge} {period})
Vpreb preb_s 0 PULSE({vdd} 0 {8*slot} {edge} {edge} {8*slot-edge} {period})
Rpre pre_s pre 100
Rpreb preb_s pre_b 100
XTPYP cyp vcm pre pre_b vdd vss tgate wn=8u wp=16u l=0.3u ng=4
XTPYN cyn vcm pre pre_b vdd vss tgate wn=8u wp=16u l=0.3u ng=4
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
XDUT xp xn yp yn dut_vdd vss dut_refp dut_refn dut_vcm res1 res1_b amp1 amp1_b rst1 rst1_b az1 az1_b lvfia1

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
