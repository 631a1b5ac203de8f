# Probe: which kernels picked by the CPU change a result's bits

A clean clone of 62fc9d5 ended SIGNOFF FAIL on another host of this kind, because the rebuilt
calculator model's tau and Tw differed from the committed ones in the 16th digit. The fit solved
its least squares with `np.linalg.lstsq`, and OpenBLAS chooses its kernels by the CPU. This
probe asks which of the functions that feed committed figures behave so, and the fix puts every
such figure through `settle_time.exact`.

Every figure below was printed by one command, run from the project's root on 2026-12-21 at
13:47 UTC on this machine (AMD EPYC with AVX2 and FMA, no AVX-512, numpy 2.4.6, glibc 2.41),
with the product code of commit 4894b1b and the probe as committed with this report:

    .venv/bin/python probes/host_bits.py

## What was run

The probe runs itself in a subprocess under four settings and compares each function's results,
as bit patterns, with those of the default. The settings are OpenBLAS held to its Prescott kernel
(`OPENBLAS_CORETYPE=Prescott`), numpy with the SIMD target it dispatches to on this host turned
off (`NPY_DISABLE_CPU_FEATURES=X86_V3`), and glibc with its AVX2 and FMA variants turned off
(`GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA,-FMA4,-AVX`). The inputs come from fixed seeds. The
fit's lattice is 10^(i/5) for i from -120 to -41, which covers the offsets of every session.

## Results

Inputs whose result differs from the default's:

| function | inputs | Prescott | numpy X86_V3 off | glibc AVX2, FMA off |
|---|---|---|---|---|
| `math.log` (glibc) | 300,000 | 0 | 0 | 4 |
| `math.exp` (glibc) | 300,000 | 0 | 0 | 48 |
| `10.0 ** y` (glibc pow) | 300,000 | 0 | 0 | 208 |
| `10.0 ** (i / 5)` on the lattice | 80 | 0 | 0 | 0 |
| `np.sum` | 200 | 0 | 0 | 0 |
| `np.log` | 350 | 0 | 0 | 0 |
| `np.dot` (BLAS) | 200 | 129 | 0 | 0 |
| `np.linalg.lstsq` (LAPACK) | 400 | 184 | 0 | 0 |
| `exact.ln` | 20,000 | 0 | 0 | 0 |
| `exact.pow10` on the lattice | 80 | 0 | 0 | 0 |

- BLAS and LAPACK change under Prescott, as the failing host showed.
- glibc's `log`, `exp` and `pow` change in rare inputs when their FMA variants are off. Every host
  of this kind has FMA, so this has not been seen between two hosts. It is a kernel picked by the
  CPU all the same.
- `np.sum` and `np.log` kept their bits under every setting. No host with AVX-512, where numpy
  dispatches to other loops, was available, so that case was not tried.
- `exact.pow10` differs from glibc's `pow` on the lattice at i = -119, -104 and -92, by an ulp.
  So the lattice moved at those three points when the fit took `exact.pow10`. Of the committed
  figures only the made-up law case (`tests/cases/law_tau64.9ps.json`, at 3.98e-19 s) changed
  by it. The runs' offsets are dt_b + delta, and those sums kept their bits.

## The fix and its test

`settle_time.exact` computes logarithms and exponentials in mpmath at 53 bits, which works on
integers alone, sums with `math.fsum`, and the least-squares line in closed form about the
means over those sums. The fit, the first tau that sets a session's tstop and the pin
capacitance's integral use it. So does the divergence fit, for its logarithms, line and
residual, because the recorded rise case (`tests/cases/dfrbp_1_tt_rise.json`) carries its tau.
The generator of the made-up law case takes its logarithms from it too.

`tests/test_host_bits.py` rebuilds the tt Liberty and calculator model from a recorded case
under the default and the three settings above, and requires the same bytes from all four. It
also checks that each setting took effect (a changed least-squares result, the features that
numpy reports, the loader's CPU features). With the fit of 62fc9d5 in its place, the test failed
(13:58 UTC): under Prescott the model's data-rising tau was 6.452609285318075e-11 against
6.452609285318078e-11 by default. These are the two values that the failing host gave. The
Liberty, which writes tau to 8 digits, did not differ, and under the other two settings
nothing differed.

With the fix, the regenerated models moved only in the fit's tau and Tw, in their last one or
two digits (tt data rising: tau 6.452609285318078e-11 became 6.452609285318072e-11). Every
figure that came from ngspice kept its bits.
