# Simulation budget

Every ring bench sets its run lengths in periods of the ring, and this note gives what a period costs on the extracted ring, so that the length of each bench can be turned into CPU time. The times are ngspice's own transient analysis time (CPU seconds, one thread), which every run of benches/ring.sp prints with `rusage`. Reading the netlist and the models adds about 0.5 s a run.

## Cost of a period

The runs below are on the extracted ring at tt, 1.0 V and 27 C, with the stage as resized for the supply row. The tuning and current runs are from `signoff run signoff/thyristor_ring.toml` and the startup run from `signoff sim signoff/thyristor_ring.toml startup --corner tt,ss,ff`, on a machine with 8 cores while other runs shared it. The cost is the run's CPU time over its length in periods.

| run | control current | period | run length | CPU time | CPU per period |
|---|---|---|---|---|---|
| tuning, Ictrl,min | 8.19 nA | 20.87 us | 18.6 periods | 34.4 s | 1.85 s |
| startup, preset | 89.4 nA | 2.845 us | 13.3 periods | 18.6 s | 1.40 s |
| current, last step | 334.0 nA | 1.000 us | 12.7 periods | 16.0 s | 1.27 s |
| tuning, Ictrl,max | 996.0 nA | 0.442 us | 14.8 periods | 15.4 s | 1.04 s |

A period costs 1.0 to 1.9 CPU seconds over the whole range. The step cap sets most of it: a fiftieth of the expected delay gives about 400 steps a period, and the edges add the rest. At the bottom of the range the cap stops at 40 ns, and the slow edges of QB take more steps. With the first sizes the same runs cost 1.07 to 1.66 s a period.

## Bench lengths

Each run ramps the supply over two expected stage delays, releases RST two delays later, and then runs seven expected periods (three to settle, three to measure and one to spare), lengthened by 1.3 for a slow ring. The expected delay, 45 ns + 50 fC / Ictrl, lies above the extracted stage's delay at every corner but at ss near the 1 MHz current, so a run holds 8.8 to 36 real periods. The shortest runs are at ss: the supply run at 0.9 V and the 1 MHz current holds 8.8 periods and ends with two rising edges to spare, and the tuning runs hold 9.4 periods at 8 nA and 9.5 at 1 uA. The longest are at ff and 8 nA, where the expected delay is 4.0 times the real one. These counts are of the mended stage, from the supply and tuning benches of `signoff run signoff/thyristor_ring.toml` at 40d1c77. The bound of 45 ns + 40 fC / Ictrl, set for the stage before the mend, lies 17 % below the mended stage's delay at ss and 8 nA, and the first bound, 20 ns + 40 fC / Ictrl, fell below the real delay at ss above about 300 nA.

The CPU times below are the sums of the transient analysis times of every run of a corner. Tuning, current and supply are from `signoff run signoff/thyristor_ring.toml`, as are model and its fault run, from a later sign-off run, startup from `signoff sim signoff/thyristor_ring.toml startup --corner tt,ss,ff` and `signoff sim signoff/thyristor_ring.toml tuning startup --corner sf,fs`, and reset from `signoff sim signoff/thyristor_ring.toml parts reset leakage headroom --corner tt,ss,ff,sf,fs`.

| bench | runs a corner | corners | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| tuning | 2 | tt, ss, ff | 49.8 s | 34.7 s | 86.9 s | | |
| current | 3 search steps | tt, ss, ff | 50.9 s | 36.7 s | 68.8 s | | |
| supply | 3 search steps and 11 runs over three currents | tt, ss, ff | 553.1 s | 560.2 s | 650.0 s | | |
| model | 5 | tt | 121.2 s | | | | |
| model under the model_cg2_halved fault | 5 | tt | 111.1 s | | | | |
| yield, 50 mismatch samples | 2 a sample | ss | | 908.1 s (18.2 s a sample) | | | |
| yield, nominal | 2 | sf, fs | | | | 16.5 s | 19.5 s |
| yield under the reset_undersized fault, 50 samples | 2 a sample, ended early as dead | ss | | 162.0 s | | | |
| tempco | 3 search steps and 14 runs over five temperatures, with 27 operating points of the mirror search | tt | 240.2 s | | | | |
| startup | 3 | every corner, not in the sign-off run | 56.2 s | 39.7 s | 90.1 s | 41.6 s | 52.1 s |
| reset, one stage | 20 trials | ss, sf and fs, not in the sign-off run | | 18.2 s | | 14.9 s | 14.8 s |

The yield figures are from the .ci/run below. The timestep bench, not in the sign-off run, found a period at 8 nA to cost 2.41, 3.52 and 11.4 CPU s at caps of 40, 10 and 2 ns at ss (2.58, 3.47 and 11.3 s at sf, 1.89, 2.46 and 7.07 s at fs), so the 40 ns cap it kept saves a factor of about 4.7 against 2 ns. The supply bench runs its search and its eleven sweep runs one after another, so at ff it is a long chain of the sign-off run: its figures above are from `signoff sim signoff/thyristor_ring.toml supply --corner CORNER` at eb919ba, one corner to a core with other runs on the machine, 670 s of user time at ff. Its sweep at Ictrl,min takes most of that, and the runs at 0.9, 1.1 and 1.2 V of each sweep are set for the stage delay of its 1.0 V run, which at ff and 8 nA is a quarter of the expected delay. The bench has minutes = 60 in signoff/thyristor_ring.toml for a machine 2.5 times slower. The other rows of the table are of the stage before the mend. Its search repeats the current bench's at tt, where both run at 1.0 V.

## Sign-off run

The first `signoff run signoff/thyristor_ring.toml` with the resized stage, before the model and yield benches existed, took 137 s of wall time and 663 s of user CPU time on this 8-core machine. With every bench of the rows and both fault runs, the whole .ci/run on a clean clone of main took 7 min 14 s of wall time and 2201 s of user CPU time on this machine (8 cores). The spec group took 283 s and the fault runs 117 s, because every run under reset_undersized ends early as dead. On the 2-core CI machine the same CPU time comes to about 18 minutes at best, inside the 55 minutes of the budget. The yield runs at ss are most of it, at 18.2 CPU s a sample with the 40 ns cap that the timestep bench kept. With the tempco bench added, .ci/run on a clean clone took 8 min 51 s of wall time and 1839 s of user CPU time on the same machine, and the spec group 427 s. The tempco bench runs its 17 ring runs one after another, so it is now the longest chain of the spec group, at about four and a half minutes. A timed run on a 2-core machine has not been made.

## Device tables

`cedryn fit --devices CORNER` runs five ngspice decks over the devices of the grid, the MIM squares and the poly resistors, one thread each. The grid held 24 devices (W of 0.42 and 2 um) when the table below was taken; with MRP's widths of 0.63 and 1 um added it holds 48, and the nine corners, three at a time on branch area at 91faf0d while a reset map and a sign-off run shared the machine, took 98.7 s (fs) to 194.5 s (ff) of user CPU time each, 140.3 s at tt timed alone. With the poly resistor's operating point added (a fifth deck of under a second), the nine corners on branch filter at c861b8b, two at a time on two cores of their own, took 87.0 s (fs) to 152.2 s (ff), 116.1 s at tt, and left every other number of the tables unchanged. The times below are the user CPU time of the whole command, from `/usr/bin/time`, with two corners running at once on this 8-core machine while other work shared it. The deck of the gate and drain charge takes nearly all of it (36 of 38 s at tt), since it solves an operating point and an AC point of every part at each of the 37 to 49 levels of the swing.

| corner | tt | ss | ff | sf | fs | tt@-40 | tt@0 | tt@60 | tt@85 |
|---|---|---|---|---|---|---|---|---|---|
| CPU time | 38.6 s | 32.9 s | 49.1 s | 31.6 s | 37.6 s | 36.6 s | 39.0 s | 36.9 s | 38.4 s |

## Stage fits and the prediction of every row

`cedryn fit CORNER` now adds four transients of the drawn stage for the tail, one a supply, each over six control currents. `time bin/cedryn fit tt` took 31 s of wall time and 30.2 CPU s for the whole fit, with about 6 s in each of the four tail transients (timed alone at tt and ss before the fit held them). The nine fits ran three at a time on this machine. The charge run for the ring current, a chain of three drawn stages over four input periods at six or seven control currents and the operating points of the held stage, then raised a fit to 50 to 74 s of wall time and 49 to 73 CPU s (`/usr/bin/time`, two fits at a time), about 21 s of it in the chain at tt and 39 s at ff.

One `cedryn rows` of today's stage, every row at every corner with the ten candidate fits it needs (tt, ss and ff, ff for the leakage, and tt at the five temperatures), took 0.31 s in `cedryn::rows::predict`, timed with `clock clicks`. It makes no ngspice run. The area's dry run of the stage and the ring is about 5 ms of it. Three calls of `cedryn::rows::ring_current`, at tt, ss and ff, took 0.26 s together, timed alone in the same way.

## Sizing search

`cedryn size` makes no ngspice run. Over the 3840 candidates of its grid, with the reset map of every main size and the guard widened by the proof runs of doc/sizing.md, it took the CPU times below (`/usr/bin/time` of `bin/cedryn size --objective OBJECTIVE` on a clone of branch area, user plus system time, on an otherwise quiet 8-core machine). The budget is one CPU minute. The first column of figures is with the applied stage, the 48-device tables and the guard after the third tempco attempt, judging a candidate in full at tt, ss and ff in that order; the second is the same with ss judged first, which the search now does.

| objective | candidates judged by the cheap rows | judged at the objective's corner | judged in full | CPU time, tt first | CPU time, ss first |
|---|---|---|---|---|---|
| area | 3840 | | 170 | 16.3 s | 13.9 s |
| current (ring current at ff) | 3840 | 960 | 368 | 50.6 s | 45.5 s |
| tempco (at tt) | 3840 | 960 | 740 | 70.9 s | 56.3 s |

With tt first the tempco search ran over the minute. The guard now refuses most candidates at ss, and judging ss first skips their tt figures; the choices are the same. The tempco search keeps only 3.7 s under the budget. On a clone of main at 3c2dcf3, with the stage found by hand and the 24-device tables, the three searches took 13.3, 36.3 and 41.3 s, judging 146, 242 and 216 candidates in full.

The tempco search is the longest, because the tempco needs the candidate fits at five temperatures for every candidate left after the reset, leakage and area rows. The widened guard refuses more candidates late, so more are judged in full than with today's errors alone (2, 2 and 36). Before the tables, fits and the netlist's own node charges were kept through a search, the current search over the 240 candidates that the first map covered took 33 CPU s.

## PLL benches

None of these benches has a row, so `signoff run` does not run them; `cedryn pll` reads their last `signoff sim` runs. The vco bench searches the extracted ring for the PLL's target and runs it 5 % of current either side: its three final ring runs took 289 CPU s over tt, ss and ff together on the mended stage (the sum of their printed vco_*_cpu_s, with the code of 538e488, while other runs kept the rest of the machine busy), against 212 CPU s before the mend (code of 70f7d5f), and the search's own steps come on top. The pump, vtoi and pfd decks take a few seconds to under a minute a corner (doc/pll_parts.md). `bin/cedryn pll` itself took 6.1 s of CPU time, most of it the lock estimates of the margin choice, and 16.4 s on the loaded machine with the code of 538e488. The offset bench's 30 samples at 0.9 and 1.2 V took 4937 CPU s of ngspice on the mended stage, 55 to 112 s a run, and 42.8 minutes on two cores of the loaded machine (code of 538e488). Before the mend they took 2821 CPU s, 35 to 67 s a run, and 24.5 minutes on two cores (commit bb24124).

## Lock bench

The lock bench has the stretch row lock_time, so every sign-off run makes it, at tt alone. Its cost is set by the ring periods it covers and by the loop's parts, which every time point evaluates with the ring. Short runs of 12 us of the same loop (scratch decks, not kept) at trtol=0.1 took 10.9 CPU s with the ring, the divider and the filter alone and 16.8 s with the V-to-I, the pump and the PFD attached; at trtol=0.01 the PFD alone added 44 % to the rest. Its 60 static devices switch once a reference period but are solved at every time point.

| run | reference periods | ring periods | time points | CPU time | CPU per ring period |
|---|---|---|---|---|---|
| first run, to the divider's first edge | | 4 | 3317 | 17.7 s | |
| loop run, to five periods after lock | 23.5 | 752 | 537107 | 3348.1 s | 4.45 s |
| whole bench | | | | 3365.7 s | 4.48 s |

These are from `signoff sim signoff/thyristor_ring.toml lock --corner tt` with the code of 538e488 and the loop values of design/pll.tcl at 6e2115c, on the stage as mended for the supply row, on this 8-core machine while other runs filled every other core. The run took 56 minutes of wall time. The same bench before the mend, on main at 499f3e0 while a .ci/run shared the machine on six other cores, covered the same 752 ring periods in 1342.3 CPU s (1.79 s a ring period) on 501363 time points. The new run took 2.3 times as much CPU a time point. The stage's device count is unchanged, so we expect most of that from the load, but no quiet run of the mended stage has been made to show it. If it is not the load, a loop that does not lock would need about 96 minutes for its 40 periods on this machine, and the 120 `minutes` of the bench would not cover a machine 2.5 times slower. The paragraph below is about the run before the mend.

A scratch run of the same loop with the start voltage set by hand (0.4526 V), alone on the machine, took 1143 CPU s for the same 23.5 periods, so the shared machine cost about 17 %. A loop that does not lock runs the 40 periods at most, about 1280 ring periods or 2300 CPU s at the same cost, and a slower machine of the 2.5 times seen between our CI runs would take about 96 minutes for it. The bench's `minutes` is 120 for that case; a locking run on such a machine needs about 56.

The lock bench starts with the other benches of the spec group and is its longest run, so on two cores it sets the end of the group unless the yield samples take longer on the other core. A timed run of .ci/run on two cores has not been made (step 7 of the order of work).

## Time-step tolerance

Near 1 MHz the step count of a ring run is set by trtol, not by the step cap (DR17), so the lock bench takes the largest trtol whose frequency over ten ring periods stays within 0.1 % of trtol=0.01. The trtol bench, which has no row, finds it: `signoff sim signoff/thyristor_ring.toml trtol --corner tt`. It runs the extracted ring at the lock current that `cedryn pll` wrote to design/pll.tcl for tt (462.1 nA set, 461.4 nA through the mirror), with the step cap of every ring run, a fiftieth of the expected delay (2.63 ns here). Each run holds the settling periods, ten measured periods and one to spare, lengthened by the usual slack (19.7 us, about 21 periods), and a later `.options trtol=` line in its deck overrides the 0.01 of benches/ring.sp. The frequency is taken over the ten periods of stage 1's rising edges that follow the settling periods.

The figures below are for the stage as mended for the supply row, from the code of 538e488 (tests/fixtures/trtol_tt.txt). CPU time is the transient analysis time of each run.

| trtol | frequency | deviation | time points | CPU time | CPU per period |
|---|---|---|---|---|---|
| 0.01 | 1.04726 MHz | 0 | 26655 | 72.7 s | 3.53 s |
| 0.03 | 1.04743 MHz | +0.016 % | 19716 | 52.9 s | 2.57 s |
| 0.1 | 1.04774 MHz | +0.045 % | 14771 | 40.8 s | 1.98 s |
| 0.3 | 1.04835 MHz | +0.104 % | 11840 | 28.1 s | 1.36 s |
| 1 | 1.05036 MHz | +0.296 % | 9565 | 24.3 s | 1.18 s |
| 3 | 1.05241 MHz | +0.492 % | 8183 | 20.8 s | 1.00 s |

We keep trtol=0.1. It moves the frequency by 0.045 %, while 0.3 is past the limit at 0.104 %. It takes 45 % fewer time points than trtol=0.01 and cuts the cost of a period on the ring alone from 3.53 to 1.98 CPU s. The frequency rises steadily with trtol, and at trtol=3 the cap sets most of the step count (about 7480 steps from the cap alone). Before the mend, at 366.1 nA with a 3.08 ns cap, the same bench gave +0.057 % at 0.1 and +0.117 % at 0.3, and a period cost 1.26 CPU s at 0.01 and 0.70 s at 0.1 (code of acdd8a4 on branch trtol). The runs above took 2.2 to 2.8 times that CPU time on fewer time points, while other runs kept every other core of the 8-core machine busy. The cause of the rise has not been separated from the load, so the CPU figures are good to about a factor of two. The whole bench took 240 CPU s.
