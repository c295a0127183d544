first integrator input-referred offset after auto-zero

* t = 0 is the start of slot 8, and d alternates every sample, so the dac charge cancels over two
.param rate=2e6
* 0 runs both rates, and a rate in hertz runs that rate alone
.param single_rate=0
* d of the first amplification, +1 where the refp switch of side p is on
.param first=1
.param period={1/rate} ts={1/(16*rate)} edge=0.5n
.param vin=0.5 a1=0.2

* supplies and references
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 2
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

* phases
Vres res_s 0 PULSE({vdd} 0 {8.5*ts} {edge} {edge} {6.5*ts-edge} {period})
Vresb resb_s 0 PULSE(0 {vdd} {8.5*ts} {edge} {edge} {6.5*ts-edge} {period})
Vamp amp_s 0 PULSE(0 {vdd} {9*ts} {edge} {edge} {6*ts-edge} {period})
Vampb ampb_s 0 PULSE({vdd} 0 {9*ts} {edge} {edge} {6*ts-edge} {period})
Vff ff_s 0 PULSE(0 {vdd} {9*ts} {edge} {edge} {ts-edge} {period})
Vffb ffb_s 0 PULSE({vdd} 0 {9*ts} {edge} {edge} {ts-edge} {period})
Vrst rst_s 0 PULSE({vdd} 0 {ts} {edge} {edge} {15*ts-edge} {period})
Vrstb rstb_s 0 PULSE(0 {vdd} {ts} {edge} {edge} {15*ts-edge} {period})
Vaz az_s 0 PULSE(0 {vdd} {ts} {edge} {edge} {ts-edge} {period})
Vazb azb_s 0 PULSE({vdd} 0 {ts} {edge} {edge} {ts-edge} {period})
Vxh xh_s 0 PULSE({vdd} 0 {8*ts} {edge} {edge} {8*ts-edge} {period})
Vxhb xhb_s 0 PULSE(0 {vdd} {8*ts} {edge} {edge} {8*ts-edge} {period})
Vtr tr_s 0 PULSE(0 {vdd} {2*ts} {edge} {edge} {6.5*ts-edge} {period})
Vtrb trb_s 0 PULSE({vdd} 0 {2*ts} {edge} {edge} {6.5*ts-edge} {period})
Vclr clr_s 0 PULSE({vdd} 0 {8*ts} {edge} {edge} {1} {2})
Vclrb clrb_s 0 PULSE(0 {vdd} {8*ts} {edge} {edge} {1} {2})
Vdp dp_s 0 PULSE(0 {vdd} {9*ts+(first > 0 ? 0 : period)} {edge} {edge} {6*ts-edge} {2*period})
Vdpb dpb_s 0 PULSE({vdd} 0 {9*ts+(first > 0 ? 0 : period)} {edge} {edge} {6*ts-edge} {2*period})
Vdn dn_s 0 PULSE(0 {vdd} {9*ts+(first > 0 ? period : 0)} {edge} {edge} {6*ts-edge} {2*period})
Vdnb dnb_s 0 PULSE({vdd} 0 {9*ts+(first > 0 ? period : 0)} {edge} {edge} {6*ts-edge} {2*period})
Rres res_s res 100
Rresb resb_s res_b 100
Ramp amp_s amp 100
Rampb ampb_s amp_b 100
Rff ff_s ff 100
Rffb ffb_s ff_b 100
Rrst rst_s rst 100
Rrstb rstb_s rst_b 100
Raz az_s az 100
Razb azb_s az_b 100
Rxh xh_s xh 100
Rxhb xhb_s xh_b 100
Rtr tr_s tr 100
Rtrb trb_s tr_b 100
Rclr clr_s clr 100
Rclrb clrb_s clr_b 100
Rdp dp_s dp 100
Rdpb dpb_s dp_b 100
Rdn dn_s dn 100
Rdnb dnb_s dn_b 100

* next stage, cs2 and comparator with wiring
XLP yp vss cap_cmim w=25.8u l=25.8u
XLN yn vss cap_cmim w=25.8u l=25.8u

.include $ROOT/circuits/tgate.sp
.include $ROOT/circuits/integrator1.sp

XINT inp inn yp yn xp xn vdd vss refp refn vcm xh xh_b tr tr_b res res_b amp amp_b rst rst_b az az_b clr clr_b dp dp_b dn dn_b ff ff_b integrator1

* The offset is a change of a few tens of uV in y1 over four periods. At reltol 1e-4 the
* 250 kHz figure scattered by up to 14 uV whatever the step, and at 2e-5 with 50 steps a slot
* both rates hold within 1 uV of a run at 1e-5 and 150 steps.
.option reltol=2e-5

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
    let t_first = 15.5 * ts
    let t_last = 15.5 * ts + 4 / $rate
    let t_stop = 16 * ts + 4 / $rate
    let tstep = 1 / (16 * 50 * $rate)
    set t_first = $&t_first
    set t_last = $&t_last
    set t_stop = $&t_stop
    set tstep = $&tstep
    foreach first 1 -1
      alterparam rate=$rate
      alterparam first=$first
      reset
      tran $tstep $t_stop
      let yd = v(yp) - v(yn)
      meas tran y_first find yd at=$t_first
      meas tran y_last find yd at=$t_last
      let run_offset = (y_last - y_first) / (4 * 0.2) * 1e3
      if $first > 0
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
