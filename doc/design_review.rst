Second review of the plan: cases that held
==========================================

The second review of the plan raised four cases, found by reading the plan and the
specification. Each case below held for the plan as it stood; each is described in the
project's own words, with what was simulated for it, what the rule is now, and where it stands.
The pending rows named here are in ``signoff/pending``.

1. The slave latch's tau after the clock falls
----------------------------------------------

While the clock is high the master latch is metastable and drives Q through the open slave.
When the clock falls, the slave closes and holds whatever undecided level it has, so from then
on the slave's own loop sets the rate of resolution. The method measures one tau, with the clock
held high until every run has decided, and so characterises the master only; an MTBF that
divides the whole settling time by that tau misjudges every synchroniser whose settling spans a
falling clock edge.

Rule for the parts concerned (fit, divergence, MTBF): the slave's tau is measured with the clock
falling while the state is still undecided; the configuration carries the clock's high time; the
exponent of the MTBF is the sum, over the phases of the settling interval, of each phase's
settling time over its own tau; a bench whose settling crosses the falling edge holds it.

Simulated (``probes/slave_tau.py``, report ``reports/slave_tau_probe.md``): sg13g2_dfrbp_1 at
tt, data rising, with the deciding clock pulse falling 0.5 ns after it rose. Where Q resolves
after the fall, tcq against ln(delta) has a slope of 93 ps, against 65 ps with the clock held
high over the same offsets (1.42 times), and the slope is not one constant across the fall (up
to 121 ps near 1e-15 s). The case holds. Status: not built yet; row ``plan:review2:slave_tau``.

2. The last stage's settling time
---------------------------------

The settling time available to stage k is defined with the setup time of stage k+1, which the
last stage does not have, and the configuration holds nothing about the logic that follows the
synchroniser. Giving the last stage a whole cycle, or taking it as the sampler only, differ by a
factor e^(Ts/tau) in MTBF, and every invariant holds either way.

Rule for the MTBF part and its configuration: the downstream path delay and the receiving setup
time are required inputs; Ts_n = Tc - tcq(n) - path delay - receiving setup; OpenSTA constrains
the same path, and the report prints Ts_n.

Simulated: nothing (a gap in the definitions, shown by the arithmetic of the case). Status: not
built yet; row ``plan:review2:last_stage_ts``.

3. The settling interval of latch chains
----------------------------------------

For a chain of latches the interval in which a stage may settle runs from its own closing edge
to the closing edge of the next stage, which depends on the clock's duty and on each latch's
polarity. The plan's formula starts from the whole period, and the slack that OpenSTA reports
with set_max_time_borrow 0 runs from opening edge to opening edge, so neither is the latch's
settling interval.

Rule for the STA and MTBF parts: each stage's interval is taken from its own closing (or
capturing) edge to the next stage's, from the clock's duty and polarity; the closing-edge
clock-to-Q and the setup are taken off it; the borrow-0 slack is not used as a latch's settling
time.

Simulated: nothing (latches are not characterised yet). Status: not built yet; row
``plan:review2:latch_interval``.

4. The calculator near the balance point at a slew between characterised ones
-----------------------------------------------------------------------------

Near the balance point the clock-to-Q depends on delta = dt - dt_b through ln(delta), so dt_b
has to be known to a small fraction of delta. dt_b moves with the data slew, and interpolating it
between characterised slews cannot hold it to femtoseconds; a calculator that answers there
gives a delay far off, or the wrong final value.

Rule for the calculator: near the balance point it answers only at characterised slews and
loads; elsewhere it runs a fresh balance search first; its accuracy row includes unseen slews
and loads.

Simulated (``probes/dtb_vs_slew.py``, report ``reports/dtb_vs_slew_probe.md``): sg13g2_dfrbp_1
at tt, data rising, data slews 18.6, 35 and 50 ps. dt_b moves by about 0.38 ps per ps of slew,
and not linearly: interpolating between 18.6 and 50 ps misses the 35 ps value by -52 fs, far
above the femtosecond the case needs. The case holds. Status: not built yet; row
``plan:review2:calculator_slew``.
