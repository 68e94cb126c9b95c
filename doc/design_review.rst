Design review
=============

The design review found ten faults in the architecture before any design work, a later round found five more, and a third round found DR16 to DR19. Their fixes are now part of the architecture. This table keeps the identifiers DR1 to DR19, adds S1 to S3, found while the area choice of ``cedryn size`` was applied, P1, found by the first lock bench run, and P2, found by a supply sweep at the ends of the control range, and records, for each one, the failing case, the fix and what covers it today. Where the test or run does not exist yet, the table names the step of the architecture (Order of work) that brings it. The stage and ring netlists, the Magic scripts of both layouts, the stage delay bench (stage_delay, one stage measured into a second with a third as load, at five control currents), the stage's parts, leakage, headroom and reset benches, the ring's tuning, current, startup, supply, model, yield and timestep benches, ``cedryn resetmap``, ``cedryn fit``, ``cedryn predict``, ``cedryn rows``, ``cedryn size`` and ``cedryn pll``, the PLL's pump, PFD and V-to-I with their benches, the vco, offset, trtol and lock benches, the signoff configuration and the CI entry exist now.

.. list-table::
   :header-rows: 1
   :widths: 6 14 7 25 25 23

   * - ID
     - Title
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - One control range does not give 20:1 at ff
     - high
     - The baseline spans only 8:1 at ff between 20 and 400 nA, because a fixed delay of 10 to 15 ns remains at the top of the range. Reaching 20:1 needs a bottom current near 8 nA, where a 1/1 um reset PMOS can leak as much as the sink at 85 C and the ring stops.
     - The range is set from net QB leakage at ff (at most 10 % of Ictrl,min) and from sink headroom at ss, for a span of 50:1 to 70:1. The reset PMOS is 0.42/2 um, the bias diode and mirror output are 2/4 um, and each QB carries a 3.7 by 3.7 um MIM load. ``cedryn size`` must show 22:1 at every corner, and benches feed ICTRL through a PMOS mirror.
     - The control range is 8 nA to 1 uA at every corner (datasheet, Control range). On the extracted stage at ff, 85 C and 1.2 V the leakage bench gives 0.48 nA net onto QB (6.1 % of Ictrl,min) and 0.53 nA into Q (6.6 %), the latter with M2 at 2/4 um after the resize for the supply row. The headroom bench leaves the sink stack 100 mV above saturation at ss and 85 mV at fs at 1 uA. The tuning bench on the extracted ring gives 47.2 at tt, 63.2 at ss and 27.2 at ff, with valid rings at both ends, and feeds ICTRL through a PMOS mirror. The leakage test of ``cedryn fit`` comes in step 3, and the 22:1 margin of ``cedryn size`` in step 5.
   * - DR2
     - The supply row fails, and not because of the latch
     - high
     - At tt and 30 nA the baseline period grows 11.7 % from 0.9 to 1.2 V. The extra charge per edge matches the charge that the input edge injects onto QB through the gates of MRP and MEN, and eq. (1) of Properties and Design of CMOS Thyristor Delay Elements (Section II) has no term for it.
     - An explicit load on QB, a small MRP, and an input-edge charge term Qin(VDD) in the delay model.
     - The load and the small MRP are in the stage netlist. The supply bench on the extracted ring (benches/supply.sp, datasheet, Supply sensitivity) gave 3.09 %, 12.85 % and 0.71 % at tt, ss and ff with the first sizes. The stage deck benches/parts.sp put most of the ss spread after Q crosses mid-rail, in Q's rise through M2 and the series PMOS of the NOR latch, not in the input charge. With M2 at 2/4 um, M1 at 0.5/0.5 um and the latch devices at L = 0.35 um the bench gives 1.20 %, 5.59 % and 0.26 %, so the row is met. ``cedryn fit`` fits Qin at every corner from a transient of one half at 0.9 V and at 1.2 V (0.71 and 1.47 fC at tt), and the model takes it linear in VDD at the corner's own supply. For the supply row ``cedryn rows`` moves t_lin and t_sat as the drawn stage's time to Q moves between supplies and reads the fitted tail at each supply, because Qin alone gave the wrong sense at ss. It predicts 0.69 %, 4.70 % and 0.91 % at tt, ss and ff against the bench's 1.20 %, 5.59 % and 0.26 % (doc/sizing.md, and test supply-ss-bench in tests/rows.test). The test qin-held in tests/cedryn.test holds QB at VDD with a source instead and integrates the charge that the edge pushes into it, at both supplies: 0.693 and 1.448 fC at tt, within 2 % of the fit.
   * - DR3
     - Several fronts can circulate, and period/8 hides it
     - medium
     - After a supply ramp every latch leaves (0,0) at once and the ring can hold three fronts. The period is then 8d/3, so period/8 reads a third of the stage delay and the 1 MHz search lands far off.
     - RST on the OUT-side NOR of every stage launches exactly one front. The delay is measured edge to edge between neighbouring stages, and a ring run counts only when the period is within 10 % of 8d. The free power-up and the (1,0,0,1) pattern stay as reported start cases.
     - RST is in the stage and ring netlists, and every ring bench releases it after the supply ramp. The ring measurement (cedryn/ring.tcl) takes the delay edge to edge between neighbouring stages and counts a run only when the period is eight delays within 10 %. Its tests in tests/ring.test cover a period just inside and just past both 10 % bounds, three fronts, unequal stage delays in both orders, a dead ring and broken ngspice output. The startup bench gave one front after three periods from the preset, a free power-up and the (1,0,0,1) pattern at tt, ss, ff, sf and fs on the extracted ring, before and after the stage was resized (datasheet, Start cases).
   * - DR4
     - A dead ring can pass a max row
     - high
     - model_error, supply_sensitivity and ring_current pass on a small figure, so a bench that prints 0 for a dead or invalid ring passes them.
     - On a max row the measure is left to fail, which voids the run and fails the row. Only tuning_ratio and yield.works print 0 for a dead ring, with the failing measures in may_fail.
     - The current bench stops with an error, and prints no idd_ua, when any step of its search finds a dead or invalid ring. The test dead-current in tests/dead_ring.test runs the bench's deck and search on the schematic ring with ICTRL at zero and expects that error. The tuning bench prints 0 for a dead end (test dead-tuning). The supply bench also stops with an error, and prints no delay_change_pct, when the ring is dead or invalid at any supply. The test dead-supply in tests/dead_ring.test runs it on the schematic ring with ICTRL at zero, and tests/supply.test holds a dead ring at 1.2 V and an invalid ring at 0.9 V. The model bench comes in step 3 with the same test.
   * - DR5
     - Neither planted fault is sure to be caught
     - high
     - Under the reset_undersized layout patch only labelled top-cell nets can be probed, so a yield bench that probes Q and QB voids instead of failing. A model bench that reads a stored prediction never runs the patched model, and a clean model already 25 % off would hide the 0.56 scaling that halving Cg2 causes.
     - yield.works is decided from the ports and the supply current alone. The model bench calls ``cedryn predict`` at run time, and the clean model holds every point within 20 %.
     - The model bench calls ``bin/cedryn predict`` at run time from the code of the project it runs in, and the test predict-copy in tests/model.test holds that. The clean model gives 2.63 % at tt with every point within 20 %, and the model_cg2_halved fault, which halves ``cedryn::model::cg2``, gives 46.65 %, so ``signoff run`` reports it caught (datasheet, Delay model; .ci/run at 25e3c9a). The first model gave 12.71 % and 44.39 %. The yield bench decides yield.works from OUT, OUTB and the supply currents alone. Under the reset_undersized fault, which shrinks the reset NMOS to 0.42/20 um in a copy, reset_yield reads 0 over its 50 samples against 1.0 for the clean stage, so ``signoff run`` reports that fault caught too (datasheet, Reset yield and skew).
   * - DR6
     - Mismatch tail outruns a nominal-length yield run
     - medium
     - At Ictrl,min and -40 C the weak-inversion mirror spreads the period by about 16 % (one sigma), so the slowest of 50 samples runs about 1.43 times nominal. A run sized for three nominal periods scores that sample dead, and the row can read 0.94 on a good design.
     - The Ictrl,min run is long enough for a ring 1.6 times slower than nominal, and it ends early once no edge has come for two expected periods.
     - The yield bench runs the Ictrl,min case long enough for a ring 1.6 times slower than the expected delay, and its deck ends a run early once OUT has not crossed mid-rail for two expected periods. tests/yield.test scores a ring slowed by 1.5 (tests/cases/yield_slow.data) as working and a dead ring as 0. Run by hand at ss with ICTRL cut by 1.5 and 1.6, the extracted ring scored 1. Over the 50 samples of reset_yield at ss the period at 8 nA spread by 6.4 % (one sigma), from 33.0 to 43.9 us.
   * - DR7
     - The loop at a twentieth of the reference misses lock time and budget
     - high
     - At 1.6 kHz bandwidth, slewing from a discharged filter takes about 1.15 ms before settling starts, so lock_time fails on slewing alone. The run covers about 1,900 ring periods, or 50 to 60 CPU minutes on one thread.
     - A bandwidth of a tenth of the reference, phase margin counted with the PFD sampling delay, a V-to-I offset current, a start 5 % below target, a stop five reference periods after lock and after 40 at most, and a run length set from the cost per ring period.
     - ``cedryn pll`` (cedryn/pll.tcl) sets the crossover at a tenth of the reference, counts the 18-degree sampling delay in the margin, and starts its lock-time estimate 5 % below the target, with the filter at the V-to-I's voltage for that current; tests/pll.test holds the loop values against a hand calculation. The V-to-I (cells/vtoi.spice) carries the offset current (doc/pll_parts.md), and R2-2 below holds it away from the target. The lock bench (benches/lock.tcl) starts the loop 5 % low with no phase error, ends five reference periods after lock and at 40 at most, and counts every length in reference periods. On the extracted ring of the mended stage at tt it locked in 549.3 us from a start 4.89 % low and ended 5.5 periods after lock, 23.5 periods in all (``signoff sim signoff/thyristor_ring.toml lock --corner tt`` with the code of 538e488 and the loop values of 6e2115c, doc/pll_parts.md, Lock bench). tests/lock.test holds the bench's lock decision just inside and just past the window, a slip at the end, a short run after lock, a dead ring and a start off 5 % low, which give no figure.
   * - DR8
     - The loop filter cannot be integrated at that bandwidth
     - medium
     - C1 + C2 is about Icp times KVCO times 1.1e-9 s², which is about 220 pF (0.11 mm² of MIM) at 2 MHz/V and 100 nA. Leakage of pump, switch and V-to-I must stay below 1 % of Icp for the static offset to stay under 1 % of the reference period.
     - The filter stays an ideal bench element in this release. ``cedryn pll`` prints the capacitor area and the static offset that leakage causes, and keeps Icp at least 100 times the leakage.
     - ``cedryn pll`` prints the MIM area of C1 + C2 and the static offset from the worst filter-side leakage, and fails when Icp is under 1000 times that leakage (R2-3 below; tests/pll.test). With the pump and V-to-I of doc/pll_parts.md it gives 421 pF as 520 MIM units of 20 um, 0.208 mm2 drawn, and 28.8 ns of static offset (design/pll.tcl). The filter is not laid out; the lock bench places it as the kit's MIM units and poly resistor at those sizes.
   * - DR9
     - CI time on two cores reaches the limit
     - high
     - Yield with its fault re-run, the lock bench, about 50 other bench runs, and DRC, LVS, extraction, tests and installs put the critical path on two cores near 60 minutes.
     - Every bench length is a count of periods set from the measured CPU time per ring period on the extracted ring. Runs end early on a dead ring, the lock bench starts first, and the budget is 55 minutes on two cores.
     - The cost of a period on the extracted ring at tt is 1.0 to 1.9 CPU seconds over the control range, and every ring bench sets its lengths as counts of expected periods (doc/budget.md). The whole .ci/run with every row's bench, the 50 yield samples and both fault runs took 7 min 14 s of wall time and 2201 CPU s on 8 cores, about 18 minutes on two cores at best. The yield deck ends a run early when OUT has been still for two expected periods, which the other ring benches do not. The timed CI run on a two-core machine comes with the release candidate in step 7 and is recorded in the release notes.
   * - DR10
     - The locked open-items list blocks the planned release
     - medium
     - The open-items list holds rows for the next-release stages and the charge pump, and no release may be cut while it holds a row, yet the plan released before that work.
     - No release is cut from the release candidate of step 7. The release follows the threshold-elevated stage, the opposing-current stage and the laid-out charge pump with PFD, which come after the seven steps of the architecture.
     - The open-items list holds release:threshold_elevated_stage, release:opposing_current_stage and release:charge_pump_pfd today. The check is ``signoff run --release``, which needs an empty list and has not been run.
   * - DR11
     - An undersized reset PMOS speeds the ring up instead of stopping it
     - high
     - At ss, 0.9 V, -40 C and 1 uA, MRP at 0.42/5, 0.42/10 and 0.42/20 um gave periods of 646, 419 and 398 ns against 695 ns, every one a valid ring. The halves fire early because QB has not recovered, so a map that expects a hang past the MRP boundary, or a fault that shrinks MRP, would both fail.
     - The reset map has two parts. MRN against M2 is a hang boundary, as a ratio, and MRP is a recharge-time boundary at Ictrl,max. The reset_undersized fault takes the reset NMOS well past its hang point.
     - The reset bench (benches/reset.tcl) already finds the two boundaries apart for today's stage at every corner: a hang for MRN and a slow recharge of QB for MRP (datasheet, Reset margin). Its tests in tests/reset.test cover the decision just inside and just past 10 % and 90 %, the least passing size from unequal results in both orders, a missing role and broken ngspice output. ``cedryn resetmap`` maps both boundaries over M2 from 1/4 to 4/4 um at ss, sf and fs (doc/reset_map.md). With the first map, which took MRP's boundary from the same 90 % recharge as the bench, every MRN 1.25 times past its boundary stopped the ring, and every MRP 1.25 times past its boundary shortened the period, by 39 to 70 %, as the case says. MRP just inside that boundary also shortened the period, by 15 to 37 %, so the recharge boundary did not bound the period, and the map now takes MRP's boundary from the period itself (DR16). The reset_undersized fault shrinks MRN, not MRP.
   * - DR12
     - The yield current counts ICTRL twice, and a healthy skew corner fails
     - high
     - A bench mirror on the ring's supply adds its reference branch, ICTRL again. At fs, 0.9 V, -40 C and 1 uA the ring plus ICTRL was 3.13 uA, and 3.86 uA with a faster latch, so 4.13 and 4.86 uA with the branch, against 5 uA.
     - The yield current is the ring's VDD pin plus ICTRL, as current.idd_ua counts it, with the mirror's reference on its own source.
     - Every ring bench already runs the mirror's reference branch from its own source (benches/ring.sp, benches/supply.sp). After the stage was resized for the supply row, the tuning bench at Ictrl,max gives a VDD pin plus ICTRL of 2.64 uA at sf and 3.89 uA at fs, at 0.9 V and -40 C on the extracted ring (datasheet, Tuning range). The yield bench prints the current beside its verdict, and gives works = 1 at sf and fs with 2.63 and 3.89 uA at 1 uA (datasheet, Reset yield and skew).
   * - DR13
     - The yield row does not fit in CI at a small time step
     - high
     - One Ictrl,min sample needs about 200 us of simulated time at ss. It costs 13 CPU s at a 42 ns cap, 86 s at 2 ns and about 170 s at 1 ns, so 50 samples and the fault's re-run at 2 ns take about 53 minutes on two cores.
     - A long bench keeps the largest time-step cap at which 40, 10 and 2 ns agree within 0.5 % and give the same edge count at Ictrl,min at ss, sf and fs, and doc/budget.md is measured at that cap before the yield row lands.
     - The timestep bench compared caps of 40, 10 and 2 ns on the extracted ring at 8 nA at ss, sf and fs. The 40 ns cap gave delays within 0.023 % of the 2 ns cap with the same edge counts, so every ring bench keeps it. A yield sample costs 17.7 CPU s on average at that cap (doc/budget.md).
   * - DR14
     - A resized stage leaves the fits out of date
     - medium
     - The model stores its fits per corner. M2 at 2/4 um adds about 8.6 fF to the 48 fF on QB, so t_lin grows about 18 %, and a faster latch moves the Ictrl,max point by about 9 %. Fits that are not made again can push the clean model past 20 % and hide the Cg2 fault.
     - Fits record the sizes they were made from, and a test fails when design/fit disagrees with the netlist. Whoever resizes the stage fits it again at every corner.
     - Every fit records the sizes it was made from, and the size of the ring's bias diode that its sink ratio was measured against. The test dr14-fits in tests/cedryn.test fails when any design/fit file holds other sizes than cells/thyristor_stage.spice, or another bias diode than cells/thyristor_ring.spice. Its cases cover a resized device, a missing device, an extra device and a size off in the sixth digit, and for the bias diode a resized diode in the fit or in the ring netlist, a fit with no bias record, a fit made against another device or net, and the same size written otherwise (dr14-bias-resized, dr14-bias-ring-resized, dr14-bias-missing, dr14-bias-other, dr14-bias-same). The fits were made after the stage was resized for the supply row, and made again at all nine corners when the tail table joined them, and the model bench at tt gives 2.63 %. ``cedryn rows`` judges other sizes as these fits moved by the device tables, and the test fit-today in tests/rows.test holds that the netlist's own sizes give the fits back unchanged.
   * - DR15
     - The supply bench does not hold the control current fixed
     - medium
     - A mirror on the swept supply moves its output by 0.7 to 2.5 % from 0.9 to 1.2 V. At ss and tt the delay falls with VDD already, so this adds about 2 points to a figure whose target is 7 %.
     - The mirror runs from its own 1.0 V source and only the ring's VDD is swept. The bench prints ICTRL at each supply, and the figure fails when ICTRL moves by more than 0.2 %.
     - The supply bench (benches/supply.sp, run by benches/ring.tcl) does this. On the extracted ring ICTRL moved by less than 0.0001 % at most over the four supplies. tests/supply.test holds moves just inside and just past 0.2 % in both directions, and a dead or invalid ring at any supply, which give no figure.
   * - DR16
     - The MRP period rule fails every MRP, against a reference that loads QB
     - high
     - On the schematic ring at sf, 0.9 V, -40 C and 1 uA, today's MRP gave 388.5 ns, a ten times wider reference MRP 447.4 ns by its own load, and one of ten times the W/L at the same area 400.0 ns. Against the last, today's MRP read 2.9 % short on the schematic and 0.0 % on the extracted ring.
     - The reference ring ties QB to VDD through an ideal switch while the input is low, which adds no capacitance. The rule runs on a ring with Cedryn's wiring estimate, and MRP is widened at L = 2 um rather than shortened.
     - ``cedryn resetmap`` maps MRP by the rule on the ring built of the stage as drawn (junctions and the wiring estimate on QB, Q, OUT and OUTB), in L at W = 0.42 um and, where 0.42/2 um fails, in W at L = 2 um, with a reference of the same MRP for every trial (doc/reset_map.md). On that ring today's MRP is within 0.8 % of its reference at ss, sf and fs, and the boundaries at M2 2/4 um are 0.42/3.05 um at ss, 0.42/2.43 um at sf and 0.42/7.10 um at fs, so today's margins are 1.53, 1.22 and 3.55. The map's ring check puts MRP at 0.8 times its boundary L within the band (+0.18 to +1.34 %) and at 1.25 times outside it (29 to 61 % short) at each corner. A one-off run of the extracted ring of the sign-off run at d44c59c, with the same switch across each of its MRPs, put today's MRP within 0.22 % of its reference at every corner (doc/sizing.md). tests/resetmap.test holds periods just past and just inside 2 % on either side, the least passing MRP from unequal trials in both orders in L and in W, the search in L and in W on a stand-in trial, a dead reference ring and garbled ngspice output, which stop the map, and the reference netlist differing from the trial's only by the two switches. ``cedryn rows`` prints the MRP margin from the map (tests/rows.test). No main size of the map needed the search in W, so it has run only on the stand-in. The sizing grid of ``cedryn size`` (cedryn/size.tcl) widens MRP at L = 2 um (0.63/2 and 1/2 um) and lengthens it only at W = 0.42 um, holds no PMOS at W = 0.55 um, and the map now covers all thirteen main sizes of the grid (M2 1/2 to 4/4 um with M1 0.5/0.5 and 1/1 um). Every candidate of the grid places in dry mode (tests/layout_grid.test), and the layout sweep of doc/sizing.md drew nine of them at the grid's extremes, among them the three sets that once stopped the scripts, and signed them off clean in DRC, LVS and extraction on copies. The least and the largest candidate are the library cells thyristor_stage_min and thyristor_stage_max, which every sign-off run draws and checks. The figures above are of the stage found by hand. The area choice of ``cedryn size``, now applied, widens MRP to 0.63/2 um, and against the map made again for it its margins are 2.29, 1.82 and 5.33 at ss, sf and fs (``bin/cedryn rows`` on branch area at 57457ff), over the target of 1.5; no extracted ring of it was run with the switch.
   * - DR17
     - The lock bench alone uses up the CI budget
     - high
     - On the extracted ring at tt and 350 nA a ring period costs about 1.4 CPU s, 2.4 s with a divide-by-32 of five static flip-flops. Forty reference periods are 1,280 ring periods, 30 CPU minutes with the ring alone and 51 with that divider, past signoff's 30-minute default for a run.
     - The divider is an XSPICE counter. The bench takes the largest trtol whose frequency over ten ring periods stays within 0.1 % of trtol=0.01, its CPU time is measured with every part of the loop attached, its ``minutes`` is set above that, and the loop is designed to lock early.
     - The lock bench divides by 32 with an XSPICE d_fdiv. The trtol bench (``signoff sim signoff/thyristor_ring.toml trtol --corner tt``, doc/budget.md, Time-step tolerance) kept trtol=0.1 (+0.045 % on the mended stage at 462.1 nA, where 0.3 gave +0.104 %), which cut a period of the ring alone from 3.53 to 1.98 CPU s on a loaded machine; tests/trtol.test holds that choice. With the PFD, pump, V-to-I and filter attached the bench's run at tt took 3366 CPU s for 23.5 reference periods, 4.48 CPU s a period, while other runs filled every other core (doc/budget.md, Lock bench). Its ``minutes`` is 120, above the 40 periods at most on a machine 2.5 times slower. The bench's share of the two-core CI time has not been measured.
   * - DR18
     - The ring current model misses the charge that two devices fight over
     - medium
     - On the extracted ring near 1 MHz the charge that flows from VDD to ground without charging a node (M2 against MRN at reset, MRP while Q is above mid-rail, the latch pull-ups against a rising input) was 0.34 uA of 1.86 uA at tt, 12 % at ss and 11 % at ff, so C V f and leakage alone miss the 15 % target at tt, and the missing part moves with MRP.
     - The current model adds a fight term, fitted per corner from transients of the drawn stage and scaled by the M2-to-MRN drive ratio and MRP's recharge time. It must come within 15 % of the current bench before ``--objective current`` is used.
     - ``cedryn fit`` runs three drawn stages in a chain at the ring's 1 MHz period and measures the middle stage's charge a period and the channel charge of M2 and M1 in each window of the reset. ``cedryn rows`` predicts the ring current from the control current, the C V of every switching node from the device tables, the static current and the fight, and prints the fight's share. For today's stage it gives 1.803, 1.500 and 3.296 uA at tt, ss and ff against the sign-off run's 1.910, 1.619 and 3.466 uA (-5.6, -7.3 and -4.9 %), with a fight share of 22.1, 10.9 and 29.6 % (doc/sizing.md, The ring current). The measured fight parts come to 0.352 uA at tt and 0.178 uA at ss against the case's 0.34 and 0.18 uA. A ring of the drawn stages, run outside the suite, comes within 1 % of the prediction, so the low reading is wiring on nodes the estimate leaves out. For the applied stage of ``cedryn size`` it gives 1.736, 1.453 and 3.169 uA against 1.834, 1.569 and 3.310 uA signed off at 57457ff (-5.3, -7.4 and -4.2 %), with a fight share of 17.0 % at tt. tests/current.test holds the current against a hand calculation of C V f plus the fight at tt for the applied stage, the sense of the scaling (a wider MRP lowers the fight, a longer MRN raises it), two resized stages against their own charge runs, and a fit without the charge table, garbled tables and garbled ngspice output, which fail. No resized stage has been compared with an extracted ring.
   * - DR19
     - Sixty degrees after the sampling delay puts lock at the stretch limit
     - medium
     - With a 3.28 kHz crossover and 60 degrees after the 18-degree sampling delay, C1/C2 is 89.5 and the zero lies at 344 Hz. A behavioural loop started 5 % low locked in 946 us against the 1000 us limit, and in 1099 us with the VCO gain 30 % low.
     - ``cedryn pll`` chooses the margin from its lock-time estimate over a VCO gain spread of plus and minus 30 %, keeping at least 45 degrees after the delay at the highest gain.
     - cedryn/pll.tcl holds the filter, the margin after the delay, a behavioural lock-time estimate (tri-state PFD, pump, filter, linear VCO, divide-by-32, stepped 2000 times a reference period) and the choice over the spread. tests/pll.test holds the filter against a hand calculation, the estimate against the case's loop (946 and 519 us within 2 %; the 30 % low loop passes the 40 periods and gives no figure), the lock decision just inside and just past 1 % and a loop that slips, and the chosen margin: for Icp = 100 nA and K = 2.3 MHz/V it is 51 degrees, with 45 degrees or more at 1.3 times the gain and a worst lock of 610 us at 0.7 times. ``cedryn pll`` chooses 51 degrees for the project's loop (519 us estimated at tt, 580 us at worst over the spread), and the lock bench around the extracted ring at tt gives 549.3 us, 5.9 % longer, with the spacings of both loops within 95 ns of each other up to the lock (doc/pll_parts.md, Lock bench). tests/lock.test holds the estimate within 10 % of the bench's figure, which twice or half the pump current misses.
   * - S1
     - The device tables blend MRP's off current across widths
     - medium
     - Found while applying the area choice of ``cedryn size``. The tables held W of 0.42 and 2 um only, and at the chosen MRP of 0.63/2 um the blend in 1/W gave its off current at ff 19.6 % below the stage's own fit, so the leakage onto QB from the tables read 0.58 nA against the fit's 0.72 nA, and candidates with MRP at 0.63 um were judged on that low figure.
     - The device tables take MRP's grid widths of 0.63 and 1 um as well (cedryn/devices.tcl), so no MRP of the grid is blended in W.
     - tests/devices.test holds each device's off current at ff within 15 % of the fit and the leakage onto QB and into Q within 5 %; both failed before the change and pass after it (MRP +0.0 %). The leakage bench on the applied stage gives 8.95 % of Ictrl,min onto QB against 8.98 % predicted (doc/sizing.md).
   * - S2
     - The reset_undersized patch is not past the hang boundary for a weaker M2
     - medium
     - With M2 at 1/4 or 2/8 um the hang boundary at ss falls to a W/L of about 0.02, and the patch's 0.42/20 um device, the longest single device the kit models, had 0.92 to 1.07 of it. On the third tempco attempt (M2 2/8 um, 1.07) the half still reset, and the fault was not caught.
     - tools/fault_patch.tcl writes the patch for the netlist's stage from the reset map, states the share in the patch's first lines, and refuses a device above 0.6 of the boundary. The stage script can draw a stacked reset NMOS for a weaker M2 (doc/sizing.md, A stacked reset NMOS).
     - The applied stage's patch sits at 0.53 of the boundary, and its sign-off run at 57457ff caught the fault. No stacked patch has run under a sign-off, and cedryn::stage and the reset bench still refuse a stacked netlist.
   * - S3
     - The supply model at ss errs by M2
     - high
     - On the signed-off stages the supply change at ss came out 4.1 and 4.4 points above its prediction on the two area attempts with M2 1/4 um (1.7 points on the current choice, also M2 1/4 um) and 5.1 and 6.1 points on the tempco attempts with M2 2/8 um, against at most 1.1 points on the two M2 2/4 um stages. Three of those stages missed the 10 % limit at ss.
     - Not mended. The guard of ``cedryn size`` takes the largest error over every signed-off stage, now 6.08 points, so only candidates predicted under 3.92 % at ss pass, and the applied stage is one of them.
     - The proof runs of doc/sizing.md. The model itself is unchanged, and the stages that lower the tempco are refused by this guard.
   * - P1
     - The filter's start voltage came from a line between 0.1 V points of the V-to-I
     - medium
     - Found by the first lock run. ``cedryn pll`` read the V-to-I's current at 0.1 V steps and drew a line between them, but the current rises about threefold from 0.4 to 0.5 V. The start for 5 % below the target came out at 0.447 V, where the V-to-I gives 323 nA instead of 342 nA, and the ring started 8.6 % below the target. The slope at the lock point read 3.53 uA/V against 3.68 uA/V.
     - The vtoi bench prints IOUT at every 10 mV of its sweep, ``cedryn pll`` reads 0.2 to 0.8 V from them, and the lock bench fails when its first divided period lies more than 1 point from 5 % below the target.
     - The start is now 0.4760 V on the mended stage, and the lock bench's run at tt started 4.89 % low (doc/pll_parts.md). tests/pll.test holds the lock point, slope and filter against a hand calculation from the 10 mV points, and tests/lock.test holds the start just inside and just past 4 % and 6 % low. R, C1 and C2 moved by 4 %.
   * - P2
     - Supply row missed at Ictrl,max at ss
     - high
     - 10.48 % at ss, 1 uA; only the 1 MHz current was swept.
     - Three currents swept; CL 4.5 um, latch 2/0.35 and 0.42/0.35 um.
     - tests/supply.test; supply rows of the sign-off run.
   * - P3
     - PLL note gave schematic lock points and slopes
     - medium
     - At ff 0.26 V and 1.0 uA/V; the extracted ring locks at 0.362 V, 3.76 uA/V.
     - Figures from the vco bench and 10 mV points.
     - tests/pll.test hand calculation at tt.

Second review
-------------

A second review, filed as an issue, sent three cases. We ran the shortest simulation that shows each case where a simulation serves, and used arithmetic for the part that is not built. The second and third cases hold and are entered below. Both fall on parts of step 6, so the table gives the rule that part must follow when it is built. No limit is changed.

.. list-table::
   :header-rows: 1
   :widths: 6 14 34 32 14

   * - ID
     - Case
     - What the run or the arithmetic showed
     - Rule for the part when it is built
     - Open item
   * - R2-2
     - The V-to-I offset stops a fast part from slowing down to the PLL target
     - On the ring schematic at ff, 1.2 V and 85 C (run R2-2a) the ring ran at 1 MHz with 83 nA and at the 1.048576 MHz target with 88.5 nA. An offset just below the 1 MHz current therefore leaves 4.9 % of room in frequency and 6.6 % in current. Near 1 MHz the frequency moves 0.74 % for each 1 % of current. At 0.9 V and 85 C the same 83 nA already gave 1.045 MHz, 0.3 % below target (run R2-2b). A part a few percent fast, or an offset a few percent high, has a lowest frequency above the target and cannot lock. At 8 nA the ring at ff and 85 C stayed valid at 0.187 MHz (1.2 V) and 0.202 MHz (0.9 V) (run R2-2c).
     - The V-to-I offset current is placed at or just above Ictrl,min, never near the 1 MHz current of any corner. ``cedryn pll`` must show that the ring frequency at the offset current, at ff and 85 C, at both 0.9 V and 1.2 V, with the offset and the mirror at their 3-sigma fast spread, stays below 1.048576 MHz.
     - The offset bench runs the extracted ring from the V-to-I at VCTRL = 0.2 V with the 10 nA reference, at ff and 85 C, with 30 mismatch samples at 0.9 V and at 1.2 V (``signoff sim signoff/thyristor_ring.toml offset --corner ff --at vdd=0.9,1.2 --samples 30`` with the code of 538e488 on the mended stage, doc/pll_parts.md, Offset at ff). Mean + 3 sigma of the frequency is 0.202 MHz at 0.9 V and 0.209 MHz at 1.2 V, at offset currents of 25.6 and 27.5 nA. ``cedryn pll`` fails when either reaches 1.048576 MHz, when a supply is missing or fewer than 30 samples are found (tests/pll.test), and writes the figures to design/pll.tcl under r2_2. The reference is an ideal source, so its own spread is not covered.
   * - R2-3
     - The pump leakage rule allows a static phase error as large as the lock window
     - In lock the pump must return, every reference period, the charge that leaks away, so the static offset over the reference period equals the leakage over Icp. At the ratio of 100 that is 1 % of 30.52 us, or 305 ns, which is the whole lock window, so a loop at the limit never settles inside it. The lock bench runs only at tt, where leakage is far below the hot value, so it would not show the fault.
     - Icp is at least 1000 times the worst leakage of pump, switches and V-to-I at ff, 85 C and 1.2 V, which holds the static offset to 30.5 ns (0.1 % of the reference period). ``cedryn pll`` counts that offset against the 1 % window in its lock-time estimate. Note that C1 + C2 grows in proportion to Icp at a fixed bandwidth.
     - ``cedryn::pll::static_offset`` fails under 1000 times (tests/pll.test, just past and just inside), and ``cedryn pll`` takes the worst of the pump's leakage into OUT and the current into the V-to-I's input at ff, 85 C and 1.2 V. The pump gives 1025 times (141.1 pA against about 150 nA); the V-to-I's 3.5 nA into IOUT flows into the ring's control pin, not out of the filter, and is counted in the offset current instead (doc/pll_parts.md, Open points). The lock-time estimate carries the leakage as a constant current, so the static offset counts against the 1 % window. The lock bench runs at tt, where the pump leaks 0.28 pA, so it shows no static offset of note, as the case foresaw; the rule stands on the ff figure.

The first case did not hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first case held that a half which never resets leaves Q between the rails while the ring runs on, so that only the 5 uA current test could catch it, and that test is too loose at Ictrl,max. Properties and Design of CMOS Thyristor Delay Elements (Section IV.D) describes a failed reset as leaving the nodes between the rails with high static power. We shrank the reset NMOS of half A in a private copy of the stage at ss, 0.9 V and -40 C (run R2-1a). At W = 0.42 um the half cleared with L up to 8.5 um and hung from L = 9 um. A hung half holds Q at 0.70 V or more with QB near ground, and draws 1.25 uA while its input is low and about 10 pA while it is high, close to what the case expected.

The NOR latch reads that Q as high, though. The stage then leaves both outputs low, and the next stage never fires. In the ring with one hung half (run R2-1c) OUT made a single rising edge and then stopped, at 8 nA and at 1 uA. The valid-ring test therefore scores the sample 0 whatever the current, and the 5 uA test stays as the architecture has it. The hung current is still about 46 times the healthy current at 8 nA, so the current test is not needed to catch it.

The same sweep at the skewed corners (run R2-1e) hung at fs with L = 9 um, but at sf the half still cleared at 9 um and hung only at 20 um, because there the fast reset PMOS breaks the loop from the QB side. With the present MRP an undersized reset NMOS therefore fails first at fs, and the reset map in step 4 should show that.

The R2-1 runs do not record the size of M2. The reset bench's trial, run on a private copy of the schematic with MRN at W = 0.42 um, reproduces R2-1a and R2-1e with M2 at 1/2 um: ss cleared at 8.5 um and hung from 9 um, sf cleared at 12 um and hung at 20 um, and fs hung from 8.5 um, with hung Q at 0.70 V (ss, 9 um), 0.84 V (ss, 20 um), 0.71 V (sf) and 0.83 V (fs). With M2 at 1/4 um the same trial still cleared at 12 um at ss. The R2-1 runs were therefore most likely made with M2 at 1/2 um, the size the stage had before the leakage bound moved it to 1/4 um. Today's stage has M2 at 2/4 um, and its boundaries at W = 0.5 um are in the datasheet (Reset margin).

``cedryn resetmap`` runs the R2-1 sizes as two extra points (doc/reset_map.md). With M2 at 1/2 um and M1 at 1/1 um, as the stage had then, it agrees with R2-1a and R2-1e at all three corners: the boundary lies between 8.81 and 8.99 um at ss, 18.9 and 19.3 um at sf and 4.1 and 4.19 um at fs. With today's M1 (0.5/0.5 um) the ss boundary moves to 9.19 um, just past R2-1's hang at 9 um. For today's stage the least MRN margin is 18.3, at fs, as this section expected.

Runs
~~~~

Every run used ngspice 45 on the schematic netlists, with the private size changes named below, one thread and seed 1, and fed ICTRL from a bench current source instead of a PMOS mirror. The stage runs biased the sinks through a 2/4 um diode-connected nfet as in the ring. Currents are VDD currents of the cells and do not include ICTRL. None of these figures is a signoff result.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Run
     - Circuit and conditions
     - Result
   * - R2-1a
     - One stage at ss, 0.9 V, -40 C, with the PDK ss section (nominal res and cap) and a bias of 8 nA. Half A reset NMOS at W = 0.42 um, L from 2 to 20 um. At L = 9 um also with a bias of 1 uA, and with high res and cap.
     - Clears up to L = 8.5 um and hangs from 9 um. Hung Q is 0.70 V at 9 um and 0.84 V at 20 um. The static current with IN low is 1.25 uA at 9 um and 0.79 uA at 20 um, about 10 pA with IN high. At L = 9 um the 1 uA bias and the high res and cap gave the same figures.
   * - R2-1b
     - Three stages in a chain at ss, 0.9 V, -40 C, driven near a period of 8d, with the middle stage measured. Bias 8 nA and 1 uA.
     - Stage delay 2.53 us and 38.9 ns. Middle stage current 6.7 nA and 0.435 uA, so 0.027 uA and 1.74 uA for four stages. With high res and cap, 0.028 uA and 1.89 uA.
   * - R2-1c
     - Ring at ss, 0.9 V, -40 C, with the half A reset NMOS of stage 1 at 0.42/9 um. ICTRL 8 nA and 1 uA.
     - One rising edge on OUT, then none for 55 us (8 nA) and 2.9 us (1 uA). Stage 1 holds both outputs low and the ring draws 1.25 uA.
   * - R2-1d
     - Healthy ring at ss, 0.9 V, -40 C, ICTRL 1 uA.
     - Period 316 ns and VDD current 1.74 uA.
   * - R2-1e
     - As R2-1a at sf and fs, L = 4, 9 and 20 um.
     - At fs the half hangs at 9 um (Q 0.83 V, 2.43 uA). At sf it clears at 9 um and hangs at 20 um (Q 0.71 V, 0.87 uA). Both clear at 4 um.
   * - R2-2a
     - Ring at ff with low res and cap, 1.2 V, 85 C, ICTRL from 40 to 110 nA, three periods after release.
     - See the table below. 1 MHz at 83 nA, target at 88.5 nA.
   * - R2-2b
     - Ring at ff with low res and cap, ICTRL 83 nA, at 1.2 V and -40, 27 and 85 C, and at 0.9 V and 85 C. Also the PDK ff section (nominal res and cap) at 85 nA, 1.2 V, 85 C.
     - 0.620, 0.780 and 0.998 MHz at 1.2 V, and 1.045 MHz at 0.9 V. With nominal cap 85 nA gave 0.916 MHz against 1.018 MHz with low cap.
   * - R2-2c
     - Ring at ff with low res and cap, 85 C, ICTRL 8 nA, at 1.2 V and 0.9 V.
     - 0.187 MHz and 0.202 MHz, both valid rings.

Run R2-2a, ring frequency against ICTRL at ff, 1.2 V and 85 C:

.. list-table::
   :header-rows: 1

   * - ICTRL (nA)
     - 40
     - 50
     - 60
     - 70
     - 80
     - 85
     - 90
     - 95
     - 100
     - 110
   * - Frequency (MHz)
     - 0.586
     - 0.693
     - 0.788
     - 0.884
     - 0.973
     - 1.018
     - 1.062
     - 1.105
     - 1.144
     - 1.229

In the chain of R2-1b at 8 nA, a maximum time step of 10 ns let the NOR latch of the middle stage flip with both of its inputs low, which read as a 25 ns stage delay on one edge. With a 1 ns or 0.25 ns step the two edges agreed and the delay moved by less than 0.1 %. Slow benches must therefore cap the time step as well as set the stop time.
