# Against the kit's tables at ss and ff

sg13g2_dfrbp_1's Liberty at ss and ff now carries the checks and the RESET_B clear arcs (from
`settle-time run examples/all_corners.toml` with the code of commit d6807de). The sign-off ran
whole with `signoff run signoff/settle_time.toml` on the tree of commit c179895 (2026-12-21,
20:17 to 20:28 UTC, on seven cores of an eight-core host) and ended SIGNOFF OPEN, open only on
sg13g2_dfrbpq_2's missing ss and ff Liberty. `python -m settle_time.report` read its tables and
printed what follows (the tt rows are those of reports/kit_median_tt.md, unchanged). The
histograms are not committed.

| corner | kind | entries | median error (%) | worst error (%) | signoff's median (%) |
|---|---|---|---|---|---|
| ff | delays and slews | 952 | 2.6634 | +32.1819 | 2.6635 |
| ff | constraints | 108 | 6.2095 | +200.6962 | 6.2095 |
| ss | delays and slews | 1088 | 2.3015 | +40.6975 | 2.3016 |
| ss | constraints | 108 | 5.5595 | -165.5063 | 5.5595 |

The median is that of |own - kit| / |kit| over every entry of the corner. The worst error keeps
its sign, positive where our value is the larger.

| corner | cell | kind | entries | median error (%) | worst error (%) |
|---|---|---|---|---|---|
| ff | sg13g2_dfrbp_1 | constraints/hold | 32 | 4.1629 | -134.0799 |
| ff | sg13g2_dfrbp_1 | constraints/pulse_width | 12 | 78.9166 | -93.2187 |
| ff | sg13g2_dfrbp_1 | constraints/recovery | 16 | 8.1661 | +197.3942 |
| ff | sg13g2_dfrbp_1 | constraints/removal | 16 | 5.0783 | -20.9711 |
| ff | sg13g2_dfrbp_1 | constraints/setup | 32 | 5.4169 | +200.6962 |
| ff | sg13g2_dfrbp_1 | delays_slews/clear | 448 | 2.7003 | +32.1819 |
| ff | sg13g2_dfrbp_1 | delays_slews/clock | 504 | 2.6382 | -9.7244 |
| ss | sg13g2_dfrbp_1 | constraints/hold | 32 | 10.9364 | +62.1218 |
| ss | sg13g2_dfrbp_1 | constraints/pulse_width | 12 | 56.0039 | -83.9027 |
| ss | sg13g2_dfrbp_1 | constraints/recovery | 16 | 4.1712 | +110.7691 |
| ss | sg13g2_dfrbp_1 | constraints/removal | 16 | 3.1386 | -46.0075 |
| ss | sg13g2_dfrbp_1 | constraints/setup | 32 | 4.1624 | -165.5063 |
| ss | sg13g2_dfrbp_1 | delays_slews/clear | 448 | 1.9312 | +40.6975 |
| ss | sg13g2_dfrbp_1 | delays_slews/clock | 640 | 2.4233 | -9.9353 |

The goals on the checks' median (25% at each corner) hold with 5.56% at ss and 6.21% at ff. As at
tt, the pulse widths sit far under the kit's (56% at ss, 79% at ff at the median), because the
kit's widths at the larger transitions are the floor of a pulse that reaches the rail and ours
are the least width at which the cell still works (the README's section "Against the kit"). The sign-off's
own runs found the cell working at each check of both corners and disturbed 30% short of it
(its arcs check, 160 of 160 items).
