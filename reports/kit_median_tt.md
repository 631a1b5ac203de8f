# Against the kit's tables

These are the errors of our Liberty against the kit's shipped tables of the same corner, as the
sign-off compares them (its `models/reference.CORNER.csv`). The sign-off ran whole with
`signoff run signoff/settle_time.toml` on the tree of commit e0807e7 (2026-12-21, 17:55 to
18:07 UTC, on six cores of an eight-core host) and ended SIGNOFF OPEN, open only on
sg13g2_dfrbpq_2's missing ss and ff Liberty. `python -m settle_time.report`, with the code of
the commit that adds this file, read its tables and printed what follows. Its histograms
(`build/report/kit_median_CORNER.png`) and per-cell CSVs are not committed.

| corner | kind | entries | median error (%) | worst error (%) | signoff's median (%) |
|---|---|---|---|---|---|
| ff | delays and slews | 504 | 2.6382 | -9.7244 | 2.6383 |
| ff | constraints | 0 | - | - | - |
| ss | delays and slews | 640 | 2.4233 | -9.9353 | 2.4232 |
| ss | constraints | 0 | - | - | - |
| tt | delays and slews | 1344 | 2.9403 | +35.4453 | 2.9404 |
| tt | constraints | 216 | 5.0405 | +357.9905 | 5.0405 |

The median is that of |own - kit| / |kit| over every entry of the corner. The worst error keeps its sign, positive where our value is the larger.

| corner | cell | kind | entries | median error (%) | worst error (%) |
|---|---|---|---|---|---|
| ff | sg13g2_dfrbp_1 | delays_slews/clock | 504 | 2.6382 | -9.7244 |
| ss | sg13g2_dfrbp_1 | delays_slews/clock | 640 | 2.4233 | -9.9353 |
| tt | sg13g2_dfrbp_1 | constraints/hold | 32 | 9.7923 | +121.8793 |
| tt | sg13g2_dfrbpq_2 | constraints/hold | 32 | 10.8794 | +57.7449 |
| tt | sg13g2_dfrbp_1 | constraints/pulse_width | 12 | 69.0734 | -89.2895 |
| tt | sg13g2_dfrbpq_2 | constraints/pulse_width | 12 | 69.3161 | -89.2959 |
| tt | sg13g2_dfrbp_1 | constraints/recovery | 16 | 5.3933 | +16.9487 |
| tt | sg13g2_dfrbpq_2 | constraints/recovery | 16 | 5.2359 | +60.3022 |
| tt | sg13g2_dfrbp_1 | constraints/removal | 16 | 2.3970 | -36.9519 |
| tt | sg13g2_dfrbpq_2 | constraints/removal | 16 | 2.6345 | -84.6459 |
| tt | sg13g2_dfrbp_1 | constraints/setup | 32 | 3.6702 | +357.9905 |
| tt | sg13g2_dfrbpq_2 | constraints/setup | 32 | 4.3526 | +304.0083 |
| tt | sg13g2_dfrbp_1 | delays_slews/clear | 448 | 2.6868 | +35.4453 |
| tt | sg13g2_dfrbpq_2 | delays_slews/clear | 196 | 4.0123 | -23.3623 |
| tt | sg13g2_dfrbp_1 | delays_slews/clock | 504 | 2.4205 | -9.8475 |
| tt | sg13g2_dfrbpq_2 | delays_slews/clock | 196 | 3.4380 | -11.5545 |


The checks meet the specification's 25% at the median (the goal
`kit_median_error_tt_constraints_pct`, 5.04%), and so do setup and hold on their own. The
pulse widths do not, and they are not held to it. At the smallest transition they lie within
8% of the kit's, except the clock's low pulse (148.9 ps and 146.8 ps against 131.1 ps), which
here must also take a 0 in. At the larger transitions the kit's widths are 0.99 of the full
0-100% ramp for the clock's high and low pulses and the clear pulse alike (852 ps at 516 ps,
4138 ps at 2507 ps), which is the pulse shape's own floor and not the cell's need. Ours are the least
width at which the cell still works, with a pulse narrower than its ramp taken as a triangle
of the same slopes that never reaches the rail. The sign-off's own runs find the cell working
at 5% over each of our widths and failing at 30% under it.

The worst delay or slew entry is Q_N's rise transition in our CLK-low clear arc, 35.8 ps
against the kit's 26.4 ps at 174 ps and 1 fF. The kit has one clear arc, with no `when`, and
there our CLK-high arc gives 25.0 ps (reports/reset_arcs_probe.md).
