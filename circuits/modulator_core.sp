* modulator core: loop filter, comparator, switch drivers and vcm, phases in
.subckt modulator_core inp inn bit vdd vss refp refn
+ ph_x1h ph_tr1 ph_res1 ph_amp1 ph_rst1 ph_az1 ph_x2h ph_tr2 ph_res2 ph_amp2 ph_rst2 ph_az2 ph_cmp ph_clr

* mid-reference
xvcm refp refn vcm vss vcm_gen

* reference decoupling, 10 pF each, holds the dac and precharge charge off the source resistance
xdecp1 refp vss cap_cmim w=57.7u l=57.7u
xdecp2 refp vss cap_cmim w=57.7u l=57.7u
xdecn1 refn vss cap_cmim w=57.7u l=57.7u
xdecn2 refn vss cap_cmim w=57.7u l=57.7u

* phase lines to switch polarities, dac gating
xdrv ph_x1h ph_tr1 ph_res1 ph_amp1 ph_rst1 ph_az1 ph_x2h ph_tr2 ph_res2 ph_amp2 ph_rst2 ph_az2 ph_cmp ph_clr bit
+ x1h x1h_b tr1 tr1_b res1 res1_b amp1 amp1_b rst1 rst1_b az1 az1_b dp1 dp1_b dn1 dn1_b ff1 ff1_b
+ x2h x2h_b tr2 tr2_b res2 res2_b amp2 amp2_b rst2 rst2_b az2 az2_b dp2 dp2_b dn2 dn2_b
+ cmp cmp_b clr clr_b vdd vss switch_driver

* first integrator
xint1 inp inn y1p y1n x1p x1n vdd vss refp refn vcm
+ x1h x1h_b tr1 tr1_b res1 res1_b amp1 amp1_b rst1 rst1_b az1 az1_b clr clr_b dp1 dp1_b dn1 dn1_b ff1 ff1_b integrator1

* second integrator
xint2 y1p y1n y2p y2n x2p x2n vdd vss refp refn vcm
+ x2h x2h_b tr2 tr2_b res2 res2_b amp2 amp2_b rst2 rst2_b az2 az2_b clr clr_b dp2 dp2_b dn2 dn2_b integrator2

* quantiser
xcmp y2p y2n bit bit_b vdd vss cmp cmp_b clr clr_b comparator

* wire loads between blocks
xwy1p y1p vss cparasitic c=20f
xwy1n y1n vss cparasitic c=20f
xwy2p y2p vss cparasitic c=10f
xwy2n y2n vss cparasitic c=10f
xwbit bit vss cparasitic c=15f
xwvcm vcm vss cparasitic c=30f
.ends modulator_core
