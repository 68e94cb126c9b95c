# Sizing

`cedryn rows` predicts every row of the specification for the stage's own sizes or for a sizes file, without a layout and without a run of the stage. The table below holds its figures for today's stage beside the signed-off figures at tt, ss and ff. The predicted figures are from `bin/cedryn rows` and from `cedryn::rows::delay` on the same candidate fits, on main at 25e3c9a. The signed-off figures are from `signoff run signoff/thyristor_ring.toml` on main at 1011d14 (tests/fixtures/signoff_figures.txt), except leakage, from `signoff sim signoff/thyristor_ring.toml leakage --corner ff` (tests/fixtures/leakage_ff.txt), and the MRN margin, from the reset bench in the datasheet (Reset margin). The stage's sizes and layout are the same in both.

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
| ring_current | tt, ss, ff | not predicted yet | 1.91, 1.62, 3.47 uA | | 15 % |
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

The delay stays within 5 % at every point, so the 10 % target is met at tt, ss and ff, and the supply change stays within 0.9 points, inside the 2-point target. The area is the signoff figure to the last digit. The ring current comes with the fight term of DR18, and `cedryn rows` prints it as not predicted yet. The MRP margin has no signed-off counterpart, and the next section compares it with the extracted ring. The delay's errors are with the delivered currents of each bench run, while the tuning ratio is predicted at the nominal 8 nA and 1 uA. The bench mirror delivers 8.56 nA at ff, and at the delivered currents the predicted ratio is 27.88 (+2.4 %), so most of the ff error on that row is the bench mirror's copy error, which Cedryn does not model. The MRN margin comes from the reset map, which runs on the schematic stage, and the reset bench on the extracted one, so sf, whose boundary lies at L = 21 to 24 um, reads 14 % high. The model_error row gives 2.63 % at tt with today's model (`signoff sim signoff/thyristor_ring.toml model --corner tt`, and the sign-off run of .ci/run at 25e3c9a), against 12.71 % before. The model_cg2_halved fault still turns it into 46.65 %.

## MRP under the period rule

MRP's boundary is the least W/L for which the ring's period at Ictrl,max stays within 2 % of the period of the same ring whose QB nodes are also tied to VDD by an ideal switch while the input is low (DR16). `cedryn resetmap` maps it on the ring built of the stage as drawn, with Cedryn's junction and wiring estimate, at M2 from 1/4 to 4/4 um (doc/reset_map.md, design/reset_map.tcl at a828e6e). Today's MRP of 0.42/2 um passes at every main size and corner, so every boundary was found by lengthening MRP at W = 0.42 um, and the search in W at L = 2 um was not needed.

| corner | boundary at M2 2/4 um | MRP margin | design target | today's drawn ring against its reference | today's extracted ring against its reference |
|---|---|---|---|---|---|
| ss | 0.42/3.05 um, W/L 0.138 | 1.53 | 1.5 | +0.41 % | +0.14 % (611.9 against 611.0 ns) |
| sf | 0.42/2.43 um, W/L 0.173 | 1.22 | 1.5 | +0.13 % | -0.13 % (600.3 against 601.1 ns) |
| fs | 0.42/7.10 um, W/L 0.059 | 3.55 | 1.5 | +0.76 % | +0.22 % (466.8 against 465.8 ns) |

The last column is a one-off second simulation made outside the suite, by a script not kept in the repository: the extracted ring of the sign-off run at d44c59c at 1 uA through the bench mirror, once as extracted and once with an ideal switch added across each of its eight MRPs, closed while the MRP's gate is below 15 % of VDD. Both rings of today's stage stay well inside the 2 % band at every corner, as the drawn ring predicts, and the extracted ring's period is 5 to 6 % longer than the drawn ring's at ss and sf. The map's ring check puts MRP just inside each boundary within the band and just outside it 29 to 61 % short. The sizing target of 1.5 is missed at sf (1.22), where the slow PMOS recharges QB slowest, and the own limit of 1 holds at every corner. `cedryn size` widens MRP at L = 2 um to reach the target.

## What moved the delay

The first model ran 3 to 13 % long at tt and 16 to 22 % long at ff. Two changes brought every point within 5 %.

- t_sat started eq. (2) of Properties and Design of CMOS Thyristor Delay Elements (Section II) from zero current in M2, where t_lin ends with M2 already carrying the criterion current. The rise of M2's current was then counted twice. t_sat now starts from the overdrive that carries that current, and it fell from 17.4 to 5.6 ns at tt and 1 uA and from 16.9 to 5.2 ns at ff. At ff, where Vth,p at the control current is lowest, the first model's t_sat was 5 to 6 times the extracted stage's own feedback time, so ff moved most.
- The latch term of under 1 ns is replaced by the tail from Q's mid-rail crossing to OUT, fitted on the drawn stage at 0.9 to 1.2 V and 5 nA to 1.5 uA. It is 4 to 95 ns and holds the supply dependence at ss.

## How a candidate is judged

A candidate is the netlist's stage fit at each corner, moved by what the device tables (`cedryn fit --devices`, design/fit/devices) give between the candidate's devices and the netlist's. Today's sizes therefore give the stage fit back unchanged, and only the differences rest on the tables. The tables hold nfet_01v8_lvt and pfet_01v8_lvt at W of 0.42 and 2 um and L of 0.35 to 8 um, and the node capacitances of today's stage assembled from them agree with the direct stage fit within 0.31 % at every corner (tests/devices.test).

- Vth,p and Vth,n move by the difference of the tables' gate voltage at each current, and kp of M2 by the ratio of the tables' kp. A device that can't carry the top currents of the fit has its table cut there.
- The QB charge, Cg2 and Cg1 move by the difference of the assembled node charges, which holds the MIM load as well.
- The leakage onto QB (MRP at 0.45 V less M1) and into Q (M2 at VDD) moves by the difference of the tables' off currents.
- Qin scales with the width of MRP and MEN, whose gates couple the input edge onto QB.
- The sink's copy of the diode current moves by the ratio of MCS's current to the diode's at the diode's gate voltage.
- The tail's share that follows Q's rise scales as t_sat does, and the share of the latch alone (fitted per corner) scales as the latch devices' L over W.
- The area is the bounding box from layout/stage_plan.tcl and layout/ring_plan.tcl, run without Magic (`cedryn::area`). A size that the scripts can't place is an error, never a number.
- The MRN and MRP margins are read from design/reset_map.tcl at the candidate's M2 width, between the map's main sizes (M2 1/4 to 4/4 um with M1 at 0.5/0.5 um). Any other main size is refused until the map covers it. The map finds MRP's boundary in L at W = 0.42 um, or in W at L = 2 um where 0.42/2 um fails, and a candidate's MRP of another W or L is judged by its W/L alone, which no run has checked yet.
- The supply change is taken at the current that gives 1 MHz at 1.0 V, as the supply bench takes it. At a supply other than the corner's own, t_lin and t_sat move as the drawn stage's time to Q does between the two supplies, and the tail is read at that supply. Qin alone gave the wrong sense at ss (2.94 % against 5.59 %), because from 0.9 to 1.0 V the sink's headroom shortens the time to Q by more than Qin lengthens it.
- The tempco is taken at tt at the 1 MHz current, from the candidate fits at -40, 0, 27, 60 and 85 C.

A margin is the distance from the figure to the bound in the row's own unit: points of a percentage, times of a ratio, um2 of area. The least margin over the corners binds each row.

## Limits of the prediction

- Only the scaled terms rest on the device tables, and the tables read 2 to 22 % off between the kit's bins for small parts of a node, in direct runs at tt made outside the suite when the tables were built. The scaling of the tail and of Qin is an estimate of the sense and size, and no candidate other than today's has been signed off against it yet.
- Scripts that can't draw a grid point make the area fail for it: M2 at L = 2 um (the ring's channel), MRP at 0.42/3 and 0.42/4 um, the latch NMOS at 0.42/0.5 um and MCS at 2/3 um (the stage's channel), and a stage without CL.
- The area does not grow steadily with size, because the channel's track count follows where the stubs fall. M2 at 2/6 um gives 427.3 um2 against 449.5 um2 at 2/4 um.
- One `cedryn rows` of every row took 0.3 CPU s for today's stage.
