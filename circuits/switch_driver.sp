* phase line buffers and dac gating
* The driver is built from sections, so that a block bench can place only the lines it connects.
* every line: p_b one inverter from the phase line, p one more; pmos twice the nmos
* one inverter of skew between p and p_b is small against a 31 ns slot and saves the matched paths

* first integrator, its dac lines and ff1
.subckt switch_driver_first ph_x1h ph_tr1 ph_res1 ph_amp1 ph_rst1 ph_az1 ph_az2 d d_bar
+ x1h x1h_b tr1 tr1_b res1 res1_b amp1 amp1_b rst1 rst1_b az1 az1_b dp1 dp1_b dn1 dn1_b ff1 ff1_b vdd vss

* x1h
Xx1h_bn x1h_b ph_x1h vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ two 2u/4u refn switches
Xx1h_bp x1h_b ph_x1h vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xx1h_n x1h x1h_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xx1h_p x1h x1h_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u

* tr1
Xtr1_bn tr1_b ph_tr1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u $ two 4u/8u input switches of cs1
Xtr1_bp tr1_b ph_tr1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.576p ad=0.576p ps=5.28u pd=5.28u
Xtr1_n tr1 tr1_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xtr1_p tr1 tr1_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.576p ad=0.576p ps=5.28u pd=5.28u

* res1
Xres1_bn res1_b ph_res1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ reservoir switches of lvfia1
Xres1_bp res1_b ph_res1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xres1_n res1 res1_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xres1_p res1 res1_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u

* amp1
Xamp1_d1n amp1_d1 ph_amp1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u $ two small stages, so this line opens after x2h or the strobe
Xamp1_d1p amp1_d1 ph_amp1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xamp1_d2n amp1_d2 amp1_d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u
Xamp1_d2p amp1_d2 amp1_d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xamp1_bn amp1_b amp1_d2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.576p ad=0.576p ps=5.28u pd=5.28u $ four ci1 switches, lvfia1 cascode gates
Xamp1_bp amp1_b amp1_d2 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.15p ad=1.15p ps=10.1u pd=10.1u
Xamp1_n amp1 amp1_b vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.576p ad=0.576p ps=5.28u pd=5.28u
Xamp1_p amp1 amp1_b vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.15p ad=1.15p ps=10.1u pd=10.1u

* rst1
Xrst1_bn rst1_b ph_rst1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ lvfia1 reset switches
Xrst1_bp rst1_b ph_rst1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xrst1_n rst1 rst1_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xrst1_p rst1 rst1_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u

* az1
Xaz1_bn az1_b ph_az1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ lvfia1 auto-zero switches
Xaz1_bp az1_b ph_az1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xaz1_n az1 az1_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xaz1_p az1 az1_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u

* ff1, slot 1 of the first integrator's amplification
* ff1 only opens the cff path at the end of slot 1. A switch on amp1 in series closes it,
* because ff1 leads amp1 and cff on a floating y1 overshot it by 7 to 35 % at ss_cold.
Xff1_d1n ff1_d1 ph_az2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u
Xff1_d1p ff1_d1 ph_az2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xff1_d2n ff1_d2 ff1_d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u
Xff1_d2p ff1_d2 ff1_d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xff1_bn ff1_b ff1_d2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.576p ad=0.576p ps=5.28u pd=5.28u $ two cff output switches, as large as ci1's
Xff1_bp ff1_b ff1_d2 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.15p ad=1.15p ps=10.1u pd=10.1u
Xff1_n ff1 ff1_b vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.576p ad=0.576p ps=5.28u pd=5.28u
Xff1_p ff1 ff1_b vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.15p ad=1.15p ps=10.1u pd=10.1u

* dac lines, nand of the amp line and d, then an inverter
* Taken from the amp line, so each dac switch opens after its integrating capacitor's switches.
* Opened first, its charge reached Ci after the next stage had taken the held output (a late share
* of 0.25 to 0.6 % in the first integrator and 1.4 to 1.7 % in the second) and kicked y2 as the
* comparator decided.
* dp1 = amp1 and d
Xdp1_n1 dp1_b amp1 dp1_low vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u $ series nmos at twice the inverter width
Xdp1_n2 dp1_low d vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xdp1_p1 dp1_b amp1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xdp1_p2 dp1_b d vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xdp1_n dp1 dp1_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ two 3u/6u dac switches
Xdp1_p dp1 dp1_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u

* dn1 = amp1 and not d
Xdn1_n1 dn1_b amp1 dn1_low vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xdn1_n2 dn1_low d_bar vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xdn1_p1 dn1_b amp1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xdn1_p2 dn1_b d_bar vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xdn1_n dn1 dn1_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xdn1_p dn1 dn1_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u

* output wiring
Xwire_x1h x1h vss cparasitic c=10f
Xwire_x1h_b x1h_b vss cparasitic c=10f
Xwire_tr1 tr1 vss cparasitic c=10f
Xwire_tr1_b tr1_b vss cparasitic c=10f
Xwire_res1 res1 vss cparasitic c=10f
Xwire_res1_b res1_b vss cparasitic c=10f
Xwire_amp1 amp1 vss cparasitic c=10f
Xwire_amp1_b amp1_b vss cparasitic c=10f
Xwire_rst1 rst1 vss cparasitic c=10f
Xwire_rst1_b rst1_b vss cparasitic c=10f
Xwire_az1 az1 vss cparasitic c=10f
Xwire_az1_b az1_b vss cparasitic c=10f
Xwire_ff1 ff1 vss cparasitic c=10f
Xwire_ff1_b ff1_b vss cparasitic c=10f
Xwire_dp1 dp1 vss cparasitic c=10f
Xwire_dp1_b dp1_b vss cparasitic c=10f
Xwire_dn1 dn1 vss cparasitic c=10f
Xwire_dn1_b dn1_b vss cparasitic c=10f
.ends switch_driver_first

* x2 hold and amplification of the second integrator
.subckt switch_driver_x2h_amp2 ph_x2h ph_amp2 x2h x2h_b amp2 amp2_b vdd vss

* x2h
Xx2h_bn x2h_b ph_x2h vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ two refn switches
Xx2h_bp x2h_b ph_x2h vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xx2h_n x2h x2h_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xx2h_p x2h x2h_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u

* amp2
Xamp2_d1n amp2_d1 ph_amp2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u $ two small stages, so this line opens after x2h or the strobe
Xamp2_d1p amp2_d1 ph_amp2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xamp2_d2n amp2_d2 amp2_d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u
Xamp2_d2p amp2_d2 amp2_d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xamp2_bn amp2_b amp2_d2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u $ six ci2 and cs2 switches, lvfia2 cascode gates
Xamp2_bp amp2_b amp2_d2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.576p ad=0.576p ps=5.28u pd=5.28u
Xamp2_n amp2 amp2_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xamp2_p amp2 amp2_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.576p ad=0.576p ps=5.28u pd=5.28u

* output wiring
Xwire_x2h x2h vss cparasitic c=10f
Xwire_x2h_b x2h_b vss cparasitic c=10f
Xwire_amp2 amp2 vss cparasitic c=10f
Xwire_amp2_b amp2_b vss cparasitic c=10f
.ends switch_driver_x2h_amp2

* cs2 tracking
.subckt switch_driver_tr2 ph_tr2 tr2 tr2_b vdd vss

* tr2
Xtr2_bn tr2_b ph_tr2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ four switches of cs2 and cd2
Xtr2_bp tr2_b ph_tr2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xtr2_n tr2 tr2_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xtr2_p tr2 tr2_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u

* output wiring
Xwire_tr2 tr2 vss cparasitic c=10f
Xwire_tr2_b tr2_b vss cparasitic c=10f
.ends switch_driver_tr2

* lvfia2 reservoir, reset and auto-zero
.subckt switch_driver_lvfia2 ph_res2 ph_rst2 ph_az2 res2 res2_b rst2 rst2_b az2 az2_b vdd vss

* res2
Xres2_bn res2_b ph_res2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ reservoir switches of lvfia2
Xres2_bp res2_b ph_res2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xres2_n res2 res2_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xres2_p res2 res2_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u

* rst2
Xrst2_bn rst2_b ph_rst2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ lvfia2 reset switches
Xrst2_bp rst2_b ph_rst2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xrst2_n rst2 rst2_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xrst2_p rst2 rst2_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u

* az2
Xaz2_bn az2_b ph_az2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ lvfia2 auto-zero switches
Xaz2_bp az2_b ph_az2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xaz2_n az2 az2_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xaz2_p az2 az2_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u

* output wiring
Xwire_res2 res2 vss cparasitic c=10f
Xwire_res2_b res2_b vss cparasitic c=10f
Xwire_rst2 rst2 vss cparasitic c=10f
Xwire_rst2_b rst2_b vss cparasitic c=10f
Xwire_az2 az2 vss cparasitic c=10f
Xwire_az2_b az2_b vss cparasitic c=10f
.ends switch_driver_lvfia2

* second integrator's dac lines
.subckt switch_driver_dac2 amp2 d d_bar dp2 dp2_b dn2 dn2_b vdd vss

* nand of amp2 and d, then an inverter, as for dp1 and dn1
* These lines may now see the new d as they fall, which moves only x2, held at refn from slot 0.
* dp2 = amp2 and d
Xdp2_n1 dp2_b amp2 dp2_low vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ two 1u/2u dac switches
Xdp2_n2 dp2_low d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xdp2_p1 dp2_b amp2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xdp2_p2 dp2_b d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xdp2_n dp2 dp2_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u
Xdp2_p dp2 dp2_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u

* dn2 = amp2 and not d
Xdn2_n1 dn2_b amp2 dn2_low vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xdn2_n2 dn2_low d_bar vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xdn2_p1 dn2_b amp2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xdn2_p2 dn2_b d_bar vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xdn2_n dn2 dn2_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u
Xdn2_p dn2 dn2_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u

* output wiring
Xwire_dp2 dp2 vss cparasitic c=10f
Xwire_dp2_b dp2_b vss cparasitic c=10f
Xwire_dn2 dn2 vss cparasitic c=10f
Xwire_dn2_b dn2_b vss cparasitic c=10f
.ends switch_driver_dac2

* comparator strobe
.subckt switch_driver_cmp ph_cmp cmp cmp_b vdd vss

* cmp
Xcmp_bn cmp_b ph_cmp vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ comparator tail and precharge gates
Xcmp_bp cmp_b ph_cmp vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xcmp_n cmp cmp_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xcmp_p cmp cmp_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u

* output wiring
Xwire_cmp cmp vss cparasitic c=10f
Xwire_cmp_b cmp_b vss cparasitic c=10f
.ends switch_driver_cmp

* clear
.subckt switch_driver_clr ph_clr clr clr_b vdd vss

* clr
Xclr_bn clr_b ph_clr vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ eight clear switches and the latch
Xclr_bp clr_b ph_clr vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xclr_n clr clr_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xclr_p clr clr_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u

* output wiring
Xwire_clr clr vss cparasitic c=10f
Xwire_clr_b clr_b vss cparasitic c=10f
.ends switch_driver_clr

* d complement, shared by both integrators' dac lines
.subckt switch_driver_d_bar d d_bar vdd vss
Xdbar_n d_bar d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u $ d is static while amp is high
Xdbar_p d_bar d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
.ends switch_driver_d_bar

.subckt switch_driver ph_x1h ph_tr1 ph_res1 ph_amp1 ph_rst1 ph_az1 ph_x2h ph_tr2 ph_res2 ph_amp2 ph_rst2 ph_az2 ph_cmp ph_clr d
+ x1h x1h_b tr1 tr1_b res1 res1_b amp1 amp1_b rst1 rst1_b az1 az1_b dp1 dp1_b dn1 dn1_b ff1 ff1_b
+ x2h x2h_b tr2 tr2_b res2 res2_b amp2 amp2_b rst2 rst2_b az2 az2_b dp2 dp2_b dn2 dn2_b
+ cmp cmp_b clr clr_b vdd vss
xfirst ph_x1h ph_tr1 ph_res1 ph_amp1 ph_rst1 ph_az1 ph_az2 d d_bar
+ x1h x1h_b tr1 tr1_b res1 res1_b amp1 amp1_b rst1 rst1_b az1 az1_b dp1 dp1_b dn1 dn1_b ff1 ff1_b vdd vss switch_driver_first
xx2h_amp2 ph_x2h ph_amp2 x2h x2h_b amp2 amp2_b vdd vss switch_driver_x2h_amp2
xtr2 ph_tr2 tr2 tr2_b vdd vss switch_driver_tr2
xlvfia2 ph_res2 ph_rst2 ph_az2 res2 res2_b rst2 rst2_b az2 az2_b vdd vss switch_driver_lvfia2
xdac2 amp2 d d_bar dp2 dp2_b dn2 dn2_b vdd vss switch_driver_dac2
xcmp ph_cmp cmp cmp_b vdd vss switch_driver_cmp
xclr ph_clr clr clr_b vdd vss switch_driver_clr
xd_bar d d_bar vdd vss switch_driver_d_bar
.ends switch_driver
