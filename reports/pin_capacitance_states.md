# Pin capacitance over the side states

Our Liberty gives each input's rise and fall capacitance as charge over swing. Until now we took
it at one quiet state (CLK low, D low, RESET_B released), and for RESET_B the pin was pulsed up
from its asserted level, so the cell was always cleared already. In the sign-off of a clean clone
at a184801, signoff's rough comparison put CLK and D at the greatest of their side states but
RESET_B under every one of them: 3.768 fF against 4.317 to 4.695 fF for sg13g2_dfrbp_1 at tt.

## What sets RESET_B's charge

We measured every side state with `probes/pin_capacitance_states.py`, which runs
`settle_time.pincap` as it now stands (code of commit db1611d). A side state is a level of every
other input and the value the flip-flop holds. The run loads the held value with one clock pulse,
moves the other inputs to their levels (the clock first, so that a high clock takes the held
value in again rather than D's new level) and then takes the pin away from its quiet level and
back. sg13g2_dfrbp_1 at tt, in fF, charge over the first 0.8 ns of each edge:

| side state | RESET_B rise | RESET_B fall |
|---|---|---|
| CLK=0 D=0 Q=0 | 3.7735 | 3.7644 |
| CLK=0 D=0 Q=1 | 3.8768 | 4.0494 |
| CLK=0 D=1 Q=0 | 4.3331 | 4.3121 |
| CLK=0 D=1 Q=1 | 4.4383 | 4.5979 |
| CLK=1 D=0 Q=0 | 3.7743 | 3.7649 |
| CLK=1 D=0 Q=1 | 3.9586 | 4.3103 |
| CLK=1 D=1 Q=0 | 4.1642 | 4.1503 |
| CLK=1 D=1 Q=1 | 4.3487 | 4.6959 |

The old figure is the first row, the least of the eight. Two things raise it. With D high the
internal nodes that RESET_B's devices couple to sit at other levels (up to 15% more), and a fall
that clears a held 1 switches the storage nodes under the pin's gates (up to 25% more). The
window is not the cause: `--long` (3 ns steps, charge over 2.8 ns) moves every RESET_B figure by
less than 0.5% (3.7919 / 3.7777 fF in the first row, 4.3556 / 4.7043 fF in the last). Nor is
the edge: at one state rise and fall differ by under 0.3% unless the fall clears a 1.

CLK and D barely depend on the state. CLK gives 3.7490 to 3.7491 fF in all six of its states,
a clock edge that takes in a new value included, because the pin drives the cell's own clock
inverter and nothing else. D gives 1.7204 to 1.7205 fF with the clear released and 0.91 / 1.03
fF with it asserted.

## The definition

Every pin's rise and fall capacitance is now the greatest over its side states, each edge on its
own, and `capacitance` is their mean as before. A clear's fall that clears a held 1 and a clock
rise that takes in a new value count, because the pin's driver gives that charge too. The run
checks that Q holds the loaded value before the pin moves and the expected one after (cleared
for RESET_B, D's level for the clock), to within 10% of the swing. The Liberty states the
definition in a comment above the `ff` group.

RESET_B of the committed Liberty, before and after (fF), written by `settle-time run` on the
embedded default (tt), on examples/all_corners.toml (ss, ff) and on examples/dfrbpq_2_tt.toml,
with the code of commit db1611d, reusing the run folders of every other part:

| cell, corner | before: capacitance (rise / fall) | after: capacitance (rise / fall) | states of the greatest rise / fall |
|---|---|---|---|
| sg13g2_dfrbp_1, tt | 3.7683 (3.7726 / 3.7640) | 4.5671 (4.4383 / 4.6959) | CLK=0 D=1 Q=1 / CLK=1 D=1 Q=1 |
| sg13g2_dfrbp_1, ss | 3.5278 (3.5337 / 3.5219) | 4.3055 (4.1796 / 4.4313) | CLK=0 D=1 Q=1 / CLK=1 D=1 Q=1 |
| sg13g2_dfrbp_1, ff | 4.0452 (4.0498 / 4.0407) | 4.8613 (4.7320 / 4.9907) | CLK=0 D=1 Q=1 / CLK=1 D=1 Q=1 |
| sg13g2_dfrbpq_2, tt | 3.7683 (3.7726 / 3.7640) | 4.5673 (4.4396 / 4.6950) | CLK=0 D=1 Q=1 / CLK=1 D=1 Q=1 |

CLK and D moved by less than 3e-5 of their value. The greatest fall at tt is checked against a
second deck with its own timeline (tests/cases/pincap_direct.sp, `tests/test_pincap.py`,
`test_reset_b_fall_against_a_second_deck`), which gives 4.6959 fF; the next state's fall is
2.1% lower, so a missed state fails the test's 0.5%.

A pin now takes 6 (CLK, D) or 8 (RESET_B) runs instead of one, 20 a cell and corner, about 3 s
each on one core. With the new D capacitance at ss, OpenSTA's settling time of the embedded
default's stages for D falling moved by 1 fs (4520.013 ps), and the first stage's MTBF at ss
from 6.001913e+10 to 6.001888e+10 s.
