thyristor stage sink headroom, bench mirror into the bias diode and the sinks

.param ictrl=1u
.csparam vdd_level={vdd}
.csparam qb_low={vdd - 0.45}

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
VSS vss 0 0
VRST rst 0 0
VHIGH high 0 {vdd}
VLOW low 0 0

* CONTROL CURRENT MIRROR
* The reference branch has its own source, which reads the reference current in the sweep of the control current.
IREF gate_p vss {ictrl}
VREF reference vss {vdd}
XMPD gate_p gate_p reference reference sky130_fd_pr__pfet_01v8_lvt w=16 l=8
XMPO ictrl gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8
VSENSE ictrl bn 0
XBIAS bn bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4

* HELD NODES
* The sources reach the inner nets of a half by their flattened names. Q is held low, so that M1 stays off and each QB source reads the net sink current of its half.
VQBSET qb_set 0 {vdd}
VQBLOW qb_low 0 {vdd - 0.45}

* HALF A AND HALF B, QB SWEPT
VQBA x1.qb_a qb_set 0
VQA x1.q_a vss 0
VQBB x2.qb_b qb_set 0
VQB x2.q_b vss 0

* HALF A, QB AT BOTH ENDS
VQBATOP x3.qb_a vdd 0
VQATOP x3.q_a vss 0
VQBALOW x4.qb_a qb_low 0
VQALOW x4.q_a vss 0

* STAGES
X1 high low out1 outb1 bn rst vdd vss thyristor_stage
X2 low high out2 outb2 bn rst vdd vss thyristor_stage
X3 high low out3 outb3 bn rst vdd vss thyristor_stage
X4 high low out4 outb4 bn rst vdd vss thyristor_stage

.control
set num_threads=1

* QB SWEEP AT EACH CONTROL CURRENT
foreach label 8n 27n 89n 300n 1u 2u 3u
  alterparam ictrl = $label
  reset
  dc VQBSET $&vdd_level $&qb_low -0.01
  let reference = $label
  let mirrored = i(vsense)[0]
  let mirror_error_pct = 100*(mirrored/reference - 1)
  let bn_v = v(bn)[0]
  let mirror_vsd_v = vdd_level - bn_v
  let last = length(v(qb_set)) - 1
  foreach half a b
    let sink = -i(vqb$half)
    let sink_top = sink[0]
    let sink_bottom = sink[last]
    let copy_error_pct = 100*(sink_top/mirrored - 1)
    let swing_change_pct = 100*(sink_bottom/sink_top - 1)
    let sink_error_pct = 100*(sink_bottom/reference - 1)
    echo "sink_copy_error_pct_{$half}_$label = $&copy_error_pct"
    echo "sink_swing_change_pct_{$half}_$label = $&swing_change_pct"
    echo "sink_error_pct_{$half}_$label = $&sink_error_pct"
  end
  let stack_v = v(x1.s_a)[last]
  echo "mirror_error_pct_$label = $&mirror_error_pct"
  echo "bn_v_$label = $&bn_v"
  echo "mirror_vsd_v_$label = $&mirror_vsd_v"
  echo "stack_v_$label = $&stack_v"
end

* CONTROL CURRENT SWEEP, QB AT BOTH ENDS
* MCS cannot be probed on the extracted stage, so the stack margin takes VDSAT from the bias diode, which has the same size and VGS.
alterparam ictrl = 1u
reset
save all @m.xbias.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xmpo.msky130_fd_pr__pfet_01v8_lvt[vdsat]
dc IREF 0.1u 20u 0.05u
let reference = -i(vref)
let mirrored = i(vsense)
let mirror_margin = vdd_level - v(bn) - abs(@m.xmpo.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let stack_margin = v(x4.s_a) - @m.xbias.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let swing_change = 100*(i(vqbalow)/i(vqbatop) - 1)

* MARGINS AT 1 UA
meas dc mirror_margin_1u find mirror_margin at=1u
meas dc stack_margin_1u find stack_margin at=1u
echo "mirror_margin_v_1u = $&mirror_margin_1u"
echo "stack_margin_v_1u = $&stack_margin_1u"

* LIMITS
meas dc mirror_limit find reference when mirror_margin=0
meas dc stack_limit find reference when stack_margin=0
meas dc droop_limit find reference when swing_change=-1
let mirror_limit_ua = mirror_limit*1e6
let stack_limit_ua = stack_limit*1e6
let droop_limit_ua = droop_limit*1e6
echo "mirror_limit_ua = $&mirror_limit_ua"
echo "stack_limit_ua = $&stack_limit_ua"
echo "droop_limit_ua = $&droop_limit_ua"
.endc

.end
