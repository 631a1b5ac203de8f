# Past the floor: the law-guided search, re-balancing pulses and the master's curve

sg13g2_dfrbp_1, CLK held high, the embedded default's slews (18.6 ps) and load (5 fF). Every
figure below comes from `settle-time run examples/all_corners.toml` with the code of commit
ba2eb9f (run folders build/runs/sg13g2_dfrbp_1/CORNER/method, 2026-12-22), unless a probe is
named.

## How it works

The balance search no longer bisects blindly. On the setup side e^(-Ts/tau) is linear in dt and
vanishes at dt_b, so the three new runs nearest the balance give dt_b and the local tau (the one
x_b where both neighbouring pairs give the same tau), and the next run goes at a hundredth of
the predicted distance. Keep runs bound dt_b from below. Near the prediction two runs close the
bracket about it, and bisection closes whatever the law leaves. Above the knee the law is poor,
so a law run that lands more than a factor of 2 from its predicted distance marks it rough, and
keep-side runs then go twice the distance below the prediction. The data ramp's start is moved
first (a 10 fs quantum) until a law run lands where predicted within 310 fs of the prediction.
Then the fine path takes over from the nearest new run and its mirror about the prediction.

Past the floor we re-balance the master with current pulses into net6 (`settle_time.pulse`).
The pulse is an independent current source whose amplitude is written into the deck as a
number, one run a deck. The first build used a voltage-controlled source and altered its gain,
and on sg13g2_dfrbpq_2 (tt, data falling) the run at dt_b then left its metastable level about
700 ps sooner than the search's own run, so pulses of +-10 uA at 13 taus found the latch already
decided. The controlled source, at zero gain, had changed the solution from the clock edge on
(net5 by 0.4 uV 150 ps after it), while an independent source leaves the circuit's matrix alone
and every run is the search's to the last bit up to its pulse.
The first pulse starts 13 fitted taus after CLK's 50% crossing, the second 13 taus after the
first. Each pulse's amplitude is searched by the same law-guided search from +-0.1 uA, with the
data edge at dt_b and the earlier pulse at its balance, to a resolution of 1e-21 s times
e^(-13 k) as an equivalent delta. Its scale (s of equivalent delta per A) comes from two
symmetric pairs of it and of the knob before it, read on V(net6) - V(net4) four taus after the
pulse ends. Lattice runs of each pulse start six taus after it ends and go down to ten times its
floor, or to 45 fitted taus of settling. The three highest lattice points that two knobs share
are run by both, and the curve takes the later knob below them.

## The search

Before, the search took 19 coarse and 39 fine runs an edge at every corner (the bisection counts
for the default's slews: 2 + 17 on the data ramp's start, 2 + 25 on the fine path, 12 in the
floor sweep). The law-guided search took these, the floor sweep's 12 not counted:

| corner | data | search runs | floor (s) | pulse 1 runs | pulse 2 runs |
|---|---|---|---|---|---|
| tt | rise | 32 | 5.79e-22 | 10 | 10 |
| tt | fall | 28 | 8.69e-22 | 10 | 10 |
| ss | rise | 30 | 5.21e-22 | 10 | 10 |
| ss | fall | 29 | 9.00e-22 | 12 | 18 |
| ff | rise | 30 | 5.39e-22 | 10 | 10 |
| ff | fall | 27 | 6.64e-22 | 11 | 10 |

The target was 20 runs an edge. The coarse path spends most of them: it halves the start's
1.7 ns about six times before a new run settles measurably later than one with setup met, and
above the knee (0.25 to 25 ps at tt) the three-point solve predicts dt_b only to about the
nearest run's own distance, so each run there gains a factor of 2 to 3. The fine path takes 9 to
14 runs from a bracket of about 0.3 ps to 1e-21 s. The miss stands on signoff/pending.

The new search moves the time grid with it. It picks the fine path's coarse start from its own
prediction, one 10 fs quantum from the bisection's at five of six corners and edges. That moves
dt_b by up to 0.26 fs and the fitted tau by up to 0.25%, and because ln Tw carries tau times the
mean ln(Tw/delta) of the fit, Tw by up to 4.8%:

| corner | data | tau before (ps) | tau now (ps) | Tw before (ps) | Tw now (ps) | dt_b moved (fs) |
|---|---|---|---|---|---|---|
| tt | rise | 64.5261 | 64.5124 (-0.02%) | 12.663 | 12.653 (-0.08%) | -0.013 |
| tt | fall | 64.1378 | 64.2982 (+0.25%) | 20.639 | 19.639 (-4.85%) | -0.262 |
| ss | rise | 117.4853 | 117.6500 (+0.14%) | 23.196 | 22.857 (-1.46%) | -0.062 |
| ss | fall | 117.0587 | 117.0184 (-0.03%) | 35.649 | 35.619 (-0.08%) | -0.175 |
| ff | rise | 37.1844 | 37.2095 (+0.07%) | 7.8245 | 7.7374 (-1.11%) | -0.162 |
| ff | fall | 37.0933 | 37.0961 (+0.01%) | 11.731 | 11.731 (+0.00%) | -0.0003 |

On the bisection's own grid (its coarse start and tstop, from its dt_b +- 10 fs, no hints) the
guided fine path and a fresh fit gave these (`probes/guided_same_grid.py c380dba~1`, run with
the code of commit c380dba, whose decks without pulses differ from ba2eb9f's only in a comment):

| corner | data | fine runs | dt_b against the bisection's (zs) | floor (s) | tau | Tw |
|---|---|---|---|---|---|---|
| tt | rise | 9 | +0.33 | 6.65e-22 | -0.15% | +1.37% |
| tt | fall | 9 | +0.37 | 7.41e-22 | -0.07% | +0.56% |
| ss | rise | 27 | -0.30 | 5.96e-22 | +0.10% | -0.86% |
| ss | fall | 27 | -0.30 | 5.96e-22 | +0.08% | -0.69% |
| ff | rise | 10 | +0.34 | 6.81e-22 | -0.08% | +0.69% |
| ff | fall | 9 | +0.26 | 5.22e-22 | -0.07% | +0.61% |

So on one grid the search leaves dt_b within its floor and tau within 0.15%, and Tw moves by up
to 1.4%. That is the floor's own share. The fit's lowest points lie ten floors above dt_b, and a
dt_b anywhere in its bracket moves their delta by up to 5%. Refitting the recorded tt case
(`tests/cases/dfrbp_1_tt_model.json`, the bisection's runs) with dt_b moved by +-3e-22 s, half
its floor, moves tau by 0.12% and Tw by 1.1% (data rising) and 0.05% and 0.44% (falling). At ss
the warm start had no hints from a coarse path, so the law took longer to land. Tw's spread over
time grids and over dt_b's bracket stands on signoff/pending, because no check bounds it.

## The pulses

| corner | data | pulse 1 at (ps) | pulse 2 at (ps) | scale 1 (s/A) | scale 2 (s/A) | floor 1 (s) | floor 2 (s) | calibration |
|---|---|---|---|---|---|---|---|---|
| tt | rise | 838.7 | 1677.3 | 3.857e-13 | 9.606e-19 | 1.21e-27 | 2.85e-33 | 1.4e-5 |
| tt | fall | 835.9 | 1671.8 | 4.972e-13 | 1.232e-18 | 1.51e-27 | 3.13e-33 | 2.7e-5 |
| ss | rise | 1529.5 | 3058.9 | 6.406e-13 | 1.590e-18 | 1.29e-27 | 2.96e-33 | 2.1e-4 |
| ss | fall | 1521.2 | 3042.5 | 8.789e-13 | 2.236e-18 | 2.01e-27 | 2.93e-33 | 2.7e-4 |
| ff | rise | 483.7 | 967.4 | 2.547e-13 | 6.580e-19 | 1.18e-27 | 5.25e-33 | 9.4e-5 |
| ff | fall | 482.2 | 964.5 | 3.419e-13 | 8.812e-19 | 1.72e-27 | 2.96e-33 | 2.2e-5 |

Calibration is the worse of the two pulses' agreement between their pairs (limit 1e-3). Each
pulse lowers the floor by about e^13, the e-folds of its 13 taus of lead.

The calibration read and the top of each pulse's range were chosen from
`probes/pulse_settings.py` on the tt run, data rising (the run above). With the pairs resolving
3, 4, 5, 6 and 7 taus after the read, the pairs' agreement was 9.0e-5, 1.4e-5, 1.7e-4, 4.4e-4
and 2.3e-3 (pulse 1) and 6.3e-4, 2.2e-6, 1.5e-4, 4.2e-4 and 7.1e-4 (pulse 2). Smaller pairs
lose to Newton's 1 uV tolerance, larger ones to the latch's cubic term. The same probe at ss,
data falling, gave 2.7e-4 and 4.3e-5 at four taus. At the top of a pulse's range the pulse's
kick is not yet linear: the settling of a pulse run against the knob before it at the same
equivalent delta differed by 2.77, 1.08, 0.41, 0.08 and -0.01 ps for pulse 1 and 3.02, 1.19,
0.28, 0.09 and -0.02 ps for pulse 2, with the run resolving 3, 4, 5, 6 and 7 taus after the
pulse. Six taus keep that under 0.1 ps. A first build with the pairs resolving six taus after
the read and the pulse's runs starting four taus after it had agreements up to 7.5e-4 (ss,
data rising) and overlaps up to 2.5 ps (tt, data rising).

## The curve

| corner | data | deepest delta (s) | its settling (ps) | in fitted taus | local tau, fit's range (ps) | local tau, deepest decade (ps) | constant-tau miss (ps) | window ratio |
|---|---|---|---|---|---|---|---|---|
| tt | rise | 6.31e-31 | 2878.0 | 44.6 | 64.597 | 65.022 | -10.78 | 0.846 |
| tt | fall | 6.31e-31 | 2898.8 | 45.1 | 64.457 | 64.981 | -12.79 | 0.820 |
| ss | rise | 1.00e-30 | 5263.5 | 44.7 | 117.946 | 118.497 | -19.16 | 0.850 |
| ss | fall | 2.51e-30 | 5190.0 | 44.4 | 117.355 | 118.392 | -29.71 | 0.776 |
| ff | rise | 2.51e-31 | 1679.1 | 45.1 | 37.289 | 37.593 | -9.39 | 0.777 |
| ff | fall | 6.31e-31 | 1655.5 | 44.6 | 37.253 | 37.600 | -9.52 | 0.774 |

The constant-tau miss is the fit's law, tau ln(Tw/delta), less the curve's settling at the
deepest node: the law says the latch resolves 9 to 30 ps sooner. Its window at the curve's
settling time is the window ratio times the curve's delta, so an MTBF from the constant-tau law
at that settling would be 1.2 to 1.3 times the curve's. The local tau creeps up by 0.5% to 0.9%
from the fit's range to the deepest decade.

| corner | data | held-out settling, worst share of bound | held-out local tau, worst | overlap, worst (ps) | runs |
|---|---|---|---|---|---|
| tt | rise | 0.06% | 0.05% | 0.093 | 103 |
| tt | fall | 0.03% | 0.07% | 0.042 | 102 |
| ss | rise | 4.30% | 1.09% | 0.173 | 102 |
| ss | fall | 6.34% | 1.83% | 0.070 | 111 |
| ff | rise | 0.17% | 0.07% | 0.054 | 104 |
| ff | fall | 0.02% | 0.22% | 0.034 | 103 |

The bound is 5% of the settling time or 2 ps, whichever is larger, so every held-out point lies
within a few percent of its bound. The local tau of neighbouring held-out runs is within 2% of
the curve's (limit 5%), and knobs agree within 0.18 ps where they overlap (limit 1 ps, on the
settling time). Q's own clock-to-Q is not the overlap's measure: with data falling Q crosses
50% while the latch is still undecided, and a pulse's kick moves that crossing by a few ps
(3.5 ps at ff, data falling, in a first build), while the storage node's resolution does not
move.

The half-step check is in the method bench at tt alone. `signoff sim signoff/settle_time.toml
method --corner tt` with the code of commit ba2eb9f (2026-12-22) moved the local tau over the
deepest decade from 65.0218 to 65.0273 ps (0.008%, data rising) and from 64.9811 to 64.9049 ps
(0.117%, falling), against the limit of 2%.

## What is not done

The slave's side, a pulse into net5 or net2 after CLK falls, waits for the stage law at the
configured high time. MTBF and the calculator do not read the curve yet.
