"""The operator mutants that survived the reviews' mutation scores, each applied to a copy of the
tree and run against the whole test suite:

    PDK_ROOT=... .venv/bin/python probes/review_mutants.py [--jobs N] [-- PYTEST ARGS]

Prints one line a mutant, killed (with the first test that failed) or survived, and exits 1
when one survives that is not listed as equivalent. The keys are the
reviews' (module and line at commit 62fc9d5, at a184801 for the fourth review's and at 368f77b
for the fifth's, with a suffix where one line holds more than one); each mutation is found by
its text, which must occur exactly once."""
import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# key, file now, text, mutated text
MUTANTS = [
    ("mtbf:95", "src/settle_time/logdomain.py",
     "x * (-1 / 24 + x / 120)", "x / (-1 / 24 + x / 120)"),
    ("calc:333", "src/settle_time/calc.py", "if c.load <= 0:", "if c.load < 0:"),
    ("calc:433", "src/settle_time/calc.py", "fit.grid(knee * 1.05, top)", "fit.grid(knee / 1.05, top)"),
    ("divergence:110", "src/settle_time/divergence.py", "t0 - s.t_clk, t1 - s.t_clk",
     "t0 + s.t_clk, t1 - s.t_clk"),
    ("law:104", "src/settle_time/law.py", "ln_delta > self.ln_dt(self.t_f)",
     "ln_delta >= self.ln_dt(self.t_f)"),  # equivalent, see EQUIVALENT
    ("calc:258", "src/settle_time/calc.py", "if br.floor > resolution:", "if br.floor >= resolution:"),
    ("fit:86", "src/settle_time/fit.py", "range needs at least {MIN_FIT_POINTS + 1}",
     "range needs at least {MIN_FIT_POINTS - 1}"),
    ("mtbf:160", "src/settle_time/mtbf.py", "{s.knee * 1e15:.6g} fs", "{s.knee / 1e15:.6g} fs"),
    # the fourth review's
    ("calc:16", "src/settle_time/calc.py", "PUSH_TOP = 10 ** -9.4", "PUSH_TOP = 10 ** 9.4"),
    ("nldm:457", "src/settle_time/nldm.py", "centres = [((idx1[i] + idx1[i + 1]) / 2,",
     "centres = [((idx1[i] - idx1[i + 1]) / 2,"),
    ("nldm:88", "src/settle_time/nldm.py", "(e[0] + P / 4, 0.0)", "(e[0] - P / 4, 0.0)"),
    ("constraint:198", "src/settle_time/constraint.py", "tstop = t1 + ref + ramp_con / 2 + SETTLE",
     "tstop = t1 + ref - ramp_con / 2 + SETTLE"),
    ("pathbench:122", "src/settle_time/pathbench.py", "max(2e-12, min(20e-12, self.rc / 10))",
     "min(2e-12, min(20e-12, self.rc / 10))"),
    ("mtbf:204", "src/settle_time/mtbf.py", "digits += int(x_guess / LN10) + 1",
     "digits += int(x_guess / LN10) - 1"),  # changes no figure, see EQUIVALENT
    ("constraint:277", "src/settle_time/constraint.py", "if not m_hi > 0:", "if not m_hi >= 0:"),
    ("constraint:229", "src/settle_time/constraint.py", "t[-1] < st.tstop * (1 - 1e-9)",
     "t[-1] <= st.tstop * (1 - 1e-9)"),
    ("law:211", "src/settle_time/law.py", "if tau_pct > AGREE_PCT or", "if tau_pct >= AGREE_PCT or"),
    ("calc:78", "src/settle_time/calc.py", "if abs(p) > allowance:", "if abs(p) >= allowance:"),
    ("calc:118", "src/settle_time/calc.py", "{i2[0] * 1e15:.4g} to {i2[-1] * 1e15:.4g} fF",
     "{i2[0] * 1e15:.4g} to {i2[-1] / 1e15:.4g} fF"),
    # the fifth review's
    ("calc:67", "src/settle_time/calc.py", "any(b <= a for a, b in zip(d, d[1:]))",
     "any(b < a for a, b in zip(d, d[1:]))"),
    ("fit:89", "src/settle_time/fit.py", "any(not b > a for a, b in zip(d, d[1:]))",
     "any(not b >= a for a, b in zip(d, d[1:]))"),
    ("law:211:tw", "src/settle_time/law.py", "or tw_pct > AGREE_PCT:", "or tw_pct >= AGREE_PCT:"),
    ("pulse:328", "src/settle_time/pulse.py", "p.delta >= switch * (1 - 1e-9)]",
     "p.delta >= switch * (1 + 1e-9)]"),
    ("nldm:356", "src/settle_time/nldm.py", "if t_in > s.asserted + p.ramp:",
     "if t_in >= s.asserted + p.ramp:"),
    ("curve:67:ln_delta", "src/settle_time/curve.py", "{ln_delta[k + 1]!r} at",
     "{ln_delta[k - 1]!r} at"),
    ("curve:67:ts", "src/settle_time/curve.py", '{ts[k + 1]!r} s")', '{ts[k - 1]!r} s")'),
    ("flow:134:a", "src/settle_time/flow.py", 'lib_path = out_root / corner.name / f"{cell.name}.lib"',
     'lib_path = out_root * corner.name / f"{cell.name}.lib"'),
    ("flow:134:b", "src/settle_time/flow.py", 'lib_path = out_root / corner.name / f"{cell.name}.lib"',
     'lib_path = out_root / corner.name * f"{cell.name}.lib"'),
    ("flow:139:a", "src/settle_time/flow.py", 'folder / "method" / conditions(cfg) / e, r.dt_b',
     'folder * "method" / conditions(cfg) / e, r.dt_b'),
    ("flow:139:b", "src/settle_time/flow.py", 'folder / "method" / conditions(cfg) / e, r.dt_b',
     'folder / "method" * conditions(cfg) / e, r.dt_b'),
    ("flow:139:c", "src/settle_time/flow.py", 'folder / "method" / conditions(cfg) / e, r.dt_b',
     'folder / "method" / conditions(cfg) * e, r.dt_b'),
    ("pulse:230", "src/settle_time/pulse.py", "knob.balance + sgn * knob.sign * m",
     "knob.balance + sgn / knob.sign * m"),  # changes no figure, see EQUIVALENT
]

# Mutants that no test can kill, with the reason the two sides agree.
EQUIVALENT = {
    "law:104": "both segments give T_f at dt(T_f), the law being continuous there "
               "(tests/test_law.py::test_settling_at_the_meeting_point_is_the_same_from_either_segment)",
    "mtbf:204": "two working digits fewer leave about 18 past the cancellation, and eps agrees with "
                "its closed form within 1e-14 either way "
                "(tests/test_mtbf.py::test_taylor_sum_past_x_1_against_its_closed_form); listed "
                "on signoff/pending as plan:mutant:mtbf:204",
    "pulse:230": "a knob's sign is +1 or -1 (pulse.find_balance), and x * 1 and x / 1, x * -1 "
                 "and x / -1 are the same float, so every calibration run's amplitude is the "
                 "same bit for bit; listed on signoff/pending as plan:mutant:pulse:230",
}


def tree_files() -> list[str]:
    out = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT,
                         capture_output=True, text=True, check=True).stdout
    return [f for f in out.splitlines() if (ROOT / f).is_file()]


def run_one(mutant, files, pytest_args) -> tuple[str, bool, str]:
    key, rel, text, mutated = mutant
    with tempfile.TemporaryDirectory(prefix="mutant_") as tmp:
        for f in files:
            dest = Path(tmp) / f
            dest.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / f, dest)
        target = Path(tmp) / rel
        source = target.read_text()
        if source.count(text) != 1:
            raise SystemExit(f"{key}: {text!r} occurs {source.count(text)} times in {rel}")
        target.write_text(source.replace(text, mutated))
        env = dict(os.environ, PYTHONPATH=str(Path(tmp) / "src"))
        run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider",
                              *pytest_args], cwd=tmp, env=env, capture_output=True, text=True,
                             timeout=1800)
        lines = run.stdout.strip().splitlines()
        last = lines[-1] if lines else run.stderr[-300:]
        if run.returncode not in (0, 1):
            raise SystemExit(f"{key}: pytest could not run ({run.returncode}): {last}")
        failed = [x.split(" - ")[0].removeprefix("FAILED ") for x in lines if x.startswith("FAILED ")]
        return key, run.returncode == 1, failed[0] if failed else last


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("pytest_args", nargs="*")
    args = ap.parse_args()
    files = tree_files()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda m: run_one(m, files, args.pytest_args), MUTANTS))
    missed = []
    for key, killed, last in results:
        if killed:
            print(f"{key}: killed ({last})")
        elif key in EQUIVALENT:
            print(f"{key}: survived, equivalent: {EQUIVALENT[key]}")
        else:
            print(f"{key}: survived ({last})")
            missed.append(key)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
