# Review table

The findings DR1-DR11 of the design review of the architecture, each with the test or run that
shows it handled, or its row in `signoff/pending` where the part it concerns is not built yet.
Tests are named by file and test; runs by the command that makes them.

| id | finding | handled by, or pending row |
|---|---|---|
| DR1 | unseen points were not unseen | The fit's runs are fresh, on a lattice of five offsets a decade (`settle_time.fit.grid`): three fitted, two held out at the midpoints in ln(delta), never fitted and never setting the knee (`tests/test_fit.py::test_grid_has_three_fitted_and_two_held_a_decade`, `test_characterise_on_the_bending_law`). tau from the held-out points' own slope is held to 5% by the [[spec]] rows `heldout_tau_rise` and `heldout_tau_fall` at every corner (the `method` bench). The calculator's held-out error (5% or 2 ps) waits for the calculator: `plan:calculator`. |
| DR2 | latches mixed the opening and the closing edge | Latches are not characterised yet: `plan:cell:sg13g2_dlhq_1`, `plan:cell:sg13g2_dllrq_1` (their closing-edge frame and one-point tests come with them). |
| DR3 | MTBF truncation error cancels, the nested window underflows | `settle_time.mtbf` keeps windows, MTBFs and errors as logarithms, takes ln(1 - e^-x) and each step's error from their series below x = 1e-3 without forming x, and sums the chain's error as expm1(sum log1p eps_k). `tests/test_mtbf.py::test_limits_of_a_double` holds the windows and the error against mpmath at Ts/tau = 28, 40, 800 and 4000, two stages with equal tau and unequal tau in both orders, and `test_error_equals_taylor_remainder` holds the error to the Taylor remainder of eq. 13 (mpmath, dps = 20 + |log10 x|) within 1e-9 relative over the property range. The faults `last_stage_tau` and `taylor_sign` fail `test_two_stage_chain_hand_calculation`. |
| DR4 | the balance search raised on the crossing that a keep-old run cannot have | A run's outcome is v(Q) at tstop within 10% of a rail; a keep run is asked no clock-to-Q, so no crossing is missing by design; anything else raises as undecided (`tests/test_balance.py::test_undecided_run_raises`, `test_session_outcomes_and_applied_offset`). The runner reads the whole log and fails a run on any error, checkvalid warning, aborted transient or failed step (`tests/test_spice.py::test_error_lines_void_a_run`). tstop comes from a first tau of the coarse session (`balance.first_tau`, 32 of them past the deciding edge). Tolerances come from a measured study, `python -m settle_time.study` (reports/tolerance_study.md), not from a run that happened to pass. |
| DR5 | law characterised at one slew, used at every slew | tau, Tw and dt_b are characterised at the configured clock and data slews and load, which the Liberty carries as `metastability_clock_slew`, `metastability_data_slew` and `metastability_load` (`tests/test_liberty.py`). The chain's data slews and the calculator's refusal outside the characterised range wait: `plan:chain_slews`, `plan:calculator`. |
| DR6 | OpenSTA's settling time rounded to 10 ps | STA is not built: `plan:sta`. |
| DR7 | the dfrbpq_2 rise/fall swap could not be caught | sg13g2_dfrbpq_2 is not characterised: `plan:cell:sg13g2_dfrbpq_2`, `plan:fault:rise_fall_swap`. |
| DR8 | CI could not end within 60 minutes on 2 cores | The fit's planted faults fail own tests on committed cases in seconds (`tests/test_cases.py`), the half-timestep search runs only in the sign-off bench, and each CI stage is timed on two cores (README, "CI"). |
| DR9 | the attosecond search was unbudgeted and the floor only reported | The bisection goes to 1e-21 s; the floor (the width where the outcome is not monotonic in dt, or the finest bracket) is printed by the bench and held to 1 as by the [[spec]] rows `floor_rise` and `floor_fall`. The half-timestep search is warm-started from dt_b +- 1 fs, widened tenfold where that does not bracket. The bench's `minutes` comes from the measured cost (README). |
| DR10 | the full library does not fit one issue | One cell per issue; the other five cells, the ss and ff Liberty and the constraint tables stand on `signoff/pending`. |
| DR11 | ngspice quantises the data edge far above 1 as | The data edge moves by a voltage offset added on its linear ramp only (a unit window on the ramp times dV, so dt = dV / slope; an offset on the rails as well moved the balance point about four times as far as the edge, which would scale Tw by that factor); every run's offset is measured from the CLK and D crossings, and runs of one coarse start must agree with the requested offsets to 1e-20 s or the session raises (`balance.check_applied`; `tests/test_balance.py::test_applied_offset_that_differs_raises`). The recorded search and fresh runs at dt_b +- 1e-19 s show the balance point resolved to that scale (`tests/test_second_sim.py::test_balance_point_by_one_run_each_side`). |
