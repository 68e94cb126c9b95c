thyristor stage delay, X1 to X2 with real edges

* TIMING
* Times are counts of an expected delay, which is set above the extracted ss delay at every current.
.param ictrl=1u
.param expected={45n + 40f/ictrl}
.param edge=100p
.param ramp={3*expected}
.param release={4*expected}
.param start={5*expected}
.param half={4*expected}
.param window={start + 2*half}
.csparam window_start={window}
.csparam half_period={half}
.csparam stop_time={window + 2*half}
.csparam max_step={expected/50}
.csparam midpoint={vdd/2}

* SUPPLY AND PRESET
VDD vdd 0 pwl(0 0 {ramp} {vdd})
VSS vss 0 0
VRST rst 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release + edge} 0)

* CONTROL CURRENT MIRROR
* L = 8 um holds the copy near 1:1 although the diode and the output sit at different Vsd, and W/L = 2 keeps the diode Vsg below 0.8 V at ss, 0.9 V, -40 C and 1 uA.
IREF gate_p vss {ictrl}
XMPD gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8
XMPO ictrl gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8
VSENSE ictrl bn 0
XBIAS bn bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4

* INPUT EDGES
VIN in 0 pulse(0 {vdd} {start} {edge} {edge} {half - edge} {2*half})
EINB inb 0 vdd in 1

* STAGES, X1 MEASURED INTO X2, X3 AS LOAD
X1 in  inb  out1 outb1 bn rst vdd vss thyristor_stage
X2 out1 outb1 out2 outb2 bn rst vdd vss thyristor_stage
X3 out2 outb2 out3 outb3 bn rst vdd vss thyristor_stage

* With the default trtol one time step can carry a half from rest into its latched state, and X2 then seems to fire with X1. trtol=0.01 resolves the regenerative edge.
.options trtol=0.01

.control
set num_threads=1

foreach label 8n 27n 89n 300n 1u
  alterparam ictrl = $label
  reset
  tran $&max_step $&stop_time 0 $&max_step

  * EDGE TO EDGE, SECOND INPUT CYCLE
  let fall_start = window_start + half_period
  meas tran rise trig v(out1) val=$&midpoint rise=1 td=$&window_start targ v(out2) val=$&midpoint rise=1 td=$&window_start > /dev/null
  meas tran fall trig v(out1) val=$&midpoint fall=1 td=$&fall_start targ v(out2) val=$&midpoint fall=1 td=$&fall_start > /dev/null
  meas tran mirrored avg i(vsense) from=$&window_start to=$&stop_time > /dev/null

  let rise_ns = rise*1e9
  let fall_ns = fall*1e9
  let delay_ns = (rise_ns + fall_ns)/2
  let ictrl_na = mirrored*1e9
  echo "rise_ns_$label = $&rise_ns"
  echo "fall_ns_$label = $&fall_ns"
  echo "delay_ns_$label = $&delay_ns"
  echo "ictrl_na_$label = $&ictrl_na"
end
.endc

.end
