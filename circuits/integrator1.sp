* first integrator, lvfia1 with its sampling, dac, integrating and feedforward capacitors
.subckt integrator1 inp inn yp yn xp xn vdd vss refp refn vcm xh xh_b tr tr_b res res_b amp amp_b rst rst_b az az_b clr clr_b dp dp_b dn dn_b ff ff_b

xamp xp xn yp yn vdd vss refp refn vcm res res_b amp amp_b rst rst_b az az_b lvfia1

* sampling capacitors, top plate on the virtual ground
* 36.4u square is 2 pF, the unit of both cs1 and ci1
XCSP xp sp cap_cmim w=36.4u l=36.4u
XCSN xn sn cap_cmim w=36.4u l=36.4u

* input and dac side of cs1
* 4u/8u at l=0.3u stay under 4.4 kohm from 0 to vdd at ss_cold, 16 ns with cs1 and cff against 200 ns of tracking
XTIP sp inp tr tr_b vdd vss tgate wn=4u wp=8u l=0.3u
XTIN sn inn tr tr_b vdd vss tgate wn=4u wp=8u l=0.3u
* 3u/6u pass refp and refn below 2 kohm at ss_cold
XTDPP sp refp dp dp_b vdd vss tgate wn=3u wp=6u l=0.3u
XTDPN sn refn dp dp_b vdd vss tgate wn=3u wp=6u l=0.3u
XTDNP sp refn dn dn_b vdd vss tgate wn=3u wp=6u l=0.3u
XTDNN sn refp dn dn_b vdd vss tgate wn=3u wp=6u l=0.3u

* virtual ground to refn, opens first for bottom-plate sampling
* near 0.2 V the nmos half carries it, 2u/4u is about 0.7 kohm
XTXP xp refn xh xh_b vdd vss tgate wn=2u wp=4u l=0.3u
XTXN xn refn xh xh_b vdd vss tgate wn=2u wp=4u l=0.3u

* integrating capacitors, five 2 pF units per side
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

* ci1 switches, closed during amp only
* the output plate switch sits in the feedback loop, 8u/16u keeps its pole well above the loop bandwidth
XTAXP cxp xp amp amp_b vdd vss tgate wn=4u wp=8u l=0.3u
XTAXN cxn xn amp amp_b vdd vss tgate wn=4u wp=8u l=0.3u
XTAYP cyp yp amp amp_b vdd vss tgate wn=8u wp=16u l=0.3u ng=4
XTAYN cyn yn amp amp_b vdd vss tgate wn=8u wp=16u l=0.3u ng=4

* feedforward capacitors, bottom plate on the other side's input plate
* 32.6u square is 1.6 pF, so the reference carries much of the output step and x dips less
* held on the output through amplification, 2 pF alone overshot y1 by 3.4 % at ss_cold, 2 MHz
XCFP cfp sn cap_cmim w=32.6u l=32.6u
XCFN cfn sp cap_cmim w=32.6u l=32.6u

* cff top plate to the output in slot 1 only, to vcm in the x-hold phase
* Cff carries the dac step in the first nanoseconds and then leaves the output, because held
* through amplification it doubled lvfia1's load and cut its settled gain to 37 dB at ff_hot, 250 kHz.
* The amp switch closes the path with ci1 and the cascodes, the ff switch opens it after slot 1.
* Connected ahead of the amplifier, cff kicked y1 up to 35 % past its final value at ss_cold.
* It opens with x at the start of slot 0 and stays off the output in slot 7, while cs2 samples y1.
* 8u/16u like the ci1 output switch, so the feedforward reaches y1 about as fast as ci1 does
XTFAP cfp cfsp amp amp_b vdd vss tgate wn=8u wp=16u l=0.3u ng=4
XTFAN cfn cfsn amp amp_b vdd vss tgate wn=8u wp=16u l=0.3u ng=4
XTFYP cfsp yp ff ff_b vdd vss tgate wn=8u wp=16u l=0.3u ng=4
XTFYN cfsn yn ff ff_b vdd vss tgate wn=8u wp=16u l=0.3u ng=4
* 2u/4u stays under 9 kohm at vcm at ss_cold, 14 ns against eight slots
XTFVP cfp vcm xh xh_b vdd vss tgate wn=2u wp=4u l=0.3u
XTFVN cfn vcm xh xh_b vdd vss tgate wn=2u wp=4u l=0.3u

* clear, output plate to vcm and x plate to refn
* 1u/2u, the hold is static while en is low
XTCYP cyp vcm clr clr_b vdd vss tgate wn=1u wp=2u l=0.3u
XTCYN cyn vcm clr clr_b vdd vss tgate wn=1u wp=2u l=0.3u
XTCXP cxp refn clr clr_b vdd vss tgate wn=1u wp=2u l=0.3u
XTCXN cxn refn clr clr_b vdd vss tgate wn=1u wp=2u l=0.3u

* wiring
XWXP xp vss cparasitic c=30f
XWXN xn vss cparasitic c=30f
XWSP sp vss cparasitic c=20f
XWSN sn vss cparasitic c=20f
XWCXP cxp vss cparasitic c=20f
XWCXN cxn vss cparasitic c=20f
XWCYP cyp vss cparasitic c=20f
XWCYN cyn vss cparasitic c=20f
XWCFP cfp vss cparasitic c=20f
XWCFN cfn vss cparasitic c=20f
XWCFSP cfsp vss cparasitic c=10f
XWCFSN cfsn vss cparasitic c=10f
.ends integrator1
