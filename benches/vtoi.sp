V-to-I, output current against the loop-filter voltage, into the ring's bias diode

.include ../cells/vtoi.spice
.param ibias=10n

* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0
VRST rst 0 {vdd}

* INPUT AND OFFSET REFERENCE
VCTRL vctrl 0 0
IBIAS ibias vss {ibias}

* V-TO-I INTO THE RING
* RST is held high, so the ring rests in reset and its ICTRL pin draws only the bias diode's current.
XVTOI vctrl iout ibias vdd vss vtoi
VSENSE iout ictrl 0
XRING ictrl rst out outb vdd vss thyristor_ring

.control
set num_threads=1

* SWEEP
* The step is 10 mV, so the index of a point is its VCTRL in units of 10 mV.
dc vctrl 0 0.9 0.01
let iout = i(vsense)*1e9
let input_current = abs(i(vctrl))*1e12

* FIGURES
let floor_na = iout[0]
let offset_na = iout[20]
let iout_0v3_na = iout[30]
let iout_0v4_na = iout[40]
let iout_0v5_na = iout[50]
let iout_0v6_na = iout[60]
let iout_0v7_na = iout[70]
let top_na = iout[80]
let slope_ua_per_v = (iout[55] - iout[45])/0.1/1000
let ictrl_top_v = v(ictrl)[80]
let input_pa = vecmax(input_current)
print floor_na offset_na iout_0v3_na iout_0v4_na iout_0v5_na iout_0v6_na iout_0v7_na top_na
print slope_ua_per_v ictrl_top_v input_pa

* EVERY POINT OF THE SWEEP
* cedryn pll reads these to find the lock point and the filter's start voltage. The V-to-I's
* current rises about threefold from 0.4 to 0.5 V, so a line between 0.1 V points misses them.
foreach mv 0 10 20 30 40 50 60 70 80 90 100 110 120 130 140 150 160 170 180 190 200 210 220 230 240 250 260 270 280 290 300 310 320 330 340 350 360 370 380 390 400 410 420 430 440 450 460 470 480 490 500 510 520 530 540 550 560 570 580 590 600 610 620 630 640 650 660 670 680 690 700 710 720 730 740 750 760 770 780 790 800 810 820 830 840 850 860 870 880 890 900
  let point = $mv/10
  let value = iout[point]
  echo "iout_na_at_{$mv}mv = $&value"
end

* LEAKAGE INTO IOUT, INPUT AND OFFSET REFERENCE OFF
alter ibias dc=0
alter vctrl dc=0
op
let leak_pa = i(vsense)*1e12
print leak_pa
.endc

.end
