thyristor ring yield, one end of the control range judged at its ports

* RUN SETTINGS
* benches/ring.tcl sets these for each run. The values here are for a run by hand.
.param ictrl=1u
.param ramp=170n
.param release=340n
.param stop=6.2u
.param step=1.7n
.param check=340n        ; time between checks for an early end
.param quiet=1.36u       ; no OUT edge for this long ends the run
.param needed=5          ; rising OUT edges after release that end the run
.param settle=85n        ; a rise counts once it lies this far before the pause
.param preset=1
.param start_level=0
.param mirror_vdd={vdd}
.csparam stop_time={stop}
.csparam max_step={step}
.csparam release_time={release}
.csparam check_time={check}
.csparam quiet_time={quiet}
.csparam needed_rises={needed}
.csparam middle={vdd/2}
.csparam settle_time={settle}

* SUPPLIES
* The ring's VDD source feeds the ring alone, so its current is the ring's VDD pin.
VDD vdd 0 pwl(0 {start_level*vdd} {ramp} {vdd})
VSS vss 0 0
VMIRROR vmirror 0 pwl(0 {start_level*mirror_vdd} {ramp} {mirror_vdd})
VRST rst 0 pwl(0 {start_level*preset*vdd} {ramp} {preset*vdd} {release} {preset*vdd} {release + 1n} 0)

* CONTROL CURRENT MIRROR
* The mirror runs from its own source, so its reference branch is not counted in the ring's current.
IREF gate_p vss {ictrl}
XMPD gate_p gate_p vmirror vmirror sky130_fd_pr__pfet_01v8_lvt w=16 l=8
XMPO mirrored gate_p vmirror vmirror sky130_fd_pr__pfet_01v8_lvt w=16 l=8
VSENSE mirrored ictrl 0

* RING AND ITS LOAD
XDUT ictrl rst out outb vdd vss thyristor_ring
CDIVP out vss 5f         ; divider input on each buffer output
CDIVN outb vss 5f

* A time step that is too long carries a half from rest into its latched state in one step.
.options trtol=0.01

* EARLY END
* The run pauses at each check and ends once OUT has risen needed times after
* release, or once it has not crossed mid-rail for the quiet time. A rise counts
* only when it lies the settle time (one expected stage delay) before the pause,
* so that its edge is complete in the data. In a control block ">" redirects output, so comparisons use gt.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
let next_check = release_time + check_time
stop when time > $&next_check
tran $&max_step $&stop_time 0 $&max_step
let points = length(time)
let now = time[points - 1]
while now lt stop_time
  let above = v(out) gt middle
  let change = above[1, points - 1] - above[0, points - 2]
  let later = time[1, points - 1]
  let rises = mean((change gt 0.5) * (later gt release_time) * (later lt (now - settle_time))) * (points - 1)
  let moves = mean((abs(change) gt 0.5) * (later gt (now - quiet_time))) * (points - 1)
  if rises ge needed_rises
    echo "yield early end: done at $&now"
    break
  end
  if (now - release_time) gt quiet_time
    if moves lt 0.5
      echo "yield early end: dead at $&now"
      break
    end
  end
  delete all
  let next_check = next_check + check_time
  stop when time > $&next_check
  resume
  let points = length(time)
  let now = time[points - 1]
end
rusage trantime accept
wrdata yield.data v(out) v(outb) i(vdd) i(vsense)
.endc

.end
