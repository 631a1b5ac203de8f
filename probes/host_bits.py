"""Which kernels picked by the CPU change the bits of a result (reports/host_bits.md):

    .venv/bin/python probes/host_bits.py

Runs itself in subprocesses under the default, OPENBLAS_CORETYPE=Prescott, numpy with its
dispatched SIMD targets off and glibc with its FMA and AVX2 variants off, and counts, for each
function, the inputs (fixed seeds) whose result differs from the default's."""
import json
import math
import os
import random
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "tests"))

from rebuild_case import dispatched_features as dispatched  # noqa: E402

N = 300_000


def results() -> dict:
    rnd = random.Random(1)
    xs = [math.ldexp(rnd.random() + 0.5, rnd.randint(-80, 10)) for _ in range(N)]
    rnd = random.Random(2)
    ys = [rnd.uniform(-110, -40) for _ in range(N)]
    rng = np.random.default_rng(5)
    arrays = [rng.standard_normal(n) * 1e-15 for n in (7, 100, 1001, 12345) for _ in range(50)]
    problems = [(rng.standard_normal((25, 2)), rng.standard_normal(25)) for _ in range(200)]

    from settle_time import exact

    out = {
        "math.log": [math.log(x).hex() for x in xs],
        "math.exp": [math.exp(-x * 37.0).hex() for x in xs],
        "pow 10**y": [(10.0 ** y).hex() for y in ys],
        "pow lattice 10**(i/5)": [(10.0 ** (i / 5)).hex() for i in range(-120, -40)],
        "exact.ln": [exact.ln(x).hex() for x in xs[:20_000]],
        "exact.pow10 lattice": [exact.pow10(i / 5).hex() for i in range(-120, -40)],
        "np.sum": [float(np.sum(a)).hex() for a in arrays],
        "np.log": [float(v).hex() for a in arrays[:50] for v in np.log(np.abs(a) + 1e-300)],
        "np.dot": [float(np.dot(a, a)).hex() for a in arrays],
        "np.linalg.lstsq": [float(v).hex() for a, y in problems
                            for v in np.linalg.lstsq(a, y, rcond=None)[0]],
    }
    return out


def main() -> int:
    if len(sys.argv) > 1 and sys.argv[1] == "--child":
        json.dump(results(), sys.stdout)
        return 0
    settings = {"OPENBLAS_CORETYPE=Prescott": {"OPENBLAS_CORETYPE": "Prescott"},
                f"NPY_DISABLE_CPU_FEATURES={' '.join(dispatched())}":
                    {"NPY_DISABLE_CPU_FEATURES": " ".join(dispatched())},
                "GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA,-FMA4,-AVX":
                    {"GLIBC_TUNABLES": "glibc.cpu.hwcaps=-AVX2,-FMA,-FMA4,-AVX"}}

    def child(extra):
        run = subprocess.run([sys.executable, __file__, "--child"], env=dict(os.environ, **extra),
                             capture_output=True, text=True, check=True)
        return json.loads(run.stdout)

    base = child({})
    print(f"numpy {np.__version__}; {os.uname().machine}")
    for name, extra in settings.items():
        got = child(extra)
        print(f"-- {name}")
        for k, v in base.items():
            print(f"{k}: {sum(a != b for a, b in zip(v, got[k]))} of {len(v)} differ")
    lattice = [i for i, (a, b) in enumerate(zip(base["pow lattice 10**(i/5)"],
                                                base["exact.pow10 lattice"])) if a != b]
    print(f"-- exact.pow10 against glibc on the lattice: differs at i = {[i - 120 for i in lattice]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
