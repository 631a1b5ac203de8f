"""Probe: does the load on Q_N move Q's clock-to-Q tables, and which way agrees with the kit?

sg13g2_dfrbp_1 at tt, data slew 18.6 ps, Q's arcs at the kit template's 7x7 grid, measured by
settle_time.nldm twice: as the project's clock-to-Q deck has it (Q_N unloaded), and with Q_N
carrying the same load as Q. Each table is compared with the shipped typical Liberty's value at
the same grid point (read for comparison only), as the median and greatest error in %. The
point at 96.6 ps clock slew and 23.4 fF is printed on its own.

    .venv/bin/python probes/other_output_load.py      (from the project root, PDK_ROOT set)

Run folders go to build/probes/other_output_load/.
"""
from __future__ import annotations

import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from liberty.parser import parse_liberty

from settle_time import cells, flow, kit, netlist, nldm

ROOT = Path("build/probes/other_output_load")
ARCS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class BothLoaded(nldm.Point):
    """Q_N carries the same load as Q."""

    def deck(self) -> str:
        text = super().deck()
        line = f"cload {self.out.lower()} 0"
        if line not in text:
            raise RuntimeError(f"clock_to_q.sp changed: no line {line!r}")
        return text.replace(line, f"cloadn q_n 0 {self.load!r}\n{line}")


def shipped(corner: kit.Corner, cell: str) -> dict:
    text = kit.shipped_liberty_path(corner).read_text()
    start = text.index(f"cell ({cell})") if f"cell ({cell})" in text else text.index(f'cell ("{cell}")')
    end = text.index("cell (", start + 10)
    group = parse_liberty("library (x) {" + text[start:end] + "}").get_groups("cell")[0]
    for pin in group.get_groups("pin"):
        if pin.args[0] != "Q":
            continue
        for t in pin.get_groups("timing"):
            if t["related_pin"] == "CLK":
                return {k: [[float(x) * 1e-9 for x in str(row).strip('"').split(",")]
                            for row in t.get_groups(k)[0]["values"]] for k in ARCS}
    raise RuntimeError(f"{cell}: no CLK to Q timing in the shipped Liberty")


def main() -> int:
    corner = kit.corner("tt")
    cell = cells.cell("sg13g2_dfrbp_1")
    th = flow.thresholds(corner)
    hdr = kit.liberty_header(corner.name)
    slews = [x * hdr.time_unit_s for x in hdr.index(flow.TEMPLATE, 1)]
    loads = [x * hdr.cap_unit_f for x in hdr.index(flow.TEMPLATE, 2)]
    common = dict(cell=cell, corner=corner, out="Q", header=str(flow.header_file(corner).resolve()),
                  netlist=str(netlist.write(cell.name).resolve()), data_slew=18.6e-12,
                  slew_lo=th["slew_lo"], slew_hi=th["slew_hi"], in_th=th["in_th"], out_th=th["out_th"])
    kinds = {"Q_N unloaded": nldm.Point, "Q_N loaded as Q": BothLoaded}
    jobs = [(name, i, j) for name in kinds for i in range(len(slews)) for j in range(len(loads))]

    def one(job):
        name, i, j = job
        p = kinds[name](clock_slew=slews[i], load=loads[j], **common)
        return job, nldm.measure(p, ROOT / ("unloaded" if name == "Q_N unloaded" else "loaded"))

    with ThreadPoolExecutor(max_workers=6) as pool:
        got = dict(pool.map(one, jobs))
    kit_q = shipped(corner, cell.name)
    for name in kinds:
        for arc in ARCS:
            errs = [abs(got[(name, i, j)][arc] - kit_q[arc][i][j]) / kit_q[arc][i][j] * 100
                    for i in range(len(slews)) for j in range(len(loads))]
            print(f"{name}: {arc} against the kit, median {statistics.median(errs):.2f}%, "
                  f"greatest {max(errs):.2f}%")
    i = min(range(len(slews)), key=lambda k: abs(slews[k] - 96.6e-12))
    j = min(range(len(loads)), key=lambda k: abs(loads[k] - 23.4e-15))
    for name in kinds:
        v = got[(name, i, j)]
        print(f"{name}: at {slews[i] * 1e12:.1f} ps, {loads[j] * 1e15:.1f} fF: cell_rise "
              f"{v['cell_rise'] * 1e12:.3f} ps, cell_fall {v['cell_fall'] * 1e12:.3f} ps "
              f"(kit {kit_q['cell_rise'][i][j] * 1e12:.3f}, {kit_q['cell_fall'][i][j] * 1e12:.3f} ps)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
