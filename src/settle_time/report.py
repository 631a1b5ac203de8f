"""Error histograms and medians of our Liberty against the kit's, from signoff's reference CSVs."""
from __future__ import annotations

import argparse
import csv
import json
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
KINDS = {"delays_slews": "delays and slews", "constraints": "constraints"}

DELAY_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
DELAY_TYPES = {"", "combinational", "combinational_rise", "combinational_fall", "rising_edge",
               "falling_edge", "preset", "clear", "three_state_enable", "three_state_enable_rise",
               "three_state_enable_fall", "three_state_disable", "three_state_disable_rise",
               "three_state_disable_fall"}
CONSTRAINT_TYPE = re.compile(r"(non_seq_)?(setup|hold)(_rising|_falling)?"
                             r"|(recovery|removal|skew)(_rising|_falling)?"
                             r"|nochange(_(high|low)_(high|low))?"
                             r"|min_pulse_width(_high|_low)?|minimum_period")
FAMILIES = ["setup", "hold", "recovery", "removal", "pulse width", "other"]
INDEX = re.compile(r"(\d+( \d+)*)?")

FIGURE_INCHES = (10.0, 4.2)
DPI = 100


class ReportError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    cell: str
    arc: str
    timing_type: str
    table: str
    index: str
    own_ps: float
    kit_ps: float
    kind: str

    @property
    def error(self) -> float:
        # A hold or removal can be negative in the kit's table, so we divide by its magnitude
        # to keep a positive error meaning ours is the larger value.
        return (self.own_ps - self.kit_ps) / abs(self.kit_ps)

    @property
    def where(self) -> str:
        return f"{self.arc} {self.timing_type} {self.table} [{self.index}]"


def kind(timing_type: str, table: str) -> str:
    if CONSTRAINT_TYPE.fullmatch(timing_type):
        if table in DELAY_TABLES:
            raise ReportError(f"a {table} table under constraint timing_type {timing_type!r}")
        return "constraints"
    if table in DELAY_TABLES and timing_type in DELAY_TYPES:
        return "delays_slews"
    raise ReportError(f"cannot place table {table!r} with timing_type {timing_type!r}")


def family(timing_type: str) -> str:
    for name in ("setup", "hold", "recovery", "removal"):
        if name in timing_type:
            return name
    if timing_type.startswith("min_pulse_width"):
        return "pulse width"
    return "other"


def number(text: str, column: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{column} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{column} is {text!r}")
    return value


def read(path: Path) -> list[Point]:
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    with path.open(newline="") as f:
        rows = list(csv.reader(f))
    if not rows:
        raise ReportError(f"{path}: the file is empty")
    if rows[0] != COLUMNS:
        raise ReportError(f"{path}: header is {','.join(rows[0])}, expected {','.join(COLUMNS)}")
    if len(rows) == 1:
        raise ReportError(f"{path}: a header and no rows")

    points = []
    for line, row in enumerate(rows[1:], start=2):
        try:
            if len(row) != len(COLUMNS):
                raise ReportError(f"{len(row)} fields, expected {len(COLUMNS)}")
            cell, arc, timing_type, table, index, own, ref = row
            if not cell or not arc or not table:
                raise ReportError("cell, arc or table is empty")
            if not INDEX.fullmatch(index):
                raise ReportError(f"index {index!r} is not whole numbers separated by spaces")
            own_ps = number(own, "own_ps")
            kit_ps = number(ref, "kit_ps")
            if kit_ps == 0:
                raise ReportError("kit_ps is 0, so the relative error has no value")
            points.append(Point(cell, arc, timing_type, table, index, own_ps, kit_ps,
                                kind(timing_type, table)))
        except ReportError as e:
            raise ReportError(f"{path}:{line}: {e}") from None
    return points


def corners(signoff_dir: Path) -> dict[str, Path]:
    if not signoff_dir.is_dir():
        raise ReportError(f"{signoff_dir}: no such folder (has signoff run?)")
    found = {}
    for path in sorted((signoff_dir / "models").glob("reference.*.csv")):
        found[path.name[len("reference."):-len(".csv")]] = path
    if not found:
        raise ReportError(f"{signoff_dir / 'models'}: no reference.CORNER.csv")
    return found


# Per cell and kind
@dataclass(frozen=True)
class Summary:
    cell: str
    kind: str
    count: int
    median_pct: float
    worst_pct: float
    worst_at: str


def summarise(cell: str, kind_name: str, points: list[Point]) -> Summary:
    # signoff's figure is the median of |error|, the mean of the middle two for an even count;
    # the sample run's figures agree with this to the CSV's rounding.
    median = statistics.median(abs(p.error) for p in points)
    worst = points[0]
    for p in points[1:]:
        if abs(p.error) > abs(worst.error):
            worst = p
    return Summary(cell, kind_name, len(points), 100 * median, 100 * worst.error, worst.where)


def group(p: Point) -> str:
    """The finer kind of a point: the check's family, or the clock or clear arc of a delay."""
    if p.kind == "constraints":
        return f"constraints/{family(p.timing_type).replace(' ', '_')}"
    return "delays_slews/" + ("clock" if p.timing_type in ("rising_edge", "falling_edge")
                              else "clear")


def summaries(points: list[Point]) -> list[Summary]:
    out = []
    for kind_name in KINDS:
        chosen = [p for p in points if p.kind == kind_name]
        if not chosen:
            continue
        for cell in sorted({p.cell for p in chosen}):
            out.append(summarise(cell, kind_name, [p for p in chosen if p.cell == cell]))
        out.append(summarise("all", kind_name, chosen))
    # the same by finer kind, after the pooled rows
    for name in sorted({group(p) for p in points}):
        chosen = [p for p in points if group(p) == name]
        for cell in sorted({p.cell for p in chosen}):
            out.append(summarise(cell, name, [p for p in chosen if p.cell == cell]))
    return out


def write_csv(rows: list[Summary], path: Path) -> None:
    with path.open("w", newline="") as f:
        w = csv.writer(f, lineterminator="\n")
        w.writerow(["cell", "kind", "count", "median_error_pct", "worst_error_pct", "worst_at"])
        for s in rows:
            w.writerow([s.cell, s.kind, s.count, f"{s.median_pct:.4f}", f"{s.worst_pct:.4f}",
                        s.worst_at])


# Histograms
def stacks(points: list[Point], kind_name: str) -> tuple[list[list[float]], list[str]]:
    chosen = [p for p in points if p.kind == kind_name]
    if kind_name == "delays_slews":
        groups = {"delays": [p for p in chosen if p.table.startswith("cell_")],
                  "slews": [p for p in chosen if p.table.endswith("_transition")]}
    else:
        groups = {name: [p for p in chosen if family(p.timing_type) == name] for name in FAMILIES}
    groups = {k: v for k, v in groups.items() if v}
    return [[100 * p.error for p in v] for v in groups.values()], list(groups)


def draw(points: list[Point], corner: str, path: Path) -> None:
    # pyplot is kept out so that the figure never depends on a chosen backend or on state
    # left by another figure.
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=FIGURE_INCHES, dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.subplots(1, 2)
    for ax, (kind_name, label) in zip(axes, KINDS.items()):
        values, names = stacks(points, kind_name)
        ax.set_xlabel("(own - kit) / |kit| (%)")
        ax.set_ylabel("table entries")
        if not values:
            ax.set_title(f"{label} at {corner}")
            ax.set_xticks([])
            ax.set_yticks([])
            ax.text(0.5, 0.5, f"no {label} in the CSV", ha="center", va="center",
                    transform=ax.transAxes)
            continue
        median = statistics.median(abs(v) for group in values for v in group)
        ax.set_title(f"{label} at {corner}, median |error| {median:.2f} %")
        limit = max(1.0, math.ceil(max(abs(v) for group in values for v in group)))
        bins = [limit * (2 * i / 40 - 1) for i in range(41)]
        ax.hist(values, bins=bins, stacked=True, label=names)
        ax.axvline(0.0, color="black", linewidth=0.8)
        ax.set_xlim(-limit, limit)
        ax.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(path, format="png", metadata={"Software": None})


# signoff's run and figures
def run_info(signoff_dir: Path) -> tuple[str, dict]:
    path = signoff_dir / "report.json"
    if not path.is_file():
        return f"{signoff_dir} (no report.json)", {}
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise ReportError(f"{path}: not JSON ({e})") from None
    stamp = [f"{key} {report[key]}" for key in ("time", "commit") if report.get(key)]
    name = f"{signoff_dir}, {', '.join(stamp)}" if stamp else \
        f"{signoff_dir} (report.json has no time or commit)"
    return name, report.get("figures") or {}


def signoff_figure(figures: dict, corner: str, kind_name: str) -> float | None:
    suffixes = ("plain", "extracted") if kind_name == "delays_slews" else ("constraints",)
    for suffix in suffixes:
        value = figures.get(f"kit_median_error_{corner}_{suffix}_pct")
        if value is not None:
            return float(value)
    return None


def markdown(run: str, results: dict[str, list[Summary]], figures: dict) -> str:
    lines = ["## Error against the kit's tables", "", f"Signoff run: {run}.", "",
             "| corner | kind | entries | median error (%) | worst error (%) | signoff's median (%) |",
             "|---|---|---|---|---|---|"]
    for corner, rows in results.items():
        pooled = {s.kind: s for s in rows if s.cell == "all"}
        for kind_name, label in KINDS.items():
            theirs = signoff_figure(figures, corner, kind_name)
            theirs = "-" if theirs is None else f"{theirs:.4f}"
            s = pooled.get(kind_name)
            if s is None:
                lines.append(f"| {corner} | {label} | 0 | - | - | {theirs} |")
            else:
                lines.append(f"| {corner} | {label} | {s.count} | {s.median_pct:.4f} | "
                             f"{s.worst_pct:+.4f} | {theirs} |")
    lines += ["", "The median is that of |own - kit| / |kit| over every entry of the corner. "
              "The worst error keeps its sign, positive where our value is the larger.", "",
              "| corner | cell | kind | entries | median error (%) | worst error (%) |",
              "|---|---|---|---|---|---|"]
    for corner, rows in results.items():
        for s in rows:
            if "/" in s.kind:
                lines.append(f"| {corner} | {s.cell} | {s.kind} | {s.count} | "
                             f"{s.median_pct:.4f} | {s.worst_pct:+.4f} |")
    return "\n".join(lines)


def report(signoff_dir: Path, out: Path) -> str:
    found = corners(signoff_dir)
    run, figures = run_info(signoff_dir)
    points = {corner: read(path) for corner, path in found.items()}

    out.mkdir(parents=True, exist_ok=True)
    results = {}
    for corner, chosen in points.items():
        results[corner] = summaries(chosen)
        write_csv(results[corner], out / f"kit_median_{corner}.csv")
        draw(chosen, corner, out / f"kit_median_{corner}.png")
    return markdown(run, results, figures)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m settle_time.report",
                                 description="Histograms and medians of the error of our Liberty "
                                 "against the kit's tables, from signoff's models/reference.CORNER.csv.")
    ap.add_argument("signoff_dir", nargs="?", default="build/signoff/settle_time")
    ap.add_argument("--out", default="build/report", help="folder of the CSVs and PNGs (default: build/report)")
    args = ap.parse_args(argv)
    try:
        text = report(Path(args.signoff_dir), Path(args.out))
    except ReportError as e:
        print(f"settle_time.report: {e}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
