# Run times of earlier runs

This report holds the times of earlier CI runs and of earlier runs of `settle-time run` outside
CI. They moved here from the README as it stood at commit 368f77b, and each figure stays with
the run or commit that made it. The README's CI section keeps the current stage budgets and the
times of the run that measured them. The runs below did less, or other, work than CI does now,
so their times are not budgets.

## CI on two cores

In order of the commits measured, oldest first.

Earlier runs on two cores took 248 s to 579 s to characterise and 1192 s to 1678 s to sign off
(runs at commits 5c39658 to 62fc9d5, some with less to do). The cause of that spread was not
looked into.

On two cores, `settle-time run` on the embedded default took 448 s with no run folders to reuse,
and `make test` 74 s including the venv (the characterise and tests stages of the CI run at
commit d02c679).

Characterising took 391 s without the checks and clear arcs in the CI run at commit 64b3926.

The CI run at commit d6807de took 877 s to characterise and 1418 s to sign off with less to
judge (no checks at ss and ff, no path benches).

The run at commit 869f5e4, with one pin capacitance run a pin, took 123 s for the tests, 724 s
to characterise and 1028 s to sign off.

The run at commit 4851a9f, before the curve, took 86 s for the tests, 646 s to characterise and
1017 s to sign off (29 minutes).

The CI run at commit a06eb9e (2026-12-22, 20:10 to 20:56 UTC, `taskset -c 0,1`, empty HOME),
before the check tables were refined between their grid points: tests 222 s under two
interpreters, characterise 962 s, signoff 1545 s, whole 45 min 31 s; with /usr/bin first on
the PATH, at the same time on two other cores, tests 106 s and whole 43 min 34 s. Its benches,
side by side on the two cores: `method` 800 s (371 runs) at tt, 775 s (281) at ss, 434 s (266)
at ff; `short_dfrbpq_2` 636 s (250) at tt, 97 s (66) at ss, 50 s (66) at ff.

## Characterisation outside CI

The next paragraph calls the ss and ff files of sg13g2_dfrbp_1 from the run at d6807de the
present ones. They were written again later with the code of commit ba2eb9f (commit 38123d1),
and the README says where the committed files come from now.

The committed ss and ff files came from `settle-time run examples/all_corners.toml`, which
characterises the same cell at tt, ss and ff. Its first run, with the code of commit 4894b1b,
took 12 min 38 s at `--jobs 6` on an eight-core host from empty run folders (2026-12-21, 13:40
UTC). The run that wrote the present ss and ff files, with the code of commit d6807de, reused
that run's method, delay-table and pin-capacitance runs and added the checks and clear arcs,
4 min 43 s at ss and 4 min 47 s at ff at `--jobs 4` (2026-12-21, 20:02 to 20:12 UTC). Their
metastability attributes, delay tables and calculator models came out byte for byte as before.

The check tables in the README's "Checks and clear arcs" come from `settle-time run` and
`settle-time run examples/dfrbpq_2_tt.toml` with the code of commit e0807e7 (2026-12-21, 17:49
to 17:53 UTC, `--jobs 3` each, side by side on six cores of an eight-core host, 4 min 4 s and
3 min 55 s).

## The sign-off benches before the fifth review's repair

Until commit 3746933 the `method` bench ran the whole method afresh at every corner (search,
fit, pushout curve and, at tt, the master's curve past the floor) and the short bench of
sg13g2_dfrbpq_2 ran four held-out offsets, the divergence pair and the committed curve. In the
CI run at commit 6442bf9 the method took 244 and 237 runs at tt (with the half-step checks and
the committed curve run again), 153 and 135 at ss and 147 and 129 at ff. The calculator's part
of the bench took 66 runs (rise) and 61 (fall) at tt, in a run of the bench outside signoff with
the code of commit 48fdaf7. The short bench's 12 runs of sg13g2_dfrbpq_2 at tt took 16.7 s on
one core (2026-12-21, under the project's own tt header).
