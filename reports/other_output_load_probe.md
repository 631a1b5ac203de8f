# Probe: the load on Q_N and Q's clock-to-Q tables

signoff's arcs check gave CLK to Q rise 270.5 ps by its direct run against 280.2 ps in the
committed tt table (96.6 ps clock slew, 23.4 fF, 3.6%), while the other arcs agreed to under
1%. The project's clock-to-Q deck loads only the output whose table it measures. This probe
measures Q's tables both ways and compares each with the kit's shipped table.

Every figure below was printed by one command, run from the project's root (PDK_ROOT set) on
2026-12-21 at 06:21 UTC, with the product code of commit 6a0a651 and the probe as committed
with this report:

    .venv/bin/python probes/other_output_load.py

Its ngspice runs were made at 06:12 UTC by an earlier invocation of the same decks and reused.
Run folders are in `build/probes/other_output_load/` (not committed).

## What was run

sg13g2_dfrbp_1 at tt, Q's four arcs at the kit template's 7x7 grid, data slew 18.6 ps, each
point once with Q_N unloaded (the project's deck) and once with Q_N carrying Q's load. The
shipped typical Liberty's values at the same points were read for the comparison only.

## Results

| Q_N | arc | median error against the kit | greatest |
|---|---|---|---|
| unloaded | cell_rise | 0.67% | 5.89% |
| unloaded | cell_fall | 2.20% | 7.77% |
| unloaded | rise_transition | 0.76% | 7.82% |
| unloaded | fall_transition | 1.11% | 5.97% |
| loaded as Q | cell_rise | 2.48% | 6.86% |
| loaded as Q | cell_fall | 3.36% | 8.41% |
| loaded as Q | rise_transition | 0.80% | 4.27% |
| loaded as Q | fall_transition | 1.11% | 4.37% |

At 96.6 ps and 23.4 fF, cell_rise is 280.176 ps with Q_N unloaded and 270.478 ps with Q_N
loaded (kit 286.641 ps); cell_fall is 248.729 ps and 243.281 ps (kit 261.551 ps).

## Findings

1. The load on Q_N accounts for the gap. With Q_N carrying Q's load, Q's rise is 270.478 ps;
   signoff's direct run gave 270.4789 ps in the report of the CI run at commit 0715fd6.
2. The kit's tables agree better with Q_N unloaded: the median error of cell_rise is 0.67%
   against 2.48%, and of cell_fall 2.20% against 3.36%.
3. Which load the other output carries is a convention that the Liberty does not state, so the
   two checks pull the tables in opposite directions. The project now loads every output with
   the same load (`settle_time.cells.loads`), as signoff's direct runs do, and accepts the
   larger median against the kit.

## Not measured

Q_N's own tables, other corners, and loads on Q_N other than none and Q's.
