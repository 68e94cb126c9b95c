# Simulation budget

Every ring bench sets its run lengths in periods of the ring, and this note gives what a period costs on the extracted ring, so that the length of each bench can be turned into CPU time. The times are ngspice's own transient analysis time (CPU seconds, one thread), which every run of benches/ring.sp prints with `rusage`. Reading the netlist and the models adds about 0.5 s a run.

## Cost of a period

The runs below are on the extracted ring at tt, 1.0 V and 27 C, from `signoff sim signoff/thyristor_ring.toml tuning current startup --corner tt`, on a machine with 8 cores while other runs shared it. The cost is the run's CPU time over its length in periods.

| run | control current | period | run length | CPU time | CPU per period |
|---|---|---|---|---|---|
| tuning, Ictrl,min | 8.19 nA | 19.46 us | 19.8 periods | 32.8 s | 1.66 s |
| startup, preset | 89.97 nA | 2.717 us | 13.2 periods | 18.7 s | 1.41 s |
| current, last step | 326.9 nA | 1.000 us | 10.9 periods | 13.6 s | 1.25 s |
| tuning, Ictrl,max | 996.0 nA | 0.453 us | 10.2 periods | 10.9 s | 1.07 s |

A period costs 1.1 to 1.7 CPU seconds over the whole range. The step cap sets most of it: a fiftieth of the expected delay gives about 400 steps a period, and the edges add the rest. At the bottom of the range the cap stops at 40 ns, and the slow edges of QB take more steps.

## Bench lengths

Each run ramps the supply over two expected stage delays, releases RST two delays later, and then runs seven expected periods (three to settle, three to measure and one to spare), lengthened by 1.3 for a slow ring. The expected delay, 20 ns + 40 fC / Ictrl, lies above the extracted stage's delay at every corner, so a run holds 10 to 33 real periods. The longest runs are at ff and 8 nA, where the expected delay is 4.2 times the real one.

The CPU times below are the sums of the transient analysis times of every run, from the sign-off run for tuning and current, from `signoff sim signoff/thyristor_ring.toml startup --corner tt,ss,ff,sf,fs` for startup, and from `signoff sim signoff/thyristor_ring.toml reset --corner ss,sf,fs` for reset.

| bench | runs a corner | corners | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| tuning | 2 | tt, ss, ff | 44.0 s | 29.0 s | 75.0 s | | |
| current | 3 or 4 search steps | tt, ss, ff | 44.3 s (3) | 37.0 s (4) | 63.3 s (3) | | |
| startup | 3 | every corner, not in the sign-off run | 55.4 s | 39.7 s | 85.9 s | 37.3 s | 54.8 s |
| reset, one stage | 20 trials | ss, sf and fs, not in the sign-off run | | 8.7 s | | 10.7 s | 9.6 s |

## Sign-off run

`signoff run signoff/thyristor_ring.toml` took 79 s of wall time and 309 s of user CPU time on this 8-core machine. The tuning and current runs add up to 4.9 CPU minutes, so the spec group takes about 2.5 minutes of wall time on the 2-core CI machine. The model, supply and yield benches of the next steps are not in these figures.
