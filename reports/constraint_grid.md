# Study: the check tables between their grid points

The check tables (setup, hold, recovery, removal and the minimum pulse widths) kept the kit's
4 x 4 constraint template (18.6, 516.36, 1263 and 2507.4 ps on both axes) while the delay tables
gained points where interpolation needed them. At D 250 ps and CLK 900 ps, a point on none of
the template's lines, OpenSTA's bilinear reading of the committed tables missed a direct search
there by several times the arcs' limit (5% or 2 ps, whichever is larger). This report gives the
runs behind the changes: the search's resolution, the timestep limit, where points are added,
and the grids that `settle-time grids` chose.

## The miss

`python -m settle_time.checkbench sg13g2_dfrbpq_2` under `signoff sim` at tt, on the committed
Liberty of commit f26182f (the template's grid), with the bench of commit cd5cace as it stood
in the working tree (2026-12-23), 253 runs in 32 s. Each point was searched afresh by the Liberty
comment's criterion and compared with the committed table read as OpenSTA reads it; the worst
share of the limit in each group: setup 458%, hold 735%, recovery 289%, removal 438%, pulse
widths 273%. A few of its points:

| check | D (ps) | CLK (ps) | table (ps) | search (ps) | limit (ps) | share |
|---|---|---|---|---|---|---|
| setup, D rising | 250 | 900 | 93.04 | 102.91 | 5.15 | 192% |
| setup, D rising | 250 | 2200 | 37.99 | 49.27 | 2.46 | 458% |
| hold, D rising | 250 | 2200 | -6.30 | -21.00 | 2.00 | 735% |
| hold, D falling | 250 | 900 | 38.58 | 26.37 | 2.00 | 611% |
| setup, D rising | 2300 | 900 | 392.53 | 390.53 | 19.53 | 10% |
| clear pulse | 250 | - | 261.52 | 302.84 | 15.14 | 273% |

Every point at D 2300 ps (the template's last interval of D) held within 38% of its limit;
every point at D 250 ps (its first interval) missed, but for the CLK low pulse (2%). The same for sg13g2_dfrbp_1:
`tests/test_constraint_sim.py::test_setup_between_grid_points_by_a_second_simulation` on that
Liberty found the setup (D rising) at 250 ps and 900 ps at 102.29 ps against the table's 92.65
ps, 188% of its 5.11 ps limit.

## The search's resolution

A table value is the passing end of its final bracket. That bracket was 0.1 ps or 0.1% of the
longer ramp: at a 2507.4 ps transition (a 4.18 ns ramp between 0% and 100%) 4.2 ps, more than
the 2 ps limit that a value near zero has. With it the refinement of the setup table (D rising)
of sg13g2_dfrbp_1 at tt did not settle: its worst centre stayed at 1.25, 1.12 and 1.52 times
the limit after each of the first three rounds of added points. The bracket is now 0.1 ps or 0.01% of the longer ramp, at most
0.42 ps, and the same refinement settled in three rounds (worst centre 58% of its limit).

## The timestep limit

`PYTHONPATH=src python probes/constraint_grid.py 5` and `... 20` (2026-12-23, 04:20 UTC, side by
side on an eight-core host loaded with other runs, so the times are a guide): the same searches
under the sessions' 5 ps limit and under 20 ps.

| check | D (ps) | CLK (ps) | 5 ps: value (ps) | 20 ps: value (ps) | s a run, 5 ps | s a run, 20 ps |
|---|---|---|---|---|---|---|
| setup, D rising | 516.36 | 516.36 | 193.407 | 193.879 | 0.46 | 0.18 |
| setup, D rising | 267.48 | 889.68 | 107.794 | 107.522 | 0.60 | 0.21 |
| setup, D rising | 1263 | 2507.4 | 206.282 | 206.083 | 1.00 | 0.29 |
| setup, D rising | 2507.4 | 1263 | 378.232 | 377.920 | 1.05 | 0.36 |
| setup, D rising | 2507.4 | 2507.4 | 321.288 | 320.683 | 0.86 | 0.36 |
| hold, D rising | 516.36 | 516.36 | -129.711 | -130.610 | 0.41 | 0.26 |
| hold, D rising | 267.48 | 889.68 | -63.360 | -63.277 | 0.45 | 0.19 |
| hold, D rising | 1263 | 2507.4 | -161.785 | -161.910 | 0.75 | 0.34 |
| hold, D rising | 2507.4 | 1263 | -294.340 | -296.408 | 0.82 | 0.33 |
| hold, D rising | 2507.4 | 2507.4 | -262.741 | -264.132 | 0.86 | 0.34 |

A 20 ps limit runs two to three times faster and moves a value by up to 2.1 ps. With a limit
that followed the shorter ramp (a twentieth of it, 5 to 20 ps), the refinement of the setup
table (D rising) at tt did not settle: its centre at D 34 ps and CLK 1885 ps still missed by
127% of its limit after four rounds, where with 5 ps everywhere and the same rules it had
settled in three. Neighbouring rows then carry different solver errors (5 ps at D 18.6 ps,
20 ps from D 267 ps on), which is the likely cause; it was not studied further. The limit stays
5 ps at every point.

## Where points are added

Each round searches every cell's centre and adds points where one misses its interpolation by
more than 60% of its limit. A failing cell's row interval is halved where another cell of that
row fails too, its column interval where another cell of that column does, and both where the
cell fails alone. The delay tables' rule halves, for each failing cell, only the axis whose
interval holds more failing cells: in the run with the ramp-following limit above it halved only
D's intervals after its second and third rounds, while cells of CLK's last interval (1263 to
2507.4 ps) failed in two and then four rows, because the rows of those cells held more failing
cells than that column. Points at an interval's geometric mean instead of its midpoint were
tried at tt: the worst centre of the setup table (D falling) went from 2.8 to 4.5 and then 5.1
times its limit in the next two rounds, and that of the hold table (D rising) from 6.5 to 4.7
after one, the misses now in D's interval from 98 to 516 ps. Points go at midpoints.

## The grids

`settle-time grids examples/mixed_chain.toml --out build/check_grids.json` with the code of
commit cd5cace and the change that records each grid's values (2026-12-23, 05:17 to 06:18 UTC,
restarted once at 05:43 from its finished rounds with eight runs at once; 53,901 runs in all),
copied to src/settle_time/check_grids.json: every table of both cells at every corner, its grid
(D or RESET_B by CLK; a width's one index) and its worst centre as a share of the limit after
the last round.

| check | dfrbp_1 tt | dfrbp_1 ss | dfrbp_1 ff | dfrbpq_2 tt | dfrbpq_2 ss | dfrbpq_2 ff |
|---|---|---|---|---|---|---|
| setup, D rising | 5 x 6, 58% | 10 x 9, 54% | 11 x 10, 59% | 5 x 6, 54% | 9 x 9, 50% | 12 x 12, 53% |
| setup, D falling | 12 x 11, 57% | 12 x 12, 55% | 14 x 13, 51% | 11 x 11, 59% | 10 x 12, 55% | 14 x 13, 54% |
| hold, D rising | 10 x 12, 54% | 9 x 10, 50% | 12 x 12, 57% | 9 x 10, 58% | 9 x 10, 54% | 11 x 12, 56% |
| hold, D falling | 11 x 13, 54% | 12 x 12, 52% | 10 x 16, 55% | 12 x 13, 54% | 11 x 13, 58% | 10 x 15, 60% |
| recovery | 5 x 6, 52% | 5 x 6, 46% | 9 x 9, 54% | 5 x 6, 54% | 5 x 6, 43% | 9 x 9, 56% |
| removal | 6 x 6, 36% | 8 x 8, 58% | 9 x 8, 56% | 10 x 9, 47% | 6 x 7, 59% | 9 x 8, 56% |
| CLK high pulse | 5, 55% | 4, 55% | 6, 50% | 6, 54% | 5, 58% | 7, 50% |
| CLK low pulse | 4, 47% | 6, 50% | 5, 49% | 4, 46% | 6, 50% | 5, 49% |
| RESET_B low pulse | 6, 58% | 6, 37% | 7, 41% | 6, 58% | 6, 37% | 7, 41% |

Every table settled within six rounds. Run again for sg13g2_dfrbp_1 at tt with the code of the
commit that wrote the Liberty files on these grids (`settle-time grids --out
build/grids_check.json`, 2026-12-23, 06:43 to 06:56 UTC, 7,360 runs), the command wrote the same
nine records, grids, values and runs alike. Of the points added over all 54 tables, 173 of 222 along
D (or RESET_B) lie in the template's first interval (18.6 to 516.36 ps), and 106 of 216 along
CLK; the grids are largest at ff. Where the kit's template had 16
points, the setup and hold tables now have 30 to 182.

## After

`signoff sim signoff/settle_time.toml checks` (sg13g2_dfrbp_1) and `checks_dfrbpq_2` at each
corner on the Liberty files written on these grids (2026-12-23, 06:35 to 06:45 UTC; the
sg13g2_dfrbp_1 bench at tt read a copy of the committed file in build/liberty): the worst point
of each group as a share of its limit.

| cell | corner | setup | hold | recovery | removal | widths | runs |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | 37% | 28% | 36% | 29% | 15% | 178 |
| sg13g2_dfrbp_1 | ss | 29% | 14% | 40% | 12% | 19% | 178 |
| sg13g2_dfrbp_1 | ff | 27% | 40% | 10% | 36% | 17% | 179 |
| sg13g2_dfrbpq_2 | tt | 34% | 27% | 34% | 13% | 15% | 174 |
| sg13g2_dfrbpq_2 | ss | 28% | 14% | 36% | 42% | 17% | 181 |
| sg13g2_dfrbpq_2 | ff | 25% | 44% | 11% | 36% | 17% | 179 |
