* second integrator, lvfia2 with its sampling, dac and integrating capacitors
.subckt integrator2 inp inn yp yn xp xn vdd vss refp refn vcm xh xh_b tr tr_b res res_b amp amp_b rst rst_b az az_b clr clr_b dp dp_b dn dn_b

xamp xp xn yp yn vdd vss refp refn vcm res res_b amp amp_b rst rst_b az az_b lvfia2

* sampling capacitors, top plate on the virtual ground
* 18.2u square is 0.5 pF, the unit of cs2 and ci2
XCSP xp sp cap_cmim w=18.2u l=18.2u
XCSN xn sn cap_cmim w=18.2u l=18.2u
* 8.1u square is 0.1 pF
XCDP xp dacp cap_cmim w=8.1u l=8.1u
XCDN xn dacn cap_cmim w=8.1u l=8.1u

* cs2 tracks y1, then goes to vcm
* 1u/2u at l=0.3u is at most 17 kohm at ss_cold, 9 ns on 0.5 pF
XTIP sp inp tr tr_b vdd vss tgate wn=1u wp=2u l=0.3u
XTIN sn inn tr tr_b vdd vss tgate wn=1u wp=2u l=0.3u
XTVP sp vcm amp amp_b vdd vss tgate wn=1u wp=2u l=0.3u
XTVN sn vcm amp amp_b vdd vss tgate wn=1u wp=2u l=0.3u

* cd2 rests at vcm, then steps to refp or refn
XTRP dacp vcm tr tr_b vdd vss tgate wn=1u wp=2u l=0.3u
XTRN dacn vcm tr tr_b vdd vss tgate wn=1u wp=2u l=0.3u
XTDPP dacp refp dp dp_b vdd vss tgate wn=1u wp=2u l=0.3u
XTDPN dacn refn dp dp_b vdd vss tgate wn=1u wp=2u l=0.3u
XTDNP dacp refn dn dn_b vdd vss tgate wn=1u wp=2u l=0.3u
XTDNN dacn refp dn dn_b vdd vss tgate wn=1u wp=2u l=0.3u

* virtual ground to refn, opens first for bottom-plate sampling
XTXP xp refn xh xh_b vdd vss tgate wn=1u wp=2u l=0.3u
XTXN xn refn xh xh_b vdd vss tgate wn=1u wp=2u l=0.3u

* integrating capacitors, four 0.5 pF units per side
XCIP1 cxp cyp cap_cmim w=18.2u l=18.2u
XCIP2 cxp cyp cap_cmim w=18.2u l=18.2u
XCIP3 cxp cyp cap_cmim w=18.2u l=18.2u
XCIP4 cxp cyp cap_cmim w=18.2u l=18.2u
XCIN1 cxn cyn cap_cmim w=18.2u l=18.2u
XCIN2 cxn cyn cap_cmim w=18.2u l=18.2u
XCIN3 cxn cyn cap_cmim w=18.2u l=18.2u
XCIN4 cxn cyn cap_cmim w=18.2u l=18.2u

* ci2 switches, closed during amp only
* the output plate switch sits in the feedback loop, 2u/4u keeps its pole above the loop bandwidth
XTAXP cxp xp amp amp_b vdd vss tgate wn=1u wp=2u l=0.3u
XTAXN cxn xn amp amp_b vdd vss tgate wn=1u wp=2u l=0.3u
XTAYP cyp yp amp amp_b vdd vss tgate wn=2u wp=4u l=0.3u
XTAYN cyn yn amp amp_b vdd vss tgate wn=2u wp=4u l=0.3u

* clear, output plate to vcm and x plate to refn
XTCYP cyp vcm clr clr_b vdd vss tgate wn=1u wp=2u l=0.3u
XTCYN cyn vcm clr clr_b vdd vss tgate wn=1u wp=2u l=0.3u
XTCXP cxp refn clr clr_b vdd vss tgate wn=1u wp=2u l=0.3u
XTCXN cxn refn clr clr_b vdd vss tgate wn=1u wp=2u l=0.3u

* wiring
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
.ends integrator2
