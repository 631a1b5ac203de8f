"""The synchroniser through Yosys (sta/map.tcl) and OpenSTA (sta/sync.tcl): the mapped netlist,
the cells it holds, and each stage's arrival and settling time per data edge."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from .design import TOP, Design, verilog

SCRIPTS = Path(__file__).resolve().parents[2] / "sta"
EDGES = ("rise", "fall")
# ABC converts a Liberty to its own format for the combinational cells only, and a library of
# flip-flops alone has none, so these two lines come with every run on our Liberty. The
# synchroniser has no logic for ABC to map. Any other warning fails the mapping.
ABC_NO_GATES = (
    re.compile(r"^Warning: ABC: failed to rename \S+yosys-liberty-scl-cache\S+ to \S+, "
               r"falling back to liberty format$"),
    re.compile(r"^Warning: ABC: Merged scl conversion failed, using liberty format$"),
)


class StaError(RuntimeError):
    pass


def script(name: str) -> Path:
    p = SCRIPTS / name
    if not p.is_file():
        raise StaError(f"script missing: {p}")
    return p


def _tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise StaError(f"{name} is not on PATH")
    return path


def _env(folder: Path, values: dict) -> dict:
    env = dict(os.environ)
    # a private TMPDIR: Yosys keeps ABC's library cache there, and /tmp's may be another user's
    tmp = folder / "tmp"
    tmp.mkdir(parents=True, exist_ok=True)
    env["TMPDIR"] = str(tmp.resolve())
    env.update({k: str(v) for k, v in values.items()})
    return env


# -- Yosys

STAT_CELL = re.compile(r"^\s+(\d+)\s+[-\d.]+\s+(\S+)$")
STAT_TOTAL = re.compile(r"^\s+(\d+)\s+[-\d.]+\s+cells$")
MARK = "settle_time: mapped cells"


def warnings(log: str) -> list[str]:
    """Warning lines of a Yosys log, less ABC's two lines about a library with no gates."""
    out = []
    for line in log.splitlines():
        if line.startswith("Warning:") and not any(p.match(line) for p in ABC_NO_GATES):
            out.append(line)
    return out


def mapped_cells(log: str) -> Counter:
    """The cells that `stat -liberty` counts after the mark, with their total."""
    if log.count(MARK) != 1:
        raise StaError(f"Yosys log: expected the mark {MARK!r} once, found {log.count(MARK)}")
    after = log.split(MARK, 1)[1].splitlines()
    cells: Counter = Counter()
    total = None
    for line in after:
        if line.strip().startswith("Chip area"):
            break
        t = STAT_TOTAL.match(line)
        if t:
            total = int(t.group(1))
            continue
        m = STAT_CELL.match(line)
        if m and total is not None:
            cells[m.group(2)] += int(m.group(1))
    if total is None:
        raise StaError("Yosys log: no cell count after the mark")
    if sum(cells.values()) != total:
        raise StaError(f"Yosys log: {total} cells counted, {sum(cells.values())} named")
    return cells


def map_design(text: str, top: str, libs: Sequence[Path], folder: Path) -> tuple[Path, Counter]:
    """Map Verilog with the Liberty files; returns the netlist and the cells in it."""
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / f"{top}.v"
    source.write_text(text)
    out = folder / f"{top}_mapped.v"
    out.unlink(missing_ok=True)
    log_file = folder / "yosys.log"
    for lib in libs:
        if not Path(lib).is_file():
            raise StaError(f"Liberty file missing: {lib}")
    env = _env(folder, {"LIBERTY_FILES": " ".join(str(Path(x).resolve()) for x in libs),
                        "VERILOG_FILE": source.name, "TOP": top, "OUT": out.name,
                        "MARK": MARK})
    proc = subprocess.run([_tool("yosys"), "-q", "-l", log_file.name, "-c",
                           str(script("map.tcl"))], cwd=folder, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = log_file.read_text() if log_file.is_file() else ""
    if proc.returncode != 0:
        last = (proc.stdout.strip() or log.strip() or "no output").splitlines()[-1]
        raise StaError(f"Yosys failed on {source} (status {proc.returncode}): {last}")
    bad = warnings(log)
    if bad:
        raise StaError(f"Yosys on {source}: {bad[0]}")
    if not out.is_file():
        raise StaError(f"Yosys wrote no {out}")
    return out, mapped_cells(log)


def check_cells(found: Counter, d: Design) -> None:
    want = Counter(d.chain) + (Counter([d.receiver]) if d.receiver else Counter())
    if found != want:
        raise StaError(f"the mapped synchroniser holds {dict(sorted(found.items()))}, "
                       f"not the configured {dict(sorted(want.items()))}")


# -- OpenSTA

LINE = re.compile(r"^stage (\d+) (rise|fall) endpoint (\S+) arrival_ns (\S+) slack_ns (\S+)$")


@dataclass(frozen=True)
class StagePath:
    stage: int           # from 1
    edge: str            # the data edge at the endpoint, that of the stage's Q
    endpoint: str
    arrival: float       # s, from the clock's 50% crossing
    slack: float         # s, the settling time available to the stage


def _number(text: str, line: str) -> float:
    try:
        v = float(text)
    except ValueError:
        raise StaError(f"OpenSTA: garbled number in {line!r}") from None
    if v != v or v in (float("inf"), float("-inf")):
        raise StaError(f"OpenSTA: garbled number in {line!r}")
    return v


def parse(text: str, d: Design) -> dict[tuple[int, str], StagePath]:
    """sync.tcl's lines: exactly one a stage and data edge, each at its endpoint. Any other
    line, a missing or a repeated one fails."""
    out: dict[tuple[int, str], StagePath] = {}
    n = len(d.chain)
    for line in text.splitlines():
        if not line.strip():
            continue
        m = LINE.match(line.strip())
        if not m:
            raise StaError(f"OpenSTA: unparsed line {line.strip()!r}")
        k, edge, end = int(m.group(1)), m.group(2), m.group(3)
        if not 1 <= k <= n:
            raise StaError(f"OpenSTA: stage {k} in a chain of {n}: {line.strip()!r}")
        if (k, edge) in out:
            raise StaError(f"OpenSTA: stage {k} {edge} twice")
        if end != d.endpoint(k):
            raise StaError(f"OpenSTA: stage {k} ends at {end}, not {d.endpoint(k)}")
        out[(k, edge)] = StagePath(k, edge, end, _number(m.group(4), line) * 1e-9,
                                   _number(m.group(5), line) * 1e-9)
    missing = [f"{k} {e}" for k in range(1, n + 1) for e in EDGES if (k, e) not in out]
    if missing:
        raise StaError(f"OpenSTA: no line for stage {', '.join(missing)}")
    return out


@dataclass(frozen=True)
class Conditions:
    period: float            # s
    clock_slew: float        # s
    data_slew: float         # s
    load: float              # F, on each stage's Q net
    downstream: float        # s
    receiver_setup: float | None = None    # s, where the design has no receiver

    @classmethod
    def of(cls, cfg) -> Conditions:
        """The configuration's clock, slews, load and last-stage path."""
        return cls(cfg.clock_period, cfg.clock_slew, cfg.data_slew, cfg.load, cfg.downstream,
                   cfg.receiver_setup)


def timing(d: Design, mapped: Path, libs: Sequence[Path], c: Conditions, folder: Path,
           time_unit: float = 1e-9, cap_unit: float = 1e-12) -> dict[tuple[int, str], StagePath]:
    """Run sync.tcl on a mapped design; the Liberty's units are ns and pF."""
    if (d.receiver is None) != (c.receiver_setup is not None):
        raise StaError("a design with a receiver takes its setup from the Liberty; one "
                       "without needs the receiving setup")
    def unit(x, u):
        # 12 digits: 5e-9 / 1e-9 is 5.000000000000001 in doubles
        return f"{x / u:.12g}"

    values = {"LIBERTY_FILES": " ".join(str(Path(x).resolve()) for x in libs),
              "VERILOG_FILE": str(Path(mapped).resolve()), "TOP": TOP, "STAGES": len(d.chain),
              "PERIOD": unit(c.period, time_unit), "CLOCK_SLEW": unit(c.clock_slew, time_unit),
              "DATA_SLEW": unit(c.data_slew, time_unit), "LOAD": unit(c.load, cap_unit),
              "DOWNSTREAM": unit(c.downstream, time_unit),
              "RECEIVER": "cell" if d.receiver else "port"}
    if c.receiver_setup is not None:
        values["RECEIVER_SETUP"] = unit(c.receiver_setup, time_unit)
    folder.mkdir(parents=True, exist_ok=True)
    proc = subprocess.run([_tool("sta"), "-no_splash", "-exit", str(script("sync.tcl"))],
                          cwd=folder, env=_env(folder, values), stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    (folder / "sta.log").write_text(proc.stdout)
    if proc.returncode != 0:
        last = (proc.stdout.strip() or "no output").splitlines()[-1]
        raise StaError(f"OpenSTA failed in {folder} (status {proc.returncode}): {last}")
    return parse(proc.stdout, d)


def run(d: Design, libs: Sequence[Path], c: Conditions, folder: Path
        ) -> dict[tuple[int, str], StagePath]:
    """The design mapped, its cells checked against the configured ones, then timed."""
    mapped, found = map_design(verilog(d), TOP, libs, folder)
    check_cells(found, d)
    return timing(d, mapped, libs, c, folder)
