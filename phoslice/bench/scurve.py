# ==============================================================================
# scurve.py
# Probit fit of the comparator's decisions under the noise source
# ==============================================================================
from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize, stats

from phoslice.bench import trnoise

LINE    = re.compile(r"^scurve level (\S+) high (\S+) of (\S+)\s*$")
RMS     = re.compile(r"^trnoise_rms_mv\s*=\s*(\S+)\s*$")
LEAST   = 200          # decisions


class ScurveError(ValueError):
    pass


def read_log(text: str) -> tuple[list[tuple[float, int, int]], float]:
    """(level mV, decisions high, decisions) of each level, and the source's rms."""
    points, rms = [], None
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                level, high, count = float(match[1]), int(float(match[2])), int(float(match[3]))
            except ValueError:
                raise ScurveError(f"unreadable line: {line.strip()}") from None
            if not 0 <= high <= count or count < 1:
                raise ScurveError(f"impossible count: {line.strip()}")
            points.append((level, high, count))
        match = RMS.match(line.strip())
        if match:
            rms = float(match[1])
    if sum(count for _, _, count in points) < LEAST:
        raise ScurveError(f"fewer than {LEAST} decisions in the log")
    if rms is None or not math.isfinite(rms):
        raise ScurveError("no trnoise_rms_mv in the log")
    return points, rms


def fit(points) -> tuple[float, float]:
    """Mean and sigma in mV of a cumulative normal, by maximum likelihood."""
    level = np.array([p[0] for p in points])
    high = np.array([p[1] for p in points])
    count = np.array([p[2] for p in points])
    if high.sum() == 0 or high.sum() == count.sum():
        raise ScurveError("every decision went one way: no transition to fit")

    def cost(x):
        mean, log_sigma = x
        p = stats.norm.cdf((level - mean) / math.exp(log_sigma))
        p = np.clip(p, 1e-12, 1 - 1e-12)
        return -(high * np.log(p) + (count - high) * np.log(1 - p)).sum()

    start = [float(np.interp(0.5, high / count, level)) if np.all(np.diff(high / count) >= 0)
             else float(level.mean()), math.log(max(np.ptp(level) / 4, 1e-3))]
    # Nelder-Mead's own first simplex moves a zero coordinate by 0.00025 only, so a fit
    # that starts at a mean of 0 mV stays there; the simplex spans the levels instead.
    span = max(float(np.ptp(level)), 1e-3)
    simplex = [start, [start[0] + span / 8, start[1]], [start[0], start[1] + 0.3]]
    result = optimize.minimize(cost, start, method="Nelder-Mead",
                               options={"xatol": 1e-7, "fatol": 1e-10, "maxiter": 4000,
                                        "initial_simplex": simplex})
    if not result.success:
        raise ScurveError(f"fit did not converge: {result.message}")
    return float(result.x[0]), float(math.exp(result.x[1]))


def main(argv=None) -> int:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        points, rms = read_log((folder / "run.log").read_text())
        mean, sigma = fit(points)
        vn = trnoise.read_table()[corner]
    except (OSError, ScurveError, trnoise.NoiseTableError, KeyError) as error:
        print(f"scurve: {error}", file=sys.stderr)
        return 1
    print(f"scurve_decisions = {sum(p[2] for p in points)}")
    print(f"scurve_mean_mv = {mean:.5f}")
    print(f"scurve_sigma_mv = {sigma:.5f}")
    print(f"scurve_ratio = {sigma / vn:.4f}")
    print(f"trnoise_ratio = {rms / vn:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
