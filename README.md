# settle-time

Characterises the flip-flops and latches of the IHP sg13g2 standard cells for synchronisers,
from ngspice runs of the kit's CDL: the settling-time constant tau and the window Tw of the law
Ts = tau ln(Tw / dt) for each data edge, and one Liberty file per cell and corner that OpenSTA
and Yosys read.

Built so far: sg13g2_dfrbp_1, its metastability method and its Liberty at tt, ss and ff
(clock-to-Q delay and slew tables of Q and Q_N, with load points
added where bilinear interpolation needed them, pin capacitances, tau, Tw, the law's knee and the
balance point as define()'d attributes), the master latch's tau from the divergence of its
storage nodes as a check on the fit, the clock-to-Q calculator for any data-to-clock offset
(`settle-time delay`, its model beside each Liberty, held to its bound at every corner by the
sign-off bench), and the MTBF of a synchroniser chain from those laws (`settle-time mtbf`).
The Liberty also carries setup, hold, recovery, removal and minimum pulse width tables and the
RESET_B clear arcs. sg13g2_dfrbpq_2 has the same method, calculator model and full Liberty at
tt, ss and ff, from `settle-time run examples/dfrbpq_2_tt.toml` and
`settle-time run examples/dfrbpq_2_ss_ff.toml`. The cell has no Q_N, so Q alone is loaded and
tabulated. `settle-time run` then maps the configured synchroniser with Yosys, times
it with OpenSTA on that Liberty, and gives each stage's settling time and the chain's MTBF at
each corner. Everything else of the plan stands on `signoff/pending`, each row with its reason.

## The two commands

Both do all set-up on a fresh clone (a venv in `.venv` with the package and what it imports);
they need `PDK_ROOT` set to the folder that holds `ihp-sg13g2`, and ngspice, Yosys and OpenSTA
(`sta`) on the PATH.

    make run     # characterise the embedded default (examples/default.toml: sg13g2_dfrbp_1 at tt),
                 # write liberty/tt/sg13g2_dfrbp_1.lib and its calculator model, print tau and
                 # Tw per data edge, then the synchroniser's settling times and MTBF
    make test    # the project's own tests

Signing off also needs the `signoff` tool (see "Sign-off").

The project runs on Python 3.11 and later, and its tests are run under 3.11 and 3.13. `make test
PYTHON=/usr/bin/python3 VENV=build/venv-debian` runs them under another interpreter in a venv of
its own, as CI does with the machine's Debian python3.

`make run` is `settle-time run [CONFIG] [--out DIR] [--jobs N]`; an interrupted run resumes from
its run folders in `build/runs` (a run whose deck is unchanged and that finished is not run
again). `SETTLE_TIME_JOBS` or `--jobs` sets how many ngspice runs go at once (default: the cores this
process may use); each run takes one thread. Progress goes to stderr, as a bar on a terminal and
as a line every 50 jobs otherwise, with the total so far (`ngspice jobs: 150 of 281 done`). A job
is one clock-to-Q point, one edge's metastability method, one pushout session or a cell's pin
capacitances. The total grows as the tables are refined and as each cell and corner starts. The
CI section's stage table has the times of `make test` and of characterising the CI sample on two
cores.

`settle-time run` prints, per cell, corner and data edge:

| line | meaning |
|---|---|
| `tau_EDGE_ps`, `tw_EDGE_ps` | the law Ts = tau ln(Tw / delta), from the fit |
| `dt_b_EDGE_ps` | the balance point, t(CLK 50%) - t(D 50%) where Q's final value flips (see "What dt_b is good for") |
| `floor_EDGE_as` | the resolution floor of the balance search, in attoseconds (1 as = 1e-18 s) |
| `law_from_EDGE_as` | the least offset from dt_b that the fit used |
| `heldout_tau_err_EDGE_pct` | tau from the held-out points' slope against the fit, in % (at most 5) |
| `far_EDGE_ps` | the offset from dt_b where the calculator's far region (the table alone) starts |
| `liberty` | the Liberty file written |
| `calculator` | the calculator's model written beside it (`settle-time delay` reads it) |

Run folders are named by what their decks take from the configuration
(`method/clock18.6ps_data18.6ps_load5fF/rise`, `nldm/data18.6ps`), so a run at other slews or
loads adds folders beside the finished ones. `build/` holds:

| folder | contents |
|---|---|
| `build/netlists` | each cell's netlist, written from the kit's CDL |
| `build/headers` | each corner's deck header (models, temperature, VDD) |
| `build/runs/CELL/CORNER` | run folders (deck, log, waveforms) and each edge's `result.json` |
| `build/liberty` | the Liberty and calculator model that CI rebuilds, compared with the committed ones |
| `build/cases` | sg13g2_dfrbpq_2's clock-to-Q tables that CI writes, compared with the committed record |
| `build/report` | the kit comparison's histograms and medians (`python -m settle_time.report`) |
| `build/calc` | the calculator's fresh balance searches, by cell, corner, edge and conditions |
| `build/sta/CORNER` | the synchroniser's Verilog, Yosys's mapped netlist and log, OpenSTA's log and reports |
| `build/signoff` | signoff's own folders and report |

`settle-time tables --cell CELL --corner CORNER --out FILE.json` writes a cell's clock-to-Q tables
alone as a JSON record (CI's sample of sg13g2_dfrbpq_2), `settle-time grids [CONFIG]` refines the
check tables' grids of the configured cells and corners into the grids file that
`settle-time run` reads (see "Between grid points"), and
`python -m settle_time.report [SIGNOFF_DIR]` draws the kit comparison's error histograms from a
finished sign-off (see "Against the kit").

The committed ss and ff files of sg13g2_dfrbp_1 came from
`settle-time run examples/all_corners.toml`, which characterises the same cell at tt, ss and ff,
and the tt files from `settle-time run` on the embedded default, both on the check grids of
`settle-time grids examples/mixed_chain.toml` (2026-12-23). CI rebuilds only the tt sample. signoff judges the ss and ff files as committed, and
the sign-off bench runs ngspice again at their committed figures (see "The sign-off bench").

## The clock-to-Q calculator

`settle-time delay` gives Q's clock-to-Q of a characterised cell for any data-to-clock offset,
load, clock and data slew. It reads the Liberty file and the calculator model that
`settle-time run` writes beside it (`liberty/CORNER/CELL.calc.json`):

    settle-time delay --cell sg13g2_dfrbp_1 --corner tt --edge rise --dt 93.743264627ps \
                      --load 5fF --high 2.5ns

    cell = sg13g2_dfrbp_1
    corner = tt
    edge = rise
    region = law
    tcq_ps = 768.0663
    q_final = 1
    delta_s = 1e-15
    dt_b_ps = 93.742264627
    tcq0_ps = 188.2417
    tw_ps = 12.6529
    balance = characterised
    runs = 0

`--delta 1fs` asks at an offset from the balance point instead of `--dt` (a negative offset is
written `--dt=-3ps`). The answer comes from one of three regions of delta = dt - dt_b:

| region | delta | tcq |
|---|---|---|
| `law` | from the law's least fitted offset to the knee | tcq0 + tau ln(Tw / delta) + Q's offset from the law |
| `pushout` | from the knee to the far region | tcq0 + the measured pushout curve, linear in ln(delta) |
| `nldm` | where the pushout is small enough for the table alone | tcq0 |
| `keep` | delta <= 0 | none: Q keeps its old value (`q_final`) |

tcq0 is the Liberty's cell_rise or cell_fall at the asked clock slew and load, interpolated as
OpenSTA does (`tests/test_calc.py` holds it to OpenSTA's report_dcalc at three off-grid points).
The law is fitted to the slave's storage node, and Q's 50% crossing comes earlier than the law
puts it: by about 35 ps with data rising, and with data falling by 32 ps at the knee up to
227 ps at 1e-20 s, because Q drifts across 50% while the latch is still undecided (the
committed tt model, written by `settle-time run` on the embedded default at commit ba2eb9f). That
offset is measured at the fit's runs and added. The pushout curve comes from 17 fresh
runs an edge, from the
knee up to 398 ps. The far region starts where the pushout stays under the bound less the
tables' own error target (3% or 1.5 ps), so 100 ps (rise) and 63 ps (fall) at tt.

At a clock slew, data slew or load other than the characterised ones, dt_b moves (0.38 ps per
ps of data slew at tt), so the calculator first runs a fresh balance search there, cached in
`build/calc`. The search to 1e-17 s and three runs on the law that give Tw (with the
characterised tau) take about 40 runs; at a 1 ns clock slew, the 37 runs of the search alone
took 2 min 11 s on one core at tt (2026-12-21). The search is refined further only as far as the asked offset
needs: a dt_b error e moves the law's tcq by tau ln(1 + e / delta), and e may take half the
bound. The pushout curve and Q's offset are taken at the same settling time, that is at
delta times the characterised Tw over the fresh one. The command refuses a delta under the
law's least fitted offset, a slew or load outside the tables, and a settling time that runs
past the clock's fall when `--high` is given (the slave segment is not built,
`plan:review2:slave_tau`).

The bound is 5% of tcq or 2 ps, whichever is larger. The sign-off bench reads the committed
calculator model at every corner and runs ngspice at 11 held-out offsets an edge, none fitted
and none a node of a curve: in each region, in the last interval before each change of region,
and at an unseen clock slew, data slew and load together (30 ps, 27 ps, 12 fF), where the
calculator runs its own fresh search as it would for a user. Its worst error per edge, as a
share of the bound, is a [[spec]] row (`calc_rise`, `calc_fall`, at most 100%). Farther out, a
probe at tt with a 500 ps data or clock slew or a 100 fF load stayed within 67% of the bound
(reports/calc_range_probe.md).

## MTBF

`settle-time mtbf` gives the MTBF of a chain of stages from each stage's law and the settling
time it is given. One stage follows eq. 5 of the truncation paper, MTBF = Tc Td e^(Ts/tau) / Tw.
A chain is computed two ways. The truncated product of eq. 15 takes each stage's window as linear
in the next stage's. The exact nested window is W_n = Tw_n e^(-Ts_n/tau_n) and
W_k = Tw_k e^(-Ts_k/tau_k) (1 - e^(-W_(k+1)/tau_k)), and MTBF = Tc Td / W_1. The truncated MTBF
is never above the exact one, and their ratio less one is the relative truncation error
(eqs. 16 and 17).

    settle-time mtbf --tc 5ns --td 7.519ns --stage lib=liberty/tt/sg13g2_dfrbp_1.lib,ts=4.6ns \
                                           --stage lib=liberty/tt/sg13g2_dfrbp_1.lib,ts=4.6ns

Each `--stage` is a list of key=value pairs, times written as in SPICE (4.6ns, 39.83p, 2as):

| keys | law |
|---|---|
| tau, tw, ts, and knee where known | one law for both data edges |
| tau_rise, tw_rise, tau_fall, tw_fall, ts, and knee_rise, knee_fall where known | a law for each data edge |
| lib, ts | the laws and knees of both edges from a Liberty file that `settle-time run` wrote |

With a law for each edge, the data transitions (one every Td on average) are split evenly
between D rising and D falling. The knee is the greatest offset from the balance point where the
law was fitted. A settling time shorter than the law's at the knee is refused, because the law
would be extrapolated there.

| figure | meaning |
|---|---|
| window | `setup-side`: Tw is the setup side's window until the hold side is characterised, so every MTBF is optimistic by at most (Tw_setup + Tw_hold) / Tw_setup |
| mtbf_truncated_s, mtbf_exact_s | MTBF in seconds, written from its logarithm so that values beyond a double print too |
| mtbf_*_log10_s, mtbf_*_years, mtbf_*_log10_years | the same as log10, and in Julian years |
| truncation_error_rel, truncation_error_log10 | MTBF_exact / MTBF_truncated - 1 over the chain |
| truncation_error_EDGE_stageK_rel | the error of the linear step at stage K |

Where a linear step W_(k+1) / tau_k is not below 1 the truncated product is outside its domain.
The command then prints the exact figures, names the stage and exits with status 1. Bad input
ends with one line that names it, and status 2.

Windows, MTBFs and errors are carried as natural logarithms, because e^(Ts/tau) overflows a
double past Ts/tau = 709 and W_2 underflows near 745. Below x = 1e-3 the error of a step comes
from its series x/2 + x^2/12 - x^4/720, since x / (1 - e^-x) - 1 cancels in doubles (5e-4 off
at Ts/tau = 28, zero at 40), and the chain's error is expm1 of the sum of log1p of the steps'.
`tests/test_mtbf.py` holds it to the Taylor remainder of eq. 13, summed in mpmath, within 1e-9
relative at Ts/tau = 28, 40, 800 and 4000, and over tau 5 to 200 ps, Tw 1 fs to 1 ns, Ts/tau
0.5 to 4000 and one to five mixed stages.

Each stage's law is a `settle_time.law.StageLaw`: one segment, or a flip-flop's master segment
up to the boundary T_f and its slave segment after it, built for one clock high time (`--high`,
needed when a Liberty law has a slave segment) and refused at another. At T_f the local tau is
the slave's, a window that straddles T_f is split there, and a slave faster than its master is
refused. No Liberty written here has a slave segment yet, so every law from `lib=` has one
segment.

Here the settling time of each stage is an input. `settle-time run` takes it from OpenSTA
(next section). The slave's own tau after the clock falls waits for `plan:review2:slave_tau`,
and until then the master's tau is used for the whole settling time, which overstates the MTBF
where settling runs past the clock's falling edge.

## The synchroniser through Yosys and OpenSTA

After the Liberty files, `settle-time run` times the configured synchroniser and gives its MTBF
at each configured corner. `settle_time.design` writes the structural Verilog: the chain's
stages `s1` to `sn` on one clock, each Q driving the next stage's D, then the receiving
flip-flop `rx`, with every RESET_B tied to 1. Yosys maps it with our Liberty files
(`sta/map.tcl`: `dfflibmap` and `abc` with `-liberty`), and `stat -liberty` must name exactly the
configured cells. Any Yosys warning fails the mapping, except ABC's two lines saying that it
found no combinational cell in a library of flip-flops (there is no logic for it to map).
OpenSTA (`sta/sync.tcl`) then reads the Liberty files and the mapped netlist and sets:

| setting | from the configuration |
|---|---|
| `create_clock -period` | `clock_period_ns` |
| `set_clock_transition` | `clock_slew_ps` |
| `set_input_transition` on `d` | `data_slew_ps` |
| `set_load` on each stage's Q net | `load_ff`, beside the next stage's pin capacitance from our Liberty |
| `set_max_delay` from the last stage's CLK to `rx/D` | `clock_period_ns` less `downstream_delay_ns`; OpenSTA subtracts the receiver's setup from our Liberty |
| `set_output_delay` on `q` (with `receiver_setup_ns` instead of `receiver`) | `downstream_delay_ns` plus `receiver_setup_ns` |

Stage k's settling time is the slack of its setup path, Tc - tcq0(k) - setup(k+1), for each
data edge at the endpoint (for a non-inverting cell, the data edge of the stage's Q). It is
read through `get_property` at 6 decimals of a nanosecond, where `report_checks` would round it
to 10 ps, a factor e^(5 ps / tau) in MTBF (the full reports go beside it in
`build/sta/CORNER`). A missing, repeated, extra or garbled line of the script's output fails,
and a settling time that is not positive is refused. Each stage's law comes from its cell's
Liberty at the corner. The configuration must state the downstream path and the receiver:

| key | meaning |
|---|---|
| `downstream_delay_ns` | delay from the last stage's Q to the receiver's D, at least 0 |
| `receiver` | the receiving flip-flop, a characterised cell whose setup our Liberty gives |
| `receiver_setup_ns` | or the receiving setup itself, with no receiver in the design |

The embedded default states a 1 ns downstream delay into an sg13g2_dfrbp_1. On the committed
Liberty files, `settle-time run examples/all_corners.toml` gave these figures for it
(2026-12-23; reports/synchroniser_sta.md has the rest):

| corner | stage 1 / stage 2 settling time, D rise (ps) | MTBF, first stage alone (s) | MTBF, two stages, exact (s) |
|---|---|---|---|
| tt | 4680.564 / 3680.564 | 1.035209e+26 | 3.309181e+51 |
| ss | 4478.176 / 3478.175 | 5.898103e+10 | 2.158113e+24 |
| ff | 4790.961 / 3790.961 | 4.992357e+50 | 4.849722e+95 |

Per corner, `settle-time run` prints:

| line | meaning |
|---|---|
| `CORNER_stageK_EDGE_ts_ps` | stage K's settling time from OpenSTA, per data edge |
| `CORNER_stageK_EDGE_law_measured_ps` | the settling time at the fit's least offset, the deepest point of the law that was measured |
| `CORNER_mtbf_stage1_s`, `_log10_years` | the first stage alone, with its settling time in the chain |
| `CORNER_mtbf_Nstage_truncated_s`, `_exact_s`, `_log10_years` | the whole chain, truncated product and exact nested window |
| `CORNER_truncation_error_rel` | MTBF_exact / MTBF_truncated - 1 |
| `worst_corner`, `worst_mtbf_*` | the least MTBF over the corners, last |

A comment line above each stage names its law, and every MTBF line ends with a comment that
names the window and the laws it rests on. Today every stage uses the master latch's law with
the setup side's window. That is optimistic past the clock's fall, until the stage law at
the configured high time is built, and past `law_measured`, where the law is extrapolated.
How optimistic was measured once at tt with data rising: past the fall the slave resolves with
a local tau of 80.8 ps, and at 4.7 ns of settling on Q the master's law gives a window about
1,200 times too small (reports/stage_law_probe.md). The same probe found that settling has no
continuous reading across the fall yet, which is why the stage law is not built.

## The method (sg13g2_dfrbp_1)

- Offsets: dt = t(CLK 50%) - t(D 50%), thresholds from the shipped Liberty's header; dt > 0 means
  the data came first. Each run clocks the new value in, then the old one, then moves D to the new
  value near the deciding edge, so every run reaches that edge through the same switching history.
- Loads: every output of the cell carries the same load, Q_N as well as Q, in the method's decks
  and in the clock-to-Q tables, because signoff's direct runs load both outputs so. With Q_N
  left unloaded, Q's rise at 96.6 ps and 23.4 fF came out 280.2 ps against signoff's 270.5 ps.
  The kit's tables agree slightly better with Q_N unloaded (median error of cell_rise 0.67%
  against 2.48%, reports/other_output_load_probe.md).
- Balance: the law-guided search (`settle_time.guide`). On the setup side e^(-Ts/tau) is linear
  in dt and vanishes at dt_b, so the three new runs nearest the balance give dt_b and the local
  tau, and the next run goes at a hundredth of the predicted distance; keep runs bound it from
  below, two runs close the last bracket about the prediction, and bisection closes whatever the
  law leaves. The search first moves the data ramp's start (ngspice keeps 6 significant digits of
  a parameter: a 10 fs quantum) until the law has landed a run where it said within 310 fs of
  the prediction, then moves the edge by a voltage offset added on the linear ramp only (a unit
  window on the ramp times dV, so dt = dV / slope at full double precision and the rails stay
  put; checked on every run from the measured crossings to 1e-20 s) down to a 1e-21 s bracket.
  Each run is a session of its own (a model load is about a sixth of a run at tt). An offset held
  on the rails too, as first built, moved the balance point about four times as far as the edge
  itself, which scales Tw by that factor. A sweep about the final bracket measures the floor: the
  width of the offsets where the outcome is not monotonic, or, where it is, the finest bracket
  (an upper bound). The outcome is v(Q) at tstop within 10% of a rail; anything else raises as
  undecided.
- Settling time: a run has resolved when the slave's storage node (net5, which Q buffers) is 25%
  of the swing past mid-rail toward the new value, and its settling time is that moment less the
  same moment in a run of the session with setup met. Q's own 50% crossing does not mark the
  resolution. With data falling the output inverters read the new value while the latch still
  sits at its metastable level, so Q drifts across 50% early and the slope of Q's clock-to-Q
  against ln(delta) falls toward the floor, where the storage node's keeps the master's tau.
  Each run's Q clock-to-Q is kept beside it in the method's `result.json` (`q_tcq`).
- Fit: fresh runs at five offsets a decade above the balance point, from ten times the floor to
  30 ps; three a decade fitted, two (midpoints in ln delta) held out. Least squares of the
  settling time against ln(delta) below the knee gives tau and Tw. tau from the held-out points'
  own slope must lie within 5% of the fit.
- Divergence: two runs at dt_b +- 1e-20 s with the clock held high give the master latch's tau
  from its two storage nodes (net6, net4): half the difference of their V1 - V2 grows as
  e^(t/tau), fitted between 1 mV and 100 mV. One run's V1 - V2 is not straight, because the two
  nodes balance 7 to 20 mV apart. The fitted tau must lie within 10% of it.
- Convergence (sign-off bench only): the search again at half the maximum timestep, warm-started
  from the committed dt_b +- 1 fs (widened tenfold, at most three times, where that does not
  bracket), and the fit again over the committed range; tau must lie within 2% of the committed
  one. The bench prints how far dt_b moved (`dt_b_half_shift_EDGE_as`); no committed file
  carries it, because CI's rebuild runs no half-step search.
- Solver: every run of a session on one fixed time grid (steps of 2 ps less 1 as, the truncation
  check loosened with trtol) with ngspice's default Newton tolerance, so that neighbouring runs
  differ only by their offset; the timestep's own error is checked by halving it. The study
  behind this, `python -m settle_time.study`, is in reports/tolerance_study.md. One thread a run:
  every deck sets `num_threads=1`; without it one clock-to-Q run took 52.8 s against 4.6 s on two
  cores that other runs shared.

### Past the floor

A time shift of the data edge resolves no deeper than the floor, under 1e-21 s, which is about
1.5 ns of settling at tt. Past it, the method re-balances the master latch with CLK held high.
A triangular current pulse of 20 ps is drawn from the master's storage node net6, 13 fitted taus
after CLK's 50% crossing, and its amplitude is searched like dt_b with the data edge held at
dt_b. Before the pulse every run is the same to the last bit, so the pulse's balance cancels
whatever the time shift left, and its own floor lies about e^13 deeper. A second pulse, 13 taus
after the first, repeats the step. The pulse is an independent current source whose amplitude
is written into the deck as a number, so it moves at full double precision, one run a deck (a
controlled source changed the solution before its pulse, design review B7). The balance
amplitudes are kept at full precision in the method's result and the calculator's model.

A pulse's equivalent delta comes from its calibration against the knob before it: two symmetric
pairs of each (the data edge at dt_b +- d and +- 2d, the pulse at its balance +- a and +- 2a),
read on V(net6) - V(net4) four taus after the pulse has ended, when its fast modes have decayed.
The pairs are sized so that they resolve four taus after the read, about 5 mV of deviation
there. The ratio of the two knobs' sensitivities is the pulse's scale in seconds per ampere, and
the two pairs' ratios must agree within 1e-3.

Fresh runs on the fit's lattice (three points a decade are nodes, two held out) then carry the
curve of settling time against ln(delta) from the fit's range down to 45 fitted taus of settling.
Each pulse's runs start six taus after it ends, where its kick is still linear, and go down to
ten times its floor. Where two knobs overlap, the three highest common lattice points are run by
both, and the curve takes the later knob below them. The curve is a monotone cubic in the
settling time (`settle_time.curve`), so its local tau is continuous. It goes into the method's
`result.json` and, with each pulse's node, time, balance and scale, into the calculator's model
(`master_curve`). The Liberty's tau and Tw stay the fit's.

Figures of `settle-time run examples/all_corners.toml` with the code of commit ba2eb9f (reports/past_the_floor.md
has the pulses, the held-out errors and the settings behind them):

| corner | data | search runs | deepest delta (s) | its settling (ps) | local tau, fit's range (ps) | local tau, deepest decade (ps) | constant-tau miss (ps) | window ratio |
|---|---|---|---|---|---|---|---|---|
| tt | rise | 32 | 6.31e-31 | 2878.0 | 64.597 | 65.022 | -10.78 | 0.846 |
| tt | fall | 28 | 6.31e-31 | 2898.8 | 64.457 | 64.981 | -12.79 | 0.820 |
| ss | rise | 30 | 1.00e-30 | 5263.5 | 117.946 | 118.497 | -19.16 | 0.850 |
| ss | fall | 29 | 2.51e-30 | 5190.0 | 117.355 | 118.392 | -29.71 | 0.776 |
| ff | rise | 30 | 2.51e-31 | 1679.1 | 37.289 | 37.593 | -9.39 | 0.777 |
| ff | fall | 27 | 6.31e-31 | 1655.5 | 37.253 | 37.600 | -9.52 | 0.774 |

The search runs are the law-guided search's to a 1e-21 s bracket, against 46 for the bisection
it replaced (the floor sweep's 12 come on top of both).

At every corner the sign-off bench runs the committed curve again at its committed knob values,
with no search (`committed_deep_*`). At tt it also balances and calibrates both pulses again at
half the maximum timestep and runs the committed curve's held-out points, overlaps and deepest
decade there (`deep_*`). The deepest decade's slope must lie within 2% of the committed
curve's.

The constant-tau law of the fit misses the curve at its deepest point by the settling shown,
and its window at the curve's settling time is the ratio shown times the curve's delta. The
local tau creeps up by 0.5% to 0.9% from the fit's range to the deepest decade.

### What dt_b is good for

dt_b is the balance point on the time grid of the project's own decks. Offsets from it are good
to the balance search's floor (under 1e-21 s), and the law, the calculator and the fit all work
in those offsets, measured in the same sessions. The value of dt_b itself is not good to that
digit. It moves by femtoseconds with the solver's timestep, which the sign-off bench prints as
`dt_b_half_shift_EDGE_as`, and a testbench with other sources and solver settings finds its
own. In the bench of the CI run at commit d02c679, halving the maximum timestep moved dt_b by
-8.06 fs (data rising) and -1.49 fs (falling) at tt, -31.3 fs and +1.13 fs at ss, and -7.80 fs
and -0.68 fs at ff. So dt_b's 17 digits place the law for these decks and the calculator's model, and a setup
time or a comparison with another simulator should not be read from them.

### The same bits on every host

CI runs on whichever machine comes next, and [[rebuilt]] compares the committed Liberty and
model with CI's rebuild byte for byte. So every figure of those files that is computed from the
runs goes through `settle_time.exact`: logarithms and exponentials in mpmath at double
precision, sums with `math.fsum`, and the fit's least squares in closed form over those sums.
numpy's BLAS and LAPACK and glibc's `log`, `exp` and `pow` pick their kernels by the CPU and
differ in the last bit between kernels (reports/host_bits.md). `tests/test_host_bits.py`
rebuilds the tt Liberty and model from a recorded case (`tests/cases/dfrbp_1_tt_model.json`)
under OpenBLAS's Prescott kernel, under numpy with its SIMD targets off and under glibc with its
FMA and AVX2 variants off, and requires the same bytes as by default.

## Checks and clear arcs

Each cell's Liberty carries the checks on the kit's constraint template (a 4 x 4 grid of the
constrained pin's and the clock's transitions, 18.6 ps to 2.51 ns) with points added where the
table needs them between its grid points, and the clear arcs of RESET_B on the delay template's
grid. `settle_time.constraint` searches each check table in one ngspice session. The session is
ngspice in pipe mode with the circuit and models loaded once, and each run sets the three
inputs' waveforms with `alter` before its transient.

| check | Liberty | offset searched | holds when |
|---|---|---|---|
| setup, D rise and fall | `setup_rising` on D | t(CLK) - t(D) | Q takes the new value at most 10% later than with setup met by far, and stays |
| hold, D rise and fall | `hold_rising` on D | t(D) - t(CLK) | Q takes the old value at most 10% later than with D moving long after, and stays |
| recovery | `recovery_rising` on RESET_B | t(CLK) - t(RESET_B rise) | Q takes D = 1 at most 10% later than with the release long before |
| removal | `removal_rising` on RESET_B | t(RESET_B rise) - t(CLK) | Q, cleared, moves by at most 10% of the swing through the clock edge |
| clock high and low pulse | `min_pulse_width` on CLK | pulse width | Q takes a 1, and then a 0, at most 10% late and keeps it |
| clear pulse | `min_pulse_width` on RESET_B | pulse width | Q clears at most 10% late and stays cleared, with CLK low and again with CLK high |

Times are 50% crossings, both outputs carry 1 fF, and every other input edge is a fast 10 ps
ramp placed long before. A point starts from its neighbours' values (the left neighbour moved by
the row above's step, or a straight line along the row), brackets its value by doubling steps,
and closes the bracket by regula falsi with a bisection whenever a step has not halved it. The
table value is the passing end of a final bracket of 0.1 ps, or 0.01% of the longer ramp where
that is more (at most 0.42 ps). A point that cannot be bracketed within the offsets searched, or
that takes more than 24 runs, raises. The sessions run at reltol 1e-4 with a 5 ps timestep limit
at every point (reports/constraint_tolerance.md, reports/constraint_grid.md). `settle-time run`
prints each table's runs, its grid and its worst centre (`constraint_runs_CHECK`,
`constraint_grid_CHECK`, `constraint_centre_CHECK_of_bound_pct`).

The clear arcs come from one run per grid point in which RESET_B falls in each of the four side
states of CLK and D. The slower state's output slew jumps where the slower clock level changes,
so the Liberty carries one arc for each clock level (`when : "CLK"` and `when : "!CLK"`), each
from the slower D level with that run's own slew (reports/reset_arcs_probe.md).

At the smallest transitions (18.6 ps on both pins), from `settle-time run` and
`settle-time run examples/dfrbpq_2_tt.toml` on the stored grids, the runs that wrote the
committed tt Liberty files (2026-12-23, 06:18 to 06:25 UTC):

| figure (ps) | sg13g2_dfrbp_1 | sg13g2_dfrbpq_2 |
|---|---|---|
| setup, D rise / fall | 120.09 / 119.08 | 122.50 / 116.97 |
| hold, D rise / fall | -42.34 / -20.98 | -47.29 / -20.85 |
| recovery / removal | 128.18 / -100.49 | 130.56 / -98.22 |
| CLK high / low pulse | 108.95 / 148.88 | 82.77 / 146.76 |
| RESET_B low pulse | 112.79 | 109.97 |
| runs, all nine check tables | 2049 | 2190 |
| runs, clear arcs (CLK high, CLK low) | 85, 123 | 85, 85 |

Second simulations hold the definitions. `tests/test_constraint_sim.py` searches
the setup at the smallest transitions and checks it with a plain deck of its own sources: Q's
delay is within 10% of its setup-met delay at the setup found and past it 1 ps less. The same
file checks the committed hold, recovery, removal and the three pulse widths the same way.

Each input's rise and fall capacitance is charge over swing, the greatest over its side
states: every level of the other inputs and the value the flip-flop holds, a clear of a held 1
and a clock edge that takes in a new value among them. RESET_B of sg13g2_dfrbp_1 takes its
greatest fall clearing a 1 with CLK and D high, 4.696 fF at tt, where the one quiet state taken
before gave 3.764 fF (reports/pin_capacitance_states.md, code of commit db1611d).

### Between grid points

Between grid points a check table must hold OpenSTA's bilinear reading of it (linear along the
one index of a pulse width) to 5% or 2 ps of a direct search, whichever is larger, as the delay
tables do. `settle-time grids CONFIG` refines each table of the configured cells and corners
from the template's grid: each round searches every cell's centre, and where one misses the
table's interpolation by more than 60% of that limit, it halves the cell's row interval (where
another cell of the row fails too), its column interval (where another cell of the column
does), or both (a cell that fails alone), up to six rounds; a centre that still misses raises.
The grids and their values go to `src/settle_time/check_grids.json` (generated; do not edit).
`settle-time run` searches each table afresh on its stored grid, each point starting at its
stored value with a first step of 2 ps (4.0 runs a point for sg13g2_dfrbp_1 at tt, its
reference run included), and refines a table the same way where the file has none. The
template's own points stay in every grid (reports/constraint_grid.md).

`settle-time grids examples/mixed_chain.toml` (the code of commit cd5cace with the grids'
values recorded, 2026-12-23, 53,901 runs) settled every table of both cells at every corner
within six rounds. The setup and hold tables have 30 to 182 points (sg13g2_dfrbp_1 at tt:
setup 5 x 6 and 12 x 11, hold 10 x 12 and 11 x 13), recovery and removal 30 to 90, the pulse
widths 4 to 7, most points added along D lying in the template's first interval (18.6 to
516.36 ps). The worst centre of any table is 60% of its limit (sg13g2_dfrbpq_2, hold with D
falling, at ff); each table's grid and worst centre are in reports/constraint_grid.md.

The sign-off bench `python -m settle_time.checkbench CELL` searches every check afresh at D (or
RESET_B, or CLK for its widths) 250 and 2300 ps by CLK 900 and 2200 ps, points on no line of the
template, the first (D 250 ps, CLK 900 ps) in its first interval of D and its second of CLK and
the second (2300 ps, 2200 ps) in the last interval of both, and holds the committed table there to the same limit (rows `between_*`, at
every corner). `tests/test_constraint_sim.py::test_setup_between_grid_points_by_a_second_simulation`
checks the setup (D rising) at 250 ps by 900 ps at tt on a plain deck: it holds at the value
found and fails 1 ps short of it, and the committed table is within its limit there. In
`signoff sim` runs of the two benches at each corner on the committed Liberty files (2026-12-23,
06:35 to 06:45 UTC, 174 to 181 runs a cell and corner), the worst point of any group was 44% of
its limit (sg13g2_dfrbpq_2, hold, ff); on the kit's 4 x 4 grids it had been up to 735%
(reports/constraint_grid.md).

### Against the kit

The sign-off compares every delay, slew and check table with the kit's shipped table of the same
corner, and bounds the medians at 25%. `python -m settle_time.report` reads the sign-off's
comparison and writes histograms and per-cell medians to build/report. In the sign-off run on
the tree of commit e0807e7 the checks were 5.04% from the kit's at the median, setup 3.7%
(sg13g2_dfrbp_1) and 4.4% (sg13g2_dfrbpq_2), hold 9.8% and 10.9%, and the delays and slews
2.94% at tt (reports/kit_median_tt.md). In the run on the tree of commit c179895 the checks
were 5.56% at ss and 6.21% at ff, and the delays and slews 2.30% and 2.66%
(reports/kit_median_ss_ff.md). On the refined grids the comparison covers every point of our
tables, where the kit's coarser table is interpolated: in the CI run at commit c9b0c29 the checks
were 7.23% from the kit's at the median at tt, 6.59% at ss and 7.82% at ff (setup 7.5% and hold
8.6% for sg13g2_dfrbp_1 at ff). The pulse widths are 69% under the kit's at the median at tt.
The kit's widths at the larger transitions sit at 0.99 of the full ramp, the floor of a pulse
that reaches the rail, while ours are the least width at which the cell still works, so a
narrow pulse on a slow ramp is a triangle here. The sign-off's own runs find the cell working at
5% over each of our widths and failing at 30% under it.

## Sign-off

The project needs the `signoff` tool. `signoff run signoff/settle_time.toml` is the project's
sign-off: it re-simulates the Liberty's arcs and capacitances, compares them with the kit's
tables, runs the metastability bench and the whole-timed-path benches at every corner against
the [[spec]] rows, checks that the
committed Liberty equals the one CI rebuilds, and plants the project's faults. Its last line is
the verdict: **only `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN` means that everything that
failed stands on `signoff/pending`; nothing is released while that list holds a row.

The locked specification is `signoff/settle_time.limits.toml`, a copy of the shared lock
(`rsync -rl --exclude pending ../shared/lock/ .` from the project's root).

### The sign-off bench

Every committed cell and corner gets the same bench, `python -m settle_time.bench CELL`, which
signoff runs once a corner under its SIGNOFF_* variables (its header and the cell netlist). The
bench reads the committed Liberty and the calculator model beside it and re-derives nothing.
Every run is a direct run at a committed value, on the time grid of the committed search:

- the calculator's 8 held-out offsets from the committed dt_b per data edge at the
  characterised slews and load, and with `--unseen` 3 more at an unseen clock slew, data slew
  and load (where the calculator searches afresh);
- the master latch's divergence pair at dt_b +- 1e-20 s;
- the floor sweep, 12 offsets from 1e-21 s to 1e-17 s either side of the committed dt_b, whose
  outcome must step once from keep to new;
- the committed master's curve at its committed knob values: the two deepest held-out points of
  each pulse's part and each pulse against the knob before it at its switch point.

A dt_b that no longer holds for the netlist shows up as runs on the wrong side. A curve's run
that keeps the old value is judged by its own settling time (the storage node's resolution
toward the old rail), so it fails its row on a value; the bench prints it as a comment line.

Three options add the convergence check and choose the files:

| option | what it adds |
|---|---|
| `--unseen CORNER ...` | the calculator's held-out points at the unseen conditions, after its own fresh balance search there (about 30 runs an edge) |
| `--half-step CORNER ...` | the balance search again at half the maximum timestep, warm-started from the committed dt_b, and the fit's runs (fitted and held out) about its balance: tau, Tw and the held-out slope against the committed figures |
| `--deep-half CORNER ...` | the master's curve at half the timestep: each pulse balanced and calibrated again, then its held-out points, overlaps and deepest decade against the committed curve |
| `--rebuilt CORNER ...` | read the Liberty and model that CI's characterise stage has just written in build/liberty instead of liberty/ |

signoff runs sg13g2_dfrbp_1 with `--unseen tt ss ff --half-step tt ss ff --deep-half tt
--rebuilt tt` (the `method` bench) and every other cell with `--unseen tt --half-step tt`. The
unseen conditions of the other cells at ss and ff are left out for CI's time and stand on
`signoff/pending` (`plan:bench:unseen`). The half-step check is there for the
method's convergence, not for a cell's figures, so it runs at every corner of one cell, and the
curve's half step needs every pulse searched again, so it runs at tt alone (design review DR25,
DR38).

| line | meaning |
|---|---|
| `calc_err_EDGE_of_bound_pct` | the calculator's worst error at the held-out points, as a share of its bound |
| `calc_err_EDGE_REGION_ps`, `calc_err_EDGE_REGION_pct` | its worst error in each region (law, pushout, nldm) and at the unseen conditions |
| `div_err_EDGE_pct` | the committed tau against the divergence tau, in % of the latter |
| `tau_EDGE_ps`, `tw_EDGE_ps`, `dt_b_EDGE_ps` | the committed law and balance point |
| `tau_div_EDGE_ps` | the divergence tau |
| `floor_EDGE_as` | the floor sweep's finest bracket, or the width where its outcome is not monotonic |
| `committed_deep_heldout_err_EDGE_of_bound_pct`, `committed_deep_heldout_tau_err_EDGE_pct`, `committed_deep_overlap_EDGE_ps` | the committed master's curve against its runs at the committed knob values |
| `tau_shift_EDGE_pct`, `heldout_tau_err_EDGE_pct`, `committed_law_EDGE_diff_pct` | at half the timestep: tau, the held-out slope, and the larger of tau's and Tw's differences, each against the committed figure |
| `dt_b_half_shift_EDGE_as`, `floor_half_EDGE_as` | dt_b's move at half the timestep, and that search's last bracket |
| `deep_heldout_err_EDGE_of_bound_pct`, `deep_heldout_tau_err_EDGE_pct`, `deep_overlap_EDGE_ps`, `deep_calibration_EDGE_ppm`, `deep_tau_shift_EDGE_pct` | the committed curve against runs at half the timestep |
| `runs_EDGE`, `bench_s` | ngspice runs of the edge, and the bench's seconds |

Where the cell has neither a committed Liberty nor a model at the corner, the bench prints one
comment line and no figures, and the cell stands on `signoff/pending` there. One file without
the other, an unreadable one, a model whose law, dt_b or conditions differ from its Liberty's,
a knob of the curve without its balance or scale, and any failed run end the bench with status
1.

### Whole timed paths

The sign-off bench `python -m settle_time.pathbench CELL [CONFIG]` checks OpenSTA's arrivals
against the transistors. It simulates the configured synchroniser in ngspice, each stage the
cell's netlist driving the next stage's D and the per-stage load, with the receiver at the end.
D stays low for as many clock edges as there are flip-flops, then high for as many, then low,
so each stage's Q rises and falls once with setup met. The arrival at each stage's endpoint, from
the clock's 50% crossing, is compared with OpenSTA's arrival on the same design and the
committed Liberty of the corner. The worst error is the [[spec]] row `path` (embedded default)
and `path_mixed` (sg13g2_dfrbp_1 then sg13g2_dfrbpq_2, `examples/mixed_chain.toml`, at every corner),
each at most 10%. In the sign-off run on the tree of commit c179895 they were 2.97% (tt),
2.85% (ss) and 2.78% (ff), and 2.97% for the mixed chain, ngspice the slower at every point.
The delay tables load Q_N as Q, and the synchroniser leaves Q_N open. With each Q_N loaded as
its Q, a probe's errors at tt fell to 0.80% to 0.93% (reports/synchroniser_sta.md).

## Layout

    src/settle_time/        kit, netlist, spice (runner), balance, fit, method, divergence, nldm,
                            constraint, pincap, liberty, table, law, logdomain, mtbf, calc, exact,
                            units, config, design, sta, flow (the run's steps), cli (parses,
                            calls flow, prints), bench, calcbench, checkbench, pathbench, report
    src/settle_time/check_grids.json  each check table's refined grid and values (generated by
                            `settle-time grids`; do not edit)
    src/settle_time/decks/  ngspice deck templates ({{placeholders}})
    examples/default.toml   the embedded default configuration
    examples/dfrbpq_2_tt.toml  the same for sg13g2_dfrbpq_2 at tt
    examples/dfrbpq_2_ss_ff.toml  and at ss and ff
    examples/mixed_chain.toml  sg13g2_dfrbp_1 then sg13g2_dfrbpq_2, at tt, ss and ff
    liberty/CORNER/CELL.lib committed Liberty (generated by `settle-time run`; do not edit)
    liberty/CORNER/CELL.calc.json  the calculator's model beside it (generated the same way)
    signoff/                the sign-off configuration, the locked limits and the pending list
    sta/                    Tcl for OpenSTA (sync.tcl, dcalc.tcl, read_lib.tcl) and Yosys (map.tcl)
    tests/                  pytest; tests/cases holds committed cases (with their generator),
                            tests/faults the planted faults
    doc/design_review.rst   the design review's cases and what covers each

## CI

`.ci/run` installs what it uses, runs `make test` (and again under the machine's Debian
`/usr/bin/python3`, in a venv of its own in build/venv-debian, where that is another version
than the first `python3` on the PATH), characterises the fixed sample afresh
(sg13g2_dfrbp_1 at tt into build/liberty, with its checks and clear arcs, and sg13g2_dfrbpq_2's
clock-to-Q tables at tt into build/cases), prints `signoff/pending`, runs `signoff run` whole
and fails when it fails or when an accuracy row stands on the pending list. Last it draws the
kit comparison's histograms from the sign-off's tables into build/report.

Stage budgets on two cores, and the times measured at commit c9b0c29 on 2026-12-23 (06:40 to
07:25 UTC) by `taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME (SIGNOFF OPEN,
every open item a row of `signoff/pending`). A second clean clone ran at the same time on two
other cores with /usr/bin first on the PATH (one test run, 100 s; characterise 933 s; signoff
1529 s; whole 42 min 43 s, SIGNOFF OPEN). Earlier runs are in reports/ci_history.md.

| stage | budget | measured |
|---|---|---|
| install (Debian packages only where missing; tools checked) | 2 min | 0 s |
| tests (`make test` under the PATH's Python 3.11 and again under the Debian Python 3.13: venv, package, pytest with its ngspice, Yosys and OpenSTA runs) | 5 min | 203 s |
| characterise (sg13g2_dfrbp_1 at tt: NLDM with added points, pin capacitances at 20 side states, method for both edges with the master's curve past the floor (two pulses an edge), pushout curves, nine check tables on their stored grids, two clear arcs, Liberty and calculator model, then the synchroniser through Yosys and OpenSTA and its MTBF; sg13g2_dfrbpq_2's clock-to-Q tables) | 18 min | 931 s |
| signoff (arcs, logic, reference at tt, ss and ff; the sign-off bench and the checks bench of each cell at each corner, with the half-step checks of sg13g2_dfrbp_1 at every corner and of sg13g2_dfrbpq_2 at tt; the whole timed paths at each corner; faults) | 32 min | 1537 s |
| report (the kit comparison's histograms) | 1 min | 1 s |
| whole | 60 min | 44 min 32 s |

The fifth review's repair set a target of 30 minutes for this content, and the run above misses
it. The benches do not repeat the method, but the half-step check stays at every corner of
sg13g2_dfrbp_1 (about 60 to 120 runs an edge), the calculator's fresh search at the unseen
conditions (about 30 runs an edge) runs for sg13g2_dfrbpq_2 at tt too, the floor sweep (12 runs
an edge) runs for every cell and corner, the checks bench searches 30 points a cell and corner,
and the tests run under two interpreters. In that run the benches took, side by side on the two
cores:

| bench | tt | ss | ff |
|---|---|---|---|
| sg13g2_dfrbp_1 (`method`) | 573 s, 371 runs | 558 s, 281 runs | 374 s, 266 runs |
| sg13g2_dfrbpq_2 (`short_dfrbpq_2`) | 482 s, 250 runs | 101 s, 66 runs | 42 s, 66 runs |
| sg13g2_dfrbp_1 (`checks`) | 116 s, 178 runs | 122 s, 178 runs | 115 s, 179 runs |
| sg13g2_dfrbpq_2 (`checks_dfrbpq_2`) | 107 s, 174 runs | 114 s, 181 runs | 111 s, 179 runs |

A cell's bench at ss or ff without the half-step check and the unseen conditions (the target
there was 40 s) took 42 s to 101 s on cores shared with the rest of the sign-off.

The master's curve takes about 103 runs an edge at tt (two pulse searches of about 10 runs,
16 calibration runs, the lattice down to 45 taus), while the law-guided search takes 28 to 32
runs an edge where the bisection took 46.

The nine check tables of sg13g2_dfrbp_1 at tt take 2049 runs on their stored grids (506 points,
4.0 runs a point), where the kit's grids took about 930, and the clear arcs 123, beside 246
clock-to-Q points, 394 method runs (200 and 194 for the two edges, the curve's included) and 20
pin capacitance runs. Refining the grids (`settle-time grids`, not part of CI) took 7,360 runs
for that cell at tt.

The sign-off bench took these runs an edge (rise, fall) in `signoff sim` runs of the `method`
and `short_dfrbpq_2` benches, one corner at a time, on the working tree that became commit
3746933 (2026-12-22, an eight-core host shared with other work):

| cell, corner | runs (rise, fall) | of which at half the timestep | bench time |
|---|---|---|---|
| sg13g2_dfrbp_1, tt | 184, 187 | 116, 122 (63, 62 for the search and fit, 53, 60 for the curve) | 391 s |
| sg13g2_dfrbp_1, ss | 149, 132 | 77, 61 | 380 s |
| sg13g2_dfrbp_1, ff | 140, 126 | 71, 57 | 265 s |
| sg13g2_dfrbpq_2, tt | 126, 124 | 59, 62 | 414 s |

The fresh search at the unseen conditions takes about 30 runs an edge, the floor sweep 12, the
committed curve 11, the held-out points 8 to 11 and the divergence pair 2. signoff runs the
bench's corners side by side, two edges each, so on two cores six ngspice processes share them;
the `method` bench's `minutes` (40) allows for that.

The times of earlier CI runs, and of earlier runs of `settle-time run` outside CI, are in
reports/ci_history.md.
