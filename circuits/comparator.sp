* strongarm comparator with nor latch
.subckt comparator inp inn d d_b vdd vss cmp cmp_b clr clr_b

* input stage
* a pmos pair keeps about 0.58 V of source-gate voltage at a 0.5 V common mode at ss_cold
Xtail tail cmp_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=0.96p ad=0.96p ps=8.48u pd=8.48u $ as wide as one input, little drop
Xin1 p1 inp tail vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=0.96p ad=0.96p ps=8.48u pd=8.48u $ l=0.3u for the lower vth
Xin2 p2 inn tail vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=0.96p ad=0.96p ps=8.48u pd=8.48u $ matched to xin1

* regeneration
Xcp1 outa outb p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.48p ad=0.48p ps=4.48u pd=4.48u $ half the input width
Xcp2 outb outa p2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.48p ad=0.48p ps=4.48u pd=4.48u
Xcn1 outa outb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.48u pd=2.48u $ nmos twice as strong per width
Xcn2 outb outa vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.48u pd=2.48u

* discharge while cmp is low
Xrp1 p1 cmp_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.48u pd=1.48u $ small, 30 ns to discharge
Xrp2 p2 cmp_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.48u pd=1.48u
Xra outa cmp_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.48u pd=1.48u
Xrb outb cmp_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.48u pd=1.48u

* latch, d = nor(outa, clr, d_b), d_b = nor(outb, d)
* the d_b gate gets a grounded third input so both outputs of the strongarm see the same load
Xqp1 q1 outa vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.88u pd=2.88u $ three in series, three times the nmos
Xqp2 q2 clr q1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.88u pd=2.88u
Xqp3 d d_b q2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.88u pd=2.88u
Xqn1 d outa vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ drives about 20 fF of gating
Xqn2 d clr vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xqn3 d d_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xbp1 b1 outb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.88u pd=2.88u $ mirror of the d gate
Xbp2 b2 vss b1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.88u pd=2.88u
Xbp3 d_b d b2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.88u pd=2.88u
Xbn1 d_b outb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xbn2 d_b vss vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xbn3 d_b d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* wiring
Xwoa outa vss cparasitic c=5f
Xwob outb vss cparasitic c=5f
.ends comparator
