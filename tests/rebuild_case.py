"""Write a corner's Liberty and calculator model from a recorded case, as settle-time run writes
them, with no ngspice run:

    python tests/rebuild_case.py tests/cases/dfrbp_1_tt_model.json OUT

Prints one JSON line: the SHA-256 of each file written, the numpy CPU features that are on, and
the bits of a few least-squares solutions by numpy's LAPACK (to show that a kernel setting took
effect)."""
import hashlib
import json
import sys
from pathlib import Path

import numpy as np

from settle_time import balance, calc, cells, constraint, kit, liberty, method, pulse

ROOT = Path(__file__).resolve().parents[1]


def load_case(case_path) -> dict:
    """A recorded case, with the delay tables of the record it names where it names one."""
    case = json.loads(Path(case_path).read_text())
    if "tables_file" in case:
        tables = json.loads((ROOT / case["tables_file"]).read_text())
        if (tables["cell"], tables["corner"]) != (case["cell"], case["corner"]):
            raise SystemExit(f"{case['tables_file']} holds {tables['cell']} at {tables['corner']}")
        case.update({k: tables[k] for k in ("index_1", "index_2", "tables")})
    return case


def edge_results(case: dict) -> dict:
    """Each edge's method result from the case's runs, as method.characterise_edge returns it."""
    results = {}
    for e, r in case["edges"].items():
        recs = [balance.Record(**x) for x in r["fit_runs"]]
        points = [tuple(p) for p in r["points"]]
        results[e] = method.edge_result(e, balance.Bracket(**r["bracket"]), r["tcq0"], points, recs,
                                        r["tau_div"], r["runs"], r["tstop"], r["coarse_start"])
        if r.get("deep"):
            # the master's curve again from its recorded runs, never from its recorded figures
            d = pulse.Deep.from_json(r["deep"])
            res = results[e]
            results[e].deep = pulse.summarise(
                res.tau, res.tw, d.knobs, d.points, d.overlap, method.FLOOR_FACTOR * res.floor,
                res.knee, d.runs, d.tstop, d.switch).to_json()
    return results


def rebuild(case_path, out) -> list[Path]:
    return write_case(load_case(case_path), out)


def write_case(case: dict, out) -> list[Path]:
    cell = cells.cell(case["cell"])
    corner = kit.corner(case["corner"])
    results = edge_results(case)
    edges = {e: calc.edge_from(results[e], case["edges"][e]["pushout"]) for e in results}
    cond = case["conditions"]
    meta = liberty.metastability(results, cond["clock_slew"], cond["data_slew"], cond["load"])
    lib = Path(out) / case["corner"] / f"{cell.name}.lib"
    checks = None
    if "constraints" in case:
        checks = {n: constraint.Table.from_json({**t, "points": []})
                  for n, t in case["constraints"].items()}
    liberty.write_liberty(lib, cell, corner, case["tables"], case["index_1"], case["index_2"],
                          case["caps"], meta, case["run"], constraints=checks,
                          clear=case.get("clear"))
    model = calc.model_path(lib)
    calc.write_model(model, cell, corner, calc.Conditions(**cond), edges, lib.name, case["run"])
    return [lib, model]


def _umath():
    try:
        from numpy._core import _multiarray_umath as umath
    except ImportError:
        from numpy.core import _multiarray_umath as umath
    return umath


def numpy_features() -> list[str]:
    return sorted(k for k, on in _umath().__cpu_features__.items() if on)


def dispatched_features() -> list[str]:
    """The SIMD targets above numpy's baseline that it uses on this host."""
    umath = _umath()
    return [f for f in umath.__cpu_dispatch__ if umath.__cpu_features__.get(f)]


def lapack_bits() -> str:
    rng = np.random.default_rng(20261221)
    h = hashlib.sha256()
    for _ in range(20):
        a = rng.standard_normal((25, 2))
        y = rng.standard_normal(25)
        h.update(np.linalg.lstsq(a, y, rcond=None)[0].tobytes())
    return h.hexdigest()


def main(argv) -> int:
    if len(argv) != 2:
        raise SystemExit("usage: python tests/rebuild_case.py CASE OUT")
    files = rebuild(argv[0], argv[1])
    print(json.dumps({"files": {p.name: hashlib.sha256(p.read_bytes()).hexdigest() for p in files},
                      "numpy_features": numpy_features(), "lapack": lapack_bits()}))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
