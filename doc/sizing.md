# Sizing

`cedryn rows` predicts every row of the specification for the stage's own sizes or for a sizes file, without a layout and without a run of the stage. The table below holds its figures for the project's stage, the area choice of `cedryn size` (Proof by sign-off, below) with CL widened from 3.7 to 4.5 um and the latch at 2/0.35 and 0.42/0.35 um for the supply row at Ictrl,max (datasheet, Supply sensitivity), beside the signed-off figures at tt, ss and ff. That mend was made on extracted copies of the ring, not by `cedryn size`: the search now refuses this stage by the guard on the supply row at ss (The search, below). The predicted figures are from `bin/cedryn rows` at ff0769b, with the fits and the reset map made again for this stage. The signed-off figures are from the benches of `signoff run signoff/thyristor_ring.toml` at 40d1c77 (tests/fixtures/signoff_figures.txt), whose lock bench still had the loop values of the stage before the mend, and the supply figures from `signoff sim signoff/thyristor_ring.toml supply --corner CORNER` at eb919ba. The leakage is from `signoff sim signoff/thyristor_ring.toml leakage headroom --corner ff,ss` at 40d1c77.

The supply row's figure is now the worst of three sweeps (Ictrl,min, the 1 MHz current and Ictrl,max), while `cedryn rows` predicts the sweep at the 1 MHz current alone, so the table compares the prediction with that sweep. The worst sweep at ss, at Ictrl,max, is 7.86 % and is not predicted.

| row | corner | predicted | signed off | error | design target for the error |
|---|---|---|---|---|---|
| tuning_ratio | tt | 49.69 | 49.93 | -0.5 % | |
| tuning_ratio | ss | 68.25 | 67.04 | +1.8 % | |
| tuning_ratio | ff | 32.33 | 29.78 | +8.6 % | |
| supply_sensitivity | tt | 0.71 % | 0.30 % | +0.40 points | 2 points |
| supply_sensitivity | ss | 4.19 % | 4.58 % | -0.39 points | 2 points |
| supply_sensitivity | ff | 1.96 % | 1.28 % | +0.68 points | 2 points |
| ring_current | tt | 1.990 uA | 2.104 uA | -5.4 % | 15 % |
| ring_current | ss | 1.733 uA | 1.857 uA | -6.7 % | 15 % |
| ring_current | ff | 3.659 uA | 3.840 uA | -4.7 % | 15 % |
| net leakage onto QB, share of Ictrl,min | ff | 8.98 % | 8.95 % | +0.03 points | |
| net leakage into Q, share of Ictrl,min | ff | 6.60 % | 6.61 % | -0.01 points | |
| MRN margin | ss | 30.5 | no sign-off figure | | |
| MRN margin | sf | 61.3 | no sign-off figure | | |
| MRN margin | fs | 16.8 | no sign-off figure | | |
| MRP margin under the 2 % period rule | ss | 2.14 | no sign-off figure | | |
| MRP margin under the 2 % period rule | sf | 1.71 | no sign-off figure | | |
| MRP margin under the 2 % period rule | fs | 4.99 | no sign-off figure | | |
| stage_area | | 449.49 um2 | 449.49 um2 | +0.0 % | 2 % |
| delay_tempco | tt | 1759 ppm/C | 2016 ppm/C | -12.7 % | |

The supply change at the 1 MHz current stays within 0.7 points, the ring current within 6.7 % and the leakage shares within 0.03 points, inside their targets. The tuning ratio at ff reads 8.6 % high, for the same reason as on the area choice below (the bench mirror's 8.56 nA at ff). The reset bench, which is not a row, gives MRN margins of 30.1, 58.7 and 16.7 at ss, sf and fs on the extracted stage (datasheet, Reset margin). The model_error row gives 2.38 % at tt in the same sign-off run.

### The area choice, before the mend

The table below holds the same figures for the area choice as it was applied, with CL at 3.7 um and the latch at 1.5/0.35 and 0.42/0.5 um. The predicted figures are from `bin/cedryn rows` on branch area at 57457ff, with the fits, device tables and reset map made again for that stage. The signed-off figures are from `signoff run signoff/thyristor_ring.toml` on branch area at 57457ff, which ended SIGNOFF PASS, and the leakage from `signoff sim signoff/thyristor_ring.toml leakage --corner ff` at the same commit (tests/fixtures/leakage_ff.txt). That run's supply bench swept the 1 MHz current alone.

| row | corner | predicted | signed off | error | design target for the error |
|---|---|---|---|---|---|
| tuning_ratio | tt | 48.67 | 47.53 | +2.4 % | |
| tuning_ratio | ss | 66.14 | 63.00 | +5.0 % | |
| tuning_ratio | ff | 32.61 | 28.89 | +12.9 % | |
| supply_sensitivity | tt | 0.43 % | 0.41 % | +0.02 points | 2 points |
| supply_sensitivity | ss | 3.85 % | 4.92 % | -1.06 points | 2 points |
| supply_sensitivity | ff | 2.24 % | 1.38 % | +0.87 points | 2 points |
| ring_current | tt | 1.736 uA | 1.834 uA | -5.3 % | 15 % |
| ring_current | ss | 1.453 uA | 1.569 uA | -7.4 % | 15 % |
| ring_current | ff | 3.169 uA | 3.310 uA | -4.2 % | 15 % |
| net leakage onto QB, share of Ictrl,min | ff | 8.98 % | 8.95 % | +0.03 points | |
| net leakage into Q, share of Ictrl,min | ff | 6.60 % | 6.61 % | -0.01 points | |
| MRN margin | ss | 30.5 | no sign-off figure | | |
| MRN margin | sf | 61.3 | no sign-off figure | | |
| MRN margin | fs | 16.8 | no sign-off figure | | |
| MRP margin under the 2 % period rule | ss | 2.29 | no sign-off figure | | |
| MRP margin under the 2 % period rule | sf | 1.82 | no sign-off figure | | |
| MRP margin under the 2 % period rule | fs | 5.33 | no sign-off figure | | |
| stage_area | | 439.94 um2 | 439.94 um2 | +0.0 % | 2 % |
| delay_tempco | tt | 1808 ppm/C | 2032 ppm/C | -11.0 % | |

The supply change stays within 1.1 points and the ring current within 7.4 %, inside their targets, and the leakage shares within 0.03 points. The tuning ratio at ff reads 12.9 % high: it is predicted at the nominal 8 nA and 1 uA, while the bench mirror delivers about 8.56 nA at ff (see the stage found by hand, below), and the share of this error that the mirror explains was not worked out for this stage. The MRN margin has no sign-off figure for this stage, because the reset bench is not a row of the sign-off run and was not run on it; the reset map's own check (doc/reset_map.md) stands for it. The model_error row gives 2.90 % at tt in the same run.

### The stage found by hand

In the rest of this note, written before the area choice was applied, "today's stage" means the stage found by hand, unless a section names the applied stage.

The table below holds the same figures for the stage found by hand before `cedryn size` existed (M2 2/4, M1 0.5/0.5, CL 3.7/3.7, MRP 0.42/2, MRN 0.5/0.35, latch 1.5/0.35 with 0.42/0.35 um; tests/cases/stage_by_hand.spice). Its errors stay in the guard of `cedryn size`. The predicted figures are from `bin/cedryn rows` and from `cedryn::rows::delay` on the same candidate fits, on main at 25e3c9a, and the ring current from `bin/cedryn rows` on branch current at e00c5c1. The signed-off figures are from `signoff run signoff/thyristor_ring.toml` on main at 1011d14 (tests/fixtures/signoff_figures_by_hand.txt), except leakage, from `signoff sim signoff/thyristor_ring.toml leakage --corner ff` (tests/fixtures/leakage_ff_by_hand.txt), and the MRN margin, from the reset bench in the datasheet (Reset margin). The stage's sizes and layout are the same in both.

| row | corner | predicted | signed off | error | design target for the error |
|---|---|---|---|---|---|
| stage delay at Ictrl,min | tt | 2562.4 ns | 2608.3 ns | -1.8 % | 10 % |
| stage delay at the 1 MHz current | tt | 127.10 ns | 125.01 ns | +1.7 % | 10 % |
| stage delay at Ictrl,max | tt | 54.48 ns | 55.25 ns | -1.4 % | 10 % |
| stage delay at Ictrl,min | ss | 4786.1 ns | 4830.2 ns | -0.9 % | 10 % |
| stage delay at the 1 MHz current | ss | 124.77 ns | 125.31 ns | -0.4 % | 10 % |
| stage delay at Ictrl,max | ss | 72.84 ns | 76.47 ns | -4.7 % | 10 % |
| stage delay at Ictrl,min | ff | 1269.6 ns | 1210.3 ns | +4.9 % | 10 % |
| stage delay at the 1 MHz current | ff | 128.57 ns | 125.05 ns | +2.8 % | 10 % |
| stage delay at Ictrl,max | ff | 45.53 ns | 44.47 ns | +2.4 % | 10 % |
| 1 MHz control current | tt | 341.0 nA | 334.0 nA | +2.1 % | |
| 1 MHz control current | ss | 503.3 nA | 504.4 nA | -0.2 % | |
| 1 MHz control current | ff | 222.4 nA | 213.5 nA | +4.2 % | |
| tuning_ratio | tt | 48.11 | 47.21 | +1.9 % | |
| tuning_ratio | ss | 66.32 | 63.16 | +5.0 % | |
| tuning_ratio | ff | 29.17 | 27.22 | +7.2 % | |
| supply_sensitivity | tt | 0.69 % | 1.20 % | -0.52 points | 2 points |
| supply_sensitivity | ss | 4.70 % | 5.59 % | -0.89 points | 2 points |
| supply_sensitivity | ff | 0.91 % | 0.26 % | +0.65 points | 2 points |
| ring_current | tt | 1.803 uA | 1.910 uA | -5.6 % | 15 % |
| ring_current | ss | 1.500 uA | 1.619 uA | -7.3 % | 15 % |
| ring_current | ff | 3.296 uA | 3.466 uA | -4.9 % | 15 % |
| net leakage onto QB, share of Ictrl,min | ff | 6.07 % | 6.06 % | +0.01 points | |
| net leakage into Q, share of Ictrl,min | ff | 6.60 % | 6.61 % | -0.01 points | |
| MRN margin | ss | 35.3 | 35.0 | +0.9 % | |
| MRN margin | sf | 69.7 | 60.9 | +14.4 % | |
| MRN margin | fs | 18.3 | 18.3 | 0.0 % | |
| MRP margin under the 2 % period rule | ss | 1.53 | no sign-off figure | | |
| MRP margin under the 2 % period rule | sf | 1.22 | no sign-off figure | | |
| MRP margin under the 2 % period rule | fs | 3.55 | no sign-off figure | | |
| stage_area | | 449.49 um2 | 449.49 um2 | 0.0 % | 2 % |
| delay_tempco | tt | 1977 ppm/C | 2189 ppm/C | -9.7 % | |

The delay stays within 5 % at every point, so the 10 % target is met at tt, ss and ff, and the supply change stays within 0.9 points, inside the 2-point target. The area is the signoff figure to the last digit. The ring current stays within 7.3 % at tt, ss and ff, inside the 15 % target, and runs low at every corner (The ring current, below). The MRP margin has no signed-off counterpart, and the section on MRP below compares it with the extracted ring. The delay's errors are with the delivered currents of each bench run, while the tuning ratio is predicted at the nominal 8 nA and 1 uA. The bench mirror delivers 8.56 nA at ff, and at the delivered currents the predicted ratio is 27.88 (+2.4 %), so most of the ff error on that row is the bench mirror's copy error, which Cedryn does not model. The MRN margin comes from the reset map, which runs on the schematic stage, and the reset bench on the extracted one, so sf, whose boundary lies at L = 21 to 24 um, reads 14 % high. The model_error row gives 2.63 % at tt with today's model (`signoff sim signoff/thyristor_ring.toml model --corner tt`, and the sign-off run of .ci/run at 25e3c9a), against 12.71 % before. The model_cg2_halved fault still turns it into 46.65 %.

## MRP under the period rule

MRP's boundary is the least W/L for which the ring's period at Ictrl,max stays within 2 % of the period of the same ring whose QB nodes are also tied to VDD by an ideal switch while the input is low (DR16). `cedryn resetmap` maps it on the ring built of the stage as drawn, with Cedryn's junction and wiring estimate, at every main size of the sizing grid (doc/reset_map.md, design/reset_map.tcl). Today's MRP of 0.42/2 um passes at every main size and corner, so every boundary was found by lengthening MRP at W = 0.42 um, and the search in W at L = 2 um was not needed.

| corner | boundary at M2 2/4 um | MRP margin | design target | today's drawn ring against its reference | today's extracted ring against its reference |
|---|---|---|---|---|---|
| ss | 0.42/3.05 um, W/L 0.138 | 1.53 | 1.5 | +0.41 % | +0.14 % (611.9 against 611.0 ns) |
| sf | 0.42/2.43 um, W/L 0.173 | 1.22 | 1.5 | +0.13 % | -0.13 % (600.3 against 601.1 ns) |
| fs | 0.42/7.10 um, W/L 0.059 | 3.55 | 1.5 | +0.76 % | +0.22 % (466.8 against 465.8 ns) |

The last column is a one-off second simulation made outside the suite, by a script not kept in the repository: the extracted ring of the sign-off run at d44c59c at 1 uA through the bench mirror, once as extracted and once with an ideal switch added across each of its eight MRPs, closed while the MRP's gate is below 15 % of VDD. Both rings of today's stage stay well inside the 2 % band at every corner, as the drawn ring predicts, and the extracted ring's period is 5 to 6 % longer than the drawn ring's at ss and sf. The map's ring check puts MRP just inside each boundary within the band and just outside it 29 to 61 % short. The sizing target of 1.5 is missed at sf (1.22), where the slow PMOS recharges QB slowest, and the own limit of 1 holds at every corner. `cedryn size` widens MRP at L = 2 um to reach the target. The table and these runs are of the stage found by hand. The applied stage's MRP of 0.63/2 um (W/L 0.315) has margins of 2.29, 1.82 and 5.33 at ss, sf and fs against the map made again for it (`bin/cedryn rows` on branch area at 57457ff), all over the target of 1.5; no extracted ring of it was run with the ideal switch.

## What moved the delay

The first model ran 3 to 13 % long at tt and 16 to 22 % long at ff. Two changes brought every point within 5 %.

- t_sat started eq. (2) of Properties and Design of CMOS Thyristor Delay Elements (Section II) from zero current in M2, where t_lin ends with M2 already carrying the criterion current. The rise of M2's current was then counted twice. t_sat now starts from the overdrive that carries that current, and it fell from 17.4 to 5.6 ns at tt and 1 uA and from 16.9 to 5.2 ns at ff. At ff, where Vth,p at the control current is lowest, the first model's t_sat was 5 to 6 times the extracted stage's own feedback time, so ff moved most.
- The latch term of under 1 ns is replaced by the tail from Q's mid-rail crossing to OUT, fitted on the drawn stage at 0.9 to 1.2 V and 5 nA to 1.5 uA. It is 4 to 95 ns and holds the supply dependence at ss.

## The ring current

The ring current is the control current at the candidate's predicted 1 MHz current, plus what four stages and the output buffer take from VDD in a period, times 1 MHz, plus their static current. A stage's charge has three parts: the C V of its switching nodes, the leakage, and the fight, the charge that flows from VDD to ground while two devices drive one node against each other (DR18). The table splits the prediction for today's stage.

| corner | predicted | control current | C V f | fight | leakage | signed off | error |
|---|---|---|---|---|---|---|---|
| tt | 1.803 uA | 341.0 nA | 1.058 uA | 0.398 uA (22.1 %) | 0.006 uA | 1.910 uA | -5.6 % |
| ss | 1.500 uA | 503.3 nA | 0.833 uA | 0.164 uA (10.9 %) | 0.000 uA | 1.619 uA | -7.3 % |
| ff | 3.296 uA | 222.4 nA | 1.410 uA | 0.977 uA (29.6 %) | 0.688 uA | 3.466 uA | -4.9 % |

C V f holds the buffer's 15 to 24 fC a period. At ff the leakage is 0.325 uA of the four stages in their stable states, 0.330 uA of their latches while each stage waits to fire, and 0.033 uA of the buffer.

### The fight term

`cedryn fit CORNER` now runs three drawn stages in a chain, the first driven by ideal edges at the ring's 1 MHz period and the middle one on a supply of its own, at 100 nA to 1.5 uA (157 nA to 1.5 uA at ss, sf and tt at -40 and 0 C, where the stage is too slow at 100 nA). Over one whole period it integrates the middle stage's supply current and the channel current of M2 and M1 in each half (the model's id, because a 0-V source on M2's source also carries the share of its channel charge that leaves by the source as M2 turns off, 13 fC a reset at tt). The static current comes from operating points of the stage held in each of its states. At the 1 MHz current of today's stage the run measured these parts, as currents of the whole ring:

| corner | M2 against MRN until Q falls | M2 while MRP recharges QB | MRP against M1 while Q is above mid-rail | rest |
|---|---|---|---|---|
| tt | 0.024 uA | 0.318 uA | 0.010 uA | 0.046 uA |
| ss | 0.009 uA | 0.164 uA | 0.004 uA | -0.014 uA |
| ff | 0.049 uA | 0.495 uA | 0.019 uA | 0.414 uA |

The three measured parts come to 0.352 uA at tt and 0.178 uA at ss, against the 0.34 and 0.18 uA of DR18. Most of the fight is M2 still on while MRP (0.42/2 um) recharges QB and MRN holds Q low. The rest is what the stage takes beyond the C V of the device tables, the leakage and the three parts. At ff it is 0.414 uA, and most of it flows through the latch pull-ups: the top PMOS of the NOR3 and the NOR2 carried 325 fC a period at 247 nA at ff, against about 236 fC of their nodes' C V, static current and waiting leakage. That is the latch pull-ups against a rising input, which the fit does not split out.

For a candidate, each measured part moves with the tables' kp of each device against today's: M2 against MRN by M2's drive over MRN's and by Q's charge, M2 during the recharge by M2's drive times QB's charge over MRP's drive, and MRP against M1 by MRP's drive over MRN's and by Q's charge. The rest is held. The charge run is read at the current that gives today's stage the candidate's QB slope (the candidate's 1 MHz current times today's QB charge over the candidate's), because the latch's fight and the waiting leakage last as long as the stage takes to fire. Today's sizes give the measured charge back exactly. MRP at 1/2 um cuts the predicted fight at tt from 99.6 to 58.1 fC a stage and the ring current from 1.803 to 1.692 uA, and MRN at 0.5/0.7 um raises the fight to 105.0 fC and the current to 1.830 uA (tests/current.test). The charge run on those two resized netlists, at their predicted 1 MHz currents, gave 327.0 and 358.6 fC a stage against 331.2 and 367.7 fC predicted (+1.3 and +2.5 %). Part by part the scaling is rougher: M2 during the recharge came to 31.6 fC against 35.1 fC predicted with MRP at 1/2 um, and 70.9 fC against the 79.6 fC held with MRN at 0.5/0.7 um, where Q sits higher under the weaker MRN. MRP against M1 barely moved in either run (2.26 and 2.92 fC against 2.46 fC today), while the scaling raises it to 5.58 and 4.04 fC. The likely cause is that most of it flows while the input edge is still turning MRP on, but that was not measured.

### Where the error comes from

The prediction runs low at every corner. A ring of the drawn stages (the netlist with the layout's diffusions and Cedryn's wiring estimate) was run outside the suite through `ring::run` of benches/ring.tcl (now `cedryn::ring::run` in cedryn/ring.tcl) on benches/ring.sp, at the predicted 1 MHz control current of each corner. Its period came out 5.1, 3.4 and 6.4 % short of 1 us at tt, ss and ff, and it drew 1.886, 1.536 and 3.519 uA. With its VDD charge taken over a 1 us period, the static part held, that is 1.807, 1.501 and 3.330 uA, so the prediction comes within 0.2, 0.05 and 1.0 % of the ring it models. Over a 1 us period the signed-off ring takes 5 to 12 % more from VDD than the drawn ring: 1.576 against 1.466 uA at tt, 1.115 against 0.997 uA at ss and 3.253 against 3.108 uA at ff. In the extracted ring of the current bench's deck, from the last sign-off run on main, each reset NMOS gate node carries 3.8 fF of wiring, each inner node of the NOR stacks and each sink node 0.9 fF, and OUT and OUTB of the stages 14.8 to 21.0 fF against the estimate's 16 and 14.4 fF. Cedryn's wiring estimate holds none of the first three. Together that is about 16 fF a stage, or 0.06 uA at tt, about half of the gap there. Where the rest sits was not traced. Adding the estimate on those nodes would change the drawn stage and with it every tail table of the fits, so it is left for a change of the wiring estimate.

## How a candidate is judged

A candidate is the netlist's stage fit at each corner, moved by what the device tables (`cedryn fit --devices`, design/fit/devices) give between the candidate's devices and the netlist's. Today's sizes therefore give the stage fit back unchanged, and only the differences rest on the tables. The tables hold nfet_01v8_lvt and pfet_01v8_lvt at W of 0.42 and 2 um and L of 0.35 to 8 um, and the node capacitances of today's stage assembled from them agree with the direct stage fit within 0.31 % at every corner (tests/devices.test).

- Vth,p and Vth,n move by the difference of the tables' gate voltage at each current, and kp of M2 by the ratio of the tables' kp. A device that can't carry the top currents of the fit has its table cut there.
- The QB charge, Cg2 and Cg1 move by the difference of the assembled node charges, which holds the MIM load as well.
- The leakage onto QB (MRP at 0.45 V less M1) and into Q (M2 at VDD) moves by the difference of the tables' off currents.
- Qin scales with the width of MRP and MEN, whose gates couple the input edge onto QB.
- The sink's copy of the diode current moves by the ratio of MCS's current to the diode's at the diode's gate voltage.
- The tail's share that follows Q's rise scales as t_sat does, and the share of the latch alone (fitted per corner) scales as the latch devices' L over W.
- The area is the bounding box from layout/stage_plan.tcl and layout/ring_plan.tcl, run without Magic (`cedryn::area`). A size that the scripts can't place is an error, never a number.
- The MRN and MRP margins are read from design/reset_map.tcl at the candidate's main size, interpolated in M2 W between the map's points of the candidate's M2 L and M1. The map holds M2 at 1/2, 1/4, 2/4, 2/8, 2.5/3 and 3/4 um, each with M1 at 0.5/0.5 and 1/1 um, and M2 at 4/4 um with M1 at 0.5/0.5 um. Any other main size is refused until the map covers it. The map finds MRP's boundary in L at W = 0.42 um, or in W at L = 2 um where 0.42/2 um fails, and a candidate's MRP of another W or L is judged by its W/L alone, which no run has checked yet.
- The supply change is taken at the current that gives 1 MHz at 1.0 V, as the supply bench takes it. At a supply other than the corner's own, t_lin and t_sat move as the drawn stage's time to Q does between the two supplies, and the tail is read at that supply. Qin alone gave the wrong sense at ss (2.94 % against 5.59 %), because from 0.9 to 1.0 V the sink's headroom shortens the time to Q by more than Qin lengthens it.
- The tempco is taken at tt at the 1 MHz current, from the candidate fits at -40, 0, 27, 60 and 85 C.
- The ring current is taken at the corner's 1 MHz current. QB's charge over its whole drop is the candidate fit's, and every other switching node's charge comes from the device tables: each gate by its type's latch-input table, each drain and source by the off table and the drawn junction, the wiring estimate, and the drain's half of M2's channel on Q, read as M2's gate charge from full drive down to its threshold. From the tables Q takes 26.49 fC at tt, against 26.51 fC that M2 carries into Q in a chain run (tests/current.test).
- The static current is the held stage's measured current moved by the difference of the tables' off currents, with a stack's upper devices cut by a decade for each subthreshold swing of gate voltage below their source. The latch's extra leakage while a stage waits to fire is taken over one stage delay, an eighth of the period, in each half. At ff the tables give the latch 408.4 nA while half A waits and 78.46 nA once it has fired, against 358.5 and 78.46 nA in operating points of the latch alone.
- The buffer's gates, its outputs and the divider's 5 fF on each output take their C V once a period, and each output leaks through its off side half the time. The bias diode carries the control current alone, its leakage included, so it adds nothing past it.

A margin is the distance from the figure to the bound in the row's own unit: points of a percentage, times of a ratio, um2 of area. The least margin over the corners binds each row.

## Limits of the prediction

- Only the scaled terms rest on the device tables, and the tables read 2 to 22 % off between the kit's bins for small parts of a node, in direct runs at tt made outside the suite when the tables were built. The scaling of the tail and of Qin is an estimate of the sense and size, and no candidate other than today's has been signed off against it yet.
- Off the grid, a sink shorter than about 1.07 um and a stage without CL still can't be placed, and their area fails. Every candidate of the grid places (Layout sweep).
- The area does not grow steadily with size, because the channel's track count follows where the stubs fall. M2 at 2/6 um gives 427.3 um2 against 449.5 um2 at 2/4 um.
- The fight's parts scale by the tables' kp, which has held the whole stage charge within 2.5 % for MRP at 1/2 um and MRN at 0.5/0.7 um (tests/current.test), but a single part by up to a factor of 2.5. No candidate other than today's has been compared with an extracted ring.
- The fight's rest is held at today's sizes. At ff it is 0.414 uA of the 3.296 uA, so a candidate with other latch devices is judged there with today's latch fight.
- The charge run's currents start at 247 nA at ss and sf on the mended stage, so a candidate whose QB slope puts it below that at ss is refused, never extrapolated.
- The supply row is predicted at the 1 MHz current alone, while its figure is the worst of the sweeps at Ictrl,min, the 1 MHz current and Ictrl,max. On the mended stage at ss the sweep at Ictrl,max gives 7.86 %, 3.67 points above the prediction of 4.19 %. The guard does not cover that sweep, so `cedryn size` can choose a stage that misses the row at Ictrl,max.
- The ring current runs 5 to 7 % low against the extracted ring, from wiring that the estimate does not hold (Where the error comes from). A candidate's predicted current should be read with that margin.
- One `cedryn rows` of every row took 0.3 CPU s for today's stage before the ring current. The ring current at its three corners took 0.26 s more, timed alone with `clock clicks` on a shared machine.

## Layout sweep

Every size that `cedryn size` may choose must be one that the layout scripts can draw. The stage is placed in three groups (half A, half B and the latch), each an n row under a p row, with a channel of met1 tracks between the rows and met2 stubs from the device terminals to the tracks. Where a p-side stub and an n-side stub of two nets lie closer than a pitch (0.5 um), the p-side net must take the higher track. The ring continues IN, INB, OUT and OUTB of stage 1 on their own levels beside the output buffer.

### What stopped the scripts

On main at 9d243a0, 2040 of the 3840 candidates of the grid could not be placed in dry mode, 504 in the ring and 1536 in the stage's channel.

- M2 at L = 2 um (1/2 um) and MCS at 3/5 um with M2 at 2.5/3 um stopped the ring (`levels: OUTB and o4 share a level`). The stage's channel put OUTB on the track of INB, which is legal inside the stage because their spans lie apart. Beside stage 1, however, both run the whole width of the buffer's channel.
- MRP at 0.42/3 and 0.42/4 um, MCS at 2/3 um and the latch NMOS at 0.42/0.5 um stopped the stage's channel (`vertical constraints form a cycle`). Each changes the width of one row of a group and not of the other, so the stubs of the two rows move against each other. At MRP 0.42/3 um, for example, IN had to lie above q_a, q_a above rn_a, and rn_a above IN in half A.
- The NOR3 PMOS at 2/0.35 um already drew and signed off on main at 9d243a0 (449.49 um2). The cycle recorded for it in the stage datasheet (Sizing, Supply sensitivity) came from an earlier layout, with other latch sizes.

### What was changed

- IN, INB, OUT and OUTB never share a track of the stage's channel. Where they did, the stage grows by one track (0.5 um of height).
- The p row of each group slides along its n row, in steps of 0.05 um, to the first offset whose stubs leave the group's channel free of cycles. The offsets inside the narrower row's slack are tried first, so a group widens only when none of them will do. In the grid the offsets run from 0 to 0.80 um, and 128 candidates widen each half: by 0.5 um with MRP 0.42/4, M1 1/1, MCS 2/4 and M2 at L = 4 um, and by 0.1 um with MRP 0.42/4, M1 0.5/0.5, MCS 2/4 and M2 2.5/3.
- Sliding rows showed two faults, both mended. The n-wells of two neighbouring p rows can come closer than nwell.2a, so one well now spans the gap. Two stubs of one net can land on one track closer than via.2 allows, so they now share one cut area, which Magic fills with legal cuts.

Today's stage draws exactly as before. Its GDS and the ring's are identical to those of main at 9d243a0 (strmxor), and its area is 449.49 um2 in dry mode and after sign-off.

### How it was run

Each candidate of tests/cases/layout_sweep.tcl ran on its own copy of the layout branch, in a folder outside the repository, two at a time:

    git archive COMMIT | tar -x -C FOLDER
    cd FOLDER
    tclsh tools/resize_stage.tcl CANDIDATE
    make views
    signoff run signoff/thyristor_ring.toml --only drc,lvs,pex -j 2

tools/resize_stage.tcl rewrites only the w= and l= values of the named instances and prints the stage's area from `cedryn::area::stage` (dry mode). The signed-off area is thyristor_stage.area_um2 from the run's figures line. Sizes are W/L in um, and "today" is the stage of cells/thyristor_stage.spice. The latch is given as NOR PMOS + NOR NMOS, for all five of each.

| candidate | sizes | DRC | LVS | extraction | signed-off area (um2) | dry-mode area (um2) | commit |
|---|---|---|---|---|---|---|---|
| min | M2 1/2, M1 0.5/0.5, CL 2, MRP 0.42/2, MRN 0.42/0.35, MCS 2/4, latch 1/0.35 + 0.42/0.35 | PASS, 2 of 2 | PASS, 2 of 2 | PASS, 2 of 2 | 377.83 | 377.83 | 27fc772 |
| max | M2 2/8, M1 1/1, CL 5, MRP 1/2, MRN 0.5/0.35, MCS 3/5, latch 2/0.35 + 0.42/0.35 | PASS, 2 of 2 | PASS, 2 of 2 | PASS, 2 of 2 | 514.47 | 514.47 | 27fc772 |
| m2_1x2 | today, M2 1/2 | PASS, 2 of 2 | PASS, 2 of 2 | PASS, 2 of 2 | 395.74 | 395.74 | 27fc772 |
| latch_2x035 | today, latch 2/0.35 + 0.42/0.35 | PASS, 2 of 2 | PASS, 2 of 2 | PASS, 2 of 2 | 449.49 | 449.49 | 27fc772 |
| mcs_3x5_m2_2p5x3 | today, MCS 3/5, M2 2.5/3 | PASS, 2 of 2 | PASS, 2 of 2 | PASS, 2 of 2 | 493.49 | 493.49 | 27fc772 |
| mrp_042x4_latch_n_042x05 | today, MRP 0.42/4, latch 1.5/0.35 + 0.42/0.5 | PASS, 2 of 2 | PASS, 2 of 2 | PASS, 2 of 2 | 416.45 | 416.45 | 27fc772 |
| mrp_1x2_m1_1x1_cl5 | today, MRP 1/2, M1 1/1, CL 5 | PASS, 2 of 2 | PASS, 2 of 2 | PASS, 2 of 2 | 443.62 | 443.62 | 27fc772 |
| m2_3x4_cl2_mrn_042 | today, M2 3/4, CL 2, MRN 0.42/0.35 | PASS, 2 of 2 | PASS, 2 of 2 | PASS, 2 of 2 | 485.32 | 485.32 | 27fc772 |
| m2_2x8_mcs_3x5_latch_2x035 | today, M2 2/8, MCS 3/5, latch 2/0.35 + 0.42/0.35 | PASS, 2 of 2 | PASS, 2 of 2 | PASS, 2 of 2 | 514.47 | 514.47 | 27fc772 |

Each check covers both cells, the stage and the ring. The dry-mode area equals the signed-off area to the hundredth of a um2 for all nine, and tests/layout_grid.test holds them against each other.

The nine ran first at 5efccf3 with the same results. Beyond them, the same steps ran at 5efccf3, whose placement and drawing are those of 27fc772, with the w= and l= values of each candidate written in the same way. They covered one candidate of each set of row offsets and n-well spans that the grid produces (17), 30 candidates that hold every pair of values of two roles, and a random sample of 150 further candidates. All 197 passed DRC, LVS and extraction, with the dry-mode area equal to the signed-off area.

### A stacked reset NMOS

The reset NMOS of each half may be drawn as two devices in series, so that a fault can make it weaker than one device allows, because the kit's models end near L = 20 um. The second device is XMRNSA (XMRNSB in half B), with its drain on an inner net, its gate on rn_a and its source on VSS, and XMRNA then runs from q_a to the inner net. The stage script places the partner beside its reset NMOS, on the VSS side in the n row. The inner net has no terminal but these two, so it is bridged in met1 between their stripes and takes no track. A stage without a partner is placed as before, and a device that the placement does not list still fails.

tests/cases/stage_stacked_mrn.spice is today's stage with each reset NMOS as 0.42/20 um in series with 0.42/20 um. On a copy of bae6ad9 with it as cells/thyristor_stage.spice, `make views` and `signoff run signoff/thyristor_ring.toml --only drc,lvs,pex -j 2` gave the following.

| cell | DRC | LVS | extraction | signed-off area (um2) |
|---|---|---|---|---|
| thyristor_stage | no violation | 30 devices and 8 ports match | 176.8 fF of wiring | 1362.19 |
| thyristor_ring | no violation | 125 devices and 6 ports match | 721.1 fF of wiring | 5797.51 |
| thyristor_stage_min | no violation | 28 devices and 8 ports match | 74.56 fF of wiring | 377.83 |
| thyristor_stage_max | no violation | 28 devices and 8 ports match | 103.9 fF of wiring | 514.47 |

The dry-mode area of the stacked stage is 1362.19 um2 (117.99 x 11.545 um), the same as the signed-off area. On bae6ad9 itself, today's four cells drew GDS identical to those of main at ff7dcba (an XOR of every layer with the klayout module, and strmxor), and the stage's area stayed 449.49 um2.

### Limits

- tests/layout_grid.test places all 3840 candidates in dry mode, stage and ring, in about 20 s. Magic and `signoff` ran on the candidates above only.
- Off the grid, a sink (MCS) shorter than about 1.07 um brings its gate stub within a pitch of the load capacitor's riser, and the stage can't be placed. A stage without CL can't be placed either.

The grid's least and largest candidates are also library cells, thyristor_stage_min and thyristor_stage_max, whose netlists `cedryn size` writes, so every sign-off run draws them and runs DRC, LVS and extraction on them. On main after the layout branch merged, `signoff run signoff/thyristor_ring.toml --only drc,lvs,pex` passed all four cells, with 377.83 um2 for the least and 514.47 um2 for the largest, the same as the sweep.

## Choosing sizes

`cedryn size` searches the grid written in cedryn/size.tcl and picks the candidate with the least of its objective: the stage area (`--objective area`, the default), the ring current at ff (`current`) or the predicted tempco at tt (`tempco`). Both halves take one size, and the five NOR PMOS and the five NOR NMOS take one size each. MEN and the local inverter keep the netlist's sizes.

| role | values, W/L in um |
|---|---|
| M2 | 1/2, 1/4, 2/4, 2/8, 2.5/3, 3/4 |
| M1 | 0.5/0.5, 1/1 |
| CL, MIM square | 2/2, 3/3, 3.7/3.7, 5/5 |
| MRP | 0.42/2, 0.63/2, 1/2, 0.42/3, 0.42/4 |
| MRN | 0.42/0.35, 0.5/0.35 |
| MCS | 2/4, 3/5 |
| latch PMOS and NMOS | 1/0.35 with 0.42/0.35, 1.5/0.35 with 0.42/0.35, 2/0.35 with 0.42/0.35, 1.5/0.35 with 0.42/0.5 |

That is 3840 candidates. MRP widens at L = 2 um and lengthens only at W = 0.42 um, and no PMOS sits at W = 0.55 um, which the kit refuses at ff (DR16). CL has no empty value: `--apply` rewrites only sizes, and the stage without a load missed the supply row by a wide margin in the feasibility runs.

A candidate passes when every figure of `cedryn rows` meets its design target at every corner, and when its margin to the row's limit is larger than the error of the accuracy table above for that row and corner, taken as a share of the figure or in points as the table gives it. The MRP margin has no signed-off figure and so no measured error, and its design target of 1.5 stands alone. The stretch tempco row has no target and refuses nothing. A candidate that the reset map, the device tables or the layout scripts can't judge is refused as unjudged, never passed. The netlist's own stage is judged first, outside that rule, so a missing or garbled input stops the search with its own message.

The search makes no ngspice run. It judges the cheap rows first on every candidate (the reset margins, the leakage and the area), then the objective's own rows on those left, and then the remaining corners, ss first, where the guard refuses most, in the order of the objective until two candidates pass, the chosen one and the runner-up, so the result is the same as judging every candidate in full. During a search the device tables, the fits and the netlist's own node charges are read once and kept. `cedryn size` writes design/size.tcl and the section below, rewrites cells/thyristor_stage_min.spice and cells/thyristor_stage_max.spice (the least and the largest value of every role, by gate area, with the netlist's other sizes), and with `--apply` writes the chosen W and L into cells/thyristor_stage.spice and nothing else.

## Proof by sign-off

Each objective's choice was applied to a clone of main at ff7dcba with `bin/cedryn size --objective OBJECTIVE --apply`, the tt fit made again with `bin/cedryn fit tt` (the model bench predicts from it), the reset_undersized patch rewritten for the clone's stage, and then `make views` and `signoff run signoff/thyristor_ring.toml`. The clones shared the machine with each other and with a reset map. The predicted figures are the search's own, from design/size.tcl of each clone. The tables below take the accuracy table's form, so `cedryn size` reads their errors as well (How a candidate is judged, below).

### Objective area

The search chose M2 1/4, M1 1/1, CL 2/2, MRP 0.42/2, MRN 0.42/0.35, MCS 2/4 and the latch at 1/0.35 with 0.42/0.35, for 406.79 um2 against today's 449.49 um2. The sign-off run missed supply_sensitivity at ss, 10.52 % against at most 10 %, and ended SIGNOFF FAIL. Every other binding row was met: model_error 5.77 % at tt, reset_yield 1.0 at ss, skew_reset 1 at sf and fs, and both faults were caught. The stage is therefore not applied to the project.

| row | corner | predicted | signed off | error | design target for the error |
|---|---|---|---|---|---|
| tuning_ratio | tt | 43.2 | 37.19 | +16.1 % | |
| tuning_ratio | ss | 61.27 | 39.66 | +54.5 % | |
| tuning_ratio | ff | 30.08 | 24.85 | +21.0 % | |
| supply_sensitivity | tt | 2.385 % | 2.592 % | -0.21 points | |
| supply_sensitivity | ss | 6.423 % | 10.52 % | -4.09 points | |
| supply_sensitivity | ff | 0.9438 % | 0.27 % | +0.67 points | |
| ring_current | tt | 1.07 uA | 1.152 uA | -7.2 % | |
| ring_current | ss | 0.8752 uA | 1.002 uA | -12.6 % | |
| ring_current | ff | 2.243 uA | 2.243 uA | +0.0 % | |
| stage_area |  | 406.8 um2 | 406.8 um2 | -0.0 % | |
| delay_tempco | tt | 1691 ppm/C | 1964 ppm/C | -13.9 % | |

The model let the miss through because the guard took its errors from today's stage alone, 0.89 points for the supply row at ss, while this stage with a 2/2 um load came out 4.09 points above its prediction. The tuning ratio came out 16 to 55 % below the prediction, against 2 to 7 % for today's stage, and the ring current at ss 12.6 % above it. Both grow as the load on QB shrinks and the share of the delay that the model moves by the tables grows. The change made is to the guard: every table in this note under the accuracy table's header now counts, and a candidate's margin must exceed the largest error that any signed-off stage showed for that row and corner. The model itself was not changed.

### Objective current

The search chose M2 1/4, M1 0.5/0.5, CL 2/2, MRP 0.63/2, MRN 0.5/0.35, MCS 2/4 and the latch at 1/0.35 with 0.42/0.35, for a predicted ring current of 2.18 uA at ff against today's 3.30 uA. Its sign-off run passed every row, SIGNOFF PASS with spec 8 of 8 and both faults caught: the ring current is 2.14 uA at ff against today's 3.47 uA, model_error 8.17 % at tt, reset_yield 1.0 at ss, and the stage takes 413.66 um2.

| row | corner | predicted | signed off | error | design target for the error |
|---|---|---|---|---|---|
| tuning_ratio | tt | 44.45 | 39.36 | +12.9 % | |
| tuning_ratio | ss | 62.34 | 42.92 | +45.3 % | |
| tuning_ratio | ff | 32.55 | 27.58 | +18.0 % | |
| supply_sensitivity | tt | 2.062 % | 0.701 % | +1.36 points | |
| supply_sensitivity | ss | 6.15 % | 7.807 % | -1.66 points | |
| supply_sensitivity | ff | 0.3448 % | 2.759 % | -2.41 points | |
| ring_current | tt | 1.026 uA | 1.087 uA | -5.6 % | |
| ring_current | ss | 0.8404 uA | 0.9447 uA | -11.0 % | |
| ring_current | ff | 2.184 uA | 2.141 uA | +2.0 % | |
| stage_area |  | 413.7 um2 | 413.7 um2 | -0.0 % | |
| delay_tempco | tt | 1698 ppm/C | 1924 ppm/C | -11.8 % | |

### Objective area, second attempt

With the guard widened by the first attempt's errors, the search chose the same stage with CL at 3/3 um, again 406.79 um2, on a clone of main at ca7657d with the ring bench's longer rerun of a slow ring. Its sign-off run missed supply_sensitivity at ss again, 10.29 % against at most 10 %, and ended SIGNOFF FAIL, with every other binding row met (model_error 3.16 % at tt, reset_yield 1.0, skew_reset 1 at sf and fs, both faults caught). It is not applied either.

| row | corner | predicted | signed off | error | design target for the error |
|---|---|---|---|---|---|
| tuning_ratio | tt | 44.93 | 41.62 | +8.0 % | |
| tuning_ratio | ss | 65.43 | 47.72 | +37.1 % | |
| tuning_ratio | ff | 30.16 | 26.47 | +13.9 % | |
| supply_sensitivity | tt | 1.793 % | 2.529 % | -0.74 points | |
| supply_sensitivity | ss | 5.883 % | 10.29 % | -4.41 points | |
| supply_sensitivity | ff | 0.1174 % | 0.3367 % | -0.22 points | |
| ring_current | tt | 1.252 uA | 1.343 uA | -6.8 % | |
| ring_current | ss | 1.095 uA | 1.233 uA | -11.2 % | |
| ring_current | ff | 2.382 uA | 2.441 uA | -2.4 % | |
| stage_area |  | 406.8 um2 | 406.8 um2 | -0.0 % | |
| delay_tempco | tt | 1670 ppm/C | 1933 ppm/C | -13.6 % | |

The supply row at ss came out 4.41 points above its prediction, against 4.09 points with the 2/2 um load, so a larger load barely closed the gap. The model's supply figure at ss moves from the drawn stage's tail fit by the tables, and it was fitted on today's stage only. Judged with the errors of both attempts, a candidate now needs a predicted change at ss under 5.59 %.

### Objective area, third attempt

With the errors of both earlier attempts in the guard, the search chose M2 2/4, M1 0.5/0.5, CL 3.7/3.7, MRP 0.63/2, MRN 0.42/0.35, MCS 2/4 and the latch at 1.5/0.35 with 0.42/0.5, for 439.94 um2 against today's 449.49 um2. It keeps today's main devices and load, widens MRP, which brings the MRP margin at sf from 1.22 to 1.82 over the 1.5 target, and narrows MRN, whose margin stays 15.4 or more. On a clone of main at 67326dd its sign-off run passed every row, SIGNOFF PASS with spec 8 of 8 and both faults caught (model_error 2.90 % at tt, reset_yield 1.0 at ss, skew_reset 1 at sf and fs, the reset_undersized patch at 0.52 of the boundary). Its errors lie within those of today's stage.

| row | corner | predicted | signed off | error | design target for the error |
|---|---|---|---|---|---|
| tuning_ratio | tt | 48.22 | 47.53 | +1.4 % | |
| tuning_ratio | ss | 66.06 | 63 | +4.9 % | |
| tuning_ratio | ff | 30.46 | 28.89 | +5.4 % | |
| supply_sensitivity | tt | 0.7457 % | 0.4135 % | +0.33 points | |
| supply_sensitivity | ss | 4.808 % | 4.918 % | -0.11 points | |
| supply_sensitivity | ff | 0.8383 % | 1.377 % | -0.54 points | |
| ring_current | tt | 1.741 uA | 1.834 uA | -5.1 % | |
| ring_current | ss | 1.467 uA | 1.569 uA | -6.5 % | |
| ring_current | ff | 3.205 uA | 3.31 uA | -3.2 % | |
| stage_area |  | 439.9 um2 | 439.9 um2 | +0.0 % | |
| delay_tempco | tt | 1925 ppm/C | 2032 ppm/C | -5.2 % | |

It is now the project's stage. `bin/cedryn size --objective area --apply` wrote its sizes into cells/thyristor_stage.spice on branch area; the nine fits (`bin/cedryn fit CORNER`), the device tables (`bin/cedryn fit --devices CORNER`, now with MRP's grid widths of 0.63 and 1 um) and the reset map (`bin/cedryn resetmap --workers 5`, 1074 runs in 2748 s of wall time, then `--check` and `--note`) were made again for it, and tools/fault_patch.tcl rewrote the reset_undersized patch. `signoff run signoff/thyristor_ring.toml` on branch area at 57457ff, with the lock compared, ended SIGNOFF PASS with the same figures as the clone (its accuracy table is the first of this note), and the reset_undersized fault, at 0.53 of the hang boundary at ss, was caught.

### Objective tempco

The first attempt chose M2 2/8, M1 1/1, CL 3.7/3.7, MRP 1/2, MRN 0.5/0.35, MCS 2/4 and the latch at 2/0.35 with 0.42/0.35 (473.46 um2), with a predicted tempco of 1156 ppm/C. On a clone of main at ff7dcba its sign-off run gave 644.62 ppm/C at tt, under the stretch limit of 1000 ppm/C, but the current and supply benches found no valid ring at ss: their first search point, 300 nA, gave a stage slower than the benches' expected delay, and the run ended with six of seven rising edges. The ring runs now make such a run once more, long enough for the period it showed (cedryn/ring.tcl, tests/ring.test). The current bench's log gave 4.89 uA at ff and 2.55 uA at tt for this stage, and the row was void at ss.

| row | corner | predicted | signed off | error | design target for the error |
|---|---|---|---|---|---|
| tuning_ratio | tt | 48.74 | 43.88 | +11.1 % | |
| tuning_ratio | ss | 72.56 | 55.55 | +30.6 % | |
| tuning_ratio | ff | 32.09 | 27.93 | +14.9 % | |
| supply_sensitivity | tt | 0.5376 % | no sign-off figure | | |
| supply_sensitivity | ss | 6.162 % | no sign-off figure | | |
| supply_sensitivity | ff | 2.755 % | no sign-off figure | | |
| ring_current | tt | 2.232 uA | no sign-off figure | | |
| ring_current | ss | 1.828 uA | no sign-off figure | | |
| ring_current | ff | 3.956 uA | no sign-off figure | | |
| stage_area |  | 473.5 um2 | 473.5 um2 | +0.0 % | |
| delay_tempco | tt | 1156 ppm/C | 644.6 ppm/C | +79.3 % | |

The second attempt, with the widened guard, chose the same stage with CL at 3/3 um. On a clone of main at ca7657d it gave 576.65 ppm/C at tt, and every row but one was met: supply_sensitivity at ss was 10.85 % against at most 10 %, so the run ended SIGNOFF FAIL. The ring current at ff was 4.72 uA, inside the 5 uA limit but over the 4 uA design target, 19 % above its prediction.

| row | corner | predicted | signed off | error | design target for the error |
|---|---|---|---|---|---|
| tuning_ratio | tt | 48.11 | 42.23 | +13.9 % | |
| tuning_ratio | ss | 71.09 | 52.39 | +35.7 % | |
| tuning_ratio | ff | 31.85 | 27.3 | +16.7 % | |
| supply_sensitivity | tt | 0.3437 % | 1.776 % | -1.43 points | |
| supply_sensitivity | ss | 5.705 % | 10.85 % | -5.14 points | |
| supply_sensitivity | ff | 2.162 % | 2.254 % | -0.09 points | |
| ring_current | tt | 2.062 uA | 2.382 uA | -13.4 % | |
| ring_current | ss | 1.643 uA | 2.028 uA | -18.9 % | |
| ring_current | ff | 3.815 uA | 4.715 uA | -19.1 % | |
| stage_area |  | 473.5 um2 | 473.5 um2 | +0.0 % | |
| delay_tempco | tt | 1188 ppm/C | 576.6 ppm/C | +105.9 % | |

Both stages meet the stretch row on the extracted ring, while the model predicted 1156 and 1188 ppm/C, about twice the signed-off figures. The long M2 at 2/8 um raises its current density at the criterion and the 2/0.35 um latch PMOS shortens the tail, but which of them lowers the slope was not separated. The predicted tempco errs by a factor of 2 on these stages and by 10 % on today's, so the tempco objective orders candidates by a figure that is known to be off. The project's own stage still reads 2189 ppm/C, and the row stays in signoff/pending until a stage that meets every binding row is applied.

The third attempt, after the first two area attempts and the second tempco attempt widened the guard, chose M2 2/8, M1 0.5/0.5, CL 3.7/3.7, MRP 1/2, MRN 0.5/0.35, MCS 3/5 and the latch at 1/0.35 with 0.42/0.35 (514.47 um2, the largest cell of the grid by area as well), with a predicted tempco of 1338 ppm/C. Against the second attempt it moves the other two levers of the Temperature section: the sink mirror MCS at 3/5 um, whose copy ratio against the 2/4 um bias diode moves with temperature, and the latch PMOS back at 1/0.35 um, which lengthens the tail. On a clone of main at 3b9b90a its sign-off run gave 904.55 ppm/C at tt, under the stretch limit of 1000 ppm/C, and model_error 13.18 % at tt. It missed supply_sensitivity at ss, 10.94 % against at most 10 %, and the reset_undersized fault was not caught, so the run ended SIGNOFF FAIL. The patch's 0.42/20 um device had 1.07 of the hang boundary at ss for M2 2/8 um (W/L 0.0197), so the half still reset; the patch writer then had no bound on that share, and tools/fault_patch.tcl now refuses a device above 0.6 of the boundary.



| row | corner | predicted | signed off | error | design target for the error |
|---|---|---|---|---|---|
| tuning_ratio | tt | 46.9 | 40 | +17.2 % | |
| tuning_ratio | ss | 67.73 | 48.67 | +39.2 % | |
| tuning_ratio | ff | 30.94 | 25.55 | +21.1 % | |
| supply_sensitivity | tt | 0.2395 % | 0.6615 % | -0.42 points | |
| supply_sensitivity | ss | 4.857 % | 10.94 % | -6.08 points | |
| supply_sensitivity | ff | 2.143 % | 1.957 % | +0.19 points | |
| ring_current | tt | 2.039 uA | 2.232 uA | -8.7 % | |
| ring_current | ss | 1.622 uA | 1.89 uA | -14.2 % | |
| ring_current | ff | 3.596 uA | 4.108 uA | -12.5 % | |
| stage_area |  | 514.5 um2 | 514.5 um2 | +0.0 % | |
| delay_tempco | tt | 1338 ppm/C | 904.5 ppm/C | +47.9 % | |

The model let the supply miss through by 0.003 points: the candidate's predicted change at ss was 4.857 %, a margin of 5.143 points against the guard's 5.14 points from the second attempt, and it came out 6.08 points higher. The change made is again to the guard, which now holds 6.08 points for the supply row at ss. With it, every M2 2/8 candidate and every other candidate whose predicted change at ss is 3.92 % or more is refused; the applied stage, whose own fit predicts 3.85 %, still passes, and `cedryn size --objective area` chooses it again. The supply model at ss was not changed: it errs by 5.1 and 6.1 points on the M2 2/8 um stages, by 4.1 and 4.4 points on the two area attempts with M2 1/4 um (1.7 on the current choice, also M2 1/4 um) and by up to 1.1 points on the two M2 2/4 um stages, so the error follows M2, which the guard does not separate.

Three attempts met the stretch row on the extracted ring, at 644.6, 576.6 and 904.5 ppm/C, and none met every binding row with the tempco under 1000 ppm/C: the first had no supply or current figure at ss, the second and third missed the supply row at ss. The best figure on a stage that met every other row it was judged on is the second attempt's 576.6 ppm/C, on a copy. The project's stage reads 2032 ppm/C, and stretch:delay_tempco stays in signoff/pending with that figure and this analysis: the levers that lower the slope (the long M2 at 2/8 um first of all) raise the supply change at ss past its limit, and the model predicts neither figure well enough on those stages to find a stage between them.

### The reset_undersized fault on the chosen stages

Each clone's reset_undersized patch was rewritten for its stage, with both reset NMOS at 0.42/20 um as in the project's patch. A weaker M2 moves the hang boundary down, so at ss that device is only 0.92 of the least W/L that resets with M2 1/4 and M1 1/1 um, 0.98 with M2 1/4 and M1 0.5/0.5 um, and 1.00 with M2 2/8 and M1 1/1 um, against about half for today's stage. Every sign-off run above up to the second tempco attempt still caught the fault, but these devices are not well past the boundary; the third tempco attempt, at 1.07, did not (above). The stage script now draws the reset NMOS as two devices in series (A stacked reset NMOS), so the patch for an applied stage with a weaker M2 can stack two 0.42/20 um devices, a W/L of 0.0105, about 0.46 of the boundary at M2 1/4 um. No such patch has been run under a sign-off yet.

<!-- written by cedryn size; run it again rather than editing this section -->
## The search

`cedryn size --objective area` judged 3840 candidates of the grid in cedryn/size.tcl and judged 414 of them in full, in 48.8 s of wall time. A candidate is refused when a figure misses its design target, or when its margin to the limit is no larger than the error that the accuracy table gives for that row and corner.

| | sizes |
|---|---|
| chosen | M2 1/4, M1 0.5/0.5, CL 5/5, MRP 0.63/2, MRN 0.42/0.35, MCS 3/5, latch 1/0.35 + 0.42/0.35 |
| runner-up | M2 1/4, M1 0.5/0.5, CL 5/5, MRP 0.63/2, MRN 0.5/0.35, MCS 3/5, latch 1/0.35 + 0.42/0.35 |

| row | corner | target | today's stage | chosen | runner-up |
|---|---|---|---|---|---|
| mrn_margin | ss | >= 1.5 x | 30.45 | 56.34 | 67.07 |
| mrn_margin | sf | >= 1.5 x | 61.33 | 106.5 | 126.8 |
| mrn_margin | fs | >= 1.5 x | 16.81 | 32.45 | 38.63 |
| mrp_margin | ss | >= 1.5 x | 2.144 | 2.523 | 2.523 |
| mrp_margin | sf | >= 1.5 x | 1.708 | 2.01 | 2.01 |
| mrp_margin | fs | >= 1.5 x | 4.991 | 6.065 | 6.065 |
| leakage_qb | ff | <= 10 % | 8.982 | 8.982 | 8.982 |
| leakage_q | ff | <= 10 % | 6.598 | 4.836 | 4.836 |
| stage_area | - | <= 540 um2 | 449.5 | 474.6 | 474.6 |
| tuning_ratio | ss | >= 22 x | 68.25 | 65.74 | 65.72 |
| tuning_ratio | tt | >= 22 x | 49.69 | 45.34 | 45.33 |
| tuning_ratio | ff | >= 22 x | 32.33 | 31.07 | 31.07 |
| supply_sensitivity | ss | <= 7 % | 4.187 | 3.864 | 3.872 |
| supply_sensitivity | tt | <= 7 % | 0.7054 | 0.1885 | 0.186 |
| supply_sensitivity | ff | <= 7 % | 1.962 | 1.501 | 1.494 |
| ring_current | ss | <= 4 uA | 1.733 | 1.543 | 1.543 |
| ring_current | tt | <= 4 uA | 1.99 | 1.675 | 1.673 |
| ring_current | ff | <= 4 uA | 3.659 | 2.868 | 2.863 |
| delay_tempco | tt | none | 1759 | 1567 | 1566 |

| corner | binding target of the chosen candidate | its margin |
|---|---|---|
| ss | supply_sensitivity | 44.8 % of the target |
| sf | mrp_margin | 34.0 % of the target |
| fs | mrp_margin | 304.4 % of the target |
| ff | leakage_qb | 10.2 % of the target |
| - | stage_area | 12.1 % of the target |
| tt | ring_current | 58.1 % of the target |

| refused by | corner | kind | candidates |
|---|---|---|---|
| mrp_margin | ss | target | 1984 |
| leakage_q | ff | target | 512 |
| supply_sensitivity | ss | guard | 412 |
| mrp_margin | sf | target | 320 |
| stage_area | - | target | 128 |

A refusal of kind unjudged is a candidate that the reset map, the device tables or the layout scripts can't judge yet.
<!-- end of the section written by cedryn size -->
