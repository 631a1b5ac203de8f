"""The run configuration: one TOML file (examples/default.toml is the embedded default)."""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from . import cells as cl, kit

KEYS = {"cells", "corners", "clock_period_ns", "clock_high_ns", "data_period_ns", "stages", "chain",
        "load_ff", "clock_slew_ps", "data_slew_ps", "downstream_delay_ns", "receiver",
        "receiver_setup_ns"}


class ConfigError(ValueError):
    pass


@dataclass(frozen=True)
class Config:
    path: str
    cells: tuple[str, ...]
    corners: tuple[str, ...]
    clock_period: float      # s, Tc
    clock_high: float        # s, CLK 50% rising to 50% falling
    data_period: float       # s, Td (average time between data transitions)
    stages: int              # n
    chain: tuple[str, ...]   # one cell a stage
    load: float              # F, per stage, on Q
    clock_slew: float        # s
    data_slew: float         # s
    downstream: float = 0.0          # s, last stage's Q to the receiver's D
    receiver: str | None = None      # the receiving flip-flop, whose setup our Liberty gives
    receiver_setup: float | None = None   # s, or the receiving setup itself


def default_path() -> Path:
    return Path(str(resources.files("settle_time") / "default.toml"))


def _positive(d: dict, key: str, path) -> float:
    if key not in d:
        raise ConfigError(f"{path}: {key} is missing")
    v = d[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0:
        raise ConfigError(f"{path}: {key} must be a positive number, not {v!r}")
    return float(v)


def load(path: str | Path | None = None) -> Config:
    p = Path(path) if path else default_path()
    if not p.is_file():
        raise ConfigError(f"configuration file missing: {p}")
    try:
        d = tomllib.loads(p.read_text())
    except tomllib.TOMLDecodeError as e:
        raise ConfigError(f"{p}: {e}") from None
    unknown = set(d) - KEYS
    if unknown:
        raise ConfigError(f"{p}: unknown key(s) {', '.join(sorted(unknown))}")
    for key in ("cells", "corners", "chain"):
        if not isinstance(d.get(key), list) or not d[key] or not all(isinstance(x, str) for x in d[key]):
            raise ConfigError(f"{p}: {key} must be a non-empty list of names")
    try:
        for name in d["cells"] + d["chain"]:
            cl.cell(name)
        for name in d["corners"]:
            kit.corner(name)
    except (cl.CellError, kit.KitError) as e:
        raise ConfigError(f"{p}: {e.args[0]}") from None
    stages = d.get("stages")
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise ConfigError(f"{p}: stages must be an integer of at least 1, not {stages!r}")
    if len(d["chain"]) != stages:
        raise ConfigError(f"{p}: chain names {len(d['chain'])} cells for {stages} stages")
    downstream, receiver, receiver_setup = _receiving(d, p)
    period = _positive(d, "clock_period_ns", p)
    high = _positive(d, "clock_high_ns", p)
    if not high < period:
        raise ConfigError(f"{p}: clock_high_ns ({high!r}) must be less than clock_period_ns ({period!r})")
    return Config(str(p), tuple(d["cells"]), tuple(d["corners"]),
                  period * 1e-9, high * 1e-9, _positive(d, "data_period_ns", p) * 1e-9,
                  stages, tuple(d["chain"]), _positive(d, "load_ff", p) * 1e-15,
                  _positive(d, "clock_slew_ps", p) * 1e-12, _positive(d, "data_slew_ps", p) * 1e-12,
                  downstream, receiver, receiver_setup)


def _receiving(d: dict, path) -> tuple[float, str | None, float | None]:
    """The last stage's path: the downstream delay, then a receiving cell or its setup."""
    if "downstream_delay_ns" not in d:
        raise ConfigError(f"{path}: downstream_delay_ns is missing (the last stage's settling "
                          f"time needs the delay from its Q to the receiver)")
    down = d["downstream_delay_ns"]
    if isinstance(down, bool) or not isinstance(down, (int, float)) or not 0 <= down < math.inf:
        raise ConfigError(f"{path}: downstream_delay_ns must be a number of at least 0, not {down!r}")
    given = [k for k in ("receiver", "receiver_setup_ns") if k in d]
    if len(given) != 1:
        raise ConfigError(f"{path}: give one of receiver (a cell) and receiver_setup_ns, "
                          f"not {' and '.join(given) if given else 'neither'}")
    if given == ["receiver"]:
        name = d["receiver"]
        if not isinstance(name, str):
            raise ConfigError(f"{path}: receiver must be a cell name, not {name!r}")
        try:
            cl.cell(name)
        except cl.CellError as e:
            raise ConfigError(f"{path}: receiver: {e.args[0]}") from None
        return float(down) * 1e-9, name, None
    setup = d["receiver_setup_ns"]
    if isinstance(setup, bool) or not isinstance(setup, (int, float)) or not math.isfinite(setup):
        raise ConfigError(f"{path}: receiver_setup_ns must be a number, not {setup!r}")
    return float(down) * 1e-9, None, float(setup) * 1e-9
