# The synchroniser through OpenSTA, and its MTBF

`settle-time run` writes the configured synchroniser as structural Verilog, maps it with Yosys
on our Liberty, and reads each stage's settling time from OpenSTA's setup check, the slack
Tc - tcq0(k) - setup(k+1). The figures below come from `settle-time run
examples/all_corners.toml --out /tmp/char/lib_all` and `settle-time run examples/mixed_chain.toml
--out build/mixed` with the code of commit ba2eb9f (2026-12-22), the runs that made the committed
Liberty files of that commit's successor. Both chains have
Tc = 5 ns, a 2.5 ns high time, Td = 7.519 ns, 18.6 ps clock and data slews, 5 fF on each
stage's Q, and 1 ns from the last stage's Q to an sg13g2_dfrbp_1 receiver.

## Settling times and MTBF

The embedded default, two sg13g2_dfrbp_1:

| figure | tt | ss | ff |
|---|---|---|---|
| stage 1 settling time, D rise / fall (ps) | 4681.412 / 4704.197 | 4478.381 / 4520.013 | 4791.650 / 4810.243 |
| stage 2 settling time, D rise / fall (ps) | 3681.412 / 3704.196 | 3478.381 / 3520.013 | 3791.650 / 3810.242 |
| law measured to, D rise / fall (ps) | 1381.8 / 1375.9 | 2589.5 / 2573.7 | 778.7 / 774.7 |
| MTBF, first stage alone (s) | 1.048695e+26 | 5.921635e+10 | 5.063193e+50 |
| MTBF, two stages, exact (s) | 3.396011e+51 | 2.175049e+24 | 4.998585e+95 |
| MTBF, two stages, truncated (s) | 3.396011e+51 | 2.175049e+24 | 4.998585e+95 |
| relative truncation error | 1.5e-26 | 1.4e-14 | 5.2e-46 |

Of the three characterised corners, the least MTBF is at ss, 2.175049e+24 s (log10 of years
16.838). The slow corner at -40 C is not characterised and has a longer tau (design review
DR40), so it can give less. The mixed chain (sg13g2_dfrbp_1, then sg13g2_dfrbpq_2) at tt
settles 4678.994 / 4706.314 ps in its first stage and 3712.788 / 3720.353 ps in its second, and
gives 1.042795e+26 s for the first stage alone and 3.530599e+52 s for the chain. Its second
stage settles 31 ps (D rising) and 16 ps (falling) longer than the default's, because
sg13g2_dfrbpq_2's Q reaches the receiver sooner.

At ss and ff the mixed chain comes from `settle-time run` on examples/mixed_chain.toml with its
corners cut to ss and ff, with the code of commit b70c550 (2026-12-22, `--out build/mixed`).
That run characterised both cells again at both corners, and its Liberty files and models equal
the committed ones except for the run line of their comments.

| figure | ss | ff |
|---|---|---|
| stage 1 settling time, D rise / fall (ps) | 4475.116 / 4523.015 | 4790.568 / 4811.631 |
| stage 2 settling time, D rise / fall (ps) | 3527.664 / 3548.879 | 3810.730 / 3820.907 |
| MTBF, first stage alone (s) | 5.904059e+10 | 5.042168e+50 |
| MTBF, two stages, exact (s) | 6.459495e+24 | 6.815999e+97 |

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
