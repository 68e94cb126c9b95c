thyristor ring at one ring supply, fed through a PMOS mirror held at 1.0 V

* RUN SETTINGS
* benches/ring.tcl sets these for each run. The values here are for a run by hand.
.param ictrl=300n
.param supply={vdd}      ; the ring's VDD and RST, swept by the bench
.param ramp=1u
.param release=1.5u
.param stop=12u
.param step=4n
.param preset=1          ; 1 holds RST high over the ramp, 0 leaves it low
.param start_level=0     ; supply at t = 0, as a share of its final value
.param mirror_vdd=1.0
.csparam stop_time={stop}
.csparam max_step={step}

* SUPPLIES
* The mirror stays at 1.0 V while the ring's supply moves, so ICTRL does not follow the sweep.
VDD vdd 0 pwl(0 {start_level*supply} {ramp} {supply})
VSS vss 0 0
VMIRROR vmirror 0 pwl(0 {start_level*mirror_vdd} {ramp} {mirror_vdd})
VRST rst 0 pwl(0 {start_level*preset*supply} {ramp} {preset*supply} {release} {preset*supply} {release + 1n} 0)

* CONTROL CURRENT MIRROR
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran $&max_step $&stop_time 0 $&max_step
rusage trantime accept
wrdata ring.data v(xdut.o1) v(xdut.o2) v(xdut.o3) v(xdut.o4) i(vdd) i(vsense)
.endc

.end
