# Probe: does the slope of tcq against ln(delta) change when settling crosses a falling clock edge?

Review case: "flip-flop MTBF uses the master latch's tau for the whole clock period".

Every figure below was printed by one command, run from the project's root (PDK_ROOT set) on
2026-12-20:

    .venv/bin/python probes/slave_tau.py

Run folders and `result.json` are in `build/probes/slave_tau/` (not committed). The command
reuses run folders whose deck is unchanged, so a second invocation prints the same numbers.

## What was run

- sg13g2_dfrbp_1 (netlist from `settle_time.netlist.write`), corner tt (mos_tt, 1.20 V, 25 C,
  header from `cli.header_file`), data rising, CLK and D slew 18.6 ps (20-80%), 5 fF on Q,
  thresholds from `flow.thresholds` (slews 20/80%, input and output 50%).
- Solver options as `balance.Setup` held them at the time of the run: tmax 1.999999 ps,
  reltol 1e-3, `trtol=1000` (balance.py sha256 79ea4f104ccd..., balance.sp 26c54fdfbacd...).
  The probe takes whatever `Setup` holds (also the fine path: the offset on the data ramp alone).
  The ngspice runs were made under balance.py a5725907dd50, which differs from 79ea4f104ccd in
  comments only; the decks are identical. Runs made earlier the same day on intermediate
  versions of balance.py are not used here.
- **plain**: `balance.Setup` as it is (CLK stays high after the deciding edge t2).
  **falling**: a subclass whose deciding pulse falls again, 50% to 50% high time
  T_high = 0.5 ns (same 31 ps 0-100% ramp), CLK then low to tstop; its runs also write the
  master's net4 and the slave's net5.
- Each clock: `balance.search` (coarse and fine sessions, resolution 1e-21 s, floor sweep),
  then one `balance.offsets_session` at dt_b + delta, delta = 1e-21 ... 1e-12 s, five a decade
  (46 runs). tstop: plain as the search sets it (t2 + 2.474 ns); falling t2 + 6 ns. Every run
  was decided (v(Q) within 10% of a rail at tstop); the latest Q crossing is 2.13 ns after CLK.
- Controls, falling clock on the plain search's coarse start (same data-ramp start, same time
  grid): a warm `balance.search` (+-49 fs), its own dt_b + the same deltas, and the plain runs'
  own offsets.

## Balance points

| clock | coarse start | dt_b (ps) | floor (s) | monotonic |
|---|---|---|---|---|
| plain | own | 93.740894313 | 5.96e-22 | yes |
| falling | own | 93.758320844 | 5.96e-22 | yes |
| falling | plain's | 93.758326037 | 7.3e-22 | yes |

The falling clock moves dt_b by +17.43 fs (the two starts agree to 0.005 fs). At the plain
runs' offsets the falling clock kept the old value at every delta up to 1.58e-14 s (37 runs)
and took the new value from 2.51e-14 s up, consistent with that shift.

## tcq against delta

Slope = -d tcq / d ln(delta) between a row and the one above (ps). "Q vs CLK fall": whether
the falling run's Q crossed 50% before or after CLK's falling 50% crossing. Nodes: the falling
run's net4 and net5 when CLK begins to fall. Last three columns: the falling clock on the plain
search's coarse start, delta from its own dt_b.

| delta (s, nominal) | plain | tcq (ps) | slope (ps) | falling | tcq (ps) | slope (ps) | Q vs CLK fall | Q crossings | net4, net5 at fall start (V) | falling, plain start | tcq (ps) | slope (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1e-21 | new | 1702.497 |  | new | 2128.397 |  | after | 1 | 0.7780, 0.6356 | new | 2104.838 |  |
| 1.58e-21 | new | 1662.212 | 87.48 | new | 2075.966 | 113.85 | after | 1 | 0.7780, 0.6356 | new | 2062.748 | 91.40 |
| 2.51e-21 | new | 1627.181 | 76.07 | new | 2028.748 | 102.53 | after | 1 | 0.7780, 0.6356 | new | 2020.349 | 92.07 |
| 3.98e-21 | new | 1593.625 | 72.85 | new | 1983.010 | 99.29 | after | 1 | 0.7780, 0.6356 | new | 1978.045 | 91.84 |
| 6.31e-21 | new | 1561.571 | 69.60 | new | 1938.934 | 95.71 | after | 1 | 0.7780, 0.6356 | new | 1935.688 | 91.98 |
| 1e-20 | new | 1530.345 | 67.80 | new | 1895.341 | 94.66 | after | 1 | 0.7780, 0.6356 | new | 1893.130 | 92.41 |
| 1.58e-20 | new | 1499.452 | 67.09 | new | 1852.073 | 93.96 | after | 1 | 0.7780, 0.6356 | new | 1850.755 | 92.02 |
| 2.51e-20 | new | 1468.832 | 66.49 | new | 1809.082 | 93.35 | after | 1 | 0.7780, 0.6356 | new | 1808.204 | 92.39 |
| 3.98e-20 | new | 1438.391 | 66.10 | new | 1766.231 | 93.05 | after | 1 | 0.7780, 0.6356 | new | 1765.645 | 92.42 |
| 6.31e-20 | new | 1408.079 | 65.82 | new | 1723.436 | 92.93 | after | 1 | 0.7780, 0.6356 | new | 1723.069 | 92.45 |
| 1e-19 | new | 1377.841 | 65.66 | new | 1680.670 | 92.86 | after | 1 | 0.7780, 0.6356 | new | 1680.419 | 92.61 |
| 1.58e-19 | new | 1347.668 | 65.52 | new | 1637.899 | 92.88 | after | 1 | 0.7780, 0.6356 | new | 1637.715 | 92.73 |
| 2.51e-19 | new | 1317.531 | 65.44 | new | 1595.075 | 92.99 | after | 1 | 0.7780, 0.6356 | new | 1594.938 | 92.89 |
| 3.98e-19 | new | 1287.423 | 65.38 | new | 1552.187 | 93.13 | after | 1 | 0.7780, 0.6356 | new | 1552.085 | 93.05 |
| 6.31e-19 | new | 1257.343 | 65.32 | new | 1509.215 | 93.31 | after | 1 | 0.7780, 0.6356 | new | 1509.133 | 93.27 |
| 1e-18 | new | 1227.288 | 65.27 | new | 1466.128 | 93.56 | after | 1 | 0.7780, 0.6356 | new | 1466.057 | 93.54 |
| 1.58e-18 | new | 1197.255 | 65.21 | new | 1422.902 | 93.86 | after | 1 | 0.7780, 0.6356 | new | 1422.837 | 93.85 |
| 2.51e-18 | new | 1167.245 | 65.17 | new | 1379.508 | 94.23 | after | 1 | 0.7780, 0.6356 | new | 1379.446 | 94.22 |
| 3.98e-18 | new | 1137.256 | 65.12 | new | 1335.910 | 94.67 | after | 1 | 0.7780, 0.6356 | new | 1335.852 | 94.66 |
| 6.31e-18 | new | 1107.290 | 65.07 | new | 1292.013 | 95.32 | after | 1 | 0.7781, 0.6356 | new | 1291.957 | 95.32 |
| 1e-17 | new | 1077.349 | 65.02 | new | 1247.776 | 96.06 | after | 1 | 0.7781, 0.6356 | new | 1247.721 | 96.06 |
| 1.58e-17 | new | 1047.434 | 64.96 | new | 1202.881 | 97.49 | after | 1 | 0.7782, 0.6356 | new | 1202.825 | 97.49 |
| 2.51e-17 | new | 1017.526 | 64.94 | new | 1157.677 | 98.16 | after | 1 | 0.7782, 0.6357 | new | 1157.622 | 98.16 |
| 3.98e-17 | new | 987.674 | 64.82 | new | 1111.608 | 100.04 | after | 1 | 0.7784, 0.6357 | new | 1111.552 | 100.04 |
| 6.31e-17 | new | 957.851 | 64.76 | new | 1064.297 | 102.74 | after | 1 | 0.7786, 0.6358 | new | 1064.238 | 102.74 |
| 1e-16 | new | 928.060 | 64.69 | new | 1015.213 | 106.58 | after | 1 | 0.7790, 0.6359 | new | 1015.151 | 106.59 |
| 1.58e-16 | new | 898.302 | 64.62 | new | 964.107 | 110.97 | after | 1 | 0.7795, 0.6362 | new | 964.044 | 110.98 |
| 2.51e-16 | new | 868.588 | 64.52 | new | 911.328 | 114.61 | after | 1 | 0.7804, 0.6365 | new | 911.262 | 114.61 |
| 3.98e-16 | new | 838.916 | 64.43 | new | 857.036 | 117.89 | after | 1 | 0.7818, 0.6371 | new | 856.969 | 117.90 |
| 6.31e-16 | new | 809.300 | 64.31 | new | 801.416 | 120.78 | after | 1 | 0.7839, 0.6380 | new | 801.347 | 120.78 |
| 1e-15 | new | 779.747 | 64.17 | new | 745.662 | 121.07 | after | 1 | 0.7874, 0.6394 | new | 745.597 | 121.06 |
| 1.58e-15 | new | 750.255 | 64.04 | new | 693.252 | 113.81 | after | 1 | 0.7928, 0.6417 | new | 693.192 | 113.79 |
| 2.51e-15 | new | 720.834 | 63.89 | new | 648.878 | 96.36 | after | 1 | 0.8011, 0.6453 | new | 648.831 | 96.33 |
| 3.98e-15 | new | 691.493 | 63.71 | new | 614.552 | 74.54 | after | 1 | 0.8140, 0.6512 | new | 614.516 | 74.51 |
| 6.31e-15 | new | 662.242 | 63.52 | new | 589.179 | 55.10 | after | 1 | 0.8335, 0.6607 | new | 589.153 | 55.08 |
| 1e-14 | new | 633.092 | 63.30 | new | 570.754 | 40.01 | after | 1 | 0.8617, 0.6760 | new | 570.735 | 39.99 |
| 1.58e-14 | new | 604.059 | 63.04 | new | 555.996 | 32.05 | after | 1 | 0.9000, 0.7003 | new | 555.979 | 32.04 |
| 2.51e-14 | new | 575.156 | 62.76 | new | 541.509 | 31.46 | after | 1 | 0.9456, 0.7374 | new | 541.491 | 31.46 |
| 3.98e-14 | new | 546.403 | 62.44 | new | 524.046 | 37.92 | after | 1 | 0.9927, 0.8002 | new | 524.022 | 37.93 |
| 6.31e-14 | new | 517.816 | 62.08 | new | 502.779 | 46.18 | after | 1 | 1.0393, 0.8871 | new | 502.752 | 46.19 |
| 1e-13 | new | 489.417 | 61.67 | new | 479.585 | 50.37 | before | 1 | 1.0823, 0.9767 | new | 479.558 | 50.37 |
| 1.58e-13 | new | 461.228 | 61.21 | new | 454.902 | 53.60 | before | 1 | 1.1237, 1.0605 | new | 454.872 | 53.60 |
| 2.51e-13 | new | 433.264 | 60.72 | new | 429.240 | 55.72 | before | 1 | 1.1553, 1.1206 | new | 429.210 | 55.73 |
| 3.98e-13 | new | 405.541 | 60.20 | new | 403.009 | 56.96 | before | 1 | 1.1755, 1.1571 | new | 402.978 | 56.96 |
| 6.31e-13 | new | 379.149 | 57.31 | new | 377.436 | 55.53 | before | 1 | 1.1866, 1.1768 | new | 377.435 | 55.47 |
| 1e-12 | new | 352.418 | 58.05 | new | 351.429 | 56.47 | before | 1 | 1.1928, 1.1876 | new | 351.429 | 56.47 |

## Slopes fitted (least squares of tcq on ln(delta))

The spans were chosen after looking at the local slopes above.

| points | span of delta (s) | tau (ps) | rms residual (ps) |
|---|---|---|---|
| plain, method rule (10x floor up to the knee 6.31e-14 s) | 6.31e-21 .. 6.31e-14 | 64.78 | 2.13 |
| plain | 6.31e-20 .. 1e-18 | 65.42 | 0.06 |
| falling, Q after the fall (Q 0.97 to 1.22 ns after it) | 6.31e-20 .. 1e-18 | 93.11 | 0.12 |
| falling on the plain start, Q after the fall | 6.31e-20 .. 1e-18 | 93.00 | 0.15 |
| plain | 1.58e-17 .. 2.51e-16 | 64.73 | 0.06 |
| falling, Q after the fall (Q 0.41 to 0.70 ns after it) | 1.58e-17 .. 2.51e-16 | 105.33 | 2.76 |
| falling, Q before the fall (all such points) | 1e-13 .. 1e-12 | 55.80 | 0.37 |

## Findings

1. **The case holds in this simulation.** Where Q resolves after CLK falls, tcq against
   ln(delta) has a slope of 93.1 ps at small delta (Q at least 0.97 ns after the fall), against
   65.4 ps for the plain clock over the same deltas: 1.42 times the master's. The local slope
   after the fall is not one constant: 93 ps up to delta 1e-18 s, rising to 121 ps at
   6.3e-16 to 1e-15 s (Q 0.25 to 0.30 ns after the fall), then falling to 32 ps at
   1.6e-14 s, where the master had nearly resolved when CLK fell. One tau and one Tw do not
   describe tcq across the falling edge.
2. At the balance point both latches are undecided when CLK begins to fall: net4 0.778 V,
   net5 0.636 V (VDD 1.2 V). Every falling run's Q crossed 50% once.
3. **tau before the fall could not be fitted at T_high = 0.5 ns.** Q switches before the fall
   only at delta >= 1e-13 s, past the plain knee (6.31e-14 s), where the slope bends (55.8 ps
   over 1e-13 to 1e-12 s). The master's law region (tcq >= 518 ps) lies after the fall.
   What was shown instead: at the same offsets on the same coarse start, the 6 runs whose Q
   switched before the fall have the plain runs' tcq to 2.68 fs.
4. The plain clock's runs follow one slope (65.0 to 65.8 ps) from 6e-20 s to 1e-17 s; below
   that the slope rises to 87 ps at 1.6e-21 s, where delta is within a few times the bracket
   (6e-22 s).

## Not measured

- Only tt, data rising, one slew pair, one load and one high time (0.5 ns). No data-falling
  edge, other corner, or other T_high.
- No timestep-halving check of these numbers (the method's accuracy check) was run.
- The slave latch's tau was not measured on its own (for example with a deck of the slave
  alone). 93 ps is the slope of tcq against ln(delta) for this flip-flop and clock.
- No MTBF was computed, and no tau was fitted for the master before the fall (finding 3).
- tcq0 was not measured here.
