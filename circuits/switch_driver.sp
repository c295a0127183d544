* phase line buffers and dac gating
.subckt switch_driver ph_x1h ph_tr1 ph_res1 ph_amp1 ph_rst1 ph_az1 ph_x2h ph_tr2 ph_res2 ph_amp2 ph_rst2 ph_az2 ph_cmp ph_clr d
+ x1h x1h_b tr1 tr1_b res1 res1_b amp1 amp1_b rst1 rst1_b az1 az1_b dp1 dp1_b dn1 dn1_b
+ x2h x2h_b tr2 tr2_b res2 res2_b amp2 amp2_b rst2 rst2_b az2 az2_b dp2 dp2_b dn2 dn2_b
+ cmp cmp_b clr clr_b vdd vss

* every phase: p is two inverters from the line, p_b one inverter behind an always-on
* transmission gate whose delay matches the first inverter, so the pair crosses near mid-rail

* x1h
Xx1h_early_n x1h_early ph_x1h vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u $ fanout of three into the p driver
Xx1h_early_p x1h_early ph_x1h vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ twice nmos for equal edges
Xx1h_late_n ph_x1h vdd x1h_late vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u $ always on, delays p_b by one inverter
Xx1h_late_p ph_x1h vss x1h_late vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xx1h_n x1h x1h_early vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ two 2u/4u refn switches
Xx1h_p x1h x1h_early vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xx1h_bar_n x1h_b x1h_late vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ same as the p driver
Xx1h_bar_p x1h_b x1h_late vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u

* tr1
Xtr1_early_n tr1_early ph_tr1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.096p ad=0.096p ps=1.28u pd=1.28u $ fanout of three into the p driver
Xtr1_early_p tr1_early ph_tr1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.192p ad=0.192p ps=2.08u pd=2.08u $ twice nmos for equal edges
Xtr1_late_n ph_tr1 vdd tr1_late vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.096p ad=0.096p ps=1.28u pd=1.28u $ always on, delays p_b by one inverter
Xtr1_late_p ph_tr1 vss tr1_late vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.192p ad=0.192p ps=2.08u pd=2.08u
Xtr1_n tr1 tr1_early vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u $ two 4u/8u input switches of cs1
Xtr1_p tr1 tr1_early vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.576p ad=0.576p ps=5.28u pd=5.28u
Xtr1_bar_n tr1_b tr1_late vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u $ same as the p driver
Xtr1_bar_p tr1_b tr1_late vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.576p ad=0.576p ps=5.28u pd=5.28u

* res1
Xres1_early_n res1_early ph_res1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u $ fanout of three into the p driver
Xres1_early_p res1_early ph_res1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ twice nmos for equal edges
Xres1_late_n ph_res1 vdd res1_late vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u $ always on, delays p_b by one inverter
Xres1_late_p ph_res1 vss res1_late vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xres1_n res1 res1_early vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ reservoir switches of lvfia1
Xres1_p res1 res1_early vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xres1_bar_n res1_b res1_late vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ same as the p driver
Xres1_bar_p res1_b res1_late vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u

* amp1
Xamp1_early_n amp1_early ph_amp1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.192p ad=0.192p ps=2.08u pd=2.08u $ fanout of three into the p driver
Xamp1_early_p amp1_early ph_amp1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.384p ad=0.384p ps=3.68u pd=3.68u $ twice nmos for equal edges
Xamp1_late_n ph_amp1 vdd amp1_late vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.192p ad=0.192p ps=2.08u pd=2.08u $ always on, delays p_b by one inverter
Xamp1_late_p ph_amp1 vss amp1_late vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.384p ad=0.384p ps=3.68u pd=3.68u
Xamp1_n amp1 amp1_early vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.576p ad=0.576p ps=5.28u pd=5.28u $ four 4u/8u ci1 switches and lvfia1 cascodes
Xamp1_p amp1 amp1_early vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.152p ad=1.152p ps=10.08u pd=10.08u
Xamp1_bar_n amp1_b amp1_late vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.576p ad=0.576p ps=5.28u pd=5.28u $ same as the p driver
Xamp1_bar_p amp1_b amp1_late vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.152p ad=1.152p ps=10.08u pd=10.08u

* rst1
Xrst1_early_n rst1_early ph_rst1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u $ fanout of three into the p driver
Xrst1_early_p rst1_early ph_rst1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ twice nmos for equal edges
Xrst1_late_n ph_rst1 vdd rst1_late vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u $ always on, delays p_b by one inverter
Xrst1_late_p ph_rst1 vss rst1_late vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xrst1_n rst1 rst1_early vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ lvfia1 reset switches
Xrst1_p rst1 rst1_early vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xrst1_bar_n rst1_b rst1_late vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ same as the p driver
Xrst1_bar_p rst1_b rst1_late vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u

* az1
Xaz1_early_n az1_early ph_az1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u $ fanout of three into the p driver
Xaz1_early_p az1_early ph_az1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ twice nmos for equal edges
Xaz1_late_n ph_az1 vdd az1_late vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u $ always on, delays p_b by one inverter
Xaz1_late_p ph_az1 vss az1_late vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xaz1_n az1 az1_early vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ lvfia1 auto-zero switches
Xaz1_p az1 az1_early vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xaz1_bar_n az1_b az1_late vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ same as the p driver
Xaz1_bar_p az1_b az1_late vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u

* x2h
Xx2h_early_n x2h_early ph_x2h vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u $ fanout of three into the p driver
Xx2h_early_p x2h_early ph_x2h vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ twice nmos for equal edges
Xx2h_late_n ph_x2h vdd x2h_late vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u $ always on, delays p_b by one inverter
Xx2h_late_p ph_x2h vss x2h_late vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xx2h_n x2h x2h_early vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ two 1u/2u refn switches
Xx2h_p x2h x2h_early vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xx2h_bar_n x2h_b x2h_late vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ same as the p driver
Xx2h_bar_p x2h_b x2h_late vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u

* tr2
Xtr2_early_n tr2_early ph_tr2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u $ fanout of three into the p driver
Xtr2_early_p tr2_early ph_tr2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ twice nmos for equal edges
Xtr2_late_n ph_tr2 vdd tr2_late vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u $ always on, delays p_b by one inverter
Xtr2_late_p ph_tr2 vss tr2_late vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xtr2_n tr2 tr2_early vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ four 1u/2u switches of cs2 and cd2
Xtr2_p tr2 tr2_early vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xtr2_bar_n tr2_b tr2_late vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ same as the p driver
Xtr2_bar_p tr2_b tr2_late vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u

* res2
Xres2_early_n res2_early ph_res2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u $ fanout of three into the p driver
Xres2_early_p res2_early ph_res2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ twice nmos for equal edges
Xres2_late_n ph_res2 vdd res2_late vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u $ always on, delays p_b by one inverter
Xres2_late_p ph_res2 vss res2_late vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xres2_n res2 res2_early vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ reservoir switches of lvfia2
Xres2_p res2 res2_early vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xres2_bar_n res2_b res2_late vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ same as the p driver
Xres2_bar_p res2_b res2_late vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u

* amp2
Xamp2_early_n amp2_early ph_amp2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.096p ad=0.096p ps=1.28u pd=1.28u $ fanout of three into the p driver
Xamp2_early_p amp2_early ph_amp2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.192p ad=0.192p ps=2.08u pd=2.08u $ twice nmos for equal edges
Xamp2_late_n ph_amp2 vdd amp2_late vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.096p ad=0.096p ps=1.28u pd=1.28u $ always on, delays p_b by one inverter
Xamp2_late_p ph_amp2 vss amp2_late vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.192p ad=0.192p ps=2.08u pd=2.08u
Xamp2_n amp2 amp2_early vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u $ six switches of ci2 and cs2, lvfia2 cascodes
Xamp2_p amp2 amp2_early vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.576p ad=0.576p ps=5.28u pd=5.28u
Xamp2_bar_n amp2_b amp2_late vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u $ same as the p driver
Xamp2_bar_p amp2_b amp2_late vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.576p ad=0.576p ps=5.28u pd=5.28u

* rst2
Xrst2_early_n rst2_early ph_rst2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u $ fanout of three into the p driver
Xrst2_early_p rst2_early ph_rst2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ twice nmos for equal edges
Xrst2_late_n ph_rst2 vdd rst2_late vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u $ always on, delays p_b by one inverter
Xrst2_late_p ph_rst2 vss rst2_late vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xrst2_n rst2 rst2_early vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ lvfia2 reset switches
Xrst2_p rst2 rst2_early vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xrst2_bar_n rst2_b rst2_late vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ same as the p driver
Xrst2_bar_p rst2_b rst2_late vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u

* az2
Xaz2_early_n az2_early ph_az2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u $ fanout of three into the p driver
Xaz2_early_p az2_early ph_az2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ twice nmos for equal edges
Xaz2_late_n ph_az2 vdd az2_late vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u $ always on, delays p_b by one inverter
Xaz2_late_p ph_az2 vss az2_late vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xaz2_n az2 az2_early vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ lvfia2 auto-zero switches
Xaz2_p az2 az2_early vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xaz2_bar_n az2_b az2_late vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ same as the p driver
Xaz2_bar_p az2_b az2_late vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u

* cmp
Xcmp_early_n cmp_early ph_cmp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u $ fanout of three into the p driver
Xcmp_early_p cmp_early ph_cmp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ twice nmos for equal edges
Xcmp_late_n ph_cmp vdd cmp_late vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u $ always on, delays p_b by one inverter
Xcmp_late_p ph_cmp vss cmp_late vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xcmp_n cmp cmp_early vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ comparator tail and precharge gates
Xcmp_p cmp cmp_early vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xcmp_bar_n cmp_b cmp_late vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ same as the p driver
Xcmp_bar_p cmp_b cmp_late vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u

* clr
Xclr_early_n clr_early ph_clr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u $ fanout of three into the p driver
Xclr_early_p clr_early ph_clr vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ twice nmos for equal edges
Xclr_late_n ph_clr vdd clr_late vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u $ always on, delays p_b by one inverter
Xclr_late_p ph_clr vss clr_late vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xclr_n clr clr_early vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ eight 1u/2u clear switches and the latch
Xclr_p clr clr_early vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xclr_bar_n clr_b clr_late vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ same as the p driver
Xclr_bar_p clr_b clr_late vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u

* d complement
Xdbar_n d_bar d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u $ d is static while amp is high
Xdbar_p d_bar d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u

* dp1 = amp1 and d, nor from the early complement, nand from the line
Xdp1_nor_p1 dp1_mid amp1_early vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.576p ad=0.576p ps=5.28u pd=5.28u $ series pmos at twice the width, two 3u/6u dac switches
Xdp1_nor_p2 dp1 d_bar dp1_mid vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.576p ad=0.576p ps=5.28u pd=5.28u
Xdp1_nor_n1 dp1 amp1_early vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xdp1_nor_n2 dp1 d_bar vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xdp1_nand_n1 dp1_b ph_amp1 dp1_low vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u $ series nmos at twice the inverter width
Xdp1_nand_n2 dp1_low d vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xdp1_nand_p1 dp1_b ph_amp1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xdp1_nand_p2 dp1_b d vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u

* dn1 = amp1 and not d, nor from the early complement, nand from the line
Xdn1_nor_p1 dn1_mid amp1_early vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.576p ad=0.576p ps=5.28u pd=5.28u $ series pmos at twice the width, two 3u/6u dac switches
Xdn1_nor_p2 dn1 d dn1_mid vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.576p ad=0.576p ps=5.28u pd=5.28u
Xdn1_nor_n1 dn1 amp1_early vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xdn1_nor_n2 dn1 d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xdn1_nand_n1 dn1_b ph_amp1 dn1_low vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u $ series nmos at twice the inverter width
Xdn1_nand_n2 dn1_low d_bar vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xdn1_nand_p1 dn1_b ph_amp1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xdn1_nand_p2 dn1_b d_bar vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u

* dp2 = amp2 and d, nor from the early complement, nand from the line
Xdp2_nor_p1 dp2_mid amp2_early vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u $ series pmos at twice the width, two 1u/2u dac switches
Xdp2_nor_p2 dp2 d_bar dp2_mid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xdp2_nor_n1 dp2 amp2_early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u
Xdp2_nor_n2 dp2 d_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u
Xdp2_nand_n1 dp2_b ph_amp2 dp2_low vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ series nmos at twice the inverter width
Xdp2_nand_n2 dp2_low d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xdp2_nand_p1 dp2_b ph_amp2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xdp2_nand_p2 dp2_b d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u

* dn2 = amp2 and not d, nor from the early complement, nand from the line
Xdn2_nor_p1 dn2_mid amp2_early vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u $ series pmos at twice the width, two 1u/2u dac switches
Xdn2_nor_p2 dn2 d dn2_mid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.288p ad=0.288p ps=2.88u pd=2.88u
Xdn2_nor_n1 dn2 amp2_early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u
Xdn2_nor_n2 dn2 d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u
Xdn2_nand_n1 dn2_b ph_amp2 dn2_low vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u $ series nmos at twice the inverter width
Xdn2_nand_n2 dn2_low d_bar vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xdn2_nand_p1 dn2_b ph_amp2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u
Xdn2_nand_p2 dn2_b d_bar vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.68u pd=1.68u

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
Xwire_x2h x2h vss cparasitic c=10f
Xwire_x2h_b x2h_b vss cparasitic c=10f
Xwire_tr2 tr2 vss cparasitic c=10f
Xwire_tr2_b tr2_b vss cparasitic c=10f
Xwire_res2 res2 vss cparasitic c=10f
Xwire_res2_b res2_b vss cparasitic c=10f
Xwire_amp2 amp2 vss cparasitic c=10f
Xwire_amp2_b amp2_b vss cparasitic c=10f
Xwire_rst2 rst2 vss cparasitic c=10f
Xwire_rst2_b rst2_b vss cparasitic c=10f
Xwire_az2 az2 vss cparasitic c=10f
Xwire_az2_b az2_b vss cparasitic c=10f
Xwire_cmp cmp vss cparasitic c=10f
Xwire_cmp_b cmp_b vss cparasitic c=10f
Xwire_clr clr vss cparasitic c=10f
Xwire_clr_b clr_b vss cparasitic c=10f
Xwire_dp1 dp1 vss cparasitic c=10f
Xwire_dp1_b dp1_b vss cparasitic c=10f
Xwire_dn1 dn1 vss cparasitic c=10f
Xwire_dn1_b dn1_b vss cparasitic c=10f
Xwire_dp2 dp2 vss cparasitic c=10f
Xwire_dp2_b dp2_b vss cparasitic c=10f
Xwire_dn2 dn2 vss cparasitic c=10f
Xwire_dn2_b dn2_b vss cparasitic c=10f
.ends switch_driver
