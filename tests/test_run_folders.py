import dataclasses
import json
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import rebuild_case
from settle_time import __version__, calc, config, constraint, flow, method, nldm, pincap


def test_folders_differ_with_every_condition_of_the_decks():
    base = config.load(None)
    names = {flow.conditions(base)}
    for key, value in (("clock_slew", 96.6e-12), ("data_slew", 50e-12), ("load", 10e-15)):
        names.add(flow.conditions(dataclasses.replace(base, **{key: value})))
    assert len(names) == 4
    assert flow.conditions(base) == "clock18.6ps_data18.6ps_load5fF"


def test_folders_ignore_what_the_decks_do_not_take():
    base = config.load(None)
    other = dataclasses.replace(base, clock_period=1e-9, clock_high=0.5e-9, stages=3)
    assert flow.conditions(other) == flow.conditions(base)


# -- flow.characterise on a recorded case, the simulations replaced by the case's runs

CASE = Path(__file__).resolve().parent / "cases" / "dfrbpq_2_tt_model.json"
LABEL = "tests/cases/make_cases.py"


def done(value) -> Future:
    f = Future()
    f.set_result(value)
    return f


class Bar:
    def update(self, n=1):
        pass

    def grow(self, n):
        pass


def recorded_steps(monkeypatch, case: dict) -> dict:
    """Each simulation step of flow.characterise answers from the case, and makes and notes the
    folder it was given, as its runs would: {step: folder}."""
    results = rebuild_case.edge_results(case)
    folders = {}

    def note(step, folder):
        folder.mkdir(parents=True, exist_ok=True)
        folders[step] = folder

    def characterise_edge(s, folder):
        note(f"method {s.edge}", folder)
        return results[s.edge]

    def measure_pushout(s, folder, dt_b, knee, tstop, coarse):
        note(f"pushout {s.edge}", folder)
        r = results[s.edge]
        assert (dt_b, knee, tstop, coarse) == (r.dt_b, r.knee, r.tstop, r.coarse_start)
        return case["edges"][s.edge]["pushout"]

    def submit_checks(cell, corner, i1, i2, header, net, folder, pool, th):
        note("constraint", folder)
        return {n: done(constraint.Table.from_json({**t, "points": []}))
                for n, t in case["constraints"].items()}

    def refined_tables(cell, corner, i1, i2, header, net, folder, pool, **kw):
        note("nldm", folder)
        return SimpleNamespace(values=case["tables"], index_1=case["index_1"],
                               index_2=case["index_2"], runs=0, centre_error={})

    def reset_tables(cell, corner, i1, i2, header, net, folder, pool, clock_level, **kw):
        note(f"reset {clock_level}", folder)
        c = case["clear"][0 if clock_level == 1 else 1]
        slow = {(o, int(i), int(j)): v for (o, i, j), v in
                ((k.split(" "), v) for k, v in c["slowest"].items())}
        return SimpleNamespace(index_1=c["index_1"], index_2=c["index_2"], values=c["values"],
                               runs=c["runs"], slowest=slow)

    def submit_pins(cell, corner, folder, header, net, pool):
        note("pincap", folder)
        return {}

    monkeypatch.setattr(method, "characterise_edge", characterise_edge)
    monkeypatch.setattr(calc, "measure_pushout", measure_pushout)
    monkeypatch.setattr(constraint, "submit", submit_checks)
    monkeypatch.setattr(nldm, "refined_tables", refined_tables)
    monkeypatch.setattr(nldm, "reset_tables", reset_tables)
    monkeypatch.setattr(pincap, "submit", submit_pins)
    monkeypatch.setattr(pincap, "collect", lambda runs: {
        p: SimpleNamespace(rise_state="", fall_state="") for p in case["caps"]})
    monkeypatch.setattr(pincap, "caps", lambda pins: case["caps"])
    return folders


def test_characterise_writes_the_liberty_model_and_runs_where_it_is_told(monkeypatch, tmp_path):
    """sg13g2_dfrbpq_2 at tt from its recorded case, out to lib_out and runs to named_runs: the
    Liberty at lib_out/tt/CELL.lib and the model beside it, with the bytes that the case's
    rebuild writes, and every step's runs under named_runs/CELL/tt."""
    case = rebuild_case.load_case(CASE)
    cfg = config.load(None)
    assert case["conditions"] == {"clock_slew": cfg.clock_slew, "data_slew": cfg.data_slew,
                                  "load": cfg.load}
    folders = recorded_steps(monkeypatch, case)
    monkeypatch.chdir(tmp_path)
    with ThreadPoolExecutor(max_workers=2) as pool:
        summary = flow.characterise(cfg, case["cell"], "tt", pool, Bar(),
                                    out_root=Path("lib_out"), run_root=Path("named_runs"),
                                    label=LABEL)

    runs = Path("named_runs/sg13g2_dfrbpq_2/tt")
    method_dir = runs / "method" / flow.conditions(cfg)
    assert folders == {"method rise": method_dir / "rise", "method fall": method_dir / "fall",
                       "pushout rise": method_dir / "rise", "pushout fall": method_dir / "fall",
                       "constraint": runs / "constraint", "nldm": runs / "nldm" / "data18.6ps",
                       "reset 1": runs / "reset", "reset 0": runs / "reset",
                       "pincap": runs / "pincap"}
    lib = Path("lib_out/tt/sg13g2_dfrbpq_2.lib")
    assert summary["liberty"] == lib.as_posix() and summary["metastability_written"]
    assert sorted(p.as_posix() for p in Path("lib_out").rglob("*") if p.is_file()) == [
        "lib_out/tt/sg13g2_dfrbpq_2.calc.json", "lib_out/tt/sg13g2_dfrbpq_2.lib"]
    assert calc.model_path(lib) == Path("lib_out/tt/sg13g2_dfrbpq_2.calc.json")
    assert json.loads((runs / "summary.json").read_text()) == json.loads(json.dumps(summary))

    run = f"settle-time run {LABEL} (settle_time {__version__}); runs in {runs.as_posix()}"
    assert summary["run"] == run
    rebuilt = rebuild_case.write_case({**case, "run": run}, tmp_path / "rebuilt")
    assert lib.read_bytes() == rebuilt[0].read_bytes()
    assert calc.model_path(lib).read_bytes() == rebuilt[1].read_bytes()
