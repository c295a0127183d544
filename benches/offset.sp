first integrator input-referred offset after auto-zero

* t = 0 is the start of slot 0, and d alternates every sample, so the dac charge cancels over two.
* Every switch is driven by the switch driver from clean phase lines, so each complement comes
* one inverter after its line and the dac lines follow amp1 and d as in the whole circuit.
.param rate=2e6
* 0 runs both rates, and a rate in hertz runs that rate alone
.param single_rate=0
* d of the first amplification, +1 where the refp switch of side p is on. phases.inc takes the
* name first for the delay of the first amplification, so this one is dfirst.
.param dfirst=1
.param slot={1/(16*rate)} edge=0.2n rline=200
.param period={16*slot} first={16*slot} clear_end={16*slot}
* the second integrator is absent, so its lines stay low
.param lines1=1 lines2=0
.param vin=0.5 a1=0.2

* supplies and references, with the chip's decoupling, because the driver draws its edges from vdd
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 2
Cdec vdd 0 1n
Vrefp refp_src 0 {vrefp}
Rrefp refp_src refp 50
Vrefn refn_src 0 {vrefn}
Rrefn refn_src refn 50
Vvcm vcm_src 0 {(vrefp+vrefn)/2}
Rvcm vcm_src vcm 100
Vinp inp_src 0 {vin}
Rinp inp_src inp 100
Vinn inn_src 0 {vin}
Rinn inn_src inn 100
Vvss vss 0 0

* d as the comparator's decision, changed in slot 15 before each amplification, dfirst in the
* first one and alternating after it
Vd s_d 0 PULSE({dfirst > 0 ? vdd : 0} {dfirst > 0 ? 0 : vdd} {first+15*slot} {edge} {edge} {period-edge} {2*period})
Rd s_d d 1k

* phase lines and the switch driver
.include $ROOT/benches/phases.inc

* next stage, cs2 and comparator with wiring
XLP yp vss cap_cmim w=25.8u l=25.8u
XLN yn vss cap_cmim w=25.8u l=25.8u

.include $ROOT/circuits/tgate.sp
.include $ROOT/circuits/switch_driver.sp
.include $ROOT/circuits/integrator1.sp

XINT inp inn yp yn xp xn vdd vss refp refn vcm x1h x1h_b tr1 tr1_b res1 res1_b amp1 amp1_b rst1 rst1_b az1 az1_b
+ clr clr_b dp1 dp1_b dn1 dn1_b ff1 ff1_b integrator1

.csparam single_rate={single_rate}

.control
set num_threads=1
save v(yp) v(yn)
let single = single_rate
set single = $&single

* held y1 in slot 7 after the first and the fifth amplification
* With d alternating, y1 alternates between 0 and one sign, so a term that follows the held
* output reads as offset. d therefore starts at +1 in one run and at -1 in the other, and
* their mean is the offset and half their difference that held-output term.
set worst = 0
foreach rate 2e6 250e3
  let wanted = ($single eq 0) | (abs($single - $rate) lt 1)
  if wanted
    let ts = 1 / (16 * $rate)
    let t_first = 23.5 * ts
    let t_last = 23.5 * ts + 4 / $rate
    let t_stop = 24 * ts + 4 / $rate
    let tstep = 1 / (16 * 150 * $rate)
    set t_first = $&t_first
    set t_last = $&t_last
    set t_stop = $&t_stop
    set tstep = $&tstep
    foreach dfirst 1 -1
      alterparam rate=$rate
      alterparam dfirst=$dfirst
      reset
      tran $tstep $t_stop
      let yd = v(yp) - v(yn)
      meas tran y_first find yd at=$t_first
      meas tran y_last find yd at=$t_last
      let run_offset = (y_last - y_first) / (4 * 0.2) * 1e3
      if $dfirst > 0
        set up = $&run_offset
      else
        set down = $&run_offset
      end
    end
    let offset = ($up + $down) / 2
    let state = ($up - $down) / 2
    echo "offset_mv_$rate = $&offset"
    echo "offset_state_mv_$rate = $&state"
    if abs(offset) > abs($worst)
      set worst = $&offset
    end
  end
end
echo "offset_mv = $worst"
.endc
.end
