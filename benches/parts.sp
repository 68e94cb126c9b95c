thyristor stage delay in three parts, at the 1 MHz current, 0.9 V to 1.2 V

* TIMING
* Times are counts of the expected delay at the current of the run.
.param ictrl=300n
.param supply={vdd}          ; the search and the sweep set it, and the corner supply is only its start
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

* SUPPLIES
* Only the stages' supply is swept. The mirror keeps its own 1.0 V source, so ICTRL stays put.
VDD vdd 0 pwl(0 0 {ramp} {supply})
VSS vss 0 0
VMIRROR vmirror 0 1.0
VRST rst 0 pwl(0 0 {ramp} {supply} {release} {supply} {release + edge} 0)

* CONTROL CURRENT MIRROR
IREF gate_p vss {ictrl}
XMPD gate_p gate_p vmirror vmirror sky130_fd_pr__pfet_01v8_lvt w=16 l=8
XMPO mirrored gate_p vmirror vmirror sky130_fd_pr__pfet_01v8_lvt w=16 l=8
VSENSE mirrored bn 0
XBIAS bn bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4

* INPUT EDGES
VIN in 0 pulse(0 {supply} {start} {edge} {edge} {half - edge} {2*half})
EINB inb 0 vdd in 1

* STAGES, X1 INTO X2, X3 AS LOAD
X1 in  inb  out1 outb1 bn rst vdd vss thyristor_stage
X2 out1 outb1 out2 outb2 bn rst vdd vss thyristor_stage
X3 out2 outb2 out3 outb3 bn rst vdd vss thyristor_stage

.options trtol=0.01

.control
set num_threads=1

* SEARCH AT 1.0 V
* Secant steps on log current against log delay, five at most, for the stage delay
* of a 1 MHz ring (125 ns). A search that misses by more than 0.5 % stops the deck.
* Each tran opens a new plot, so the search state is kept in variables.
set current = 300e-9
set last_current = 0
set last_delay = 0
set found = 0
alterparam supply = 1.0
repeat 5
  if $found = 0
    alterparam ictrl = $current
    reset
    tran $&max_step $&stop_time 0 $&max_step
    let fall_start = window_start + half_period
    meas tran rise trig v(out1) val=0.5 rise=1 td=$&window_start targ v(out2) val=0.5 rise=1 td=$&window_start > /dev/null
    meas tran fall trig v(out1) val=0.5 fall=1 td=$&fall_start targ v(out2) val=0.5 fall=1 td=$&fall_start > /dev/null
    let delay = (rise + fall)/2
    let miss = abs(delay/125e-9 - 1)
    if miss <= 0.005
      set found = 1
    else
      let slope = -1
      if $last_current > 0
        let slope = ln(delay/$last_delay)/ln($current/$last_current)
        if slope > -0.2
          let slope = -1
        end
        if slope < -5
          let slope = -1
        end
      end
      let next = $current*exp(ln(125e-9/delay)/slope)
      set last_current = $current
      set last_delay = "$&delay"
      set current = "$&next"
    end
  end
end
if $found = 0
  echo "error: no control current within 0.5 % of a 125 ns stage delay after five steps"
  quit 1
end
let ictrl_na = $current*1e9
echo "ictrl_na = $&ictrl_na"

* PARTS AT EACH SUPPLY
* Rising: OUT of X1 to Q of half A, to OUTB (NOR2 falls), to OUT (NOR3 rises).
* Falling: OUTB of X1 to Q of half B, to OUT (NOR3 falls), to OUTB (NOR2 rises).
foreach label 09 10 11 12
  let level = $label/10
  alterparam supply = $&level
  reset
  tran $&max_step $&stop_time 0 $&max_step
  let midpoint = $label/20
  let fall_start = window_start + half_period
  meas tran rise trig v(out1) val=$&midpoint rise=1 td=$&window_start targ v(out2) val=$&midpoint rise=1 td=$&window_start > /dev/null
  meas tran rise_q trig v(out1) val=$&midpoint rise=1 td=$&window_start targ v(x2.q_a) val=$&midpoint rise=1 td=$&window_start > /dev/null
  meas tran rise_nor2 trig v(x2.q_a) val=$&midpoint rise=1 td=$&window_start targ v(outb2) val=$&midpoint fall=1 td=$&window_start > /dev/null
  meas tran rise_nor3 trig v(outb2) val=$&midpoint fall=1 td=$&window_start targ v(out2) val=$&midpoint rise=1 td=$&window_start > /dev/null
  meas tran fall trig v(out1) val=$&midpoint fall=1 td=$&fall_start targ v(out2) val=$&midpoint fall=1 td=$&fall_start > /dev/null
  meas tran fall_q trig v(outb1) val=$&midpoint rise=1 td=$&fall_start targ v(x2.q_b) val=$&midpoint rise=1 td=$&fall_start > /dev/null
  meas tran fall_nor3 trig v(x2.q_b) val=$&midpoint rise=1 td=$&fall_start targ v(out2) val=$&midpoint fall=1 td=$&fall_start > /dev/null
  meas tran fall_nor2 trig v(out2) val=$&midpoint fall=1 td=$&fall_start targ v(outb2) val=$&midpoint rise=1 td=$&fall_start > /dev/null
  meas tran mirrored avg i(vsense) from=$&window_start to=$&stop_time > /dev/null

  let delay_ns = (rise + fall)/2*1e9
  let rise_q_ns = rise_q*1e9
  let rise_nor2_ns = rise_nor2*1e9
  let rise_nor3_ns = rise_nor3*1e9
  let fall_q_ns = fall_q*1e9
  let fall_nor3_ns = fall_nor3*1e9
  let fall_nor2_ns = fall_nor2*1e9
  let ictrl_now = mirrored*1e9
  echo "delay_ns_$label = $&delay_ns"
  echo "rise_in_q_ns_$label = $&rise_q_ns"
  echo "rise_q_outb_ns_$label = $&rise_nor2_ns"
  echo "rise_outb_out_ns_$label = $&rise_nor3_ns"
  echo "fall_inb_q_ns_$label = $&fall_q_ns"
  echo "fall_q_out_ns_$label = $&fall_nor3_ns"
  echo "fall_out_outb_ns_$label = $&fall_nor2_ns"
  echo "mirrored_na_$label = $&ictrl_now"
end
.endc

.end
