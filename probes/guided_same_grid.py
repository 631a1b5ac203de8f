"""The law-guided search against the bisection it replaced, on the bisection's own time grid
(reports/past_the_floor.md).

    PDK_ROOT=... PYTHONPATH=src python probes/guided_same_grid.py COMMIT

COMMIT is a commit whose liberty/CORNER/sg13g2_dfrbp_1.calc.json came from the bisection. For
every corner and data edge the guided search runs from that model's dt_b +- 10 fs on its coarse
start and tstop (so on the same solver time grid), with the floor sweep, and the fit's fresh
runs follow; dt_b, the floor, tau and Tw are printed against the model's and its Liberty's.
"""
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from settle_time import balance, config, fit, flow, kit, liberty, method

ROOT = Path("build/probes/guided_same_grid")


def committed(commit: str, corner: str, edge: str) -> tuple[dict, dict]:
    show = lambda path: subprocess.run(["git", "show", f"{commit}:{path}"], check=True,
                                       capture_output=True, text=True).stdout
    model = json.loads(show(f"liberty/{corner}/sg13g2_dfrbp_1.calc.json"))
    lib = ROOT / f"{corner}_{edge}.lib"
    lib.parent.mkdir(parents=True, exist_ok=True)
    lib.write_text(show(f"liberty/{corner}/sg13g2_dfrbp_1.lib"))
    return model, liberty.read_metastability(lib)


def one(commit: str, corner_name: str, edge: str) -> str:
    s = flow.method_setup(config.load(None), "sg13g2_dfrbp_1", corner_name, edge)
    model, law = committed(commit, corner_name, edge)
    old = model["edges"][edge]
    folder = ROOT / f"{corner_name}_{edge}"
    srch = balance.guided_search(s, folder, warm=(old["dt_b"] + 10e-15, old["dt_b"] - 10e-15),
                                 tstop=old["tstop"], coarse=old["coarse_start"])
    br = srch.bracket
    tcq0 = method.tcq0_of(s, folder)
    pts, _ = method.fit_points(s, folder, br, srch.tstop, br.floor, srch.coarse_start, tcq0)
    f = fit.characterise(pts, tcq0)
    runs = len(srch.fine) - sum(r.stage == "sweep" for r in srch.fine)
    return (f"{corner_name} {edge}: {runs} fine runs; dt_b {(br.dt_b - old['dt_b']) * 1e21:+.3g} zs "
            f"from the bisection's (floor {br.floor:.3g} s against {old['floor']:.3g} s); tau "
            f"{f.tau * 1e12:.4f} ps against {law[f'tau_{edge}'] * 1e12:.4f} "
            f"({(f.tau / law[f'tau_{edge}'] - 1) * 100:+.3f}%), Tw {f.tw * 1e12:.5g} ps against "
            f"{law[f'tw_{edge}'] * 1e12:.5g} ({(f.tw / law[f'tw_{edge}'] - 1) * 100:+.3f}%)")


def main(argv):
    if len(argv) != 1:
        raise SystemExit(__doc__)
    cases = [(c, e) for c in kit.CORNERS for e in ("rise", "fall")]
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        for line in pool.map(lambda ce: one(argv[0], *ce), cases):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
