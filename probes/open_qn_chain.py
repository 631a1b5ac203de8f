"""The embedded default's synchroniser at tt as the path bench runs it (Q_N open), and again with
each stage's Q_N loaded as its Q is, against OpenSTA's arrivals on the committed Liberty.

    PDK_ROOT=... PYTHONPATH=src python probes/open_qn_chain.py
"""
from pathlib import Path

from settle_time import config, design, flow, kit, liberty, netlist, pathbench, sta

FOLDER = Path("build/probes/open_qn_chain")


def main():
    cfg = config.load(None)
    d = design.design(cfg.chain, cfg.receiver)
    corner = kit.corner("tt")
    th = flow.thresholds(corner)
    nets = {c: str(netlist.write(c).resolve()) for c in d.cells()}
    ch = pathbench.Chain.of(d, corner, str(flow.header_file(corner).resolve()), nets, cfg, th)
    libs = [Path("liberty/tt") / f"{c}.lib" for c in d.cells()]
    timed = sta.run(d, libs, sta.Conditions.of(cfg), FOLDER / "sta")

    # Q_N of each stage carries what its Q carries: the load and the next D's capacitance
    # from the Liberty, as the delay tables were characterised
    loaded = ch.deck()
    for k in range(1, len(d.chain) + 1):
        cap = cfg.load + d_capacitance(libs, d, k)
        loaded = loaded.replace(f"cload_q{k} q{k} 0",
                                f"cload_qn{k} q{k}_q_n 0 {cap!r}\ncload_q{k} q{k} 0")
    runs = {"Q_N open": ch.deck(), "Q_N loaded": loaded}
    for name, text in runs.items():
        folder = FOLDER / name.replace(" ", "_")
        run = pathbench.spice.run(text, folder)
        b = pathbench.spice.read_wrdata(run.file("runs.txt"))[0]
        sim = pathbench.measure(ch, b, run.deck)
        for key, err in pathbench.compare(sim, timed).items():
            print(f"{name}: stage {key[0]} {key[1]}: ngspice {sim[key] * 1e12:.3f} ps, OpenSTA "
                  f"{timed[key].arrival * 1e12:.3f} ps, {err:.3f}%")


def d_capacitance(libs, d, k):
    """The capacitance of the D pin that stage k drives, from the committed Liberty."""
    name = d.chain[k] if k < len(d.chain) else d.receiver
    lib = libs[d.cells().index(name)]
    cell = liberty.parse(lib).get_groups("cell")[0]
    for pin in cell.get_groups("pin"):
        if pin.args[0] == "D":
            return float(pin["capacitance"]) * 1e-12
    raise SystemExit(f"{lib}: no pin D")


if __name__ == "__main__":
    main()
