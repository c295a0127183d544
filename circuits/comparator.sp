* strongarm comparator with nand latch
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

* latch inputs
* An inverter on each strongarm output, so that outa and outb see the same load whichever state
* the latch holds. Driving the nor latch directly, the output facing a low latch node carried the
* gate-to-channel capacitance of its nmos and the comparator leaned 1.2 mV against its last decision
* at ff_hot.
Xia_n na outa vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ about the gate load the nor inputs had
Xia_p na outa vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.19p ad=0.19p ps=2.08u pd=2.08u
Xib_n nb outb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xib_p nb outb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.19p ad=0.19p ps=2.08u pd=2.08u

* latch, d_b = nand(na, d, clr_b), d = nand(nb, d_b)
* the d gate gets a third input tied to vdd so both inverters see the same load
Xqn1 d_b na q1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.88u pd=2.88u $ three in series, three times the pmos
Xqn2 q1 clr_b q2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.88u pd=2.88u
Xqn3 q2 d vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.88u pd=2.88u
Xqp1 d_b na vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xqp2 d_b clr_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xqp3 d_b d vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xbn1 d nb b1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.88u pd=2.88u $ mirror of the d_b gate, drives about 20 fF of gating
Xbn2 b1 vdd b2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.88u pd=2.88u
Xbn3 b2 d_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.88u pd=2.88u
Xbp1 d nb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xbp2 d vdd vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xbp3 d d_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* wiring
Xwoa outa vss cparasitic c=5f
Xwob outb vss cparasitic c=5f
Xwna na vss cparasitic c=2f
Xwnb nb vss cparasitic c=2f
.ends comparator
