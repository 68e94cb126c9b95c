charge-pump PLL around the extracted ring, locking from 5 % below the target

* RUN SETTINGS
* benches/lock.tcl sets these for each run and adds the filter's parts. The values here are for a run by hand.
.param tref=30.517578125u  ; 1 / 32.768 kHz
.param t0=2u               ; first reference edge
.param ramp=300n
.param release=600n
.param stop=1.23m
.param step=3n
.param start=0.45          ; filter voltage at t = 0
.param icp=150n            ; pump reference, as in the pump bench
.param ibias=10n           ; V-to-I offset reference, as in the vtoi bench
.param tight=300n          ; spacing under which the run counts a reference edge as locked
.param settle=5            ; reference periods after lock before the run may end
.csparam stop_time={stop}
.csparam max_step={step}
.csparam print_step={tref/100}
.csparam first_edge={t0}
.csparam period={tref}
.csparam tight_window={tight}
.csparam settle_periods={settle}
.csparam middle={vdd/2}

* SUPPLIES
* The ring ramps with RST high as in every ring bench. The loop's parts run from their own
* source, already at VDD at t = 0, so the detector's latches can be set by .ic.
VDD vdd 0 pwl(0 0 {ramp} {vdd})
VLOOP vloop 0 {vdd}
VSS vss 0 0
VRST rst 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release + 1n} 0)

* REFERENCE AND REFERENCE CURRENTS
VREF ref 0 pulse(0 {vdd} {t0} 1n 1n {tref/2 - 1n} {tref})
IREF iref vss {icp}
IBIAS ibias vss {ibias}

* LOOP
XPFD ref fb up upb dn dnb vloop vss pfd
XCP up dn vctrl iref vloop vss charge_pump
XVI vctrl iout ibias vloop vss vtoi
VSENSE iout ictrl 0

* RING AND DIVIDER
* The divide-by-32 is an XSPICE counter (DR17). Its output rises at the first rising OUT edge
* after release and then every 32 OUT periods.
XDUT ictrl rst out outb vdd vss thyristor_ring
CDIVN outb vss 5f
AOUT [out] [out_digital] to_digital
ADIVIDE out_digital fb_digital divide
AFB [fb_digital] [fb] to_analog
.model to_digital adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
.model divide d_fdiv(div_factor=32 high_cycles=16 i_count=0)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* START
.ic v(vctrl)={start} v(filter_c1)={start} v(xpfd.q_up)=0 v(xpfd.q_dn)=0

* The ring benches' tolerance; benches/lock.tcl adds the one the trtol bench chose.
.options trtol=0.01
.save v(ref) v(fb) v(vctrl) v(filter_c1) i(vsense)

* EARLY END
* At half a reference period after each reference edge the run pauses and finds the
* rising FB edges within half a period either side of it. The edge counts as locked when
* there is exactly one and it lies under the tight window, which is the definition's window
* less two time steps, since the check takes an edge at the first time point after its
* crossing. The run ends once settle + 1 reference edges in a row were locked, or once FB
* has not risen for two reference periods. In a control block ">" redirects output, so
* comparisons use gt.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
let locked = 0
let edge = first_edge
let next_check = edge + period/2
if next_check lt stop_time
  stop when time > $&next_check
end
tran $&print_step $&stop_time 0 $&max_step
let points = length(time)
let now = time[points - 1]
while next_check lt stop_time
  let above = v(fb) gt middle
  let change = above[1, points - 1] - above[0, points - 2]
  let later = time[1, points - 1]
  let rising = (change gt 0.5) * (later gt (edge - period/2)) * (later le (edge + period/2))
  let count = mean(rising) * (points - 1)
  let found = vecmax(rising * later)
  let recent = mean((change gt 0.5) * (later gt (now - 2*period))) * (points - 1)
  if (count gt 0.5) & (count lt 1.5) & (abs(found - edge) lt tight_window)
    let locked = locked + 1
  else
    let locked = 0
  end
  if locked gt settle_periods
    echo "lock early end: done at $&now"
    break
  end
  if (now - first_edge) gt 2*period
    if recent lt 0.5
      echo "lock early end: dead at $&now"
      break
    end
  end
  delete all
  let edge = edge + period
  let next_check = edge + period/2
  if next_check lt stop_time
    stop when time > $&next_check
  end
  resume
  let points = length(time)
  let now = time[points - 1]
end
rusage trantime accept

* EDGES
* Every rising edge of REF and FB, at mid-rail
let above = v(fb) gt middle
let change = above[1, points - 1] - above[0, points - 2]
let fb_rises = floor(mean(change gt 0.5) * (points - 1) + 0.5)
let above = v(ref) gt middle
let change = above[1, points - 1] - above[0, points - 2]
let ref_rises = floor(mean(change gt 0.5) * (points - 1) + 0.5)
echo "lock edges: ref $&ref_rises fb $&fb_rises end $&now"
let k = 1
while k le ref_rises
  meas tran edge_time when v(ref)=$&middle rise=$&k
  echo "lock edge: ref $&k $&edge_time"
  let k = k + 1
end
let k = 1
while k le fb_rises
  meas tran edge_time when v(fb)=$&middle rise=$&k
  echo "lock edge: fb $&k $&edge_time"
  let k = k + 1
end
linearize v(vctrl) v(filter_c1) i(vsense)
wrdata lock.data v(vctrl) v(filter_c1) i(vsense)
.endc

.end
