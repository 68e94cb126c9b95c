charge pump up and down currents against OUT, and leakage into OUT with both switches off

.param icp=150n
.csparam vdd_level={vdd}
.csparam mismatch_limit=5     ; percent, sets the matched output range

* SUPPLY
VDD vdd 0 {vdd}
VSS vss 0 0
VOUT out 0 0
VON on 0 {vdd}

* THREE PUMPS ON ONE OUT
* One pump for each switch state, so that one sweep of OUT reads them all. Each draws its own
* reference current out of IREF and has its own ammeter.
IREFUP iref_up 0 {icp}
IREFDN iref_dn 0 {icp}
IREFOFF iref_off 0 {icp}
VAMUP out out_up 0
VAMDN out out_dn 0
VAMOFF out out_off 0
XUP on vss out_up iref_up vdd vss charge_pump
XDN vss on out_dn iref_dn vdd vss charge_pump
XOFF vss vss out_off iref_off vdd vss charge_pump

* The default gmin of 1 pS would put about 1 pA on OUT, more than the whole leakage at tt and ss.
.options gmin=1e-15

.control
set num_threads=1

* OUT SWEPT RAIL TO RAIL
* Point k of the sweep is OUT = 10 mV times k.
dc VOUT 0 $&vdd_level 0.01
let up_na = -i(vamup)*1e9
let dn_na = i(vamdn)*1e9
let leak_pa = -i(vamoff)*1e12
let mismatch = 200*(up_na - dn_na)/(up_na + dn_na)

* CURRENTS AT 100 MV STEPS, UP TO 50 MV BELOW VDD
let top_mv = 1000*vdd_level - 50
foreach mv 100 200 300 400 500 600 700 800 900 1000 1100
  if $mv < top_mv
    let point = $mv/10
    let up_at = up_na[point]
    let dn_at = dn_na[point]
    let mm_at = mismatch[point]
    let leak_at = leak_pa[point]
    echo "up_na_at_{$mv}mv = $&up_at"
    echo "dn_na_at_{$mv}mv = $&dn_at"
    echo "mismatch_pct_at_{$mv}mv = $&mm_at"
    echo "leak_pa_at_{$mv}mv = $&leak_at"
  end
end

* MATCHED RANGE
* Walks out from the best matched point while the mismatch stays within the limit. A range
* of one point means that no point meets the limit.
let last = length(mismatch) - 1
let best = 1
let point = 1
while point < last
  if abs(mismatch[point]) < abs(mismatch[best])
    let best = point
  end
  let point = point + 1
end
let low = best
while low > 0
  if abs(mismatch[low - 1]) > mismatch_limit
    break
  end
  let low = low - 1
end
let high = best
while high < last
  if abs(mismatch[high + 1]) > mismatch_limit
    break
  end
  let high = high + 1
end
let range_low_mv = 10*low
let range_high_mv = 10*high
echo "range_low_mv = $&range_low_mv"
echo "range_high_mv = $&range_high_mv"

* WORST CASES
* Currents and mismatch over the matched range, leakage over OUT from 0.1 V to 0.1 V below VDD.
let up_in = up_na[low,high]
let dn_in = dn_na[low,high]
let mm_in = mismatch[low,high]
let leak_in = leak_pa[10,last - 10]
let icp_min_na = min(vecmin(up_in), vecmin(dn_in))
let mismatch_max_pct = max(vecmax(mm_in), -vecmin(mm_in))
let leak_max_pa = max(vecmax(leak_in), -vecmin(leak_in))
let icp_over_leak = 1000*icp_min_na/leak_max_pa
echo "icp_min_na = $&icp_min_na"
echo "mismatch_max_pct = $&mismatch_max_pct"
echo "leak_max_pa = $&leak_max_pa"
echo "icp_over_leak = $&icp_over_leak"
.endc

.end
