comparator input offset and memory with nominal devices, 0.5 V common mode

* Two strobes a run, one sample apart. The first decides a large input of either sign, and the
* second a test input, whose flip point a search from +-8 mV finds in eleven halvings after a
* decision of +1 and after one of -1. The input is driven through 5 kohm and 0.5 pF like the
* second integrator's output, so kickback is included.
.param slot={1/(16*fs)} edge=0.2n
.param vcmin=0.5
.param vdiff=0 vfirst=20m
.param tstop={20*slot}

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
cdec vdd 0 1n
vss vss 0 0
vhalf half_node 0 {vdd/2}
vtstop tstop_node 0 {tstop}

* clear in the first slot, strobes at slots 2 and 18 for three slots each
vcmp cmp_src 0 pulse(0 {vdd} {2*slot} {edge} {edge} {3*slot-edge} {16*slot})
vcmpb cmpb_src 0 pulse({vdd} 0 {2*slot} {edge} {edge} {3*slot-edge} {16*slot})
rcmp cmp_src cmp 200
rcmpb cmpb_src cmpb 200
vclr clr_src 0 pwl(0 {vdd} {slot} {vdd} {slot+edge} 0)
vclrb clrb_src 0 pwl(0 0 {slot} 0 {slot+edge} {vdd})
rclr clr_src clr 200
rclrb clrb_src clrb 200

* first input until slot 10, test input after it
vpos pin 0 pwl(0 {vcmin+vfirst/2} {10*slot} {vcmin+vfirst/2} {10*slot+edge} {vcmin+vdiff/2})
vneg nin 0 pwl(0 {vcmin-vfirst/2} {10*slot} {vcmin-vfirst/2} {10*slot+edge} {vcmin-vdiff/2})
rinp pin inp 5k
rinn nin inn 5k
cinp inp 0 0.5p
cinn inn 0 0.5p

xdut inp inn d db vdd vss cmp cmpb clr clrb comparator
cd d 0 15f
cdb db 0 10f

.control
set num_threads=1
save v(d) v(db) v(half_node) v(tstop_node)
op
let half = v(half_node)
set half = $&half
let tstop = v(tstop_node)
let tstep = tstop / 1000
set tstop = $&tstop
set tstep = $&tstep

foreach first 20e-3 -20e-3
  set low = -8e-3
  set high = 8e-3
  alterparam vfirst=$first

  * the bracket must hold both decisions
  alterparam vdiff=$low
  reset
  tran $tstep $tstop
  let d_low = v(d)[length(v(d)) - 1]
  set d_low = $&d_low
  alterparam vdiff=$high
  reset
  tran $tstep $tstop
  let d_high = v(d)[length(v(d)) - 1]
  set bracket = 0
  if $d_low < $half
    if d_high > $half
      set bracket = 1
    end
  end

  repeat 11
    let middle = ($low + $high) / 2
    set middle = $&middle
    alterparam vdiff=$middle
    reset
    tran $tstep $tstop
    let d_middle = v(d)[length(v(d)) - 1]
    if d_middle > $half
      set high = $middle
    else
      set low = $middle
    end
  end
  let flip = ($low + $high) / 2
  let resolution = $high - $low
  if $first > 0
    set flip_high = $&flip
    set bracket_high = $bracket
  else
    set flip_low = $&flip
    set bracket_low = $bracket
  end
  set resolution = $&resolution
end

let comparator_bracket = $bracket_high * $bracket_low
let flip_uv = ($flip_high + $flip_low) / 2 * 1e6
let flip_after_high_uv = $flip_high * 1e6
let flip_after_low_uv = $flip_low * 1e6
let memory_uv = ($flip_low - $flip_high) * 1e6
let resolution_uv = $resolution * 1e6
echo "comparator_bracket = $&comparator_bracket"
echo "comparator_flip_uv = $&flip_uv"
echo "comparator_flip_after_high_uv = $&flip_after_high_uv"
echo "comparator_flip_after_low_uv = $&flip_after_low_uv"
echo "comparator_memory_uv = $&memory_uv"
echo "comparator_resolution_uv = $&resolution_uv"
.endc
.end
