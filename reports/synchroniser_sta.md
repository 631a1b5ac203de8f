# The synchroniser through OpenSTA, and its MTBF

`settle-time run` writes the configured synchroniser as structural Verilog, maps it with Yosys
on our Liberty, and reads each stage's settling time from OpenSTA's setup check, the slack
Tc - tcq0(k) - setup(k+1). The figures below come from `settle-time run
examples/all_corners.toml --out build/lib_new` and `settle-time run examples/mixed_chain.toml
--out build/mixed` on the check tables refined between their grid points (2026-12-23, 06:18 to
06:42 UTC). The first wrote the committed ss and ff Liberty of sg13g2_dfrbp_1, and every Liberty
file of both runs equals the committed one except for the run line of its comment.
Both chains have Tc = 5 ns, a 2.5 ns high time, Td = 7.519 ns, 18.6 ps clock and data slews,
5 fF on each stage's Q, and 1 ns from the last stage's Q to an sg13g2_dfrbp_1 receiver.

## Settling times and MTBF

The embedded default, two sg13g2_dfrbp_1:

| figure | tt | ss | ff |
|---|---|---|---|
| stage 1 settling time, D rise / fall (ps) | 4680.564 / 4703.380 | 4478.176 / 4519.253 | 4790.961 / 4809.987 |
| stage 2 settling time, D rise / fall (ps) | 3680.564 / 3703.380 | 3478.175 / 3519.253 | 3790.961 / 3809.987 |
| law measured to, D rise / fall (ps) | 1381.8 / 1375.9 | 2589.5 / 2573.7 | 778.7 / 774.7 |
| MTBF, first stage alone (s) | 1.035209e+26 | 5.898103e+10 | 4.992357e+50 |
| MTBF, two stages, exact (s) | 3.309181e+51 | 2.158113e+24 | 4.849722e+95 |
| MTBF, two stages, truncated (s) | 3.309181e+51 | 2.158113e+24 | 4.849722e+95 |
| relative truncation error | 1.6e-26 | 1.4e-14 | 5.3e-46 |

Of the three characterised corners, the least MTBF is at ss, 2.158113e+24 s (log10 of years
16.835). The slow corner at -40 C is not characterised and has a longer tau (design review
DR40), so it can give less. The receiver's setup enters each stage's settling time: with the
check tables on the kit's 4 x 4 grid (the run of commit ba2eb9f) the same chain gave
2.175049e+24 s at ss, its setups interpolated across the template's first interval of D.

The mixed chain, sg13g2_dfrbp_1 then sg13g2_dfrbpq_2:

| figure | tt | ss | ff |
|---|---|---|---|
| stage 1 settling time, D rise / fall (ps) | 4678.158 / 4705.494 | 4474.928 / 4522.218 | 4789.904 / 4811.345 |
| stage 2 settling time, D rise / fall (ps) | 3712.398 / 3720.023 | 3527.588 / 3548.419 | 3810.723 / 3821.268 |
| MTBF, first stage alone (s) | 1.029462e+26 | 5.880576e+10 | 4.971386e+50 |
| MTBF, two stages, exact (s) | 3.465040e+52 | 6.419888e+24 | 6.731627e+97 |

Its second stage settles 32 ps (D rising) and 17 ps (falling) longer than the default's at tt,
because sg13g2_dfrbpq_2's Q reaches the receiver sooner.

These MTBFs rest on two extrapolations, and both make them optimistic. Each stage uses the
master latch's law for the whole settling time, while the clock falls 2.5 ns after it rises and
the slave then resolves with its own tau (`plan:review2:slave_tau`). The law is also measured
only to the settling time in the "law measured to" row, where the balance search stops
resolving, and the settling times here are 0.9 to 4.0 ns past it. The master's curve past the
floor now reaches 45 fitted taus (reports/past_the_floor.md), but MTBF does not read it yet.
Every MTBF line of `settle-time run` says so above its stage.

## Whole timed paths

The sign-off's path benches simulate each synchroniser in ngspice and compare the arrival at
each stage's endpoint with OpenSTA's on the committed Liberty of the corner. From `signoff run
signoff/settle_time.toml` on the tree of commit c179895 (2026-12-21, 20:17 to 20:28 UTC):

| chain, corner | stage 1 to s2/D, rise / fall | stage 2 to rx/D, rise / fall | worst |
|---|---|---|---|
| default, tt | 2.970% / 1.666% | 2.941% / 1.648% | 2.97% |
| default, ss | 2.851% / 1.711% | 2.815% / 1.688% | 2.85% |
| default, ff | 2.780% / 1.743% | 2.760% / 1.725% | 2.78% |
| mixed, tt | 2.970% / 1.663% | 0.889% / 1.063% | 2.97% |

ngspice is the slower at every point. The bound is 10%. The errors come from Q_N. The delay
tables were characterised with Q_N carrying the same load as Q, and in the synchroniser Q_N is
left open. `probes/open_qn_chain.py` ran the default chain at tt both ways (2026-12-21, with the
code of commit c179895). With Q_N open, as in the bench, the errors were 1.65% to 2.97%. With
each Q_N loaded as its Q, they were 0.80% to 0.93%. sg13g2_dfrbpq_2 has no Q_N, and its arcs in
the mixed chain are within 1.1%.
