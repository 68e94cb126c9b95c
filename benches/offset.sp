thyristor ring fed by the V-to-I at the bottom of its range

* RUN SETTINGS
* cedryn pll takes the V-to-I's current at 0.2 V as its offset. VCTRL can fall lower,
* but the current falls with it, so 0.2 V is the harder case for R2-2.
.param vctrl=0.2
.param ibias=10n
* benches/ring.tcl sets these for each run. The values here are for a run by hand.
.param ictrl=30n         ; sets the run's length only, the V-to-I gives the current
.param ramp=3u
.param release=6u
.param stop=100u
.param step=20n
.param preset=1          ; 1 holds RST high over the ramp, 0 leaves it low
.param start_level=0     ; supply at t = 0, as a share of vdd
.param operating=0       ; 1 takes the operating point in reset instead of the run
.csparam stop_time={stop}
.csparam max_step={step}
.csparam operating={operating}

* SUPPLIES
* The V-to-I has its own source at the ring's supply, so VDD's current is the ring's pin alone.
VDD vdd 0 pwl(0 {start_level*vdd} {ramp} {vdd})
VSS vss 0 0
VVTOI vtoi_vdd 0 pwl(0 {start_level*vdd} {ramp} {vdd})
VRST rst 0 pwl(0 {start_level*preset*vdd} {ramp} {preset*vdd} {release} {preset*vdd} {release + 1n} 0)

* V-TO-I AT THE OFFSET POINT
* The offset reference is an ideal current drawn out of IBIAS, as in benches/vtoi.sp.
VCTRL vctrl 0 {vctrl}
IBIAS ibias vss {ibias}
XVTOI vctrl iout ibias vtoi_vdd vss vtoi
VSENSE iout ictrl 0

* RING AND ITS LOAD
XDUT ictrl rst out outb vdd vss thyristor_ring
CDIVP out vss 5f
CDIVN outb vss 5f

.options trtol=0.01

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
if operating > 0
  op
  let control = i(vsense)
  echo "control = $&control" >> results.txt
else
  tran $&max_step $&stop_time 0 $&max_step
  rusage trantime accept
  wrdata ring.data v(xdut.o1) v(xdut.o2) v(xdut.o3) v(xdut.o4) i(vdd) i(vsense)
end
.endc

.end
