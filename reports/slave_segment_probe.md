# Probe: the slave segment from short clock high times

Question: can the slave's segment of the settling law be fitted at two short clock high times
and carried to a longer one, as the plan's Terms (phases of a flip-flop's settling) propose?
For that, tau_s and the slave's window referred to the clock's fall (Tw_sf, see
`settle_time.law`) must agree between the two high times within 5%.

Every figure below was printed by one command, run from the project's root (PDK_ROOT set) on
2026-12-21 at 06:05 UTC, with the product code of commit 0715fd6 and the probe as committed
with this report:

    .venv/bin/python probes/slave_segment.py

Its ngspice runs were made from 04:53 UTC by earlier invocations with the same decks (the first
three high times, then the last two) and reused, since a run folder whose deck is unchanged is
not run again. Run folders and `result.json` are in `build/probes/slave_segment/` (not committed).

## What was run

- sg13g2_dfrbp_1, both data edges, at tt, ss and ff (headers from `cli.header_file`), clock
  and data slews 18.6 ps, 5 fF on Q, the solver options of `balance.Setup`.
- The method (`method.characterise_edge`, clock held high) for dt_b, tcq0, tau_m and Tw_m,
  and the master's divergence tau.
- Five high times per edge, H = tcq0 + 6, 7.5, 9, 10.5 and 12 tau_m (CLK 50% rising to 50%
  falling).
  For each, a warm balance search (+-40 fs about the method's dt_b, on its coarse start), then
  fresh runs five a decade from ten times the floor to 0.3 ps and one with setup met. Settling
  time as in the method (the storage node's resolution less the setup-met run's).
- The slave segment is fitted over the runs that resolve at least ten tau_m after the fall,
  three a decade fitted and two held out. Nearer the fall the local slope still bends (the
  earlier probe, reports/slave_tau_probe.md, saw 93 to 121 ps there).
- The slave's divergence tau comes from the search's closest new and keep runs, half the
  difference of net5 - net2 after the fall, fitted between 1 mV and 100 mV.

## Results

| corner, edge | tau_m (ps) | H (ps) | dt_b shift (fs) | tau_s (ps) | held-out (%) | divergence tau_s (ps) | fitted, held |
|---|---|---|---|---|---|---|---|
| tt rise | 65.31 | 586.6 | 4.196 | 91.97 | 0.25 | 92.66 | 11, 7 |
| | | 684.6 | 0.846 | 92.04 | 0.28 | 92.23 | 9, 6 |
| | | 782.5 | 0.172 | 92.16 | 0.02 | 92.08 | 8, 4 |
| tt fall | 65.09 | 562.9 | 5.229 | 92.25 | 0.20 | 93.12 | 11, 6 |
| | | 660.6 | 1.090 | 91.37 | 0.26 | 90.51 | 8, 5 |
| | | 758.2 | 0.228 | 91.66 | 0.10 | 91.37 | 6, 4 |
| ss rise | 118.84 | 1016.2 | 9.924 | 175.08 | 0.14 | 176.39 | 12, 7 |
| | | 1194.4 | 2.027 | 175.08 | 0.13 | 176.17 | 10, 6 |
| | | 1372.7 | 0.416 | 174.59 | 0.41 | 176.49 | 8, 5 |
| ss fall | 118.38 | 983.0 | 12.927 | 175.18 | 0.04 | 174.43 | 10, 7 |
| | | 1160.6 | 2.726 | 174.79 | 0.07 | 172.80 | 8, 6 |
| | | 1338.1 | 0.578 | 175.54 | 0.00 | 175.58 | 7, 4 |
| ff rise | 37.84 | 356.1 | 1.742 | 50.36 | 0.13 | 50.86 | 10, 6 |
| | | 412.8 | 0.343 | 50.46 | 0.02 | 50.41 | 8, 5 |
| | | 469.6 | 0.068 | 50.33 | 0.06 | 50.78 | 6, 4 |
| ff fall | 37.85 | 344.9 | 1.997 | 49.91 | 0.17 | 49.52 | 9, 6 |
| | | 401.6 | 0.408 | 50.13 | 0.03 | 50.17 | 8, 4 |
| | | 458.4 | 0.084 | 50.22 | 0.12 | 50.23 | 5, 3 |

Agreement between high times (`law.agreement`; the first and second high times are the pair
the plan would build the law from):

| corner, edge | tau_s, 1 and 2 (%) | Tw_sf, 1 and 2 (%) | Tw_sf, 2 and 3 (%) | Tw_sf, 1 and 3 (%) |
|---|---|---|---|---|
| tt rise | 0.07 | 8.48 | 6.73 | 15.78 |
| tt fall | 0.97 | 12.20 | 0.66 | 12.95 |
| ss rise | 0.00 | 10.07 | 12.60 | 23.94 |
| ss fall | 0.22 | 5.95 | 0.81 | 6.81 |
| ff rise | 0.19 | 5.10 | 8.28 | 13.81 |
| ff fall | 0.43 | 1.72 | 1.66 | 0.06 |

The fits at 10.5 and 12 tau_m, where there were enough points, keep tau_s within 1.5% of these
(result.json).

## How the window moves with the high time

With one tau_s for all high times (the mean of the fits), each run that resolves at least ten
tau_m after the fall gives the window referred to the fall. Their mean per high time (ps), with
the change from the high time before:

| corner, edge | tau_s (ps) | 6 tau_m | 7.5 tau_m | 9 tau_m | 10.5 tau_m | 12 tau_m |
|---|---|---|---|---|---|---|
| tt rise | 92.33 | 10.212 | 11.183 (+9.5%) | 12.134 (+8.5%) | 13.187 (+8.7%) | 13.701 (+3.9%) |
| tt fall | 91.57 | 5.341 | 5.416 (+1.4%) | 5.628 (+3.9%) | 5.804 (+3.1%) | 6.007 (+3.5%) |
| ss rise | 174.69 | 13.803 | 15.171 (+9.9%) | 16.571 (+9.2%) | 18.076 (+9.1%) | 19.044 (+5.4%) |
| ss fall | 175.15 | 8.666 | 8.977 (+3.6%) | 9.437 (+5.1%) | 9.865 (+4.5%) | 10.344 (+4.9%) |
| ff rise | 50.55 | 8.341 | 8.962 (+7.4%) | 9.483 (+5.8%) | 10.128 (+6.8%) | 10.549 (+4.2%) |
| ff fall | 50.09 | 3.407 | 3.507 (+2.9%) | 3.628 (+3.5%) | 3.811 (+5.0%) | 3.890 (+2.1%) |

The spread of ln Tw_sf among one high time's runs is at most 0.018, so the steps are not the
estimate's noise. At the last high time only two to seven runs remain above the bend, and no
fit was possible where fewer than four were fitted (tt fall, ss fall and ff at 12 tau_m).

## Findings

1. tau_s is one figure per corner. It agrees between the three high times within 1% and with
   the slave's divergence within 1.2% everywhere: 92 ps at tt, 175 ps at ss, 50 ps at ff, about
   1.4 times tau_m.
2. The slave's window referred to the fall does not stay put. From each pair's own fits the
   first pair misses 5% at five of the six corners and edges (5.1% to 12.2%). With one tau_s
   the window grows at every step from 6 to 12 tau_m, by 2% to 10% a step and by 12% (tt,
   data falling) to 38% (ss, data rising) over the whole span, with no sign yet of settling, so
   no pair of short high times carries it to a long one. `law.build` refused every pair but ff,
   data falling, whose law met the third high time's held-out points to 0.25%.
3. The stage law for a configured high time (2.5 ns in the embedded default) therefore cannot
   be built from these runs to the 5% of the plan, and the runs cannot reach that high time
   (the floor of about 6e-22 s). The slave segment stays on signoff/pending.

## Not measured

- What moves the window. While CLK is high and the master undecided, the slave's second node
  (net2) moves by about 0.06 V every 100 ps for the whole high time (the last search run at tt,
  third high time: 1.20 V to 0.88 V in 700 ps with data rising, 0.00 V to 0.25 V falling), so
  the slave's state at the fall depends on the high time. Whether that drift sets the window
  was not tested.
- High times beyond 12 tau_m, where too few runs remain above the floor.
- No timestep-halving check of these figures.
