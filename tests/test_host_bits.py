"""The tt Liberty and model rebuilt from a recorded case under other CPU kernels (DR24)."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from rebuild_case import dispatched_features

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "dfrbp_1_tt_model.json"
SCRIPT = ROOT / "tests" / "rebuild_case.py"
LOADER = Path("/lib64/ld-linux-x86-64.so.2")
GLIBC_OFF = "glibc.cpu.hwcaps=-AVX2,-FMA,-FMA4,-AVX"


def rebuild(out: Path, extra: dict, case: Path = CASE) -> dict:
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), **extra)
    run = subprocess.run([sys.executable, str(SCRIPT), str(case), str(out)], env=env,
                         capture_output=True, text=True, timeout=300)
    if run.returncode != 0:
        raise AssertionError(f"rebuild under {extra} failed:\n{run.stderr[-2000:]}")
    return json.loads(run.stdout.strip().splitlines()[-1])


def loader_features(extra: dict) -> list[str]:
    if not LOADER.is_file():
        raise FileNotFoundError(f"the dynamic loader {LOADER} is missing")
    run = subprocess.run([str(LOADER), "--list-diagnostics"], env=dict(os.environ, **extra),
                         capture_output=True, text=True, timeout=60, check=True)
    lines = [x for x in run.stdout.splitlines()
             if x.startswith(("x86.cpu_features.features", "dl_hwcaps_subdirs_active"))]
    if not lines:
        raise AssertionError("ld.so --list-diagnostics printed no CPU features")
    return lines


def test_liberty_and_model_have_the_same_bytes_under_every_kernel(tmp_path):
    """Default, OpenBLAS held to Prescott, numpy without its dispatched SIMD targets and glibc
    without its FMA and AVX2 variants must write the same bytes. Each setting must be seen to
    take effect, or the comparison proves nothing."""
    if not CASE.is_file():
        raise FileNotFoundError(f"committed case missing: {CASE}")
    simd = dispatched_features()
    if not simd:
        raise AssertionError("numpy dispatches to no SIMD target on this host, so turning them "
                             "off tests nothing")
    settings = {"default": {}, "openblas_prescott": {"OPENBLAS_CORETYPE": "Prescott"},
                "numpy_no_simd": {"NPY_DISABLE_CPU_FEATURES": " ".join(simd)},
                "glibc_no_fma": {"GLIBC_TUNABLES": GLIBC_OFF}}
    got = {name: rebuild(tmp_path / name, extra) for name, extra in settings.items()}

    # each setting took effect
    assert got["openblas_prescott"]["lapack"] != got["default"]["lapack"], \
        "OPENBLAS_CORETYPE=Prescott left numpy's least squares unchanged"
    still_on = set(simd) & set(got["numpy_no_simd"]["numpy_features"])
    assert not still_on, f"NPY_DISABLE_CPU_FEATURES left {sorted(still_on)} on"
    assert loader_features({"GLIBC_TUNABLES": GLIBC_OFF}) != loader_features({}), \
        "GLIBC_TUNABLES changed none of the loader's CPU features"

    # and none changed a byte
    files = {name: g["files"] for name, g in got.items()}
    assert set(files["default"]) == {"sg13g2_dfrbp_1.lib", "sg13g2_dfrbp_1.calc.json"}
    for name, f in files.items():
        assert f == files["default"], f"{name} wrote other bytes than the default"
    for name in settings:
        assert (tmp_path / name / "tt" / "sg13g2_dfrbp_1.calc.json").read_bytes() == \
            (tmp_path / "default" / "tt" / "sg13g2_dfrbp_1.calc.json").read_bytes()


def test_a_missing_case_fails(tmp_path):
    with pytest.raises(AssertionError, match="failed"):
        rebuild(tmp_path / "out", {}, case=tmp_path / "nocase.json")


def test_a_case_without_its_fit_runs_fails(tmp_path):
    case = json.loads(CASE.read_text())
    del case["edges"]["fall"]["fit_runs"]
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps(case))
    with pytest.raises(AssertionError, match="fit_runs"):
        rebuild(tmp_path / "out", {}, case=garbled)
