Design review
=============

The table holds every case raised in *settle-time: design review of the architecture*: the first
review (DR1-DR11), the "Second review" (DR12-DR15, its cases 1 to 4), the "Review of the changed
plan" (DR16-DR20), the "Review after the slave probe" (DR21-DR29) and the "Review after the
stage-law probe" (DR30-DR40). Each row gives the failing case, its severity, the fix or the
reason there is none yet, and what covers it. Severity is high where the case would put an MTBF
or a delay off by a factor, medium where it would put a figure off by a few percent or leave it
unchecked or unproduced, and low where it costs only run time. The last column names pytest
tests (``file::name``), [[spec]] rows of ``signoff/settle_time.toml`` and the reports of runs.
Keys that begin with ``plan:`` are rows of ``signoff/pending``, which lists every part of the
plan that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 9 35 8 26 32

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR1
     - The search's own points were noise or pushout nodes, so the held-out gate failed on noise
       or passed trivially.
     - medium
     - Fresh runs five a decade, three fitted and two held out at midpoints in ln(delta).
     - ``tests/test_fit.py::test_grid_has_three_fitted_and_two_held_a_decade`` and
       ``::test_characterise_on_the_bending_law``, ``heldout_tau_rise``, ``heldout_tau_fall``,
       ``calc_rise``, ``calc_fall`` (method bench: the calculator at held-out offsets, none a
       node of its curves), ``tests/test_calc.py::test_heldout_points_are_off_every_node``
   * - DR2
     - A latch's tcq0 came from the GATE-opening arc (151 ps against 176 ps), so Tw is off by
       e^(tens of ps / tau).
     - high
     - Closing-edge frame for every latch figure, latch chains timed with borrow 0. Latches are
       not characterised yet.
     - ``plan:cell:sg13g2_dlhq_1``, ``plan:cell:sg13g2_dllrq_1``
   * - DR3
     - The truncation error is 5e-4 off at Ts/tau = 28, and at 800 W_2 underflows and the exact
       MTBF divides by zero.
     - medium
     - Windows as logarithms, series below x = 1e-3, chain error as expm1(sum log1p eps_k).
     - ``tests/test_mtbf.py::test_limits_of_a_double`` and
       ``::test_error_equals_taylor_remainder``, faults ``last_stage_tau`` and ``taylor_sign`` fail
       ``::test_two_stage_chain_hand_calculation``
   * - DR4
     - The first hold-side run keeps Q, its missing crossing raised, and dt_b was never
       bracketed.
     - medium
     - Outcome from v(Q) at tstop within 10% of a rail, whole log read, tolerances from a
       measured study.
     - ``tests/test_balance.py::test_undecided_run_raises`` and
       ``::test_session_outcomes_and_applied_offset``,
       ``tests/test_spice.py::test_error_lines_void_a_run``, ``reports/tolerance_study.md``
   * - DR5
     - At a D slew of 0.52 ns the setup moves from 112 to 272 ps, so the calculator would give
       the wrong final value.
     - high
     - tau, Tw and dt_b characterised at stated slews and load and carried in the Liberty. The
       calculator refuses a slew or load outside its tables and searches afresh at any other
       than the characterised ones, and prints Q's final value. Chain slews are not built.
     - ``tests/test_liberty.py::test_metastability_attributes``,
       ``tests/test_calc.py::test_data_slew_range_ends_and_just_past`` and
       ``::test_delta_zero_keeps_and_one_step_above_is_under_the_least_offset``,
       ``plan:chain_slews``
   * - DR6
     - report_checks prints 2 digits in ns, so each stage's Ts is off by up to 5 ps, a factor
       1.6 per stage in MTBF.
     - high
     - Each stage's slack read through ``get_property`` at 6 decimals of a nanosecond, with
       the clock and input transitions, the per-stage loads and the last stage's downstream
       path set (``sta/sync.tcl``).
     - ``tests/test_settling_hand.py::test_stage_one_rise_by_hand`` (to 1e-6 ns against the
       arithmetic on the Liberty's tables in its docstring), ``tests/test_sta.py`` (the parser
       on a captured output), ``path`` and ``path_mixed`` (whole timed paths against ngspice, at most 10%)
   * - DR7
     - A rise/fall swap on dfrbpq_2 stays inside signoff's 5%, and CI did not rebuild the cell.
     - medium
     - Own test at 0.3 pF and 18.6 ps, where the edges differ by about 16%. The cell is not
       characterised yet.
     - ``plan:cell:sg13g2_dfrbpq_2``, ``plan:fault:rise_fall_swap``
   * - DR8
     - CI as planned took 112 to 134 minutes on 2 cores against 60.
     - low
     - Faults fail own tests on committed cases, half-timestep search in the bench only, every
       CI stage timed on two cores.
     - ``tests/test_cases.py``, README section "CI"
   * - DR9
     - The attosecond search had no budget, and the 1 as floor was reported but never held.
     - low
     - Bisection to 1e-21 s, floor held by a row, half-timestep search warm-started from
       dt_b +- 1 fs.
     - ``floor_rise``, ``floor_fall`` (method bench)
   * - DR10
     - The full library needs about 31,000 runs (17 to 43 CPU-hours), too many for one issue.
     - low
     - One cell per issue with warm-started constraint searches, the rest pending.
     - ``plan:cell:*``, ``plan:liberty:ss``, ``plan:liberty:ff``, ``plan:arcs:constraints``
   * - DR11
     - numparam writes the edge time to 6 digits, so below 1 fs at 1 ns the bisection flips
       between identical circuits.
     - medium
     - The fine offset is a voltage offset on the linear data ramp, and every applied offset is
       measured.
     - ``tests/test_balance.py::test_applied_offset_that_differs_raises``,
       ``tests/test_second_sim.py::test_balance_point_by_one_run_each_side``
   * - DR12 (case 1)
     - Settling after CLK falls used the master's tau, an MTBF e^15 too high per stage in the
       example.
     - high
     - A two-phase stage law (``settle_time.law``) that sums each phase over its own tau. The
       slave segment is measured but not built into the law: its window moves with the high
       time.
     - ``tests/test_law.py`` (phase-sum hand calculation), runs ``reports/slave_tau_probe.md``
       and ``reports/slave_segment_probe.md``, ``plan:review2:slave_tau``
   * - DR13 (case 2)
     - The last stage's settling time is undefined, and the two readings differ by up to e^20
       in MTBF.
     - high
     - ``downstream_delay_ns`` and ``receiver`` (a cell whose setup our Liberty gives) or
       ``receiver_setup_ns`` are required keys; OpenSTA constrains the last stage's path by
       them.
     - ``tests/test_config.py`` (a chain without them refused),
       ``tests/test_run_chain.py::test_two_stages_take_each_stage_settling_time`` and
       ``::test_a_path_that_misses_setup_is_refused``,
       ``tests/test_sta.py::test_port_slack_follows_receiver_setup`` (the port variant's
       slack moves with the receiving setup)
   * - DR14 (case 3)
     - Latch-chain intervals started from Tc, while the closing edges are 0.8 ns apart one way
       and 1.2 ns the other.
     - high
     - Each interval runs from a closing edge to the next closing or capturing edge. Not built.
     - ``plan:review2:latch_interval``
   * - DR15 (case 4)
     - Between characterised slews dt_b cannot be interpolated to a femtosecond, so near
       balance the delay or the final value is wrong.
     - high
     - At other slews and loads the calculator runs a fresh balance search, cached, refined as
       far as the asked offset needs, and takes Tw from its runs.
     - ``tests/test_calc.py::test_unseen_conditions_use_the_fresh_dt_b_and_tw`` and
       ``::test_a_coarse_bracket_is_refined_as_far_as_the_offset_needs``, ``calc_rise``,
       ``calc_fall`` (unseen clock slew, data slew and load), run
       ``reports/dtb_vs_slew_probe.md`` (``probes/dtb_vs_slew.py``)
   * - DR16
     - At 100 MHz the slave's runs would need offsets 24 decades below the floor, and one tau
       puts the MTBF 7e9 too high.
     - high
     - Slave fitted at short high times. tau_s agrees within 1%, its window referred to the
       fall does not (up to 12% between the first two), so no law is built yet.
     - run ``reports/slave_segment_probe.md`` (``probes/slave_segment.py``),
       ``plan:review2:slave_tau``
   * - DR17
     - A latch followed by an opposite-phase latch counted as two stages, an exponent of 39
       where about 0.6 ns of settling is true.
     - high
     - The pair becomes one stage ending at the successor's closing edge. Latches are not
       characterised yet.
     - ``plan:review2:latch_pair``
   * - DR18
     - The calculator used one tau where the slave rows hold two, 7.8% off at a 1 ns high time
       against the 5% row.
     - medium
     - One stage law (``settle_time.law``), carrying the high time, for MTBF. The calculator
       answers only while the latch settles before the clock's fall, and raises after it.
     - ``tests/test_calc.py::test_clock_high_time_just_past_the_law``,
       ``plan:review2:slave_tau``
   * - DR19
     - The slave fits and added benches put CI at 64 to 105 minutes on 2 cores.
     - low
     - Full bench on the sample cell only, short benches at most 20 s, a measured budget table.
     - README section "CI" (stage budgets measured on two cores)
   * - DR20
     - At the phase boundary the truncation error is 0.43 against a remainder of 7.7e-6, and
       the exact window can exceed the linear one.
     - medium
     - Local tau from the right-hand segment, windows split at T_f, tau_s >= tau_m checked.
     - ``tests/test_law.py`` (boundary at T_f and T_f +- W/2, both orders of the two taus)
   * - DR21
     - With one tau_s the slave's window referred to the fall grows from 10.21 to 13.70 ps
       between H = 6 and 12 tau_m (tt, data rising), so no window carries between high times.
     - high
     - The stage law is measured at the configured high time itself. Not built (B9).
     - run ``reports/slave_segment_probe.md``, reports/stage_law_probe.md,
       ``plan:review2:slave_tau``
   * - DR22
     - A time shift of the data edge resolves no deeper than about 3e-22 s at any solver
       tolerance, so the default clock's 4.8 ns of settling is out of reach.
     - high
     - Re-balancing current pulses into a master storage node (net6) with CLK held high, each
       balanced by the law-guided search with the earlier knobs at theirs and calibrated
       against the knob before it by two symmetric pairs of each (``settle_time.pulse``). Two
       pulses an edge take the master's curve to 45 fitted taus at every corner. The slave's
       side (a pulse after the fall) waits for the stage law.
     - ``deep_heldout_rise``, ``deep_heldout_fall``, ``deep_overlap_rise``,
       ``deep_overlap_fall``, ``deep_calibration_rise``, ``deep_calibration_fall`` and their
       ``committed_deep_*`` rows at every corner, ``tests/test_guide.py``,
       ``tests/test_pulse_calibration.py::test_ratio_by_hand``, run
       ``reports/past_the_floor.md``, ``plan:review2:slave_tau``
   * - DR23
     - The master's local slope creeps from 63.8 to 65.0 ps and the slave's falls from 96 to
       81 ps, so a constant-tau law misses the deep window by a factor of 1.6.
     - high
     - The law becomes a measured curve with a local tau. The fit's constant tau stays as the
       Liberty's headline figure. Built for the master with CLK held high, and written to the
       calculator's model with its miss reported. MTBF and the calculator read it once the
       stage law at the configured high time is built.
     - ``deep_heldout_tau_rise``, ``deep_heldout_tau_fall``,
       ``tests/test_curve.py``, ``tests/test_pulse_deck.py::test_constant_law_miss_by_hand``,
       run ``reports/past_the_floor.md``, ``plan:review2:slave_tau``
   * - DR24
     - On another host the rebuilt model's tau differed in the 16th digit, because
       ``np.linalg.lstsq`` picks its kernel by the CPU, and [[rebuilt]] failed.
     - medium
     - Every figure computed for a committed file goes through ``settle_time.exact`` (mpmath
       logarithms and exponentials, ``math.fsum``, closed-form least squares). glibc's own
       ``log``, ``exp`` and ``pow`` differ between their FMA and plain variants too.
     - ``tests/test_host_bits.py::test_liberty_and_model_have_the_same_bytes_under_every_kernel``,
       ``tests/test_exact.py``, run ``reports/host_bits.md`` (``probes/host_bits.py``), the
       [[rebuilt]] entries of the tt Liberty and model
   * - DR25
     - The stage law at three corners needs about 1,400 runs beside CI's 38 minutes on two
       cores.
     - low
     - The master's curve is built and half-step-checked in CI for the tt sample only, and the
       committed ss and ff curves are run again at their committed knob values, two held-out
       points and one overlap point a pulse. The stage law at H is not built.
     - ``deep_tau_shift_rise``, ``deep_tau_shift_fall`` (tt), ``committed_deep_heldout_*``,
       ``committed_deep_heldout_tau_*``, ``committed_deep_overlap_*`` (every corner), README
       section "CI", ``plan:review2:slave_tau``
   * - DR26
     - A half-step figure written into the Liberty can never equal CI's rebuild, which runs no
       half-step search.
     - medium
     - Half-step figures are printed by the sign-off bench only, dt_b's shift and the master
       curve's deepest local tau among them.
     - method bench lines ``dt_b_half_shift_rise_as``, ``dt_b_half_shift_fall_as`` and
       ``deep_tau_deepest_half_EDGE_ps``, ``deep_tau_shift_rise``, ``deep_tau_shift_fall``,
       ``tau_shift_rise``, ``tau_shift_fall``, the [[rebuilt]] entries of the tt Liberty and
       model
   * - DR27
     - With CLK falling at H the flip point moves later, about 0.7 ps at ss with a 1 GHz clock,
       so the calculator would give the wrong final value near balance.
     - high
     - The stage law's offsets and the Liberty's dt_b are taken at the configured H, with H
       among the stated conditions. Not built.
     - ``plan:review2:slave_tau``
   * - DR28
     - With the curve linear between nodes the local tau jumps, and a two-stage MTBF drops by
       2.1% for 2 fs more settling.
     - medium
     - A monotone cubic in T for ln dt, so that the local tau is continuous
       (``settle_time.curve``). Built for the master's curve. MTBF does not read a curve yet.
     - ``tests/test_curve.py``, ``plan:review2:slave_tau``
   * - DR29
     - dllrq_1's curve carried to Tc - tcq0 outlives its reopening, and the search cannot
       bracket.
     - medium
     - A latch's curve ends at its closed time less tcq0, and a run still undecided at the
       reopening counts as past the stage's depth. Latches are not characterised yet.
     - ``plan:cell:sg13g2_dlhq_1``, ``plan:cell:sg13g2_dllrq_1``
   * - DR30
     - With data rising the slave's storage node dips about 0.1 V as the slave closes, so its
       crossing jumps by 85.5 ps (tt), 144 ps (ss) and 52 ps (ff) between runs 0.025 decade
       apart, and a curve read there missed its held-out local tau by 46% and 69% at tt.
     - high
     - The stage law is read on Q, whose crossing stays smooth across the fall. A jump that
       remains is a step, found by bisection in delta, with the window flat over its gap. Not
       built: the stage law is the next issue after the corners.
     - ``plan:review2:slave_tau``
   * - DR31
     - With data falling at tt and ff, Q falls to the new value at 1352.6 ps (tt) in every run,
       because the slave's metastable level lies under the switching point of Q's buffer. A
       setup-side law read on Q then has no late transition, so its window is zero and the
       MTBF infinite, while runs that resolve to the old value send Q back up late.
     - high
     - Failure is Q's last crossing of the receiving threshold. Both sides are run, and the
       window is the sum of the two sides' windows. Not built.
     - ``plan:review2:slave_tau``
   * - DR32
     - Within a few tenths of a decade of the fall the local tau swings (Q with data rising at
       tt: 64, 57, then 121 ps), so a lattice of 0.2 decade cannot hold the held-out local tau
       to 5%.
     - medium
     - About 40 runs a decade in the hand-over zone, a sparse lattice where the local tau
       barely moves, and nodes and a held-out point at each configured stage's settling time.
       Not built.
     - ``plan:review2:slave_tau``
   * - DR33
     - CI on a clean clone of 368f77b (two cores, empty HOME) took 41 min 16 s, the method
       bench 18 min at tt and 15 at ss side by side and 8.6 at ff, and sg13g2_dfrbpq_2's
       short bench 5.7 min over its three corners. The bench re-derives at tt what the
       characterise stage built minutes before, and at ss and ff what is committed, so four
       more cells and the stage law would take CI past 60 minutes.
     - low
     - Every cell and corner gets the same bench (``settle_time.bench``): direct runs at the
       committed (at tt: CI's rebuilt) model's held-out offsets from its dt_b, the divergence
       pair, a floor sweep about the committed dt_b, and the master's curve re-run at its
       committed knob values with no search. The unseen slews and load (the calculator's own
       fresh search) run at every corner of sg13g2_dfrbp_1 and at tt of each other cell
       (``plan:bench:unseen``). The half-step check is a warm balance search and fit at half
       the maximum timestep, at every corner of sg13g2_dfrbp_1 and at tt of each other cell,
       and a row computed from a re-derivation now compares the half-step figure with the
       committed one; the curve's deepest decade is half-step-checked at tt only. The CI
       budget of 30 minutes is not met (the README's stage table).
     - the [[spec]] rows of ``signoff/settle_time.toml`` for the ``method`` and
       ``short_dfrbpq_2`` benches, ``tests/test_bench.py::test_a_dt_b_one_step_off_fails_the_heldout_rows_on_a_value``
       and ``::test_a_knob_without_a_value_fails_with_its_name``, the CI run named in the
       README's stage table; the half-step Tw misses the 1% of ``committed_law_rise``,
       ``committed_law_fall`` and ``committed_law_rise_dfrbpq_2`` (rows of ``signoff/pending``)
       (section "CI")
   * - DR34
     - A test asserted that built-in ``sum()`` loses the 1 in [1e16, 1.0, -1e16, 3e-17], which
       Python 3.12's compensated sum no longer does, so ``make test`` failed on a clean clone
       under the machine's Debian python3 (3.13.5). CI passed only because the PATH put an
       older Python first.
     - medium
     - No test relies on the interpreter's float summation: the test compares with an
       explicit left-to-right loop. The test stage of ``.ci/run`` also runs the suite under
       the machine's Debian ``/usr/bin/python3`` where it is another version than the PATH's
       first python3.
     - ``tests/test_exact.py::test_fsum_is_correctly_rounded_in_either_order``, ``.ci/run``
       (test stage)
   * - DR35
     - At tt with data falling, every new-side run still undecided at about 1.35 ns puts Q's
       crossing at the same time, and with data rising the keep side's Q never crosses. About
       20 of the 28 decades of one side would hold runs with one settling time: no monotone
       curve, held-out slopes of zero and rows that cannot run.
     - medium
     - A side ends where neighbouring last crossings agree within 0.1 ps or vanish, its window
       is zero past that, one run a decade confirms it, and each side's rows cover its own
       range. Not built.
     - ``plan:review2:slave_tau``
   * - DR36
     - A hand-over zone from 0.2 decade before the fall to 0.5 ns after it takes 80 to 116 runs
       a side at tt, 324 to 414 runs an edge with the knobs, and about 550 more for the
       bench's re-runs at three corners: CI at least 73 minutes on two cores.
     - low
     - A zone of 0.3 decade either side of the fall, refined only where a held-out local tau
       misses. At ss and ff only the configured settling times are re-run, with one
       calibration pair a knob, and the default clock is shorter (DR39). Not built.
     - ``plan:review2:slave_tau``
   * - DR37
     - At 1 GHz, tt, two stages with stage 1 at 0.70 ns, the bracket rule inside a gap made
       the exact window exceed the linear one: a truncation error of about 18 against a
       Taylor remainder of 2e-5, and MTBF falling 19 times as Ts_1 moved 20 ps into the gap.
     - high
     - Inside a gap the window and the local tau are read at the gap's far edge for both
       windows, and tests put Ts_1 inside a gap and at both its edges. Not built.
     - ``plan:review2:slave_tau``
   * - DR38
     - At ff the deepest decade lies about 113 e-folds down through 5 to 8 pulses. At half the
       timestep the committed dt_b and pulse amplitudes are out of balance by at least
       1e-21 s, so no deep local tau can be read without searching every knob again (250 to
       750 runs).
     - low
     - DR25 stands. The stage law's deepest decade is half-step-checked in CI at tt only, and
       ss and ff keep the figure of the run that built their law. Not built.
     - ``plan:review2:slave_tau``
   * - DR39
     - The embedded default (Tc 5 ns, H 2.5 ns) needs 66, 33 and 113 e-folds at tt, ss and ff,
       so 3 to 4 pulses at tt, and the stage law of both edges at tt alone would take about
       17 minutes of CI on two cores.
     - low
     - The embedded default moves to a 2 ns clock (H 1 ns): about 28 e-folds at tt (one
       pulse), 14 at ss (none) and 50 at ff. Not built: the default is still a 5 ns clock
       (``clock_period_ns = 5.0`` in ``examples/default.toml``).
     - ``plan:review2:slave_tau``
   * - DR40
     - At mos_ss, 1.08 V and -40 C (sg13g2_dfrbp_1, CLK held high) the local tau is 255, 271
       and 291 ps over 1e-12 to 1e-15 s, against the committed 118 ps at ss and 125 C, so the
       kit's slow corner is not metastability's worst case: about a factor of 1,500 in MTBF
       at 1.5 ns of settling from the exponent alone.
     - high
     - Corners at the user's VDD and temperature, with a committed ss corner at 1.08 V and
       -40 C and the worst over every configured corner. Not built.
     - ``plan:corners:user``

Cases found while building
--------------------------

Cases that the runs themselves raised, after the reviews, in the same form.

.. list-table::
   :header-rows: 1
   :widths: 9 35 8 26 32

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - B1
     - The clear arc of sg13g2_dfrbp_1 has no ``when``, so each point takes the slowest of four
       side states; where the slowest clock level changes, Q_N's slew jumps (35.6 ps against
       24.9 ps at 18.6 ps and 1 fF) and the table missed bilinear interpolation by 13.9% after
       four rounds of added points.
     - medium
     - One clear arc for each clock level (``when : "CLK"``, ``when : "!CLK"``), each from the
       slower D level with that run's own slew.
     - ``tests/test_reset_arcs.py::test_states_at_a_clock_level``,
       ``tests/test_liberty_checks.py::test_clear_arcs_come_back``, the sign-off's arcs check,
       reports/reset_arcs_probe.md
   * - B2
     - The clear pulse width was searched with the clock low only; the sign-off found
       sg13g2_dfrbpq_2 still failing at 87.6 ps from CLK=1 D=1 against a table value of 81.1 ps.
     - medium
     - Each run clears once with the clock low and once with it high, and the width holds only
       where both do (112.8 ps for sg13g2_dfrbp_1 and 110.0 ps for sg13g2_dfrbpq_2 at the
       smallest transition).
     - ``tests/test_constraint.py::test_margin_is_the_least_over_two_events``,
       ``tests/test_constraint_sim.py::test_committed_check_by_a_second_simulation``, the
       sign-off's arcs check
   * - B3
     - The clock's pulse widths were searched with Q rising only. A probe at the committed
       widths with Q falling (a 0 taken after a loaded 1) found the low pulse of 133.8 ps at
       18.6 ps too short for sg13g2_dfrbp_1: Q fell 48% later than with a wide pulse.
     - medium
     - Each run takes a 1 and then a 0 through pulses of the same width, and the width holds
       only where both do (148.9 ps for that pulse). The probe's own deck, whose states are
       set up by other edges, still finds Q falling 10.5% late at that width, against 10%:
       the width it needs is about 0.4 ps more, a dependence on the run's history of that size
       that the 0.1 ps search resolution does not cover.
     - ``tests/test_constraint_sim.py::test_committed_check_by_a_second_simulation``, the
       sign-off's arcs check, ``probes/pulse_polarity.py``
   * - B4
     - The delay tables load Q_N as Q, and a synchroniser leaves Q_N open. In the whole timed
       paths ngspice was 1.65% to 2.97% slower than OpenSTA at every point of sg13g2_dfrbp_1,
       against 0.80% to 0.93% with each Q_N loaded as its Q (probe at tt).
     - medium
     - None yet: the error is within the paths' 10%, and an NLDM table has no index for the
       other output's load. Each stage's tcq0 and so its settling time is off by the same few
       picoseconds, a factor e^(6 ps / tau) in MTBF at most, on the optimistic side.
     - ``path``, ``path_mixed``, ``probes/open_qn_chain.py``, reports/synchroniser_sta.md
   * - B5
     - RESET_B's capacitance was taken at one quiet state, pulsed up from its asserted level, so
       the cell was always cleared already. The sign-off's comparison put it under every side
       state: 3.768 fF for sg13g2_dfrbp_1 at tt against 4.317 to 4.695 fF.
     - medium
     - Every pin's rise and fall capacitance is the greatest over its side states (the other
       inputs' levels and the held value). RESET_B's fall clearing a held 1 with CLK and D high
       gives 4.696 fF at tt; the window (0.8 or 2.8 ns) moves it by less than 0.5%.
     - ``tests/test_pincap.py::test_reset_b_fall_against_a_second_deck`` and
       ``::test_greatest_takes_each_edge_from_its_own_state``, the sign-off's arcs check,
       reports/pin_capacitance_states.md
   * - B6
     - The clock-to-Q decks move D a quarter period after each clock edge, which from a clock
       slew of 0.64 ns on lies inside the clock's rising ramp (62% to 98% of it).
     - low
     - None yet: D still moves at least 0.5 ns after CLK's 50% crossing, against a hold of at
       most 0.066 ns in the committed tt table, so no delay is known to be touched.
     - ``plan:stimulus:data_in_clock_ramp``,
       ``tests/test_nldm.py::test_data_moves_half_a_nanosecond_past_the_clock_edge``
   * - B7
     - A pulse as a voltage-controlled current source, at zero gain, changed the solution from
       the clock edge on (net5 by 0.4 uV 150 ps after it), so on sg13g2_dfrbpq_2 (tt, data
       falling) the run at the search's dt_b left its metastable level about 700 ps sooner and
       pulses of +-10 uA found the latch already decided.
     - high
     - The pulse is an independent current source with its amplitude written as a number, one
       run a deck. It leaves the circuit's matrix alone, and the runs match the search's to the
       last bit up to the pulse.
     - ``tests/test_pulse_deck.py::test_pulses_draw_from_the_named_node_at_full_precision``,
       ``deep_calibration_*``, ``deep_overlap_*``, reports/past_the_floor.md
   * - B8
     - Tw is only as good as the fitted tau: one 10 fs quantum of the data ramp's start (its
       time grid) moved tau by up to 0.25% and Tw by up to 4.8%, and on one grid a dt_b
       3e-22 s away moves Tw by 1.1%, because the fit starts ten floors above dt_b.
     - medium
     - None yet. The half-step check holds tau to 2%, and no check bounds Tw's spread.
     - ``plan:review3:tw_grid``, reports/past_the_floor.md (``probes/guided_same_grid.py``)
   * - B9
     - The stage law at H has no continuous reading across CLK's fall. With data rising the
       storage node net5 dips by about 0.1 V when the slave closes, so its resolution jumps
       by 85.5 ps at tt (144 ps at ss, 52 ps at ff), and with data falling at tt and ff Q
       reaches the new value while the latch is still undecided, so its clock-to-Q stops
       moving. The curve's held-out local tau missed by 46% and 69% across the fall at tt.
     - high
     - None yet. The design must choose a curve with a step at the fall (dt constant over the
       gap) or failure read on Q on the side of its late transition (the keep side for data
       falling at tt), and about 40 points a decade just after the fall. The stage law is not
       built.
     - ``plan:review2:slave_tau``, reports/stage_law_probe.md (``probes/fall_crossing.py``)
   * - B10
     - The check tables kept the kit's 4 x 4 grid: between its points OpenSTA's reading missed a
       direct search by up to 7 times the 5%-or-2 ps limit.
     - high
     - Points added until every cell's centre holds 60% of the limit.
     - ``between_*``, reports/constraint_grid.md
