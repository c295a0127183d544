* texel-gauge modulator: phase generator and modulator core in one cell
.subckt modulator vdd vss clk en fs_sel inp inn refp refn bit

* phase generator, kit standard cells
xgen clk en fs_sel ph_x1h ph_tr1 ph_res1 ph_amp1 ph_rst1 ph_az1 ph_x2h ph_tr2 ph_res2 ph_amp2 ph_rst2 ph_az2
+ ph_cmp ph_clr vdd vss phase_gen

* loop filter, comparator, switch drivers and vcm
xcore inp inn bit vdd vss refp refn ph_x1h ph_tr1 ph_res1 ph_amp1 ph_rst1 ph_az1
+ ph_x2h ph_tr2 ph_res2 ph_amp2 ph_rst2 ph_az2 ph_cmp ph_clr modulator_core

* phase lines from the logic to the drivers
xwx1h ph_x1h vss cparasitic c=5f
xwtr1 ph_tr1 vss cparasitic c=5f
xwres1 ph_res1 vss cparasitic c=5f
xwamp1 ph_amp1 vss cparasitic c=5f
xwrst1 ph_rst1 vss cparasitic c=5f
xwaz1 ph_az1 vss cparasitic c=5f
xwx2h ph_x2h vss cparasitic c=5f
xwtr2 ph_tr2 vss cparasitic c=5f
xwres2 ph_res2 vss cparasitic c=5f
xwamp2 ph_amp2 vss cparasitic c=5f
xwrst2 ph_rst2 vss cparasitic c=5f
xwaz2 ph_az2 vss cparasitic c=5f
xwcmp ph_cmp vss cparasitic c=5f
xwclr ph_clr vss cparasitic c=5f
.ends modulator
