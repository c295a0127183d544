comparator input offset with nominal devices, 0.5 V common mode, 2 MHz timing

* A search halves the input range twelve times, one strobe a run, from +-4 mV. The input is
* driven through 5 kohm and 0.5 pF like the second integrator's output, so kickback is included.
.param slot=31.25n edge=0.2n
.param vcmin=0.5
.param vdiff=0

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
cdec vdd 0 1n
vss vss 0 0
vhalf half_node 0 {vdd/2}

* clear in the first slot, strobe from the third
vcmp cmp_src 0 pwl(0 0 {2*slot} 0 {2*slot+edge} {vdd})
vcmpb cmpb_src 0 pwl(0 {vdd} {2*slot} {vdd} {2*slot+edge} 0)
rcmp cmp_src cmp 200
rcmpb cmpb_src cmpb 200
vclr clr_src 0 pwl(0 {vdd} {slot} {vdd} {slot+edge} 0)
vclrb clrb_src 0 pwl(0 0 {slot} 0 {slot+edge} {vdd})
rclr clr_src clr 200
rclrb clrb_src clrb 200

vpos pin 0 {vcmin+vdiff/2}
vneg nin 0 {vcmin-vdiff/2}
rinp pin inp 5k
rinn nin inn 5k
cinp inp 0 0.5p
cinn inn 0 0.5p

xdut inp inn d db vdd vss cmp cmpb clr clrb comparator
cd d 0 15f
cdb db 0 10f

.control
set num_threads=1
save v(d) v(db) v(half_node)
op
let half = v(half_node)
set half = $&half
set low = -4e-3
set high = 4e-3

* the bracket must hold both decisions
alterparam vdiff=-4e-3
reset
tran 0.2n 160n
let d_low = v(d)[length(v(d)) - 1]
set d_low = $&d_low
alterparam vdiff=4e-3
reset
tran 0.2n 160n
let d_high = v(d)[length(v(d)) - 1]
let bracket = 0
if $d_low < $half
  if d_high > $half
    let bracket = 1
  end
end
echo "comparator_bracket = $&bracket"

repeat 12
  let middle = ($low + $high) / 2
  set middle = $&middle
  alterparam vdiff=$middle
  reset
  tran 0.2n 160n
  let d_middle = v(d)[length(v(d)) - 1]
  if d_middle > $half
    set high = $middle
  else
    set low = $middle
  end
end
let flip_uv = ($low + $high) / 2 * 1e6
let resolution_uv = ($high - $low) * 1e6
echo "comparator_flip_uv = $&flip_uv"
echo "comparator_resolution_uv = $&resolution_uv"
.endc
.end
