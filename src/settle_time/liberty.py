"""One Liberty file per cell and corner, from the project's own measurements.

The library header (units, thresholds, nominal and operating conditions, the delay template)
is taken from the header of the kit's shipped Liberty of the same corner (kit.liberty_header);
no value of any shipped cell table is read. Every number in a cell comes from the caller's
tables, which come from the project's ngspice runs.

What a cell holds so far: area (kit LEF), the ff group, the input pins' capacitances, the
rising_edge clock-to-output arcs of Q and Q_N (delay and transition, NLDM) and, when given,
the metastability model as cell attributes declared with define().
"""
from __future__ import annotations

import math
from pathlib import Path

from . import cells as cl, constraint, kit, pincap
from .cells import Cell

GENERATOR = "settle_time.liberty"
TEMPLATE = "TIMING_DELAY_7x7ds1"
ARCS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
DIGITS = 8               # significant digits of every value written

# Metastability model: name in `meta` -> (Liberty attribute, unit kind).
META = {
    "tau_rise": ("metastability_tau_rise", "time"),
    "tau_fall": ("metastability_tau_fall", "time"),
    "tw_rise": ("metastability_tw_rise", "time"),
    "tw_fall": ("metastability_tw_fall", "time"),
    "knee_rise": ("metastability_knee_rise", "time"),
    "knee_fall": ("metastability_knee_fall", "time"),
    "clock_slew": ("metastability_clock_slew", "time"),
    "data_slew": ("metastability_data_slew", "time"),
    "load": ("metastability_load", "cap"),
}
# The balance point per data edge, at full precision: the law's offsets are measured from it
# down to 1e-20 s, far below the 8 digits of the other values.
BALANCE = {"dt_b_rise": "metastability_dt_b_rise", "dt_b_fall": "metastability_dt_b_fall"}

# Header attributes copied from the shipped Liberty of the corner, in this order.
UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
         "leakage_power_unit")
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library")
NOMINAL = ("nom_process", "nom_temperature", "nom_voltage")
OPTIONAL = ("default_max_transition",)


class LibertyError(ValueError):
    pass


def num(x: float) -> str:
    x = float(x)
    if not math.isfinite(x):
        raise LibertyError(f"not a finite number: {x!r}")
    s = f"{x:.{DIGITS}g}"
    return "0" if s == "-0" else s


def _quoted(v) -> str:
    s = str(v)
    return s if len(s) >= 2 and s[0] == s[-1] == '"' else f'"{s}"'


def _bare(v) -> str:
    s = str(v)
    return s[1:-1] if len(s) >= 2 and s[0] == s[-1] == '"' else s


def _list(xs) -> str:
    return '"' + ", ".join(num(x) for x in xs) + '"'


def _same_grid(a: list[float], b: list[float]) -> bool:
    return len(a) == len(b) and all(abs(x - y) <= 1e-9 * max(abs(x), abs(y), 1e-30)
                                    for x, y in zip(a, b))


def _check_index(name: str, xs) -> list[float]:
    xs = [float(x) for x in xs]
    if not xs:
        raise LibertyError(f"{name} is empty")
    for x in xs:
        num(x)
        if x < 0:
            raise LibertyError(f"{name} has a negative value {x!r}")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise LibertyError(f"{name} is not strictly increasing: {xs}")
    return xs


def _table(pin: str, arc: str, table, n1: int, n2: int, scale: float) -> list[list[float]]:
    rows = [list(r) for r in table]
    if len(rows) != n1 or any(len(r) != n2 for r in rows):
        shape = f"{len(rows)} x {'/'.join(str(len(r)) for r in rows)}"
        raise LibertyError(f"pin {pin} {arc}: table is {shape}, index_1 x index_2 is {n1} x {n2}")
    out = []
    for r in rows:
        out.append([])
        for v in r:
            v = float(v)
            if not math.isfinite(v):
                raise LibertyError(f"pin {pin} {arc}: value {v!r} is not finite")
            out[-1].append(v / scale)
    return out


def metastability(results: dict, clock_slew: float, data_slew: float, load: float) -> dict:
    """write_liberty's meta from the method's results per data edge (method.EdgeResult)."""
    if set(results) != {"rise", "fall"}:
        raise LibertyError(f"metastability needs both data edges, not {sorted(results)}")
    meta = {"clock_slew": clock_slew, "data_slew": data_slew, "load": load}
    for e, r in results.items():
        meta.update({f"tau_{e}": r.tau, f"tw_{e}": r.tw, f"knee_{e}": r.knee, f"dt_b_{e}": r.dt_b})
    return meta


def write_liberty(path, cell: Cell, corner: kit.Corner, tables: dict, index_1: list[float],
                  index_2: list[float], caps: dict, meta: dict | None, run: str,
                  constraints: dict | None = None, clear: dict | None = None) -> Path:
    """Write the Liberty file of `cell` at `corner` to `path`.

    tables: {output pin: {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}},
      each [len(index_1)][len(index_2)] in seconds: the rising_edge arcs from the clock pin.
    index_1: clock input transitions (s); index_2: output loads (F).
    caps: {input pin: {"rise": F, "fall": F}}.
    meta: None, or {"tau_rise", "tau_fall", "tw_rise", "tw_fall", "knee_rise", "knee_fall",
      "clock_slew", "data_slew"} in seconds and {"load"} in farads.
    run: which run made the numbers; written in the leading comment.
    constraints: None, or {check name: constraint.Table} for every check of constraint.CHECKS.
    clear: None, or a list of arcs from the clear pin, each {"when": a Boolean of the clock
      or None, "index_1": clear pin transitions (s), "index_2": loads (F), "values":
      {cell.q: {"cell_fall", "fall_transition"}, cell.qn: {"cell_rise", "rise_transition"}}}.
    """
    if cell.kind != "ff":
        raise LibertyError(f"cell {cell.name}: no Liberty writer for kind {cell.kind!r}")
    hdr = kit.liberty_header(corner.name)
    tu, cu = hdr.time_unit_s, hdr.cap_unit_f
    _check_conditions(hdr, corner)

    i1 = [x / tu for x in _check_index("index_1", index_1)]
    i2 = [x / cu for x in _check_index("index_2", index_2)]
    try:
        t = hdr.templates[TEMPLATE]
    except KeyError:
        raise LibertyError(f"shipped Liberty {hdr.name} has no template {TEMPLATE}") from None
    on_template = _same_grid(i1, t["index_1"]) and _same_grid(i2, t["index_2"])

    outputs = [p for p in (cell.q, cell.qn) if p]
    if set(tables) != set(outputs):
        raise LibertyError(f"cell {cell.name}: tables are for {sorted(tables)}, "
                           f"the outputs are {outputs}")
    body: dict[str, dict[str, list[list[float]]]] = {}
    for pin in outputs:
        arcs = tables[pin]
        missing = [a for a in ARCS if a not in arcs]
        if missing:
            raise LibertyError(f"cell {cell.name} pin {pin}: no table {', '.join(missing)}")
        extra = [a for a in arcs if a not in ARCS]
        if extra:
            raise LibertyError(f"cell {cell.name} pin {pin}: unknown table {', '.join(extra)}")
        body[pin] = {a: _table(pin, a, arcs[a], len(i1), len(i2), tu) for a in ARCS}

    for pin in cell.inputs:
        if pin not in caps or set(caps[pin]) != {"rise", "fall"}:
            raise LibertyError(f"cell {cell.name} pin {pin}: caps must give rise and fall")
        for e in ("rise", "fall"):
            if not (math.isfinite(caps[pin][e]) and caps[pin][e] > 0):
                raise LibertyError(f"cell {cell.name} pin {pin}: {e} capacitance "
                                   f"{caps[pin][e]!r} is not a positive number")
    if set(caps) - set(cell.inputs):
        raise LibertyError(f"cell {cell.name}: caps for pins that are no inputs: "
                           f"{sorted(set(caps) - set(cell.inputs))}")

    if meta is not None:
        if set(meta) != set(META) | set(BALANCE):
            raise LibertyError(f"meta must have exactly {sorted(set(META) | set(BALANCE))}, "
                               f"not {sorted(meta)}")
        for k, v in meta.items():
            if not (math.isfinite(v) and (v > 0 or k in BALANCE)):
                raise LibertyError(f"meta {k} = {v!r} is not a positive number")

    checks = _constraint_groups(cell, constraints, tu) if constraints is not None else None
    clear_arcs = _clear_arcs(cell, clear, tu, cu) if clear is not None else None

    L: list[str] = []
    w = L.append
    w("/*")
    w(f" * Generated by {GENERATOR} (settle-time) for cell {cell.name}, corner {corner.name}.")
    w(f" * Kit {kit.KIT}: models {corner.models} (cornerMOSlv.lib), VDD {corner.vdd:g} V, "
      f"temperature {corner.temp:g} C.")
    w(f" * Run: {run}")
    w(f" * Header (units, thresholds, conditions, templates) from the header of {hdr.name};")
    w(" * every cell value from the project's own ngspice runs.")
    w(" */")
    w(f"library (settle_time_{cell.name}_{corner.name}) {{")
    w("  delay_model : table_lookup;")
    for k in UNITS:
        w(f"  {k} : {_quoted(hdr.attributes[k])};")
    cap = hdr.attributes["capacitive_load_unit"]
    w(f"  capacitive_load_unit ({_bare(cap[0])}, {_bare(cap[1])});")
    for k in THRESHOLDS + NOMINAL:
        w(f"  {k} : {_bare(hdr.attributes[k])};")
    for k in OPTIONAL:
        if k in hdr.attributes:
            w(f"  {k} : {_bare(hdr.attributes[k])};")
    oc = hdr.operating_conditions
    w(f"  operating_conditions ({oc['name']}) {{")
    for k in ("process", "temperature", "voltage"):
        w(f"    {k} : {_bare(oc[k])};")
    w("  }")
    w(f"  default_operating_conditions : {oc['name']};")
    w(f"  lu_table_template ({TEMPLATE}) {{")
    w(f"    variable_1 : {_bare(t['variable_1'])};")
    w(f"    variable_2 : {_bare(t['variable_2'])};")
    w(f"    index_1 ({_list(t['index_1'])});")
    w(f"    index_2 ({_list(t['index_2'])});")
    w("  }")
    if checks is not None:
        for name in (CONSTRAINT_TEMPLATE, WIDTH_TEMPLATE):
            ct = hdr.templates.get(name)
            if ct is None:
                raise LibertyError(f"shipped Liberty {hdr.name} has no template {name}")
            w(f"  lu_table_template ({name}) {{")
            w(f"    variable_1 : {_bare(ct['variable_1'])};")
            if "variable_2" in ct:
                w(f"    variable_2 : {_bare(ct['variable_2'])};")
            w(f"    index_1 ({_list(ct['index_1'])});")
            if "index_2" in ct:
                w(f"    index_2 ({_list(ct['index_2'])});")
            w("  }")
    if meta is not None:
        for attr in [a for a, _ in META.values()] + list(BALANCE.values()):
            w(f"  define ({attr}, cell, float);")
    w(f"  cell ({cell.name}) {{")
    w(f"    area : {num(kit.cell_area(cell.name))};")
    missing = []
    if checks is None:
        missing.append("the setup, hold, recovery, removal and min_pulse_width checks")
    if clear_arcs is None and cell.clear:
        missing.append(f"the {cell.clear} clear and preset arcs")
    if missing:
        w(f"    /* Not in this file: {' and '.join(missing)}. */")
    if clear_arcs is not None:
        w(f"    /* {cell.clear} arcs: one for each level of {cell.clock} (when), each from the "
          "slower of D's two levels,")
        w("       with that run's transition. */")
    if checks is not None:
        w("    /* Checks: the least offset or width (50% to 50%) at which Q's delay is at most "
          f"{constraint.PUSHOUT:.0%}")
        w("       over its delay with the check met by a wide margin, and Q ends at its rail.")
        w("       Removal: the least offset at which Q, held cleared through the clock edge,")
        w(f"       moves by at most {constraint.GLITCH:.0%} of the swing. The clear pulse holds "
          f"with {cell.clock} low and with it high.")
        w(f"       Each value is searched to {constraint.RESOLUTION * 1e12:g} ps or "
          f"{constraint.RELATIVE:.2%} of the longer ramp, with {constraint.LOAD * 1e15:g} fF "
          "on every output.")
        w("       Each table has grid points added until a search at every cell's centre lies")
        w(f"       within {constraint.TARGET:.0%} of {constraint.BOUND_SHARE:.0%} or "
          f"{constraint.BOUND_S * 1e12:g} ps (whichever is larger) of its interpolation. */")
    if meta is not None:
        w("    /* Metastability model: tau and the window tw per data edge at the stated clock")
        w("       and data slews and load on Q, and the knee, the greatest offset from the balance")
        w("       point where the law was fitted, and the balance point dt_b = t(CLK) - t(D) at 50%")
        w("       (time in time_unit, load in capacitive_load_unit). The settling time is taken")
        w("       where the slave's storage node has resolved, 75% of the swing toward the new")
        w("       value, less that time with setup met. dt_b holds on the time grid of these")
        w("       runs: offsets from it are good to the balance search's floor, while its own")
        w("       value moves by femtoseconds with the solver's timestep, so it places the law")
        w("       for these decks and is no absolute setup time. */")
        for k, (attr, kind) in META.items():
            scale = tu if kind == "time" else cu
            w(f"    {attr} : {num(meta[k] / scale)};")
        for k, attr in BALANCE.items():
            w(f"    {attr} : {meta[k] / tu:.17g};")
    w(f"    /* Pin capacitance: charge over swing in the first {pincap.WINDOW * 1e9:g} ns of "
      "each edge, the greatest over")
    w("       the side states (every level of the other inputs and the held value, among them "
      "a clear")
    w("       of a held 1 and a clock edge that takes in a new value). */")
    w("    ff (IQ, IQN) {")
    for k in ("clear", "preset", "clocked_on", "next_state"):
        if k in cell.group:
            w(f"      {k} : \"{cell.group[k]}\";")
    w("    }")
    for pin in cell.inputs:
        c = caps[pin]
        w(f"    pin ({pin}) {{")
        w("      direction : input;")
        if pin == cell.clock:
            w("      clock : true;")
        if pin == cell.data:
            w("      nextstate_type : data;")
        w(f"      capacitance : {num(0.5 * (c['rise'] + c['fall']) / cu)};")
        w(f"      rise_capacitance : {num(c['rise'] / cu)};")
        w(f"      fall_capacitance : {num(c['fall'] / cu)};")
        for group in (checks or {}).get(pin, []):
            L.extend(group)
        w("    }")
    for pin in outputs:
        w(f"    pin ({pin}) {{")
        w("      direction : output;")
        w(f"      function : \"{'IQ' if pin == cell.q else 'IQN'}\";")
        w("      timing () {")
        w(f"        related_pin : \"{cell.clock}\";")
        w("        timing_type : rising_edge;")
        w("        timing_sense : non_unate;")
        for arc in ARCS:
            w(f"        {arc} ({TEMPLATE}) {{")
            if not on_template:
                w(f"          index_1 ({_list(i1)});")
                w(f"          index_2 ({_list(i2)});")
            rows = body[pin][arc]
            lines = [f"            {_list(r)}" for r in rows]
            w("          values ( \\")
            for j, line in enumerate(lines):
                w(line + (", \\" if j < len(lines) - 1 else " \\"))
            w("          );")
            w("        }")
        w("      }")
        if clear_arcs is not None:
            L.extend(clear_arcs[pin])
        w("    }")
    w("  }")
    w("}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path


CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
WIDTH_TEMPLATE = "mpw_CONSTRAINT_4x4"
# the checks of each timing group, in the order they are written
GROUPS = (("setup_rising", ("setup_rise", "setup_fall")),
          ("hold_rising", ("hold_rise", "hold_fall")),
          ("recovery_rising", ("recovery",)),
          ("removal_rising", ("removal",)),
          ("min_pulse_width", ("width_clock_high", "width_clock_low")),
          ("min_pulse_width", ("width_clear_low",)))


def _values(rows, pad: str) -> list[str]:
    lines = [f"{pad}  {_list(r)}" for r in rows]
    out = [f"{pad}values ( \\"]
    for j, line in enumerate(lines):
        out.append(line + (", \\" if j < len(lines) - 1 else " \\"))
    out.append(f"{pad});")
    return out


def _constraint_groups(cell: Cell, constraints: dict, tu: float) -> dict[str, list[list[str]]]:
    """The timing groups of each constrained pin, as lines; every check must be there once."""
    if set(constraints) != set(constraint.CHECKS):
        raise LibertyError(f"cell {cell.name}: constraints must be exactly "
                           f"{sorted(constraint.CHECKS)}, not {sorted(constraints)}")
    out: dict[str, list[list[str]]] = {}
    for timing_type, names in GROUPS:
        first = constraints[names[0]]
        pin = first.pin
        related = cell.clock if timing_type != "min_pulse_width" else pin
        lines = ["      timing () {", f"        related_pin : \"{related}\";",
                 f"        timing_type : {timing_type};"]
        for name in names:
            t = constraints[name]
            check = constraint.CHECKS[name]
            if (t.check, t.timing_type, t.table, t.pin) != (name, check.timing_type, check.table,
                                                              constraint.pin_of(cell, check)):
                raise LibertyError(f"cell {cell.name}: table {t.check} is not {name}")
            template = CONSTRAINT_TEMPLATE if check.related else WIDTH_TEMPLATE
            i1 = _check_index(f"{name} index_1", t.index_1)
            if check.related:
                i2 = _check_index(f"{name} index_2", t.index_2)
                rows = _table(pin, name, t.values, len(i1), len(i2), tu)
            else:
                if t.index_2 is not None:
                    raise LibertyError(f"cell {cell.name}: {name} has an index_2")
                rows = [[r[0] for r in _table(pin, name, t.values, len(i1), 1, tu)]]
            lines.append(f"        {t.table} ({template}) {{")
            lines.append(f"          index_1 ({_list([x / tu for x in i1])});")
            if check.related:
                lines.append(f"          index_2 ({_list([x / tu for x in i2])});")
            lines.extend(_values(rows, "          "))
            lines.append("        }")
        lines.append("      }")
        out.setdefault(pin, []).append(lines)
    return out


def _clear_arcs(cell: Cell, clears: list, tu: float, cu: float) -> dict[str, list[str]]:
    """The clear arcs of Q and the preset arcs of Q_N from the clear pin, as lines per output."""
    if not cell.clear:
        raise LibertyError(f"cell {cell.name} has no clear pin")
    if not clears:
        raise LibertyError(f"cell {cell.name}: no clear arc given")
    whens = [c.get("when") for c in clears]
    if len(set(whens)) != len(whens) or (None in whens and len(whens) > 1):
        raise LibertyError(f"cell {cell.name}: clear arcs with the conditions {whens}")
    out: dict[str, list[str]] = {}
    for clear in clears:
        for pin, lines in _clear_arc(cell, clear, tu, cu).items():
            out.setdefault(pin, []).extend(lines)
    return out


def _clear_arc(cell: Cell, clear: dict, tu: float, cu: float) -> dict[str, list[str]]:
    i1 = _check_index("clear index_1", clear["index_1"])
    i2 = _check_index("clear index_2", clear["index_2"])
    outputs = [p for p in (cell.q, cell.qn) if p]
    if set(clear["values"]) != set(outputs):
        raise LibertyError(f"cell {cell.name}: clear tables are for {sorted(clear['values'])}, "
                           f"the outputs are {outputs}")
    when = clear.get("when")
    if when is not None and when not in (cell.clock, f"!{cell.clock}"):
        raise LibertyError(f"cell {cell.name}: clear arc condition {when!r} is not "
                           f"{cell.clock} or !{cell.clock}")
    out = {}
    for pin in outputs:
        kinds = (("cell_fall", "fall_transition") if pin == cell.q
                 else ("cell_rise", "rise_transition"))
        arcs = clear["values"][pin]
        if set(arcs) != set(kinds):
            raise LibertyError(f"cell {cell.name} pin {pin}: clear tables must be exactly "
                               f"{list(kinds)}, not {sorted(arcs)}")
        lines = ["      timing () {", f"        related_pin : \"{cell.clear}\";",
                 f"        timing_sense : {'positive_unate' if pin == cell.q else 'negative_unate'};",
                 f"        timing_type : {'clear' if pin == cell.q else 'preset'};"]
        if when is not None:
            level = "0" if when.startswith("!") else "1"
            lines += [f"        when : \"{when}\";",
                      f"        sdf_cond : \"{cell.clock} == 1'b{level}\";"]
        for kind in kinds:
            rows = _table(pin, f"clear {kind}", arcs[kind], len(i1), len(i2), tu)
            lines.append(f"        {kind} ({TEMPLATE}) {{")
            lines.append(f"          index_1 ({_list([x / tu for x in i1])});")
            lines.append(f"          index_2 ({_list([x / cu for x in i2])});")
            lines.extend(_values(rows, "          "))
            lines.append("        }")
        lines.append("      }")
        out[pin] = lines
    return out


def _check_conditions(hdr: kit.LibertyHeader, corner: kit.Corner) -> None:
    """The shipped header's conditions must be the corner's, or its units and thresholds would
    be written over numbers from other conditions."""
    oc = hdr.operating_conditions
    for what, got, want in (("nom_voltage", hdr.attributes.get("nom_voltage"), corner.vdd),
                            ("nom_temperature", hdr.attributes.get("nom_temperature"), corner.temp),
                            ("operating voltage", oc.get("voltage"), corner.vdd),
                            ("operating temperature", oc.get("temperature"), corner.temp)):
        if got is None or abs(float(_bare(got)) - want) > 1e-9:
            raise LibertyError(f"shipped Liberty {hdr.name}: {what} {got}, corner {corner.name} "
                               f"has {want:g}")


def parse(path):
    """A Liberty file as liberty-parser's tree; a missing or unreadable file raises naming it."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file missing: {path}")
    try:
        return parse_liberty(path.read_text())
    except Exception as e:
        raise LibertyError(f"{path}: not readable as Liberty ({e})") from None


def _one_cell(path: Path):
    """A Liberty file written here: its tree, its one cell, its attributes and its time unit (s)."""
    lib = parse(path)
    found = lib.get_groups("cell")
    if len(found) != 1:
        raise LibertyError(f"{path}: {len(found)} cells; expected one")
    attrs = {a.name: a.value for a in lib.attributes}
    tu = kit.time_unit_s(attrs.get("time_unit", ""))
    if tu is None:
        raise LibertyError(f"{path}: unreadable time_unit {attrs.get('time_unit')!r}")
    return lib, found[0], attrs, tu


def read_metastability(path) -> dict:
    """The metastability attributes of the one cell in a Liberty file written here, as
    {name in META: value in s or F}. A missing file, cell or attribute raises naming it."""
    path = Path(path)
    lib, cell, attrs, tu = _one_cell(path)
    cap = attrs.get("capacitive_load_unit")
    cells_attrs = {a.name: a.value for a in cell.attributes}
    out = {}
    for key, (attr, kind) in META.items():
        if attr not in cells_attrs:
            raise LibertyError(f"{path}: cell {cell.args[0]} has no {attr}")
        scale = tu if kind == "time" else kit.cap_unit_f(cap)
        value = float(cells_attrs[attr]) * scale
        if not (math.isfinite(value) and value > 0):
            raise LibertyError(f"{path}: {attr} = {cells_attrs[attr]!r} is not a positive number")
        out[key] = value
    for key, attr in BALANCE.items():
        if attr not in cells_attrs:
            raise LibertyError(f"{path}: cell {cell.args[0]} has no {attr}")
        value = float(cells_attrs[attr]) * tu
        if not math.isfinite(value):
            raise LibertyError(f"{path}: {attr} = {cells_attrs[attr]!r} is not a number")
        out[key] = value
    return out


def _numbers(path, what: str, v) -> list[float]:
    text = ",".join(str(x) for x in v) if isinstance(v, (list, tuple)) else str(v)
    try:
        out = [float(x) for x in text.replace('"', "").replace("\\", "").split(",") if x.strip()]
    except ValueError:
        raise LibertyError(f"{path}: {what}: cannot read the numbers {text!r}") from None
    if not out or not all(math.isfinite(x) for x in out):
        raise LibertyError(f"{path}: {what}: no finite numbers in {text!r}")
    return out


def read_constraints(path) -> dict:
    """The check tables of the one cell in a Liberty file written here, as {check name in
    constraint.CHECKS: (index_1, index_2 or None, values)} in seconds, values[i][j] at
    (index_1[i], index_2[j]) and one column for min_pulse_width. Each table must carry its own
    index and appear once; anything missing, doubled or out of shape raises naming it."""
    path = Path(path)
    _, cell_group, _, tu = _one_cell(path)
    cell = cl.cell(str(cell_group.args[0]).strip('"'))
    pins = {str(p.args[0]).strip('"'): p for p in cell_group.get_groups("pin")}
    out = {}
    for name, check in constraint.CHECKS.items():
        pin = constraint.pin_of(cell, check)
        related = cell.clock if check.related else pin
        if pin not in pins:
            raise LibertyError(f"{path}: {cell.name} has no pin {pin}")
        groups = [g for t in pins[pin].get_groups("timing")
                  if str(t["timing_type"]).strip('"') == check.timing_type
                  and str(t["related_pin"]).strip('"') == related
                  for g in t.get_groups(check.table)]
        what = f"{cell.name} {pin} {check.timing_type} {check.table}"
        if len(groups) != 1:
            raise LibertyError(f"{path}: {what}: {len(groups)} tables; expected one")
        g = groups[0]
        if g["index_1"] is None or (g["index_2"] is None) == check.related:
            raise LibertyError(f"{path}: {what}: the table does not carry its own "
                               f"{'index_1 and index_2' if check.related else 'index_1 alone'}")
        i1 = [x * tu for x in _numbers(path, what, g["index_1"])]
        i2 = [x * tu for x in _numbers(path, what, g["index_2"])] if check.related else None
        rows = [[x * tu for x in _numbers(path, what, r)] for r in g["values"]]
        if check.related:
            if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
                raise LibertyError(f"{path}: {what}: values are not {len(i1)} x {len(i2)}")
        else:
            if len(rows) != 1 or len(rows[0]) != len(i1):
                raise LibertyError(f"{path}: {what}: values are not one row of {len(i1)}")
            rows = [[x] for x in rows[0]]
        out[name] = (i1, i2, rows)
    return out
