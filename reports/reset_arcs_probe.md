# Probe: clear arcs of RESET_B and the side state they are judged in

The clear arc (RESET_B to Q, falling) and the preset arc (RESET_B to Q_N, rising) carry no
`when`, so each table point is taken in the slowest of the four side states of CLK and D. One
ngspice run of settle_time/decks/reset_arc.sp covers all four. In each state Q is loaded with 1
by a clock edge with D = 1, the side state is set, and RESET_B falls with the measured ramp;
both outputs must reach their rails (within 1% of the supply) before and after the clear.

Every figure below was printed by `probes/reset_arcs.py CELL RULE` at tt, with two ngspice jobs
at once, on the kit template's 7x7 grid. Run folders are in `build/runs/CELL/tt/reset/` (not
committed).

## Results

| cell | slew rule | runs | wall | grid | worst centre error |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | greatest | 123 | 166 s | 7 x 9 | Q_N cell_rise 1.57% |
| sg13g2_dfrbpq_2 | greatest | 85 | 108 s | 7 x 7 | Q cell_fall 1.64% |
| sg13g2_dfrbp_1 | slowest | 467 | 432 s | fails | Q_N rise_transition 13.9% after 4 rounds |

At the smallest slew and load (18.6 ps, 1 fF), sg13g2_dfrbp_1 gives Q's cell_fall 236.5 ps
(fall_transition 18.0 ps) and Q_N's cell_rise 192.1 ps (rise_transition 35.6 ps).
sg13g2_dfrbpq_2 gives Q's cell_fall 215.9 ps (16.5 ps).

## Which state is slowest

The level of CLK decides it, and D moves the delay by a few tenths of a picosecond at most, so
the D half of the recorded state is noise. With CLK high the clear runs through the master
(net6, net4) and the open slave transmission gate. With CLK low it pulls net5 down through the
slave's stacked feedback pair, which is probably slower in sg13g2_dfrbp_1 because net5
there also drives the Q_N inverter.

| cell | output | CLK low slowest | CLK high slowest | spread over the states |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | Q | RESET_B slew up to 174 ps | 329.4 ps and above | up to 18.6% |
| sg13g2_dfrbp_1 | Q_N | up to 174 ps, except at 1 fF | 329.4 ps and above | up to 20.7% |
| sg13g2_dfrbpq_2 | Q | never | every point | up to 21.1% |

## The slew of the slowest state

The two clear paths give different output slews at nearly equal delays. For Q_N of
sg13g2_dfrbp_1 at 18.6 ps and 1 fF the states are within 0.2 ps in delay, yet the rise
transition is 35.6 ps with CLK low and 24.9 ps with CLK high. Where the slowest state changes,
the slowest state's slew jumps, so with the "slowest" rule no bilinear table can follow it and
the refinement fails. With the "greatest" rule (the greatest slew of the four states) the table
is smooth and refines. Its slew is then up to 11.4 ps (10%) above the slowest state's own slew
for Q_N (329.4 ps, 23.4 fF) and up to 2.9 ps above it for Q.

## What the Liberty takes

Neither rule gives one arc that a reader can trust for both delay and slew, so the Liberty
carries two clear arcs per output, one with `when : "CLK"` and one with `when : "!CLK"` (with
the matching `sdf_cond`). Within a clock level only D varies, and D moves the delay by tenths
of a picosecond, so each arc takes the slower D level and that run's own slew. Each arc's
table is smooth and refines. `settle-time run` builds them with
`nldm.reset_tables(..., clock_level=1)` and then `clock_level=0`, the second reusing the first's
runs. In the run of commit b7fef7e at tt (2026-12-21, 16:45 UTC), sg13g2_dfrbp_1 took 85 runs
for the CLK-high arc and 123 in all, and sg13g2_dfrbpq_2 85 in all, both on the 7x7 template
grid. A reader that knows neither level gets the slower of the two arcs from OpenSTA.
