# Probe: the calculator far from its characterised conditions

The calculator is characterised at one clock slew, data slew and load (18.6 ps, 18.6 ps and
5 fF for the committed tt model). At other conditions it runs a fresh balance search, takes Tw
from three runs on the law, and reuses the characterised pushout curve and Q's offset from the
law at the same settling time. The sign-off bench holds it to its bound at one unseen point per
corner (30 ps, 27 ps, 12 fF). This probe tries conditions much farther out.

Every figure below was printed by one command, run from the project's root (PDK_ROOT set) on
2026-12-21 from 09:00 to 09:03 UTC, with the product code of commit 36dd4b0 and the committed tt
model of that commit:

    .venv/bin/python probes/calc_range.py

Run folders are in `build/probes/calc_range/` (not committed).

## What was run

sg13g2_dfrbp_1 at tt, both data edges, at a data slew of 96.6 ps and 500 ps, a clock slew of
500 ps, and a load of 100 fF, the other two conditions staying at the characterised values.
At each, `calc.Searcher` searched afresh, and one direct run was made at each of the bench's
unseen offsets (`calcbench.unseen_points`: one in the law, one in the pushout curve, one just
past the start of the far region). The error is the calculator's tcq less the run's, as a
share of the bound (5% of the run's tcq or 2 ps).

## Results

| edge | clock slew (ps) | data slew (ps) | load (fF) | dt_b (ps) | Tw (ps) | region | delta (s) | calculator (ps) | ngspice (ps) | error, % of bound |
|---|---|---|---|---|---|---|---|---|---|---|
| rise | 18.6 | 96.6 | 5 | 123.646 | 12.515 | law | 3.13e-16 | 841.53 | 840.20 | 3.2 |
| rise | 18.6 | 96.6 | 5 | 123.646 | 12.515 | pushout | 4.95e-12 | 260.66 | 260.53 | 1.1 |
| rise | 18.6 | 96.6 | 5 | 123.646 | 12.515 | nldm | 1.24e-10 | 188.24 | 188.30 | 0.6 |
| rise | 18.6 | 500 | 5 | 246.025 | 15.713 | law | 3.92e-16 | 841.53 | 840.64 | 2.1 |
| rise | 18.6 | 500 | 5 | 246.025 | 15.713 | pushout | 6.22e-12 | 260.66 | 260.06 | 4.6 |
| rise | 18.6 | 500 | 5 | 246.025 | 15.713 | nldm | 1.56e-10 | 188.24 | 188.19 | 0.6 |
| rise | 500 | 18.6 | 5 | 34.305 | 9.523 | law | 2.38e-16 | 972.87 | 973.98 | 2.3 |
| rise | 500 | 18.6 | 5 | 34.305 | 9.523 | pushout | 3.77e-12 | 392.01 | 399.64 | 38.2 |
| rise | 500 | 18.6 | 5 | 34.305 | 9.523 | nldm | 9.47e-11 | 319.59 | 322.42 | 17.6 |
| rise | 18.6 | 18.6 | 100 | 93.775 | 12.408 | law | 3.1e-16 | 1101.15 | 1094.11 | 12.9 |
| rise | 18.6 | 18.6 | 100 | 93.775 | 12.408 | pushout | 4.91e-12 | 520.28 | 520.09 | 0.8 |
| rise | 18.6 | 18.6 | 100 | 93.775 | 12.408 | nldm | 1.23e-10 | 447.86 | 448.21 | 1.6 |
| fall | 18.6 | 96.6 | 5 | 130.792 | 20.383 | law | 1.97e-15 | 705.36 | 704.03 | 3.8 |
| fall | 18.6 | 96.6 | 5 | 130.792 | 20.383 | pushout | 1.24e-11 | 207.27 | 207.55 | 2.7 |
| fall | 18.6 | 96.6 | 5 | 130.792 | 20.383 | nldm | 7.84e-11 | 168.44 | 169.96 | 17.9 |
| fall | 18.6 | 500 | 5 | 271.276 | 19.481 | law | 1.88e-15 | 705.36 | 703.96 | 4.0 |
| fall | 18.6 | 500 | 5 | 271.276 | 19.481 | pushout | 1.19e-11 | 207.27 | 208.59 | 12.6 |
| fall | 18.6 | 500 | 5 | 271.276 | 19.481 | nldm | 7.5e-11 | 168.44 | 170.45 | 23.6 |
| fall | 500 | 18.6 | 5 | -22.504 | 18.487 | law | 1.79e-15 | 832.67 | 834.62 | 4.7 |
| fall | 500 | 18.6 | 5 | -22.504 | 18.487 | pushout | 1.13e-11 | 334.59 | 346.15 | 66.8 |
| fall | 500 | 18.6 | 5 | -22.504 | 18.487 | nldm | 7.12e-11 | 295.75 | 302.25 | 43.0 |
| fall | 18.6 | 18.6 | 100 | 97.515 | 18.510 | law | 1.79e-15 | 914.66 | 911.04 | 8.0 |
| fall | 18.6 | 18.6 | 100 | 97.515 | 18.510 | pushout | 1.13e-11 | 416.57 | 421.08 | 21.4 |
| fall | 18.6 | 18.6 | 100 | 97.515 | 18.510 | nldm | 7.12e-11 | 377.74 | 379.31 | 8.3 |

## Findings

1. Every point met the bound. The largest error was 66.8% of the bound (11.6 ps at 346 ps),
   data falling at a 500 ps clock slew, in the pushout curve.
2. The slow clock is the hardest case. There the pushout curve, measured at an 18.6 ps clock,
   gives 38% (rising) and 67% (falling) of the bound, and the far region's start, taken from
   the same curve, 18% and 43%.
3. A 500 ps data edge moves dt_b by 152 ps (rising) and 174 ps (falling) and Tw by up to
   24%, and the calculator still stayed within 24% of the bound, because dt_b and Tw come from
   the fresh search.
4. At 100 fF the law's point is off by 7 ps (rise) and 3.6 ps (fall), 13% and 8% of the bound.

## Not measured

ss and ff, other loads between 12 and 100 fF, slews past 500 ps (the tables reach 2.5 ns),
several conditions changed at once beyond the bench's one point, and more than one offset a
region.
