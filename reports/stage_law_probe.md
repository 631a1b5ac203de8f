# Probe: settling across the clock's fall

The stage law at the configured high time H was to be one curve of settling time against
ln(delta), from the fit's range down to Tc - tcq0, with a continuous local tau, its held-out
points within 5% or 2 ps of the curve and the local tau of neighbouring held-out runs within
5% of the curve's. This probe asks whether the runs give such a curve across CLK's fall. They
do not, with either observable the project has, and that is why the stage law is not built
yet.

## What was run

Every run is sg13g2_dfrbp_1 on the embedded default (clock and data slews 18.6 ps, 5 fF on Q,
H = 2.5 ns), the method's own decks and solver options.

1. `probes/fall_crossing.py CORNER EDGE`, as committed with this report, with the product code
   of commit 5072bd5, at tt, ss and ff, both data edges, on 2026-12-22 from 08:41 UTC (ss, ff)
   and 09:24 UTC (tt, reusing the runs that a first draft of the probe, which placed the same
   two pulses, made from 08:27 UTC). Run folders are in `build/probes/fall_crossing/` (not
   committed). It runs the method with CLK held high, a warm balance search at H, and master
   pulses every 13 fitted taus until the last pulse's floor lies a decade under the scan (none
   at ss, two at tt, four at ff), as the master's curve places them. Then it runs the last knob at 40 points a decade
   of delta, from 0.5 decade above to 1.0 decade below the delta at which the fitted law
   settles at the fall. Each run is read as Q's clock-to-Q (50%) and as the first and last
   crossings of the storage node net5 (the node Q buffers) at 0.5 + 0.25, 0.33 and 0.42 of VDD
   on the new side. The method's tres uses the first of these (0.25).
2. `probes/stage_law.py tt rise`, with the stage-law measurement of the work in progress
   (commit 244ade2, not on main), on 2026-12-22 from 06:33 UTC: the whole curve at H with
   pulses into net6 before the fall and into net5 after it, settling read on net5 as in the
   method.

## Results

Largest step between neighbouring runs (0.025 decade apart) against the median step, in ps,
from run 1. A ratio near one is a smooth curve. A step far above the median is a jump.

| corner, edge | pulses | Q's clock-to-Q | net5, first at 0.25 | net5, last at 0.25 | net5, first at 0.42 |
|---|---|---|---|---|---|
| tt rise | 2 | 6.99 / 3.70 | 85.49 / 3.72 | 61.54 / 4.19 | 106.13 / 4.74 |
| tt fall | 2 | 0.00 / 0.00 | 8.49 / 3.68 | 8.49 / 3.68 | 21.70 / 3.70 |
| ss rise | 0 | 8.89 / 6.19 | 144.47 / 6.54 | 107.65 / 6.61 | 165.21 / 8.04 |
| ss fall | 0 | 5.74 / 4.79 | 17.07 / 6.23 | 17.07 / 6.23 | 33.11 / 6.40 |
| ff rise | 4 | 3.82 / 2.14 | 52.44 / 2.24 | 40.09 / 2.31 | 68.45 / 2.57 |
| ff fall | 4 | 0.00 / 0.00 | 4.43 / 2.19 | 4.43 / 2.19 | 13.38 / 2.42 |

Three things come out of these runs.

The storage node's resolution jumps at the fall with data rising. As CLK falls, net5 is
carried up by the master through the slave's input gate, and when the gate opens the slave's
own feedback takes over late, so net5 dips by about 0.1 V before it rises again. At tt, the run
at delta 1e-26.862 s peaks at 0.912 V 30 ps after CLK's 50% fall and dips to 0.819 V 40 ps
later, and its neighbour at 1e-26.887 s peaks at 0.897 V, just short of the 0.9 V level, so it
resolves 85.5 ps later. The step is 144 ps at ss and 52 ps at ff. Every level we read, first or
last crossing, has such a jump somewhere near the fall, because the node's path is not monotonic
there. With the fit's lattice (0.2 decade) the curve's held-out local tau missed by 46% and 69%
at the two held-out pairs either side of the fall in run 2. Its worst figure, 99.9%, came from
a node run twice at the first pulse's switch, a defect of that code and not of the latch.

Q's clock-to-Q is smooth through the fall with data rising at every corner, but with data
falling at tt and ff it stops following the latch. The slave's metastable level on net5 (about 0.59 V in run 2) lies
just under the switching point of Q's buffer, so Q falls to the new value at 1352.6 ps while the
latch is still undecided, and every run of the tt scan crosses there, whether net5 resolves at 2.38 ns
or 2.61 ns (690.98 ps for every run at ff). A run that later resolves to the old value must then send Q back up, so for this
edge the late transition on Q belongs to the keep side (delta < 0), the hold-side window that
`plan:next:hold_side` lists. At ss Q follows the latch for both edges.

Where neither jumps, the local tau still swings hard within a few tenths of a decade of the
fall. Q with data rising at tt goes from 64 ps down to 57 ps and up to 121 ps, and net5 with
data falling at tt goes from 59 to 147, 36, 124 and 85 ps. A curve with nodes every 0.2 decade
cannot follow that to 5%.

Past the fall the curve is well behaved. In run 2 the slave's local tau settles at 80.8 ps from
about 0.5 ns after the fall to the last node (4.815 ns of settling, delta 2.5e-40 s, four
pulses, 259 runs), the slave's divergence tau agrees with it within 0.08%, the knobs overlap
within 0.24 ps and the calibrations within 7.1e-5. There the fit's constant-tau law (64.5 ps)
gives a window 1.93e-4 times the curve's, so an MTBF from the master's law alone is optimistic
by a factor of about 5,200 at that settling time. Read on Q, which is the fit's own axis, the
deepest point settles 95 ps earlier and the factor is about 1,200.

## What the stage law needs

One curve with a continuous local tau cannot be built across the fall from either reading, so
the design has to choose before the law is built:

- a curve read on net5 with a step at the fall, where dt stays constant over the gap in
  settling time (no run settles inside it, and the nested window of a stage that gets a
  settling time in the gap is zero), the step located by a bisection in delta;
- or failure defined on Q, on the side where Q makes its late transition, which for data
  falling at tt is the keep side and brings in the hold-side window.

Either way the lattice must be finer over the few tenths of a decade after the fall, about 40
points a decade, to hold the held-out local tau to 5%.
