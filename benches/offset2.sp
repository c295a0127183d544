second integrator input-referred offset after auto-zero

* t = 0 is the start of slot 0, sample 0 only charges the reservoir, y1 rests at vcm and d
* alternates every sample from sample 1, so the dac charge cancels over two
.param rate=2e6
* 0 runs both rates, and a rate in hertz runs that rate alone
.param single_rate=0
* d of the first amplification, +1 where the refp switch of side p is on
.param first_decision=1
.param slot={1/(16*rate)} edge=0.2n rline=200
.param period={16*slot} first={16*slot} clear_end={8*slot}
* the first integrator is absent, so its lines stay low
.param lines1=0 lines2=1 core2=1
.param track2=1 dac2=1 strobe=1

* supplies and references as in the transfer bench
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
cdec vdd 0 1n
vss vss 0 0
vrefp refp_src 0 {vrefp}
rrefp refp_src refp 100
vrefn refn_src 0 {vrefn}
rrefn refn_src refn 100
xdecp1 refp vss cap_cmim w=57.7u l=57.7u
xdecp2 refp vss cap_cmim w=57.7u l=57.7u
xdecn1 refn vss cap_cmim w=57.7u l=57.7u
xdecn2 refn vss cap_cmim w=57.7u l=57.7u
xvcm refp refn vcm vss vcm_gen

* y1 at rest from a clean source, d changed in slot 15 before each sample
vy1 y1_s 0 {(vrefp+vrefn)/2}
ry1p y1_s y1p 1k
ry1n y1_s y1n 1k
vd s_d 0 pulse(0 {vdd} {15*slot+(first_decision > 0 ? 0 : period)} {edge} {edge} {period-edge} {2*period})
rd s_d d 1k

.include $ROOT/benches/phases.inc
.include $ROOT/circuits/integrator2.sp

xint2 y1p y1n y2p y2n x2p x2n vdd vss refp refn vcm
+ x2h x2h_b tr2 tr2_b res2 res2_b amp2 amp2_b rst2 rst2_b az2 az2_b clr clr_b dp2 dp2_b dn2 dn2_b integrator2
xcmp y2p y2n bit bit_b vdd vss cmp cmp_b clr clr_b comparator
xwy1p y1p vss cparasitic c=20f
xwy1n y1n vss cparasitic c=20f
xwy2p y2p vss cparasitic c=10f
xwy2n y2n vss cparasitic c=10f
xwbit bit vss cparasitic c=15f

.csparam single_rate={single_rate}

.control
set num_threads=1
save v(y2p) v(y2n)
let single = single_rate
set single = $&single

* y2 where the comparator decides, 0.02 slot before the strobe, after the first and the third
* amplification. With d alternating, y2 alternates between 0 and one sign, so a term that
* follows y2 reads as offset. d therefore starts at +1 in one run and at -1 in the other, and
* their mean is the offset and half their difference that term.
set worst = 0
foreach rate 2e6 250e3
  let wanted = ($single eq 0) | (abs($single - $rate) lt 1)
  if wanted
    let slot = 1 / (16 * $rate)
    let t_first = (16 + 14 - 0.02) * slot
    let t_last = (3 * 16 + 14 - 0.02) * slot
    let t_stop = (3 * 16 + 14.5) * slot
    let tstep = slot / 5
    set t_first = $&t_first
    set t_last = $&t_last
    set t_stop = $&t_stop
    set tstep = $&tstep
    foreach start 1 -1
      alterparam rate=$rate
      alterparam first_decision=$start
      reset
      tran $tstep $t_stop 0 $tstep
      let yd = v(y2p) - v(y2n)
      meas tran y_first find yd at=$t_first
      meas tran y_last find yd at=$t_last
      let run_offset = (y_last - y_first) / (2 * 0.25) * 1e3
      if $start > 0
        set up = $&run_offset
      else
        set down = $&run_offset
      end
    end
    let offset = ($up + $down) / 2
    let state = ($up - $down) / 2
    echo "offset2_mv_$rate = $&offset"
    echo "offset2_state_mv_$rate = $&state"
    if abs(offset) > abs($worst)
      set worst = $&offset
    end
  end
end
echo "offset2_mv = $worst"
.endc
.end
