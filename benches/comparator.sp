comparator decision time, 1 mV at 0.5 V common mode, 2 MHz timing

.param slot=31.25n edge=0.2n
.param vcmin=0.5 vdiff=1m

* supply through its source resistance, with the chip's decoupling
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
cdec vdd 0 1n
vss vss 0 0

* strobe and clear, slots 14, 15, 0 of each sample
vcmp cmp_src 0 pulse(0 {vdd} {2*slot} {edge} {edge} {3*slot-edge} {16*slot})
vcmpb cmpb_src 0 pulse({vdd} 0 {2*slot} {edge} {edge} {3*slot-edge} {16*slot})
rcmp cmp_src cmp 200
rcmpb cmpb_src cmpb 200
vclr clr_src 0 pwl(0 {vdd} {slot} {vdd} {slot+edge} 0)
vclrb clrb_src 0 pwl(0 0 {slot} 0 {slot+edge} {vdd})
rclr clr_src clr 200
rclrb clrb_src clrb 200

* +1 mV in the first sample, -1 mV in the second
vpos pin 0 pwl(0 {vcmin+vdiff/2} {10*slot} {vcmin+vdiff/2} {10*slot+edge} {vcmin-vdiff/2})
vneg nin 0 pwl(0 {vcmin-vdiff/2} {10*slot} {vcmin-vdiff/2} {10*slot+edge} {vcmin+vdiff/2})
rinp pin inp 5k
rinn nin inn 5k
cinp inp 0 0.5p
cinn inn 0 0.5p

xdut inp inn d db vdd vss cmp cmpb clr clrb comparator
cd d 0 15f
cdb db 0 10f

.tran 0.2n {34*slot}
.control
set num_threads=1
save v(vdd) v(cmp) v(d) v(db) v(inp) v(inn)
run
let half = v(vdd)[0]/2
let slot = 31.25n
let at_first = 5*slot
let at_second = 21*slot
meas tran rise trig v(cmp) val=$&half rise=1 targ v(d) val=$&half rise=1
meas tran fall trig v(cmp) val=$&half rise=2 targ v(d) val=$&half fall=1
meas tran d_first find v(d) at=$&at_first
meas tran d_second find v(d) at=$&at_second
let decision_pos_ns = rise*1e9
let decision_neg_ns = fall*1e9
let worst = decision_pos_ns
if decision_neg_ns > worst
  let worst = decision_neg_ns
end
let decision_ns = worst
let d_after_pos = d_first
let d_after_neg = d_second
print decision_pos_ns decision_neg_ns decision_ns d_after_pos d_after_neg
.endc
.end
