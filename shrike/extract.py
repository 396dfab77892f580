from __future__ import annotations

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

__all__ = [
    "ExtractError",
    "read_wrdata",
    "read_loop",
    "read_step",
    "loop_margins",
    "fit_loop",
    "settling_time",
    "main",
]


class ExtractError(Exception):
    """A figure cannot be extracted from the trace; the message says why."""


def _resolve(path: str | os.PathLike) -> Path:
    """FILE relative to $SIGNOFF_DIR when set, else to the current folder."""
    p = Path(path)
    base = os.environ.get("SIGNOFF_DIR")
    if base and not p.is_absolute():
        p = Path(base) / p
    return p


def _is_number(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path: str | os.PathLike) -> np.ndarray:
    """One ngspice wrdata file as a 2-D float array, a row a sample; one sweep only."""
    p = Path(path)
    if not p.is_file():
        raise ExtractError(f"{p}: no such file (the deck's wrdata did not write it)")
    rows: list[list[float]] = []
    blank_after_data = False
    with p.open() as fh:
        for number, line in enumerate(fh, start=1):
            tokens = line.split()
            if not tokens:
                if rows:
                    blank_after_data = True
                continue
            if number == 1 and not any(_is_number(tok) for tok in tokens):
                continue  # the names line of `set wr_vecnames`
            if blank_after_data:
                raise ExtractError(
                    f"{p}:{number}: a second sweep follows a blank line; one sweep a file")
            try:
                values = [float(tok) for tok in tokens]
            except ValueError:
                raise ExtractError(f"{p}:{number}: unparsed line {line.strip()!r}") from None
            if rows and len(values) != len(rows[0]):
                raise ExtractError(
                    f"{p}:{number}: {len(values)} columns where the first row has "
                    f"{len(rows[0])}")
            rows.append(values)
    if not rows:
        raise ExtractError(f"{p}: empty trace (no data row)")
    return np.array(rows, dtype=float)


def read_loop(path: str | os.PathLike) -> tuple[np.ndarray, np.ndarray]:
    """Frequency (Hz) and complex loop gain from `wrdata FILE tloop` (3 columns) or
    `wrdata FILE re(tloop) im(tloop)` (4 columns)."""
    data = read_wrdata(path)
    ncol = data.shape[1]
    if ncol == 3:
        f, re_t, im_t = data[:, 0], data[:, 1], data[:, 2]
    elif ncol == 4:
        f, re_t, f2, im_t = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
        both = np.isfinite(f) & np.isfinite(f2)
        if not np.array_equal(f[both], f2[both]):
            raise ExtractError(
                f"{path}: the two frequency columns differ; expected "
                "`wrdata FILE re(tloop) im(tloop)` from one AC sweep")
    else:
        raise ExtractError(
            f"{path}: missing trace: {ncol} column(s); expected 3 (wrdata FILE tloop) or "
            "4 (wrdata FILE re(tloop) im(tloop))")
    return f, re_t + 1j * im_t


def read_step(path: str | os.PathLike) -> tuple[np.ndarray, np.ndarray]:
    """Time (s) and V(OUT) (V) from `wrdata FILE v(out)` after a transient (2 columns)."""
    data = read_wrdata(path)
    if data.shape[1] != 2:
        raise ExtractError(
            f"{path}: missing trace: {data.shape[1]} column(s); expected 2, time and V(OUT) "
            "(wrdata FILE v(out))")
    return data[:, 0], data[:, 1]


def _check_finite(name: str, x: np.ndarray, scale: np.ndarray, scale_name: str) -> None:
    bad = ~np.isfinite(x)
    if np.any(bad):
        i = int(np.argmax(bad))
        raise ExtractError(
            f"non-finite value in {name}: {x[i]!r} at sample {i} ({scale_name} {scale[i]!r})")


def _loop_arrays(f, T) -> tuple[np.ndarray, np.ndarray]:
    f = np.asarray(f, dtype=float)
    T = np.asarray(T, dtype=complex)
    if f.ndim != 1 or T.ndim != 1 or f.shape != T.shape:
        raise ExtractError(f"frequency and loop gain differ in shape: {f.shape} and {T.shape}")
    if f.size == 0:
        raise ExtractError("missing trace: no loop-gain sample")
    if f.size < 2:
        raise ExtractError("missing trace: one loop-gain sample; a sweep is needed")
    _check_finite("frequency", f, np.arange(f.size), "index")
    _check_finite("loop gain", T, f, "f")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ExtractError("frequency is not positive and strictly increasing")
    return f, T


def _crossing(f, T) -> tuple[float, float]:
    """The single |T| = 1 crossing: (frequency in Hz, unwrapped phase there in degrees)."""
    mag = np.abs(T)
    if np.all(T == T[0]):
        raise ExtractError(f"flat trace: the loop gain is constant ({T[0]:.6g})")
    if not mag[0] > 1:
        raise ExtractError(
            f"flat trace: |T| = {mag[0]:.4g} at the lowest frequency ({f[0]:.4g} Hz), not "
            "above 1: no loop gain to cross unity")
    phase0 = math.degrees(math.atan2(T[0].imag, T[0].real))
    if T[0].real <= 0:
        raise ExtractError(
            f"reversed sign: the phase of T at the lowest frequency ({f[0]:.4g} Hz) is "
            f"{phase0:.1f} deg, near 180: positive feedback, or T measured with the wrong "
            "sign (expected T = A beta, positive real at low frequency)")
    with np.errstate(divide="ignore"):
        db = 20.0 * np.log10(mag)
    above = mag > 1
    edges = np.nonzero(above[:-1] != above[1:])[0]
    logf = np.log10(f)
    phase = np.degrees(np.unwrap(np.angle(T)))

    def at(i: int) -> tuple[float, float]:
        d0, d1 = db[i], db[i + 1]
        x = 0.0 if not np.isfinite(d1) else d0 / (d0 - d1)
        fc = 10.0 ** (logf[i] + x * (logf[i + 1] - logf[i]))
        return float(fc), float(phase[i] + x * (phase[i + 1] - phase[i]))

    if edges.size == 0:
        raise ExtractError(
            f"flat trace: |T| never crosses 1; it is still {mag[-1]:.4g} at the highest "
            f"frequency ({f[-1]:.4g} Hz): extend the sweep")
    if edges.size > 1:
        where = ", ".join(f"{at(int(i))[0] / 1e6:.6g} MHz" for i in edges)
        raise ExtractError(
            f"|T| crosses 1 {edges.size} times, at {where}: the unity-gain frequency is "
            "ambiguous and none is chosen")
    return at(int(edges[0]))


def loop_margins(f, T) -> tuple[float, float]:
    """Unity-gain frequency (Hz) and phase margin (deg) of the loop gain T sampled at f (Hz).

    PM = 180 + angle(T) at |T| = 1, the angle unwrapped from its low-frequency value near 0."""
    f, T = _loop_arrays(f, T)
    fc, phase_c = _crossing(f, T)
    return fc, 180.0 + phase_c


def _model_log(x: np.ndarray, f: np.ndarray, fu: float) -> np.ndarray:
    """ln T_fit at f for parameters x = [ln A0, ln p1, ln p2, ln p3, fu/z] (poles in Hz)."""
    ln_a0, lp1, lp2, lp3, v = x
    out = np.full(f.shape, ln_a0, dtype=complex)
    out += np.log1p(-1j * v * f / fu)  # 1 - s/z with s/z = j f / z_hz = j v f / fu
    for lp in (lp1, lp2, lp3):
        out -= np.log1p(1j * f / math.exp(lp))
    return out


def fit_loop(f, T) -> dict:
    """Fit T = A0 (1 - s/z)/((1 + s/p1)(1 + s/p2)(1 + s/p3)) to the sampled loop gain.

    Returns a dict: a0 (magnitude), p1_hz, p2_hz, p3_hz, z_hz (> 0 right-half-plane, < 0 left),
    err_db (rms complex log error in dB), f_lo_hz and f_hi_hz (the fitted span), ugb_hz, and
    unresolved (names of the poles or zero fitted beyond 10 times f_hi_hz)."""
    from scipy.optimize import least_squares

    f, T = _loop_arrays(f, T)
    fu, _ = _crossing(f, T)
    # Fit ln T, so that 1 rad of phase weighs as 1 neper, on 20 points a decade up to ten times
    # the UGB. The poles that set the margin act there, and those above it fold into p3.
    f_hi = min(float(f[-1]), 10.0 * fu)
    f_lo = float(f[0])
    decades = math.log10(f_hi / f_lo)
    n = max(int(math.ceil(20 * decades)) + 1, 12)
    grid = np.logspace(math.log10(f_lo), math.log10(f_hi), n)
    logf = np.log10(f)
    ln_mag = np.log(np.abs(T))
    phase = np.unwrap(np.angle(T))
    target = (np.interp(np.log10(grid), logf, ln_mag)
              + 1j * np.interp(np.log10(grid), logf, phase))

    def residual(x: np.ndarray) -> np.ndarray:
        r = _model_log(x, grid, fu) - target
        return np.concatenate([r.real, r.imag])

    lp_lo, lp_hi = math.log(f_lo / 1e3), math.log(f_hi * 1e3)
    v_max = fu / (f_lo / 1e3)
    lower = [-np.inf, lp_lo, lp_lo, lp_lo, -v_max]
    upper = [np.inf, lp_hi, lp_hi, lp_hi, v_max]
    a0 = float(np.abs(T[0]))
    p1 = min(max(fu / a0, f_lo / 100.0), f_hi)
    best = None
    for p2 in (0.5 * fu, 1.5 * fu, 4.0 * fu):
        for p3 in (3.0 * fu, 10.0 * fu):
            for v in (-1.0, 0.0, 1.0):
                x0 = np.array([math.log(a0), math.log(p1), math.log(p2), math.log(p3), v])
                x0 = np.clip(x0, np.array(lower) + 1e-9, np.array(upper) - 1e-9)
                sol = least_squares(residual, x0, bounds=(lower, upper), method="trf",
                                    x_scale=1.0, max_nfev=400)
                if np.all(np.isfinite(sol.x)) and (best is None or sol.cost < best.cost):
                    best = sol
    if best is None:
        raise ExtractError("the pole-zero fit gave no finite result")
    ln_a0, lp1, lp2, lp3, v = best.x
    poles = sorted(math.exp(lp) for lp in (lp1, lp2, lp3))
    z_hz = float(fu / v) if v != 0.0 else math.inf
    r = _model_log(best.x, grid, fu) - target
    err_db = float(np.sqrt(np.mean(np.abs(r) ** 2)) * 20.0 / math.log(10.0))
    result = {
        "a0": math.exp(ln_a0),
        "p1_hz": poles[0],
        "p2_hz": poles[1],
        "p3_hz": poles[2],
        "z_hz": z_hz,
        "err_db": err_db,
        "f_lo_hz": f_lo,
        "f_hi_hz": f_hi,
        "ugb_hz": fu,
    }
    result["unresolved"] = [k for k in ("p2_hz", "p3_hz", "z_hz")
                            if abs(result[k]) > 10.0 * f_hi]
    for k in ("a0", "p1_hz", "p2_hz", "p3_hz", "z_hz", "err_db"):
        if not math.isfinite(result[k]):
            raise ExtractError(f"the pole-zero fit gave a non-finite {k}")
    return result


def _window_mean(t: np.ndarray, v: np.ndarray, a: float, b: float) -> float:
    """Time-weighted mean of the piecewise-linear trace over [a, b], a < b inside the record."""
    inner = (t > a) & (t < b)
    tt = np.concatenate([[a], t[inner], [b]])
    vv = np.concatenate([[np.interp(a, t, v)], v[inner], [np.interp(b, t, v)]])
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (b - a))


def settling_time(t, v, t0, edge, step, band=1e-3, final_window=100e-9) -> float:
    """Seconds from t0 to the last instant V(OUT) lies outside band * |final| of its final value.

    The final value is the mean over the record's last final_window. step is the magnitude of
    the expected output change."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if edge not in ("rise", "fall"):
        raise ExtractError(f"edge must be 'rise' or 'fall', not {edge!r}")
    for name, x in (("t0", t0), ("step", step), ("band", band), ("final_window", final_window)):
        if not (isinstance(x, (int, float)) and math.isfinite(x)):
            raise ExtractError(f"{name} must be a finite number, not {x!r}")
    if step == 0 or (step < 0 and edge == "rise"):
        raise ExtractError(f"step {step!r} does not fit a {edge} edge: give its magnitude")
    if not band > 0 or not final_window > 0:
        raise ExtractError("band and final window must be positive")
    if t.ndim != 1 or v.ndim != 1 or t.shape != v.shape:
        raise ExtractError(f"time and V(OUT) differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise ExtractError(f"missing trace: {t.size} sample(s) of V(OUT)")
    _check_finite("time", t, np.arange(t.size), "index")
    _check_finite("V(OUT)", v, t, "t")
    if np.any(np.diff(t) < 0):
        i = int(np.argmax(np.diff(t) < 0))
        raise ExtractError(f"time decreases after sample {i} ({t[i]!r} s)")
    t_end = float(t[-1])
    if t[0] >= t0:
        raise ExtractError(
            f"the record starts at {t[0] * 1e9:.6g} ns, not before the step at T0 = "
            f"{t0 * 1e9:.6g} ns: no initial value")
    if t_end - final_window <= t0:
        raise ExtractError(
            f"the record ends {(t_end - t0) * 1e9:.6g} ns after T0, too soon to hold a final "
            f"window of {final_window * 1e9:.6g} ns after the step")

    final = _window_mean(t, v, t_end - final_window, t_end)
    initial = _window_mean(t, v, max(float(t[0]), t0 - final_window), t0)
    moved = final - initial
    expected = abs(step) if edge == "rise" else -abs(step)
    if abs(moved) < 0.01 * abs(step):
        raise ExtractError(
            f"flat trace: V(OUT) moves {moved * 1e3:.4g} mV across T0 (from {initial:.6g} V "
            f"to {final:.6g} V) against an expected step of {expected * 1e3:.4g} mV")
    if moved * expected < 0:
        raise ExtractError(
            f"reversed edge: V(OUT) goes from {initial:.6g} V to {final:.6g} V "
            f"({moved * 1e3:+.4g} mV) on a {edge} edge")
    if abs(abs(moved) - abs(step)) > 0.1 * abs(step):
        raise ExtractError(
            f"clipped step: V(OUT) settles {moved * 1e3:+.4g} mV from its value before T0 "
            f"against an expected {expected * 1e3:+.4g} mV (more than 10 % off)")
    half = band * abs(final)
    if half == 0:
        raise ExtractError("the final value is 0 V: a band relative to it is empty")
    dev = v - final
    outside = np.abs(dev) > half
    in_final = t >= t_end - final_window
    if np.any(outside & in_final):
        i = int(np.argmax(outside & in_final))
        raise ExtractError(
            f"not settled: V(OUT) is {dev[i] * 1e3:+.4g} mV from its final value "
            f"{final:.6g} V at {t[i] * 1e9:.6g} ns, inside the final window, against a band "
            f"of +-{half * 1e3:.4g} mV")
    last = int(np.nonzero(outside)[0][-1])  # exists: the trace before T0 lies outside
    edge_level = half if dev[last] > 0 else -half
    d0, d1 = dev[last], dev[last + 1]
    x = (d0 - edge_level) / (d0 - d1)
    ts = float(t[last] + x * (t[last + 1] - t[last]))
    if ts < t0:
        raise ExtractError(
            f"V(OUT) is inside the band from {ts * 1e9:.6g} ns, before the step at T0 = "
            f"{t0 * 1e9:.6g} ns: check T0")
    return ts - t0


def _fmt(x: float) -> str:
    return f"{x:.6g}"


def _cmd_loop(args: argparse.Namespace) -> list[tuple[str, float]]:
    f, T = read_loop(_resolve(args.file))
    ugb, pm = loop_margins(f, T)
    fit = fit_loop(f, T)
    for k in fit["unresolved"]:
        print(f"note: {k[:-3]} fitted at {fit[k] / 1e6:.4g} MHz, more than 10 times above "
              f"the fit's top frequency ({fit['f_hi_hz'] / 1e6:.4g} MHz): not resolved",
              file=sys.stderr)
    s = args.suffix
    return [
        (f"ugb{s}_mhz", ugb / 1e6),
        (f"pm{s}_deg", pm),
        (f"p2{s}_mhz", fit["p2_hz"] / 1e6),
        (f"z{s}_mhz", fit["z_hz"] / 1e6),
        (f"p3{s}_mhz", fit["p3_hz"] / 1e6),
        (f"fit{s}_err_db", fit["err_db"]),
    ]


def _cmd_settle(args: argparse.Namespace) -> list[tuple[str, float]]:
    def one(path: str) -> float:
        t, v = read_step(_resolve(path))
        return settling_time(t, v, args.t0, args.edge, args.step, band=args.band,
                             final_window=args.final_window)

    ts = one(args.file)
    figures = [(args.name, ts * 1e9)]
    if args.rerun:
        # same step at a finer accuracy
        stem = args.name[:-3] if args.name.endswith("_ns") else args.name
        tr = one(args.rerun)
        figures += [(f"{stem}_rerun_ns", tr * 1e9),
                    (f"{stem}_rerun_pct", 100.0 * abs(tr - ts) / ts)]
    return figures


_NAME = re.compile(r"^[A-Za-z0-9_]*$")


def _parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="python3 -m shrike.extract",
                                 description="shrike-amp's loop and step extractors")
    sub = ap.add_subparsers(dest="cmd", required=True)
    lp = sub.add_parser("loop", help="UGB, phase margin and pole-zero fit of a loop gain")
    lp.add_argument("file", help="wrdata file: frequency, re(tloop), im(tloop)")
    lp.add_argument("--suffix", default="", help="inserted after each figure's stem, e.g. _g2")
    st = sub.add_parser("settle", help="settling time of a step")
    st.add_argument("file", help="wrdata file: time, V(OUT)")
    st.add_argument("--t0", type=float, required=True, help="time of the input step, s")
    st.add_argument("--edge", choices=("rise", "fall"), required=True)
    st.add_argument("--step", type=float, required=True, help="expected output step, V")
    st.add_argument("--band", type=float, default=1e-3, help="band, relative to the final value")
    st.add_argument("--final-window", type=float, default=100e-9,
                    help="final window at the record's end, s")
    st.add_argument("--name", default="settle_ns", help="figure name")
    st.add_argument("--rerun", default="",
                    help="wrdata file of the same step at a finer accuracy; adds NAME_rerun_ns "
                         "and NAME_rerun_pct, the move in percent")
    return ap


def finite(figures: list[tuple[str, float]]) -> list[tuple[str, float]]:
    """The figures, each checked to be a finite number."""
    for name, value in figures:
        if not math.isfinite(value):
            raise ExtractError(f"{name} is not finite ({value!r})")
    return figures


def main(argv: list[str] | None = None) -> int:
    ap = _parser()
    args = ap.parse_args(argv)
    for label, name in (("--suffix", getattr(args, "suffix", "")),
                        ("--name", getattr(args, "name", "x"))):
        if not _NAME.match(name) or (label == "--name" and not name):
            ap.error(f"{label} {name!r}: letters, digits and underscores only")
    try:
        figures = finite(_cmd_loop(args) if args.cmd == "loop" else _cmd_settle(args))
    except ExtractError as exc:
        print(f"shrike.extract {args.cmd}: {exc}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {_fmt(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
