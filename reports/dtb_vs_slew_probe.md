# Probe: how far does the balance point dt_b move with the data slew?

Review case: "the calculator cannot be accurate near balance at a slew between characterised
ones".

Every figure below was printed by one command, run from the project's root (PDK_ROOT set) on
2026-12-20:

    .venv/bin/python probes/dtb_vs_slew.py

Run folders and `result.json` are in `build/probes/dtb_vs_slew/` (not committed).

## What was run

- sg13g2_dfrbp_1 at tt (1.20 V, 25 C), data rising, clock slew 18.6 ps, data slews 18.6, 35
  and 50 ps (20-80%), 5 fF on Q, thresholds from `flow.thresholds`. dt = t(CLK 50%) -
  t(D 50%); dt_b is the offset where the outcome changes.
- `balance.search` at each slew: coarse session, then the fine session to a bracket of at most
  1e-18 s, no floor sweep; every search's outcome was monotonic in dt.
- Solver options as `balance.Setup` held them: tmax 1.999999 ps, reltol 1e-3, `trtol=1000`
  (balance.py sha256 79ea4f104ccd..., balance.sp 26c54fdfbacd...). The runs were made under
  balance.py a5725907dd50, which differs in comments only.
- The deck puts the data ramp on a 10 fs grid, so the slews applied were 18.6000, 34.9980 and
  49.9980 ps; the arithmetic below uses those.
- Control: at each slew the fine search was repeated, warm (+-60 fs about dt_b), on coarse
  starts moved by -500, -250, +250 and +500 fs (the fine path takes up the difference), to see
  how far dt_b moves with the start alone.

## Result

| data slew (ps) | applied (ps) | dt_b (ps) | bracket (s) | dt_b on shifted starts - dt_b (fs) | spread (fs) |
|---|---|---|---|---|---|
| 18.6 | 18.6000 | 93.740894 | 6.1e-19 | -500 fs: -7.80, -250 fs: -2.09, +250 fs: -1.42, +500 fs: -6.16 | 7.80 |
| 35 | 34.9980 | 99.903056 | 9.16e-19 | -500 fs: -3.90, -250 fs: -0.98, +250 fs: -0.84, +500 fs: -3.51 | 3.90 |
| 50 | 49.9980 | 105.639905 | 9.16e-19 | -500 fs: -2.79, -250 fs: -0.72, +250 fs: -0.21, +500 fs: -2.48 | 2.79 |

| | fs per ps of data slew |
|---|---|
| 18.6 to 35 ps | 375.787 |
| 35 to 50 ps | 382.457 |
| 18.6 to 50 ps | 378.974 |

Linear interpolation of dt_b between 18.6 and 50 ps gives 99.955302 ps at 34.998 ps; the
measured dt_b there is 99.903056 ps. **Measured minus interpolated: -52.2 fs.** If each of the
three dt_b were off by the whole spread its start-shift control showed, the miss could move by
at most 9.1 fs, so it lies between -61 and -43 fs.

## Findings

1. dt_b rises by about 0.38 ps per ps of data slew (376 to 382 fs per ps): a slower data
   edge must reach its 50% point earlier for the new value to be taken.
2. dt_b is not linear in the data slew. Linear interpolation between the characterised 18.6
   and 50 ps misses the 35 ps value by -52 fs, more than six times the largest start-shift
   movement (7.8 fs).
3. Moving the coarse start moved dt_b by up to 7.8 fs at 18.6 ps, 3.9 fs at 35 ps and 2.8 fs
   at 50 ps. Every shifted start gave a smaller dt_b than the search's own start, roughly four
   times as much at +-500 fs as at +-250 fs (3.7 to 4.3 times; 12 times for +250 fs at 50 ps).
   That pattern is even in the shift, which looks
   like an error of second order in the fine offset rather than a time-grid effect; this was
   not tested further.

## Not measured

- Only tt, data rising, one clock slew (18.6 ps) and one load (5 fF); three data slews.
  No data-falling edge, other corner, clock slew or load.
- No timestep-halving check of dt_b was run.
- No other interpolation (for example quadratic in slew, or a finer slew grid) was tried, and
  the effect on any tcq or MTBF a calculator would predict was not computed.
