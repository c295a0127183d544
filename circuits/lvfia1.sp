* first cascoded floating inverter amplifier
.subckt lvfia1 xp xn yp yn vdd vss refp refn vcm res res_b amp amp_b rst rst_b az az_b

* reservoir
* 40 pF keeps the drop under the largest dac step near 24 mV
XCR1 rtop rbot cap_cmim w=73u l=73u
XCR2 rtop rbot cap_cmim w=73u l=73u
XCR3 rtop rbot cap_cmim w=73u l=73u
XCR4 rtop rbot cap_cmim w=73u l=73u
XCR5 rtop rbot cap_cmim w=73u l=73u
* about 1 kohm, recharges 40 pF within the nine res slots at 2 MHz
XMRP rtop res_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.92p ad=1.92p ps=16.48u pd=16.48u
XMRN rbot res vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=0.96p ad=0.96p ps=8.48u pd=8.48u

* side p inverter
* 5u fingers, because single fingers much wider than 10u fall off the model's width scaling
* 20u/0.5u holds about 0.2 uA/um at the end of auto-zero at 2 MHz, still weak inversion. The
* narrow pmos ends auto-zero 170 mV below vdd at ff_hot, not 145 mV, so the off tgate leaks less
* into its floating gate, and its smaller gate keeps more of the signal on the 2 pF capacitor.
XM1P pdrain_p pgate_p rtop vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=4.8p ad=4.8p ps=40.48u pd=40.48u
* w/l of 4 lifts the nmos gate to 90 mV at the end of auto-zero at ff_hot (50 mV at 16u/0.5u).
* The off diode switch leaks into the floating gate about e-fold less per 43 mV of gate level,
* and that leakage, which follows the gate, took most of the nmos gm at 250 kHz. 2u length for
* the output resistance of the nmos half, which sets the gain at the hot corners, and for matching.
XM2P ndrain_p ngate_p rbot vss sg13_lv_nmos w=8u l=2u ng=2 as=1.92p ad=1.92p ps=16.48u pd=16.48u
* cascodes narrow and short so their gates load the 250 fF bias capacitors little
XM3P yp pcasc pdrain_p vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=2.4p ad=2.4p ps=20.48u pd=20.48u
XM4P yp ncasc ndrain_p vss sg13_lv_nmos w=10u l=0.25u ng=2 as=2.4p ad=2.4p ps=20.48u pd=20.48u
* auto-zero capacitors, gm near C/t_az at the end of the diode discharge, about twice that at 2 MHz
XCPP xp pgate_p cap_cmim w=36.4u l=36.4u
XCNP xp ngate_p cap_cmim w=36.4u l=36.4u

* side n inverter
XM1N pdrain_n pgate_n rtop vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=4.8p ad=4.8p ps=40.48u pd=40.48u
XM2N ndrain_n ngate_n rbot vss sg13_lv_nmos w=8u l=2u ng=2 as=1.92p ad=1.92p ps=16.48u pd=16.48u
XM3N yn pcasc pdrain_n vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=2.4p ad=2.4p ps=20.48u pd=20.48u
XM4N yn ncasc ndrain_n vss sg13_lv_nmos w=10u l=0.25u ng=2 as=2.4p ad=2.4p ps=20.48u pd=20.48u
XCPN xn pgate_n cap_cmim w=36.4u l=36.4u
XCNN xn ngate_n cap_cmim w=36.4u l=36.4u

* gate precharge
* refn is low, so an nmos passes it with full overdrive
XSPP pgate_p rst refn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.48p ad=0.48p ps=4.48u pd=4.48u
XSPN pgate_n rst refn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.48p ad=0.48p ps=4.48u pd=4.48u
* refp is high, so a pmos with its gate at vss passes it at any vdd
XSNP ngate_p rst_b refp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=0.96p ad=0.96p ps=8.48u pd=8.48u
XSNN ngate_n rst_b refp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=0.96p ad=0.96p ps=8.48u pd=8.48u

* diode connection for auto-zero
* pmos gates settle 0.17 to 0.46 V below vdd, where neither half alone is safe at ss_cold
* tgate at 0.25u, whose threshold is lower than at minimum length
XAPP1 pgate_p az pdrain_p vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.48p ad=0.48p ps=4.48u pd=4.48u
XAPP2 pgate_p az_b pdrain_p vdd sg13_lv_pmos w=4u l=0.25u ng=1 as=0.96p ad=0.96p ps=8.48u pd=8.48u
XAPN1 pgate_n az pdrain_n vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.48p ad=0.48p ps=4.48u pd=4.48u
XAPN2 pgate_n az_b pdrain_n vdd sg13_lv_pmos w=4u l=0.25u ng=1 as=0.96p ad=0.96p ps=8.48u pd=8.48u
* nmos gates settle near 0.09 to 0.37 V, where an nmos alone conducts. The short length keeps
* its leakage into the floating gate low at ff_hot, which otherwise limits the gain at 250 kHz.
* 2u wide, because at 1u its resistance mismatch delays one side's discharge and adds about
* 0.2 mV (one sigma) of offset at 2 MHz. At 4u the leakage costs 7 dB of gain at ff_hot, 250 kHz.
XANP ngate_p az ndrain_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.48p ad=0.48p ps=4.48u pd=4.48u
XANN ngate_n az ndrain_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.48p ad=0.48p ps=4.48u pd=4.48u

* output reset to vcm
* vcm is mid-rail, 0.5u lengths for the lower threshold keep both halves conducting at ss_cold
XORP1 yp rst vcm vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.48p ad=0.48p ps=4.48u pd=4.48u
XORP2 yp rst_b vcm vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=0.96p ad=0.96p ps=8.48u pd=8.48u
XORN1 yn rst vcm vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.48p ad=0.48p ps=4.48u pd=4.48u
XORN2 yn rst_b vcm vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=0.96p ad=0.96p ps=8.48u pd=8.48u

* cascode bias
* 250 fF against about 30 fF of cascode gates, precharged to the far rail
* each diode runs at four times the current density of its cascode, with the cascode's length
XCBP pbias vss cap_cmim w=12.9u l=12.9u
XCBN nbias vss cap_cmim w=12.9u l=12.9u
XBPR pbias rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.48u pd=1.48u
XBNR nbias rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.48u pd=2.48u
XM5 pbias pbias psource vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u
XM6 nbias nbias nsource vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.072p ad=0.072p ps=1.08u pd=1.08u
* the diodes are switched at their rail side, where the switches see full overdrive
XM5S psource az_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.48u pd=2.48u
XM6S nsource az vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.48u pd=1.48u
* the amp edge kicks each bias about 0.2 V away from its diode level, which leaves that much
* across the input devices. A longer diode would do the same but does not settle in one slot at 2 MHz.
XCKP pbias amp_b cap_cmim w=7u l=7u
XCKN nbias amp cap_cmim w=7u l=7u

* cascode gate switches
* cascodes are the output switches, off at their rail outside amplification
* minimum sizes, each moves only the two cascode gates
XCPOFF pcasc amp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.48u pd=2.48u
XCNOFF ncasc amp_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.48u pd=1.48u
XCPON1 pcasc amp pbias vss sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.12p ad=0.12p ps=1.48u pd=1.48u
XCPON2 pcasc amp_b pbias vdd sg13_lv_pmos w=1u l=0.25u ng=1 as=0.24p ad=0.24p ps=2.48u pd=2.48u
XCNON1 ncasc amp nbias vss sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.12p ad=0.12p ps=1.48u pd=1.48u
XCNON2 ncasc amp_b nbias vdd sg13_lv_pmos w=1u l=0.25u ng=1 as=0.24p ad=0.24p ps=2.48u pd=2.48u

.ends lvfia1
