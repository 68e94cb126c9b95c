thyristor stage reset, half A latched by a rising IN and reset by the falling IN

* RUN SETTINGS
* benches/reset.tcl sets these for each trial. The values here are for a run by hand.
.param ictrl=1u
.param ramp=180n
.param release=360n
.param rise=540n
.param fall=900n
.param stop=1620n
.param step=0.9n
.param edge=100p
.csparam stop_time={stop}
.csparam max_step={step}

* SUPPLIES AND PRESET
VDD vdd 0 pwl(0 0 {ramp} {vdd})
VSS vss 0 0
VMIRROR vmirror 0 pwl(0 0 {ramp} {vdd})
VRST rst 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release + edge} 0)

* CONTROL CURRENT MIRROR AND BIAS DIODE
* The mirror runs from its own source as in the ring benches, and the diode is the ring's.
IREF gate_p vss {ictrl}
XMPD gate_p gate_p vmirror vmirror sky130_fd_pr__pfet_01v8_lvt w=16 l=8
XMPO bn gate_p vmirror vmirror sky130_fd_pr__pfet_01v8_lvt w=16 l=8
XBIAS bn bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4

* INPUT EDGES
VIN in 0 pwl(0 0 {rise} 0 {rise + edge} {vdd} {fall} {vdd} {fall + edge} 0)
EINB inb 0 vdd in 1

* STAGE
XDUT in inb out outb bn rst vdd vss thyristor_stage

* With the default trtol one time step can carry a half from rest into its latched state.
.options trtol=0.01

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran $&max_step $&stop_time 0 $&max_step
rusage trantime accept
wrdata reset.data v(in) v(xdut.q_a) v(xdut.qb_a)
.endc

.end
