phase-frequency detector reset pulse, dead zone and frequency response

* TIMING
* The detector is static and edge-triggered, so a 400 ns period gives the same pulses
* as the 30.5 us reference period and keeps the runs short. Every window is a count of periods.
.param period=400n
.param edge=200p
.param ref_at=100n
.param phase=0
.param fb_period={period}
.csparam period_s={period}
.csparam supply={vdd}
.csparam window_start={2*period}
.csparam window_end={3*period}
.csparam settle={4*period}
.csparam finish={20*period}
.csparam max_step=0.1n                ; widths move 0.25 ns at ss with a 0.5 ns cap, under 10 ps from 0.1 to 0.05 ns
.csparam duty_step=0.5n

* SUPPLY AND LOAD
* Each output drives 20 fF, a stand-in for the pump's switch gates.
VDD vdd 0 {vdd}
VSS vss 0 0
CUP  up  0 20f
CUPB upb 0 20f
CDN  dn  0 20f
CDNB dnb 0 20f

* EDGES
* A tri-state detector reads a lead of the phase error and a lag of a period less
* it as the same edge pattern, and its state at power-up picks one. The lagging input
* starts a period late, so the leading one sets its flop first and the pattern is read
* as the phase error.
.param ref_start={ref_at + (phase < 0 ? period : 0)}
.param fb_start={ref_at + phase + (phase > 0 ? period : 0)}
VREF ref 0 pulse(0 {vdd} {ref_start} {edge} {edge} {period/2 - edge} {period})
VFB  fb  0 pulse(0 {vdd} {fb_start} {edge} {edge} {fb_period/2 - edge} {fb_period})

XDUT ref fb up upb dn dnb vdd vss pfd

* OUTPUT LEVELS
* UP and DN squared at half the supply for the duty figures. Leakage holds a low output
* a few mV up at ff, which would otherwise add to the area over a long window.
BUPHIGH up_high 0 v=0.5 + 0.5*tanh(200*(v(up) - vdd/2))
BDNHIGH dn_high 0 v=0.5 + 0.5*tanh(200*(v(dn) - vdd/2))

.control
set num_threads=1
let midpoint = supply/2

* RESET PULSE, EDGES ALIGNED
* The third period is measured, so the power-up state has been cleared.
tran 20p $&window_end 0 $&max_step
meas tran up_rise when v(up)=$&midpoint rise=1 td=$&window_start > /dev/null
meas tran dn_rise when v(dn)=$&midpoint rise=1 td=$&window_start > /dev/null
meas tran up_fall when v(up)=$&midpoint fall=1 td=$&window_start > /dev/null
meas tran dn_fall when v(dn)=$&midpoint fall=1 td=$&window_start > /dev/null
let both_rise = up_rise
if dn_rise > up_rise
  let both_rise = dn_rise
end
let both_fall = up_fall
if dn_fall < up_fall
  let both_fall = dn_fall
end
let reset_ns = (both_fall - both_rise)*1e9
echo "reset_ns = $&reset_ns"

* PULSE WIDTHS AGAINST PHASE ERROR
* Widths are read at mid-rail in the third period. An output that never reaches
* mid-rail there reads zero, so a swallowed pulse gives a figure instead of voiding the run.
* REF leads for a positive error.
foreach magnitude 0 1 5 50
  foreach sign 1 -1
    if $magnitude > 0 | $sign > 0
      let phase_s = $magnitude*$sign*1e-9
      alterparam phase = $&phase_s
      reset
      tran 20p $&window_end 0 $&max_step
      meas tran up_peak max v(up) from=$&window_start to=$&window_end > /dev/null
      meas tran dn_peak max v(dn) from=$&window_start to=$&window_end > /dev/null
      let up_ns = 0
      let dn_ns = 0
      if up_peak > midpoint
        meas tran up_rise when v(up)=$&midpoint rise=1 td=$&window_start > /dev/null
        meas tran up_fall when v(up)=$&midpoint fall=1 td=$&window_start > /dev/null
        let up_ns = (up_fall - up_rise)*1e9
      end
      if dn_peak > midpoint
        meas tran dn_rise when v(dn)=$&midpoint rise=1 td=$&window_start > /dev/null
        meas tran dn_fall when v(dn)=$&midpoint fall=1 td=$&window_start > /dev/null
        let dn_ns = (dn_fall - dn_rise)*1e9
      end
      let transfer_error = up_ns - dn_ns - $magnitude*$sign
      if $sign > 0
        let excess = up_ns - $magnitude
        echo "up_minus_phase_ns_p$magnitude = $&excess"
        echo "transfer_error_ns_p$magnitude = $&transfer_error"
      else
        let excess = dn_ns - $magnitude
        echo "dn_minus_phase_ns_m$magnitude = $&excess"
        echo "transfer_error_ns_m$magnitude = $&transfer_error"
      end
    end
  end
end

* FREQUENCY ERROR
* The FB period is 1.25, then 0.8 times the REF period, read over 16 REF periods after four
* to settle, with the faster input leading by 50 ns at the start. Only the output of the
* faster input stays high, and the other shows reset pulses alone.
foreach ratio 1.25 0.8
  set case = slow
  let lead_s = -50e-9
  if $ratio > 1
    set case = fast
    let lead_s = 50e-9
  end
  let fb_period_s = $ratio*period_s
  alterparam phase = $&lead_s
  alterparam fb_period = $&fb_period_s
  reset
  tran 20p $&finish 0 $&duty_step
  meas tran up_area integ v(up_high) from=$&settle to=$&finish > /dev/null
  meas tran dn_area integ v(dn_high) from=$&settle to=$&finish > /dev/null
  let up_pct = up_area/(finish - settle)*100
  let dn_pct = dn_area/(finish - settle)*100
  echo "up_duty_pct_ref_$case = $&up_pct"
  echo "dn_duty_pct_ref_$case = $&dn_pct"
end
.endc

.end
