from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from shrike.extract import ExtractError, finite, read_wrdata

__all__ = ["read_trace", "harmonics", "thd_db", "main"]

# fewer than this many trace samples a period of the highest harmonic cannot be resampled
SAMPLES_PER_HARMONIC = 8


def _resolve(path: str | os.PathLike) -> Path:
    p = Path(path)
    base = os.environ.get("SIGNOFF_DIR")
    if base and not p.is_absolute():
        p = Path(base) / p
    return p


def read_trace(path: str | os.PathLike) -> tuple[np.ndarray, np.ndarray]:
    """Time (s) and V(OUT) (V) from `wrdata FILE v(out)` after a transient (2 columns)."""
    data = read_wrdata(path)
    if data.shape[1] != 2:
        raise ExtractError(
            f"{path}: {data.shape[1]} column(s); expected 2, time and V(OUT) "
            "(wrdata FILE v(out) with wr_singlescale)")
    return data[:, 0], data[:, 1]


def harmonics(t, v, f0: float, count: int = 10, periods: int | None = None,
              lead: float = 0.01, points: int = 4096) -> np.ndarray:
    """Complex amplitudes of harmonics 0 .. count of a periodic trace at f0 (Hz).

    The trace must span a whole number of periods, plus a lead-in of under lead periods before
    them, since ngspice writes its first point at the first time step after tstart. The last
    whole periods are resampled linearly onto points samples a period and correlated with
    exp(-j k 2 pi f0 t), t being absolute time, so that the phases of two runs compare. Element
    k is the peak amplitude of harmonic k (element 0 the mean)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (math.isfinite(f0) and f0 > 0):
        raise ExtractError(f"f0 must be a positive frequency, not {f0!r}")
    if count < 2:
        raise ExtractError(f"{count} harmonic(s): THD needs at least the 2nd")
    if points < 4 * count:
        raise ExtractError(f"{points} points a period cannot resolve {count} harmonics")
    if t.ndim != 1 or t.shape != v.shape:
        raise ExtractError(f"time and V(OUT) differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise ExtractError(f"missing trace: {t.size} sample(s) of V(OUT)")
    for name, x in (("time", t), ("V(OUT)", v)):
        bad = ~np.isfinite(x)
        if np.any(bad):
            i = int(np.argmax(bad))
            raise ExtractError(f"non-finite value in {name} at sample {i}: {x[i]!r}")
    steps = np.diff(t)
    if np.any(steps <= 0):
        i = int(np.argmax(steps <= 0))
        raise ExtractError(f"time does not increase after sample {i} ({t[i]!r} s)")

    period = 1.0 / f0
    span = (t[-1] - t[0]) / period
    whole = int(math.floor(span + 1e-9))
    if whole < 1:
        raise ExtractError(
            f"too short: the trace spans {span:.4g} period(s) of {f0:.6g} Hz; at least one "
            "whole period is needed")
    if span - whole > lead:
        raise ExtractError(
            f"not a whole number of periods: the trace spans {span:.6g} periods of "
            f"{f0:.6g} Hz, {span - whole:.4g} period more than {whole} and "
            f"{whole + 1 - span:.4g} period less than {whole + 1}; a lead-in of at most "
            f"{lead:.4g} period may precede the whole periods")
    if periods is not None and whole != periods:
        raise ExtractError(
            f"the trace spans {whole} whole period(s) of {f0:.6g} Hz, not the {periods} "
            "expected")
    coarsest = float(np.max(steps))
    if coarsest > period / (SAMPLES_PER_HARMONIC * count):
        raise ExtractError(
            f"too coarse: a time step of {coarsest * 1e9:.4g} ns is more than 1/"
            f"{SAMPLES_PER_HARMONIC} of a period of harmonic {count} "
            f"({period / count * 1e9:.4g} ns)")

    # resample
    n = whole * points
    start = t[-1] - whole * period
    grid = start + period * np.arange(n) / points
    u = np.interp(grid, t, v)
    if np.ptp(u) < 1e-9:
        raise ExtractError(f"flat trace: V(OUT) stays at {u[0]:.6g} V over the window")

    # correlate over whole periods
    k = np.arange(count + 1)
    phase = 2.0 * math.pi * f0 * np.outer(k, grid)
    c = (np.cos(phase) - 1j * np.sin(phase)) @ u * (2.0 / n)
    c[0] /= 2.0
    return c


def thd_db(c: np.ndarray) -> float:
    """20 log10 of the rms of harmonics 2 .. N over the fundamental, from harmonics()."""
    fundamental = abs(c[1])
    if not fundamental > 0:
        raise ExtractError("no fundamental: its amplitude is 0 V")
    return 20.0 * math.log10(math.sqrt(np.sum(np.abs(c[2:]) ** 2)) / fundamental)


def _db(x: float) -> float:
    return 20.0 * math.log10(x) if x > 0 else -math.inf


def _figures(args: argparse.Namespace) -> list[tuple[str, float]]:
    def one(path: str) -> np.ndarray:
        t, v = read_trace(_resolve(path))
        c = harmonics(t, v, args.f0, count=args.harmonics, periods=args.periods,
                      lead=args.lead, points=args.points)
        amplitude = abs(c[1])
        if args.amplitude and abs(amplitude - args.amplitude) > 0.1 * args.amplitude:
            raise ExtractError(
                f"{path}: the fundamental at OUT is {amplitude * 1e3:.4g} mV peak against an "
                f"expected {args.amplitude * 1e3:.4g} mV (more than 10 % off)")
        return c

    c = one(args.file)
    fundamental = abs(c[1])
    thd = thd_db(c)
    figures = [("thd_db", thd), ("fundamental_v", fundamental),
               ("h2_dbc", _db(abs(c[2]) / fundamental)),
               ("h3_dbc", _db(abs(c[3]) / fundamental))]
    if args.rerun:
        # same run at a finer accuracy; error is the move of the harmonics' phasors
        fine = one(args.rerun)
        thd_fine = thd_db(fine)
        moved = math.sqrt(np.sum(np.abs(c[2:] - fine[2:]) ** 2)) / abs(fine[1])
        if moved == 0:
            raise ExtractError(
                f"{args.rerun} gives exactly the harmonics of {args.file}: it is no second run")
        figures += [("thd_rerun_db", thd_fine),
                    ("thd_rerun_delta_db", abs(thd - thd_fine)),
                    ("thd_rerun_error_db", _db(moved))]
    return figures


def _parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="python3 -m shrike.distortion",
                                 description="harmonic distortion of a periodic V(OUT) trace")
    ap.add_argument("file", help="wrdata file: time, V(OUT), whole periods")
    ap.add_argument("--f0", type=float, required=True, help="fundamental, Hz")
    ap.add_argument("--harmonics", type=int, default=10, help="highest harmonic in the THD")
    ap.add_argument("--periods", type=int, default=None,
                    help="whole periods that the trace must span")
    ap.add_argument("--lead", type=float, default=0.01,
                    help="longest lead-in before the whole periods, in periods")
    ap.add_argument("--points", type=int, default=4096, help="resampling points a period")
    ap.add_argument("--amplitude", type=float, default=0.0,
                    help="expected peak amplitude of the fundamental, V; 10 %% off is an error")
    ap.add_argument("--rerun", default="",
                    help="wrdata file of the same run at a finer accuracy; adds thd_rerun_db, "
                         "thd_rerun_delta_db and thd_rerun_error_db")
    return ap


def main(argv: list[str] | None = None) -> int:
    args = _parser().parse_args(argv)
    try:
        figures = finite(_figures(args))
    except ExtractError as exc:
        print(f"shrike.distortion: {exc}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
