# Study: solver settings of the constraint search

The constraint sessions run at reltol 1e-4 with a 5 ps timestep limit. To choose them we
searched the setup of sg13g2_dfrbp_1 at tt, D rising, at two points of the kit's constraint
grid, under those settings, under a 20 ps limit, and under reltol 1e-6. Each search is one
point's own session from a cold start (no neighbour to warm-start from), run by
`probes/constraint_tolerance.py` with the code of commit 266d4b7 (2026-12-21, 16:40 UTC) on a
shared eight-core host, so the times are only a guide.

| clock and D slew (ps) | tmax (ps) | reltol | setup (ps) | reference delay (ps) | runs | s |
|---|---|---|---|---|---|---|
| 18.6 | 5 | 1e-4 | 120.087 | 178.890 | 14 | 5.1 |
| 18.6 | 20 | 1e-4 | 117.597 | 180.109 | 14 | 1.7 |
| 18.6 | 5 | 1e-6 | 120.069 | 178.964 | 12 | 5.7 |
| 1263 | 5 | 1e-4 | 257.304 | 416.539 | 13 | 11.8 |
| 1263 | 20 | 1e-4 | 257.256 | 416.997 | 14 | 4.7 |
| 1263 | 5 | 1e-6 | 257.455 | 416.532 | 14 | 11.1 |

Tightening reltol to 1e-6 moves the setup by 0.02 ps at the smallest slews and by 0.15 ps at
1263 ps, about one search resolution (0.1 ps, or 0.1% of the longer ramp, 2.1 ps there). A
20 ps limit moves it by 2.5 ps at the smallest slews, where the clock's and Q's edges are a few
tens of picoseconds long, so the limit stays at 5 ps. The sign-off's own runs then find the
cell working at 5% over each table value and disturbed at 30% under it, at every check it
simulates (the arcs check of the run at b7fef7e).
