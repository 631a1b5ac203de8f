"""The calibration read and the top of a pulse's range, on a finished tt run of sg13g2_dfrbp_1
(reports/past_the_floor.md).

    PDK_ROOT=... PYTHONPATH=src python probes/pulse_settings.py [CORNER EDGE]

It reads the method's result.json in build/runs (settle-time run first) and, with its knobs
at their balances, calibrates both pulses again for CAL_TAUS of 3 to 7, then runs each pulse
and the knob before it at the lattice points from LINEAR_TAUS 3 to 7 taus past the pulse.
"""
import dataclasses
import json
import sys
from pathlib import Path

from settle_time import balance, config, fit, flow, pulse

ROOT = Path("build/probes/pulse_settings")


def main(argv):
    corner_name, edge = (argv + ["tt", "rise"])[:2]
    cfg = config.load(None)
    s = flow.method_setup(cfg, "sg13g2_dfrbp_1", corner_name, edge)
    folder = Path("build/runs") / s.cell.name / corner_name / "method" / flow.conditions(cfg) / edge
    data = json.loads((folder / "result.json").read_text())
    r = data["result"]
    deep = pulse.Deep.from_json(r["deep"])
    tau, tw = deep.tau, deep.tw
    run = pulse.Runner(s, ROOT / f"{corner_name}_{edge}", r["dt_b"], r["coarse_start"], deep.tstop)
    start = pulse.reference(run, [], "ref")
    print(f"# {corner_name}, data {edge}: tau {tau * 1e12:.4g} ps")
    for cal in (3.0, 4.0, 5.0, 6.0, 7.0):
        pulse.CAL_TAUS = cal
        for i, full in enumerate(deep.knobs):
            kb = dataclasses.replace(full, ratios=(), agreement=0.0)
            pulse.calibrate(run, deep.knobs[:i], kb, start.tres, tau, tw)
            print(f"CAL_TAUS {cal:g} pulse {kb.index}: ratios {kb.ratios[0]:.8g} {kb.ratios[1]:.8g} "
                  f"s/A, agreement {kb.agreement:.3g}")
    for kb in deep.knobs:
        kb.ref_tres = pulse.reference(run, deep.knobs[:kb.index], f"ref{kb.index}_").tres
    for lin in (3.0, 4.0, 5.0, 6.0, 7.0):
        for kb in deep.knobs:
            top = pulse.law_delta(kb.at + 2 * balance.PULSE_EDGE + lin * tau - start.tres, tau, tw)
            g = [x for x in fit.grid(top / 1.6, top)][-1]
            this = pulse.knob_point(run, deep.knobs, kb.index, g.delta, g.role, f"k{kb.index}_")
            if kb.index == 1:
                rec, _ = run((), (), dt=r["dt_b"] + g.delta, name="k0_")
                other = rec.tres - start.tres
            else:
                other = pulse.knob_point(run, deep.knobs, kb.index - 1, g.delta, g.role,
                                         f"k{kb.index - 1}_").ts
            print(f"LINEAR_TAUS {lin:g} pulse {kb.index}: delta {g.delta:.4g} s, settling "
                  f"{this.ts * 1e12:.4f} ps against {other * 1e12:.4f} ps by the knob before it")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
