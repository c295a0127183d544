texel-gauge supply power at 2 MHz, the modulator cell with its phase generator as kit standard cells

.param fsample=2e6
.param tclk={1/(16*fsample)}
.param ten={8.5*tclk}
.param tfrom={ten + 2*16*tclk}
.param tto={tfrom + 4*16*tclk}

* one 1.2 V source for the logic and the analog core
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
* decoupling of the chip's supply network
cdec vdd 0 1n
vrefp refp_src 0 {vrefp}
rrefp refp_src refp 100
vrefn refn_src 0 {vrefn}
rrefn refn_src refn 100

* mid-scale input
vinp inp_src 0 0.59
vinn inn_src 0 0.41
rinp inp_src inp 100
rinn inn_src inn 100

* clock and enable with real edges; en is released between rising clk edges
vclk clk_src 0 pulse(0 {vdd} 0 200p 200p {tclk/2-200p} {tclk})
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {ten} 0 {ten+200p} {vdd})
ren en_src en 50
rfs vdd fs_sel 1k

.include $ROOT/circuits/integrator1.sp
.include $ROOT/circuits/integrator2.sp
.include $ROOT/circuits/modulator_core.sp
.include $ROOT/circuits/modulator.sp

xdut vdd 0 clk en fs_sel inp inn refp refn bit modulator
xbitload bit 0 cparasitic c=10f

* reltol 1e-3 and chgtol 3e-14 as in the dc bench: against reltol 1e-4 the figure moved from
* 34.42 to 34.60 uW at tt and the run from 16.2 to 5.2 minutes of one idle core (2026-12-21)
.option reltol=1e-3 chgtol=3e-14
.save i(vsup) i(vrefp) i(vrefn)
.tran {tclk/40} {tto} 0 {tclk/40}

.csparam vsupply={vdd}
.csparam tfrom={tfrom}
.csparam tto={tto}

.control
set num_threads=1
run
meas tran q_total integ i(vsup) from=$&tfrom to=$&tto
meas tran q_refp integ i(vrefp) from=$&tfrom to=$&tto
meas tran q_refn integ i(vrefn) from=$&tfrom to=$&tto
let span = tto - tfrom
let power_uw = -1e6 * q_total * vsupply / span
let irefp_ua = -1e6 * q_refp / span
let irefn_ua = -1e6 * q_refn / span
echo "power_uw = $&power_uw"
echo "irefp_ua = $&irefp_ua"
echo "irefn_ua = $&irefn_ua"
.endc
.end
