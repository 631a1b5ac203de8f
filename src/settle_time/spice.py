"""The ngspice runner: one run folder a job, the kit's .spiceinit beside each deck, one thread a
run. Any ngspice error, a failed measure, an aborted transient or a missing value raises with the
deck's path; no default value ever stands in for a failed run."""
from __future__ import annotations

import hashlib
import json
import os
import re
import shutil
import subprocess
from concurrent.futures import Executor, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit

DECKS = Path(__file__).parent / "decks"

# Lines of an ngspice log that void a run (design review DR4: a .control loop carries on after
# a failed meas, an aborted transient or an invalid let, so the whole log is read). Gmin and
# source stepping that complete are the operating point's convergence aids (seen at the start
# of a transient, from a bistable circuit's state) and pass; when they fail, "failed" voids.
FATAL = re.compile(r"error|warning from checkvalid|timestep too small|aborted|failed|"
                   r"singular matrix|no such vector|can't find|cannot find|not found|unknown",
                   re.I)


class SpiceError(RuntimeError):
    """An ngspice run that failed, or a value that it did not give."""


_PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")


def render(name: str, **values) -> str:
    """Fill a deck template's {{placeholders}}; a placeholder with no value raises."""
    path = DECKS / name
    if not path.is_file():
        raise SpiceError(f"deck template missing: {path}")

    def sub(m):
        if m.group(1) not in values:
            raise SpiceError(f"deck {name}: no value for placeholder {m.group(1)}")
        return str(values[m.group(1)])

    return _PLACEHOLDER.sub(sub, path.read_text())


def check_log(text: str, deck: Path, expected: tuple[str, ...] = ()) -> None:
    """Raise on the first line that voids the run, unless a pattern in `expected` matches it."""
    for line in text.splitlines():
        if FATAL.search(line) and not any(re.search(p, line) for p in expected):
            raise SpiceError(f"ngspice run {deck} failed: {line.strip()}")


@dataclass
class Run:
    folder: Path
    deck: Path
    log: str

    def file(self, name: str) -> Path:
        p = self.folder / name
        if not p.is_file():
            raise SpiceError(f"ngspice run {self.deck} wrote no {name}")
        return p


def run(deck_text: str, folder: Path, expected: tuple[str, ...] = (), reuse: bool = True) -> Run:
    """Run one deck in its own folder. With reuse, a folder whose deck is unchanged and whose
    run finished cleanly is not run again (an interrupted job resumes from its run folders)."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    done = folder / "done.json"
    digest = hashlib.sha256(deck_text.encode()).hexdigest()
    if reuse and done.is_file() and deck.is_file():
        try:
            if json.loads(done.read_text()).get("sha256") == digest:
                return Run(folder, deck, (folder / "run.log").read_text())
        except (json.JSONDecodeError, OSError):
            pass
    done.unlink(missing_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    deck.write_text(deck_text)
    shutil.copyfile(kit.spiceinit_path(), folder / ".spiceinit")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")
    proc = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=kit.spice_env(),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = proc.stdout
    (folder / "run.log").write_text(log)
    check_log(log, deck, expected)
    if proc.returncode != 0:
        raise SpiceError(f"ngspice run {deck} exited with {proc.returncode}")
    done.write_text(json.dumps({"sha256": digest}))
    return Run(folder, deck, log)


_PRINT = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def printed(log: str, deck: Path | str = "?") -> dict[str, list[float]]:
    """`name = value` lines of a log, in order, each name a list. A line that starts with a
    name the deck prints and does not parse raises."""
    out: dict[str, list[float]] = {}
    for line in log.splitlines():
        m = _PRINT.match(line)
        if not m:
            continue
        name = m.group(1).split(".")[-1]
        try:
            value = float(m.group(2))
        except ValueError:
            raise SpiceError(f"ngspice run {deck}: garbled value line {line.strip()!r}") from None
        out.setdefault(name, []).append(value)
    return out


def read_wrdata(path: Path) -> list[dict[str, np.ndarray]]:
    """Blocks that `wrdata` appended to one file (set wr_singlescale, wr_vecnames, appendwrite):
    each block starts with its header line. A garbled or short line raises."""
    blocks: list[dict[str, np.ndarray]] = []
    names: list[str] | None = None
    rows: list[list[float]] = []

    def close():
        if names is not None:
            if not rows:
                raise SpiceError(f"{path}: a block with no rows")
            a = np.array(rows)
            blocks.append({n: a[:, i] for i, n in enumerate(names)})

    for lineno, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        if not parts:
            continue
        if not re.match(r"^[-+0-9.]", parts[0]):
            close()
            names, rows = parts, []
            continue
        if names is None or len(parts) != len(names):
            raise SpiceError(f"{path}:{lineno}: garbled data line {line.strip()!r}")
        try:
            rows.append([float(x) for x in parts])
        except ValueError:
            raise SpiceError(f"{path}:{lineno}: garbled data line {line.strip()!r}") from None
    close()
    return blocks


def crossings(t: np.ndarray, v: np.ndarray, level: float, direction: str) -> np.ndarray:
    """Times where v crosses level rising ('rise') or falling ('fall'), by linear interpolation."""
    a = v - level
    if direction == "rise":
        idx = np.nonzero((a[:-1] < 0) & (a[1:] >= 0))[0]
    elif direction == "fall":
        idx = np.nonzero((a[:-1] > 0) & (a[1:] <= 0))[0]
    else:
        raise ValueError(direction)
    t0, t1, a0, a1 = t[idx], t[idx + 1], a[idx], a[idx + 1]
    return t0 + (0 - a0) * (t1 - t0) / (a1 - a0)


def first_crossing(t, v, level, direction, after: float, what: str, deck="?") -> float:
    c = crossings(t, v, level, direction)
    c = c[c > after]
    if c.size == 0:
        raise SpiceError(f"ngspice run {deck}: {what} never crosses {level:g} V ({direction}) "
                         f"after {after:.6g} s")
    return float(c[0])


def default_workers() -> int:
    env = os.environ.get("SETTLE_TIME_JOBS")
    if env:
        n = int(env)
        if n < 1:
            raise ValueError(f"SETTLE_TIME_JOBS must be at least 1, not {env}")
        return n
    # one ngspice run a core that this process may use (taskset and cgroups narrow it)
    return max(1, len(os.sched_getaffinity(0)))


def executor(workers: int | None = None) -> Executor:
    """The pool that shares the cores among ngspice runs. A Dask distributed Client offers the
    same submit/map interface (client.get_executor()) for runs that outgrow one machine."""
    return ThreadPoolExecutor(max_workers=workers or default_workers())


def num(x) -> str:
    """A number as a deck takes it, at full double precision."""
    return repr(float(x))


class Session:
    """One interactive ngspice process (pipe mode) on one deck: the circuit and its models are
    loaded once, and each `command` sends lines and returns what ngspice printed for them. Every
    reply is checked as a run's log is; a reply cut short by ngspice's exit raises."""

    def __init__(self, deck_text: str, folder: Path, expected: tuple[str, ...] = ()):
        folder.mkdir(parents=True, exist_ok=True)
        self.folder = folder
        self.deck = folder / "deck.sp"
        self.expected = expected
        for old in folder.glob("*.txt"):
            old.unlink()
        self.deck.write_text(deck_text)
        shutil.copyfile(kit.spiceinit_path(), folder / ".spiceinit")
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            raise SpiceError("ngspice is not on PATH")
        self.log = open(folder / "run.log", "w")
        self.count = 0
        self.proc = subprocess.Popen([ngspice, "-p", self.deck.name], cwd=folder,
                                     env=kit.spice_env(), stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.command()

    def command(self, *lines: str) -> str:
        self.count += 1
        tag = f"@@settle_time_{self.count}"
        self.proc.stdin.write("".join(f"{x}\n" for x in lines) + f"echo {tag}\n")
        self.proc.stdin.flush()
        out = []
        for line in self.proc.stdout:
            if line.strip() == tag:
                break
            out.append(line)
        else:
            self.log.write("".join(out))
            self.log.close()
            raise SpiceError(f"ngspice session {self.deck} ended before answering: "
                             f"{'; '.join(lines)}")
        text = "".join(out)
        self.log.write(text)
        self.log.flush()
        check_log(text, self.deck, self.expected)
        return text

    def close(self) -> None:
        if self.proc.poll() is None:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.close()
            self.proc.wait()
        if not self.log.closed:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        if self.proc.poll() is None:
            self.proc.kill()
            self.proc.wait()
        self.close()
