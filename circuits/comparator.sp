* StrongARM comparator with NOR SR latch
.subckt comparator inp inn d d_b vdd vss cmp cmp_b clr clr_b

* tail and pmos input pair
* pmos pair: 0.5 V common mode leaves 0.58 V of vsg at ss_cold, l=0.3u for its lower vth
Xtail tail cmp_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=0.96p ad=0.96p ps=8.48u pd=8.48u
Xin1 p1 inp tail vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=0.96p ad=0.96p ps=8.48u pd=8.48u
Xin2 p2 inn tail vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=0.96p ad=0.96p ps=8.48u pd=8.48u

* regeneration
Xcp1 outa outb p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.48p ad=0.48p ps=4.48u pd=4.48u
Xcp2 outb outa p2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.48p ad=0.48p ps=4.48u pd=4.48u
Xcn1 outa outb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.48u pd=2.48u
Xcn2 outb outa vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.48u pd=2.48u

* precharge to vss while cmp is low
Xrp1 p1 cmp_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.48u pd=1.48u
Xrp2 p2 cmp_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.48u pd=1.48u
Xra outa cmp_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.48u pd=1.48u
Xrb outb cmp_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.48u pd=1.48u

* latch, d = nor(outa, clr, d_b)
* the third input of the d_b gate is tied off so both outputs see the same load
Xqp1 q1 outa vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.88u pd=2.88u
Xqp2 q2 clr q1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.88u pd=2.88u
Xqp3 d d_b q2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.88u pd=2.88u
Xqn1 d outa vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xqn2 d clr vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xqn3 d d_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xbp1 b1 outb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.88u pd=2.88u
Xbp2 b2 vss b1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.88u pd=2.88u
Xbp3 d_b d b2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.88u pd=2.88u
Xbn1 d_b outb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xbn2 d_b vss vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xbn3 d_b d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends comparator
