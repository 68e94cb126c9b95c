thyristor stage leakage onto QB and Q in the firing phase, sink off

.param ictrl_min=8n
.csparam ictrl_min_na={ictrl_min*1e9}
.csparam vdd_level={vdd}
.csparam qb_low={vdd - 0.45}
.csparam q_high={vdd/2}

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
VSS vss 0 0
VBN bn 0 0
VRST rst 0 0
VHIGH high 0 {vdd}
VLOW low 0 0

* HELD NODES
* The sources reach the inner nets of a half by their flattened names, so each reads the net current of one node. X2 and X5 also hold the sink node at QB, so that MEN carries nothing and the off current of MCS is read apart.
VQBSET qb_set 0 {vdd}
VQSET q_set 0 0

* HALF A
VQBDRAWNA x1.qb_a qb_set 0
VQLOWA1 x1.q_a vss 0
VQBHELDA x2.qb_a qb_set 0
VSINKA x2.s_a qb_set 0
VQLOWA2 x2.q_a vss 0
VQBHIGHA x3.qb_a vdd 0
VQA x3.q_a q_set 0

* HALF B
VQBDRAWNB x4.qb_b qb_set 0
VQLOWB1 x4.q_b vss 0
VQBHELDB x5.qb_b qb_set 0
VSINKB x5.s_b qb_set 0
VQLOWB2 x5.q_b vss 0
VQBHIGHB x6.qb_b vdd 0
VQB x6.q_b q_set 0

* STAGES
X1 high low out1 outb1 bn rst vdd vss thyristor_stage
X2 high low out2 outb2 bn rst vdd vss thyristor_stage
X3 high low out3 outb3 bn rst vdd vss thyristor_stage
X4 low high out4 outb4 bn rst vdd vss thyristor_stage
X5 low high out5 outb5 bn rst vdd vss thyristor_stage
X6 low high out6 outb6 bn rst vdd vss thyristor_stage

* The default gmin of 1 pS puts about 1 pA on every junction, which is more than the whole leakage at -40 C. A smaller gmin lets the cold corners read their own leakage.
.options gmin=1e-15

.control
set num_threads=1

* QB FROM VDD DOWN BY 0.45 V
* Point k of the sweep lies 10 mV times k below VDD.
dc VQBSET $&vdd_level $&qb_low -0.01
foreach half a b
  let drawn = i(vqbdrawn$half)*1e9
  let held = i(vqbheld$half)*1e9
  let sink = -i(vsink$half)*1e9
  let qb_leak_na = vecmax(held)
  let qb_leak_pct = 100*qb_leak_na/ictrl_min_na
  let qb_leak_drawn_na = vecmax(drawn)
  let sink_off_na = vecmax(sink)
  echo "qb_leak_na_$half = $&qb_leak_na"
  echo "qb_leak_pct_$half = $&qb_leak_pct"
  echo "qb_leak_drawn_na_$half = $&qb_leak_drawn_na"
  echo "sink_off_na_$half = $&sink_off_na"
  foreach drop 0 150 300 450
    let at_drop = held[$drop/10]
    echo "qb_leak_na_{$half}_at_{$drop}mv = $&at_drop"
  end
end

* Q FROM 0 UP TO MID-RAIL, QB AT VDD
dc VQSET 0 $&q_high 0.01
foreach half a b
  let into_q = i(vq$half)*1e9
  let q_leak_na = vecmax(into_q)
  let q_leak_pct = 100*q_leak_na/ictrl_min_na
  let at_zero = into_q[0]
  let at_mid = into_q[length(into_q) - 1]
  echo "q_leak_na_$half = $&q_leak_na"
  echo "q_leak_pct_$half = $&q_leak_pct"
  echo "q_leak_na_{$half}_at_0 = $&at_zero"
  echo "q_leak_na_{$half}_at_mid = $&at_mid"
end
.endc

.end
