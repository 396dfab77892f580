from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import control
import numpy as np
from scipy.optimize import least_squares, minimize_scalar

from shrike.corners import resolve
from shrike.extract import ExtractError, loop_margins, read_loop, read_wrdata, settling_time
from shrike.make_args import STEP_FROM, check_step
from shrike.sim import SIM_CORNER, SimError, core_tag, corner_toml, spec_folder
from shrike.variants import DEFAULT, VARIANTS, Variant, variant_cli

SPEC_STEP = 0.25  # V, the specification's step, 0.15 V to 0.40 V
T_STEP = 1e-6  # s, the step's instant in the bench and the model
T_RECORD = 2e-6  # s, recorded after the step, as the step bench
EDGE = 1e-9  # s, the input's edge
BAND = 1e-3  # settling band, relative to the final value
FINAL_WINDOW = 100e-9  # s, the final value's window at the record's end
NOISE_BAND = (10.0, 100e6)  # Hz, output noise integrated over the .noise sweep
RANGE_ERROR = 5e-3  # V, the error that bounds the input and output ranges
SUPPLY_SHIFT = 0.02  # the follower's supply current move that bounds the input range
SUPPLY_TREND = (0.4, 0.6)  # V of input, where the supply current's trend is fitted
LIVE_IDD = 20e-6  # A, least supply of a live amplifier, about I_B = 1 uA at 20 x I_B
FOLLOW_FROM, FOLLOW_TO = 0.2, 0.6  # V, the follower's rising edge in the block simulations
SHAPE_WINDOW = 200e-9  # s, of the follower's edge that the pair's limit is fitted to
TAIL_WINDOW = (100e-9, 700e-9)  # s after the step, the gain-2 closed loop's slow tail
FOLLOW_TAIL = (60e-9, 700e-9)  # s after the follower's edge, its slow tail
SLOW_TERMS = 2  # slow nodes in the model
SLOW_TAU = (20e-9, 400e-9)  # s, the range of their time constants
SLOW_SPREAD = 2.0  # least ratio of one slow time constant to the next
LAG_BAND = (100e3, 300e3)  # Hz, where the input's lag is read off the closed loop
DT = 0.05e-9  # s, the model's time step
MAX_STEPS = 2_000_000  # the most time steps of one model step: a fit that asks for more is wrong


class ModelError(Exception):
    pass


def _zero_term(hz: float) -> float:
    """1/(2 pi z): the weight of s in (1 - s/z); 0 when there is no zero."""
    return 0.0 if math.isinf(hz) else 1 / (2 * math.pi * hz)


@dataclass
class Model:
    """shrike-amp at one corner, from the same corner's block simulations.

    The amplifier, from INP - INN to OUT, and its divider, from OUT to FB:

        A(s) = a0 (1 - s/z) / ((1 + s/p1)(1 + s/p2))
        H(s) = beta / (1 + s/pf)

    p1 is the dominant pole (Cc's Miller multiplication), p2 what is left ahead of the pair's
    limit once the nulling device has taken the output pole (the mirror pole and the residue of
    that cancellation), z what is left of the zero (> 0 right half-plane, < 0 left, inf none),
    and pf the divider's own pole, (R1 || R2) with INN's capacitance.

    In the class-AB variant, M7's gate P follows X through the floating control with a pole of
    its own, pp (M7's gate and P's capacitor on the control's gm; inf in class A). Inside the
    Miller loop the output stage's gm is gm6 + gm7 P/X: the loop gain above p1 does not see it,
    but the output stage's current error while P lags does, and it reaches the input as one
    more slow term (below) with the time constant 1/(2 pi pp) and its own gain k_P, which gives
    the closed loop node P's pole and a zero of its own at zp = pp / (1 + k_P).

    The input reaches the pair late by tau_in (the source resistance with INP's capacitance and
    the pair's own delay). The slow nodes (the bias line PB, which sets the tail and M7, and in
    the variant its control's bias lines VBN and VBP) are kicked by the pair's common source,
    which follows INN once the pair is steered, and by OUT, and relax with their own time
    constants; while they do, the output stage's current error reaches the input as

        - sum over i of k_i (v_F - x_i),  x_i' = (v_F - x_i) / tau_i

    which the loop carries to OUT as the slow tail after the overshoot; node P's term is the
    first, with k_P = pp/zp - 1 and tau_P = 1/(2 pi pp). The rest of the path:

        v_I' = (v_in - v_I) / tau_in
        v_F' = 2 pi pf (beta v_out - v_F)
        e    = v_I - v_F + vos + (the slow terms above)
        e2'  = 2 pi p2 (e - e2)
        v1'  = -2 pi p1 v1 + S sat(2 pi a0 p1 e2 / S),  sat(u) = u / (1 + |u|^n)^(1/n)
        v_out = v1 - v1' / (2 pi z)

    v_I is the input as the pair sees it and v_F the feedback at INN. The pair gives at most its
    tail current into Cc, S = sr_rise or sr_fall by the sign of e2, with a knee of sharpness n
    fitted to the follower's edge. Small-signal, with K(s) = sum of k_i s tau_i / (1 + s tau_i), the closed loop from the input
    is

        A / ((1 + s tau_in) (1 + A H (1 + K)))

    where node P's share of 1 + K alone is (1 + s/zp) / (1 + s/pp).

    vos is the systematic input offset at the model's operating point; the input noise density
    is vn^2 (1 + f_c/f).
    """

    a0: float
    beta: float
    p1_hz: float
    p2_hz: float
    z_hz: float
    sr_rise: float
    sr_fall: float
    pf_hz: float = math.inf
    pp_hz: float = math.inf
    zp_hz: float = math.inf
    tau_in: float = 0.0
    slow_k: tuple = ()
    slow_tau: tuple = ()
    sat_order: float = 2.0
    vos: float = 0.0
    vn_white: float = 0.0
    vn_flicker_hz: float = 0.0
    in_low: float = -math.inf
    in_high: float = math.inf
    out_low: float = -math.inf
    out_high: float = math.inf

    def __post_init__(self):
        self.slow_k = tuple(float(k) for k in self.slow_k)
        self.slow_tau = tuple(float(t) for t in self.slow_tau)
        if len(self.slow_k) != len(self.slow_tau):
            raise ValueError("each slow term needs its gain and its time constant")

    def slow_terms(self) -> list[tuple[float, float]]:
        """(k_i, tau_i) of every slow term, node P's first where there is one."""
        terms = list(zip(self.slow_k, self.slow_tau))
        if not math.isinf(self.pp_hz):
            terms.insert(0, (self.pp_hz / self.zp_hz - 1, 1 / (2 * math.pi * self.pp_hz)))
        return terms

    def gbw(self) -> float:
        return self.a0 * self.p1_hz

    def open_loop(self) -> control.TransferFunction:
        """A(s), from INP - INN to OUT."""
        s = control.TransferFunction.s
        w = 2 * math.pi
        return (self.a0 * (1 - s * _zero_term(self.z_hz))
                / ((1 + s / (w * self.p1_hz)) * (1 + s / (w * self.p2_hz))))

    def feedback(self, beta: float | None = None) -> control.TransferFunction:
        """H(s), from OUT to FB."""
        b = self.beta if beta is None else beta
        if math.isinf(self.pf_hz):
            return control.TransferFunction([b], [1])
        return control.TransferFunction([b], [1 / (2 * math.pi * self.pf_hz), 1])

    def closed_loop(self, beta: float | None = None) -> control.TransferFunction:
        """From the pair's input to OUT, as the input noise sees it."""
        return control.feedback(self.open_loop(), self.feedback(beta))

    def signal_loop(self, beta: float | None = None) -> control.TransferFunction:
        """From the input's driver to OUT, small-signal, with the input's lag and the slow
        terms."""
        s = control.TransferFunction.s
        a = self.open_loop()
        slow = 1
        for k, tau in self.slow_terms():
            slow = slow + k * s * tau / (1 + s * tau)
        lag = 1 / (1 + s * self.tau_in) if self.tau_in > 0 else 1
        return lag * a / (1 + a * self.feedback(beta) * slow)

    def settled(self, vin: float, beta: float | None = None) -> float:
        b = self.beta if beta is None else beta
        return self.a0 * (vin + self.vos) / (1 + self.a0 * b)

    def step(self, vin0: float, vin1: float, beta: float | None = None,
             record: float = T_RECORD, pf_hz: float | None = None, linear: bool = False,
             dt: float = DT) -> tuple[np.ndarray, np.ndarray]:
        """OUT against time for an input step at T_STEP, by the equations of the class.

        pf_hz overrides the divider's pole: inf for the follower, whose INN is OUT. linear
        drops the pair's limit."""
        b = self.beta if beta is None else beta
        pf = self.pf_hz if pf_hz is None else pf_hz
        two_pi = 2 * math.pi
        w1, w2 = two_pi * self.p1_hz, two_pi * self.p2_hz
        wf = 0.0 if math.isinf(pf) else two_pi * pf
        zt = _zero_term(self.z_hz)
        gbw = self.a0 * w1
        n = self.sat_order
        tau_in = self.tau_in
        terms = self.slow_terms()
        slow_k = [k for k, _ in terms]
        slow_tau = [tau for _, tau in terms]
        n_slow = len(terms)
        rise, fall, vos = self.sr_rise, self.sr_fall, self.vos
        dt = min(dt, 0.2 / max(w2, wf, 1 / tau_in if tau_in > 0 else 0.0))
        edge_end = T_STEP + EDGE

        def vin(t):
            if t <= T_STEP:
                return vin0
            if t >= edge_end:
                return vin1
            return vin0 + (vin1 - vin0) * (t - T_STEP) / EDGE

        def pair(e2):
            if linear:
                return gbw * e2
            slew = rise if e2 > 0 else fall
            u = gbw * e2 / slew
            return slew * u / (1 + abs(u) ** n) ** (1 / n)

        def out(x):
            e2, v1 = x[2], x[3]
            return v1 - zt * (pair(e2) - w1 * v1)

        def rate(t, x):
            vp, vf, e2, v1 = x[:4]
            vo = out(x)
            v_in = vin(t)
            p = v_in if tau_in == 0 else vp
            fb = b * vo if wf == 0 else vf
            e = p - fb + vos
            for i in range(n_slow):
                e -= slow_k[i] * (fb - x[4 + i])
            return ((v_in - vp) / tau_in if tau_in else 0.0,
                    wf * (b * vo - vf),
                    w2 * (e - e2),
                    pair(e2) - w1 * v1,
                    *((fb - x[4 + i]) / slow_tau[i] for i in range(n_slow)))

        v0 = self.settled(vin0, b)
        x = (vin0, b * v0, v0 / self.a0, v0) + (b * v0,) * n_slow
        steps = int(round(record / dt))
        if steps > MAX_STEPS:
            raise ModelError(f"the model's fastest pole asks for {steps} time steps over "
                             f"{record * 1e9:g} ns, more than {MAX_STEPS}")
        t_after = T_STEP + dt * np.arange(steps + 1)
        v_after = np.empty(steps + 1)
        v_after[0] = out(x)
        half = dt / 2
        for i in range(steps):
            t = t_after[i]
            k1 = rate(t, x)
            k2 = rate(t + half, tuple(a + half * d for a, d in zip(x, k1)))
            k3 = rate(t + half, tuple(a + half * d for a, d in zip(x, k2)))
            k4 = rate(t + dt, tuple(a + dt * d for a, d in zip(x, k3)))
            x = tuple(a + dt / 6 * (d1 + 2 * d2 + 2 * d3 + d4)
                      for a, d1, d2, d3, d4 in zip(x, k1, k2, k3, k4))
            v_after[i + 1] = out(x)
        t_before = np.linspace(T_STEP - 2 * FINAL_WINDOW, T_STEP, 21)[:-1]
        return (np.concatenate([t_before, t_after]),
                np.concatenate([np.full(t_before.size, v0), v_after]))

    def settle_time(self, vin0: float, vin1: float, beta: float | None = None) -> float:
        t, v = self.step(vin0, vin1, beta)
        moved = self.settled(vin1, beta) - self.settled(vin0, beta)
        return settling_time(t, v, T_STEP, "rise" if moved > 0 else "fall", abs(moved),
                             band=BAND, final_window=FINAL_WINDOW)

    def input_noise(self, f: np.ndarray) -> np.ndarray:
        return self.vn_white * np.sqrt(1 + self.vn_flicker_hz / f)

    def output_noise(self, beta: float | None = None, band=NOISE_BAND) -> float:
        """rms output noise over the band, V."""
        f = np.logspace(math.log10(band[0]), math.log10(band[1]), 2001)
        gain = np.abs(self.closed_loop(beta)(2j * math.pi * f))
        density = (self.input_noise(f) * gain) ** 2
        return float(math.sqrt(np.trapezoid(density, f)))


# fits


def _on_grid(f, x, f_hi: float) -> tuple[np.ndarray, np.ndarray]:
    """x resampled at 20 points a decade from f[0] to f_hi, on its log magnitude and phase."""
    grid = np.logspace(math.log10(f[0]), math.log10(f_hi), int(20 * math.log10(f_hi / f[0])) + 1)
    lf = np.log10(f)
    return grid, np.exp(np.interp(np.log10(grid), lf, np.log(np.abs(x)))
                        + 1j * np.interp(np.log10(grid), lf, np.unwrap(np.angle(x))))


def fit_divider(f, h, f_hi: float) -> float:
    """The pole (Hz) of H = beta/(1 + s/pf) fitted to the divider's FB over OUT up to f_hi."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if not (np.all(np.isfinite(h)) and abs(h[0]) > 0):
        raise ModelError("the divider's response is missing or garbled")
    grid, measured = _on_grid(f, h / abs(h[0]), min(f_hi, float(f[-1])))

    def residual(x):
        r = -np.log(1 + 1j * grid / math.exp(x[0])) - np.log(measured)
        return np.concatenate([r.real, r.imag])

    sol = least_squares(residual, [math.log(3 * f_hi)], method="lm")
    if not np.all(np.isfinite(sol.x)):
        raise ModelError("the divider's fit gave no finite pole")
    return math.exp(sol.x[0])


def fit_loop_gain(f, loop, pf_hz: float = math.inf) -> dict:
    """T = T0 (1 - s/z)/((1 + s/p1)(1 + s/p2)) / (1 + s/pf) fitted to the measured loop gain T,
    with the divider's pole pf known.

    The settling error is the input step through 1/(1 + T), so that is the function matched,
    on its complex logarithm, 20 points a decade from the lowest frequency to 4 times the
    crossover. The output pole and the replica's zero nearly cancel and leave no trace there,
    so they are not asked for: p2 and z take what the band around the crossover shows."""
    f = np.asarray(f, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    fc, _ = loop_margins(f, loop)
    grid, measured = _on_grid(f, loop, min(4 * fc, float(f[-1])))
    target = -np.log(1 + measured)
    divider = 1.0 if math.isinf(pf_hz) else 1 / (1 + 1j * grid / pf_hz)

    def loop_model(x):
        jf = 1j * grid
        return (math.exp(x[0]) * (1 - jf * x[3] / fc)
                / ((1 + jf / math.exp(x[1])) * (1 + jf / math.exp(x[2])))) * divider

    def residual(x):
        r = -np.log(1 + loop_model(x)) - target
        return np.concatenate([r.real, r.imag])

    t0 = float(np.abs(loop[0]))
    best = None
    for p2 in (fc, 3 * fc, 10 * fc):
        for v in (-0.3, 0.0, 0.3):
            sol = least_squares(residual, [math.log(t0), math.log(fc / t0), math.log(p2), v],
                                method="lm", max_nfev=3000)
            if np.all(np.isfinite(sol.x)) and (best is None or sol.cost < best.cost):
                best = sol
    if best is None:
        raise ModelError("the loop-gain fit gave no finite result")
    x = best.x
    r = np.log(loop_model(x) / measured)
    return {"t0": math.exp(x[0]), "p1_hz": math.exp(x[1]), "p2_hz": math.exp(x[2]),
            "z_hz": fc / x[3] if x[3] != 0 else math.inf, "crossover_hz": fc,
            "err_db": float(np.sqrt(np.mean(np.abs(r) ** 2)) * 20 / math.log(10))}


def fit_node_p(f, h, f_hi: float) -> tuple[float, float]:
    """Node P's pole (Hz) and its DC gain from g/(1 + s/pp) fitted to P over X up to f_hi, on
    the complex logarithm."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if not (np.all(np.isfinite(h)) and abs(h[0]) > 0):
        raise ModelError("node P's response is missing or garbled")
    grid, measured = _on_grid(f, h, min(f_hi, float(f[-1])))

    def residual(x):
        r = math.log(abs(x[0])) - np.log(1 + 1j * grid / math.exp(x[1])) - np.log(measured)
        return np.concatenate([r.real, r.imag])

    sol = least_squares(residual, [abs(h[0]), math.log(f_hi / 10)], method="lm")
    if not np.all(np.isfinite(sol.x)):
        raise ModelError("node P's fit gave no finite pole")
    return math.exp(sol.x[1]), abs(float(sol.x[0]))


def input_lag(model: Model, f, closed, band=LAG_BAND) -> float:
    """The input's lag (s) that gives the model's closed loop the phase of the one measured from
    the driver, over the band, where each phase is the lag's s tau_in and the bias line's terms."""
    f = np.asarray(f, dtype=float)
    closed = np.asarray(closed, dtype=complex)
    sel = (f >= band[0]) & (f <= band[1])
    if sel.sum() < 3 or not np.all(np.isfinite(closed[sel])):
        raise ModelError("the closed loop does not cover the band of the input's lag")
    w = 2 * math.pi * f[sel]
    trial = replace(model, tau_in=0.0)
    phase = np.angle(closed[sel] / trial.signal_loop()(1j * w))
    tau = float(np.mean(-phase / w))
    if not 0 <= tau < 50e-9:
        raise ModelError(f"the input's lag reads {tau * 1e9:.3g} ns")
    return tau


def ac_step(f, closed, record: float = TAIL_WINDOW[1], edge: float = EDGE,
            dt: float = 0.02e-9) -> tuple[np.ndarray, np.ndarray]:
    """The step response, per volt, of a closed loop sampled at f, through an edge of that
    rise time, from T_STEP: its log magnitude and unwrapped phase are interpolated on a uniform
    grid (held at the last sample above f[-1]) and the edge's spectrum is transformed back and
    summed."""
    f = np.asarray(f, dtype=float)
    closed = np.asarray(closed, dtype=complex)
    n = 1 << int(math.ceil(math.log2(8 * record / dt)))
    grid = np.fft.rfftfreq(n, dt)
    lf = np.log10(np.clip(grid, f[0], f[-1]))
    g = np.exp(np.interp(lf, np.log10(f), np.log(np.abs(closed)))
               + 1j * np.interp(lf, np.log10(f), np.unwrap(np.angle(closed))))
    g[0] = closed[0].real
    pulse = np.sinc(grid * edge) * np.exp(-1j * math.pi * grid * edge)
    y = np.cumsum(np.fft.irfft(g * pulse, n))
    keep = int(round(record / dt)) + 1
    return T_STEP + dt * np.arange(keep), y[:keep]


def fit_shape(model: Model, t, v) -> float:
    """The pair's knee, n of sat(u), that follows the follower's rising edge best over the
    first SHAPE_WINDOW."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    sel = (t >= T_STEP) & (t <= T_STEP + SHAPE_WINDOW)

    def error(n):
        trial = replace(model, sat_order=n)
        tm, vm = trial.step(FOLLOW_FROM, FOLLOW_TO, beta=1.0, pf_hz=math.inf,
                            record=SHAPE_WINDOW)
        return float(np.sqrt(np.mean((np.interp(t[sel], tm, vm) - v[sel]) ** 2)))

    sol = minimize_scalar(error, bounds=(1.0, 12.0), method="bounded",
                          options={"xatol": 0.05})
    if not sol.success:
        raise ModelError(f"the pair's knee could not be fitted: {sol.message}")
    return float(sol.x)


def _exponentials(x, y, count: int, fixed=(), tau_range=SLOW_TAU,
                  spread: float = SLOW_SPREAD) -> tuple[float, ...]:
    """The time constants of y = c + sum of a_i exp(-x/tau_i), fitted with the amplitudes solved
    for each trial set of time constants, each at least spread times the one before; the fixed
    ones are known and stand in the sum too."""
    known = [np.exp(-x / t) for t in fixed]

    def taus(z):
        return np.exp(np.cumsum(z))

    def residual(z):
        m = np.column_stack([np.ones(x.size), *known] + [np.exp(-x / t) for t in taus(z)])
        coef, *_ = np.linalg.lstsq(m, y, rcond=None)
        return m @ coef - y

    lo, hi = (math.log(t) for t in tau_range)
    step = math.log(spread)
    lower = [lo] + [step] * (count - 1)
    upper = [hi - step * (count - 1)] + [hi - lo] * (count - 1)
    best = None
    for first in np.linspace(lower[0], upper[0], 4):
        start = [first] + [step * 1.5] * (count - 1)
        start = [min(max(v, l), u) for v, l, u in zip(start, lower, upper)]
        sol = least_squares(residual, start, bounds=(lower, upper))
        if best is None or sol.cost < best.cost:
            best = sol
    return tuple(float(t) for t in taus(best.x))


def closed_loop_tail(model: Model, f, closed) -> tuple[np.ndarray, np.ndarray, object]:
    """The small-signal tail: the gain-2 step of the measured closed loop (from its AC response)
    over TAIL_WINDOW, and the model's linear gain-2 step on the same grid."""
    vin0, vin1 = STEP_FROM, STEP_FROM + SPEC_STEP
    tm, ym = ac_step(f, closed)
    sel = (tm >= T_STEP + TAIL_WINDOW[0]) & (tm <= T_STEP + TAIL_WINDOW[1])
    grid = tm[sel]

    def response(trial):
        t, v = trial.step(vin0, vin1, record=TAIL_WINDOW[1], linear=True)
        return np.interp(grid, t, v - v[0])

    return grid, ym[sel] * (vin1 - vin0), response


def follower_tail(model: Model, t, v) -> tuple[np.ndarray, np.ndarray, object]:
    """The large-signal tail: the follower's rising edge in the block simulations over
    FOLLOW_TAIL, and the model's follower step on the same grid."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    sel = (t >= T_STEP + FOLLOW_TAIL[0]) & (t <= T_STEP + FOLLOW_TAIL[1])
    if sel.sum() < 20:
        raise ModelError("the follower's trace does not cover its tail")
    grid = t[sel]

    def response(trial):
        tm, vm = trial.step(FOLLOW_FROM, FOLLOW_TO, beta=1.0, pf_hz=math.inf,
                            record=FOLLOW_TAIL[1])
        return np.interp(grid, tm, vm)

    return grid, v[sel], response


def fit_slow_terms(model: Model, grid, measured, response, count: int = SLOW_TERMS,
                   probe: float = 1e-3) -> tuple[tuple, tuple, float]:
    """Gains and time constants of the slow terms that give the model's response on the grid
    what it lacks of the measured one: the time constants from exponentials fitted to the
    difference, node P's known from its pole, the gains from the model's own response to each
    term, which is linear in its gain once the pair has left its limit. Returns the bias lines'
    gains and time constants, and node P's gain k_P (0 in class A)."""
    bare = replace(model, slow_k=(), slow_tau=(), zp_hz=model.pp_hz)
    node_p = not math.isinf(model.pp_hz)
    fixed = (1 / (2 * math.pi * model.pp_hz),) if node_p else ()
    base = response(bare)
    difference = np.asarray(measured, dtype=float) - base
    taus = _exponentials(grid - grid[0], difference, count, fixed)
    columns = [np.ones(grid.size)]
    if node_p:
        trial = replace(bare, zp_hz=model.pp_hz / (1 + probe))
        columns.append((response(trial) - base) / probe)
    for tau in taus:
        trial = replace(bare, slow_k=(probe,), slow_tau=(tau,))
        columns.append((response(trial) - base) / probe)
    coef, *_ = np.linalg.lstsq(np.column_stack(columns), difference, rcond=None)
    gains = [float(k) for k in coef[1:]]
    if not all(math.isfinite(k) and abs(k) < 1 for k in gains):
        raise ModelError(f"the slow terms' gains are not small: {gains}")
    k_p = gains.pop(0) if node_p else 0.0
    return tuple(gains), taus, k_p


def slew_rates(t, v, t_rise: float, t_fall: float, window: float = 2e-9) -> tuple[float, float]:
    """Steepest rise after t_rise and steepest fall after t_fall, V/s, each slope taken over
    twice the window."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 10 or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise ModelError("the slew trace is missing, short or garbled")
    if not (t[0] < t_rise < t_fall < t[-1] - window):
        raise ModelError("the slew trace does not hold both edges")
    grid = np.arange(t[0], t[-1], window / 20)
    vg = np.interp(grid, t, v)
    n = 20
    slope = (vg[2 * n:] - vg[:-2 * n]) / (2 * n * (grid[1] - grid[0]))
    mid = grid[n:-n]
    rise = slope[(mid > t_rise) & (mid < t_fall)].max()
    fall = -slope[mid > t_fall].min()
    if not (rise > 0 and fall > 0):
        raise ModelError(f"the follower does not slew on both edges ({rise:g}, {fall:g} V/s)")
    return float(rise), float(fall)


def noise_fit(f, density, f_flicker=1e3, f_white=100e3) -> tuple[float, float]:
    """White density and flicker corner from vn^2 = a + b/f through two points."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.size < 2 or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ModelError("the noise spectrum is missing or garbled")
    v1 = float(np.exp(np.interp(math.log(f_flicker), np.log(f), np.log(density))))
    v2 = float(np.exp(np.interp(math.log(f_white), np.log(f), np.log(density))))
    b = max((v1 ** 2 - v2 ** 2) / (1 / f_flicker - 1 / f_white), 0.0)
    a = v2 ** 2 - b / f_white
    if a <= 0:
        raise ModelError("the noise spectrum has no white floor at 100 kHz")
    return math.sqrt(a), b / a


def span(x, y, at: float, limit: float = RANGE_ERROR) -> tuple[float, float]:
    """The interval of x around at where |y| stays within limit."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    i = int(np.argmin(np.abs(x - at)))
    if abs(y[i]) > limit:
        raise ModelError(f"the error is {y[i] * 1e3:.3g} mV already at {at:g} V")
    lo = i
    while lo > 0 and abs(y[lo - 1]) <= limit:
        lo -= 1
    hi = i
    while hi < x.size - 1 and abs(y[hi + 1]) <= limit:
        hi += 1
    return float(x[lo]), float(x[hi])


# the bench


_OP = re.compile(r"^(op|noise) (\w+) = (\S+)\s*$")


def read_log(text: str) -> dict:
    values = {}
    for line in text.splitlines():
        m = _OP.match(line.strip())
        if m:
            try:
                values[m[2]] = float(m[3])
            except ValueError:
                raise ModelError(f"unparsed line in the block simulations' log: {line!r}")
    need = ("idd_g", "idd_s", "idd_t", "vout", "vfb", "vin", "vfollow", "onoise_total")
    missing = [k for k in need if k not in values]
    if missing:
        raise ModelError(f"the block simulations printed no {', '.join(missing)}")
    return values


def check_alive(op: dict, vdd: float) -> None:
    if min(op["idd_g"], op["idd_s"], op["idd_t"]) < LIVE_IDD:
        raise ModelError(f"an amplifier is dead: supply {op['idd_g']:.3g}, {op['idd_s']:.3g}, "
                         f"{op['idd_t']:.3g} A")
    if abs(op["vfollow"] - 0.2) > 0.02:
        raise ModelError(f"the follower sits at {op['vfollow']:.4g} V against 0.2 V")
    if not 0.05 < op["vout"] < vdd - 0.1:
        raise ModelError(f"the gain-2 output sits at {op['vout']:.4g} V, on a rail")


def fit(folder: Path, op: dict, node_p: bool = False) -> tuple[Model, dict]:
    f, loop = read_loop(folder / "model_loop.dat")
    fc, _ = loop_margins(f, loop)
    f_fb, h = read_loop(folder / "model_fb.dat")
    f_cl, closed = read_loop(folder / "model_cl.dat")
    if not (np.array_equal(f, f_fb) and np.array_equal(f, f_cl)):
        raise ModelError("the loop, the divider and the closed loop were not swept alike")
    pf_hz = fit_divider(f, h, 4 * fc)
    fitted = fit_loop_gain(f, loop, pf_hz)
    pp_hz, fitted["p_gain"] = math.inf, 0.0
    if node_p:
        f_p, hp = read_loop(folder / "model_p.dat")
        if not np.array_equal(f, f_p):
            raise ModelError("node P's response and the loop were not swept alike")
        pp_hz, fitted["p_gain"] = fit_node_p(f_p, hp, 4 * fc)
    beta = op["vfb"] / op["vout"]
    a0 = fitted["t0"] / beta
    vos = op["vout"] / a0 + beta * op["vout"] - op["vin"]
    slew = read_wrdata(folder / "model_slew.dat")
    sr_rise, sr_fall = slew_rates(slew[:, 0], slew[:, 1], T_STEP, 2 * T_STEP)

    noise = read_wrdata(folder / "model_noise.dat")
    vn_white, corner = noise_fit(noise[:, 0], noise[:, 1])

    # the input range ends where the follower errs or where its tail current starves, which
    # a DC error alone hides: a starved pair still follows at DC, with no bandwidth. The
    # supply's straight trend around mid-input is no starving (the variant's I_q follows OUT),
    # so the current is judged against that line
    inputs = read_wrdata(folder / "model_in_range.dat")
    if inputs.shape[1] != 4:
        raise ModelError("model_in_range.dat needs the time, the input, V(OUT) and I(VDD) of the "
                         "follower's ramp")
    _, vin_sweep, follow, supply = inputs.T
    mid = (vin_sweep >= SUPPLY_TREND[0]) & (vin_sweep <= SUPPLY_TREND[1])
    if mid.sum() < 3:
        raise ModelError("the follower's ramp does not cover the supply's trend around mid-input")
    trend = np.polyval(np.polyfit(vin_sweep[mid], supply[mid], 1), vin_sweep)
    starved = np.abs(supply / trend - 1) / SUPPLY_SHIFT * RANGE_ERROR
    follow_error = np.abs(follow - vin_sweep - (op["vfollow"] - 0.2))
    in_low, in_high = span(vin_sweep, np.maximum(follow_error, starved), 0.5)
    outputs = read_wrdata(folder / "model_out_range.dat")
    if outputs.shape[1] != 3:
        raise ModelError("model_out_range.dat needs the time, the input and V(OUT) of the gain-2 "
                         "ramp")
    _, vin_ramp, vout_ramp = outputs.T
    ideal = a0 * (vin_ramp + vos) / (1 + a0 * beta)
    out_low, out_high = span(vout_ramp, vout_ramp - ideal, op["vout"])

    model = Model(a0=a0, beta=beta, p1_hz=fitted["p1_hz"], p2_hz=fitted["p2_hz"],
                  z_hz=fitted["z_hz"], sr_rise=sr_rise, sr_fall=sr_fall, pf_hz=pf_hz,
                  pp_hz=pp_hz, zp_hz=pp_hz, vos=vos,
                  vn_white=vn_white, vn_flicker_hz=corner, in_low=in_low, in_high=in_high,
                  out_low=out_low, out_high=out_high)

    # the input's lag, the pair's knee from the follower's edge, the slow terms (node P's zero
    # and the bias lines) from the slow tail, and the lag again, since the slow terms lead at
    # low frequencies
    model.tau_in = input_lag(model, f, closed)
    model.sat_order = fit_shape(model, slew[:, 0], slew[:, 1])
    if node_p:
        # the variant's tail is a large-signal one: X dips while OUT slews, P follows it through
        # its own pole and comes back slowly, which the small-signal closed loop does not show
        tail = follower_tail(model, slew[:, 0], slew[:, 1])
    else:
        tail = closed_loop_tail(model, f, closed)
    model.slow_k, model.slow_tau, k_p = fit_slow_terms(model, *tail)
    model.zp_hz = pp_hz / (1 + k_p)
    model.tau_in = input_lag(model, f, closed)
    return model, fitted


def run_bench(root: Path, folder: Path, header: str, netlist: str, vdd: float,
              variant: Variant = VARIANTS[DEFAULT]) -> list:
    deck = (root / variant.model_deck).read_text().splitlines()
    text = "\n".join([deck[0], f".include {header}", f".include {netlist}",
                      f".include {root / variant.macro}", *deck[1:]]) + "\n"
    (folder / "model_run.sp").write_text(text)
    proc = subprocess.run(["ngspice", "-b", "model_run.sp"], cwd=folder, capture_output=True,
                          text=True)
    (folder / "model_run.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise ModelError(f"ngspice exited {proc.returncode}; see {folder / 'model_run.log'}")
    op = read_log(proc.stdout)
    check_alive(op, vdd)
    model, fitted = fit(folder, op, variant.node_p)

    t, v = read_wrdata(folder / "model_step.dat").T
    gain = 1 / model.beta
    vin0, vin1 = STEP_FROM, STEP_FROM + SPEC_STEP
    moved = model.settled(vin1) - model.settled(vin0)
    tran_settle = settling_time(t, v, T_STEP, "rise", moved, band=BAND,
                                final_window=FINAL_WINDOW)
    tran_final = float(np.mean(v[t >= t[-1] - FINAL_WINDOW]))
    model_settle = model.settle_time(vin0, vin1)
    settled = model.settled(vin1)
    target = 2 * vin1

    (folder / "model_params.json").write_text(json.dumps(asdict(model), indent=1) + "\n")
    figures = [
        ("settle_error_pct", 100 * abs(model_settle - tran_settle) / tran_settle),
        ("settle_ns", model_settle * 1e9),
        ("tran_settle_ns", tran_settle * 1e9),
        ("settled_v", settled),
        ("tran_settled_v", tran_final),
        ("gain_error_pct", 100 * abs(settled - target) / target),
        ("out_noise_uv", model.output_noise() * 1e6),
        ("tran_out_noise_uv", op["onoise_total"] * 1e6),
        ("vn_nv_rthz", float(model.input_noise(np.array([100e3]))[0]) * 1e9),
        ("a0_db", 20 * math.log10(model.a0)),
        ("divider_gain", gain),
        ("gbw_mhz", model.gbw() / 1e6),
        ("p2_mhz", model.p2_hz / 1e6),
        ("z_mhz", model.z_hz / 1e6),
        ("pf_mhz", model.pf_hz / 1e6),
        ("fit_err_db", fitted["err_db"]),
        ("in_lag_ns", model.tau_in * 1e9),
        *((f"slow_k{i + 1}", k) for i, k in enumerate(model.slow_k)),
        *((f"slow_tau{i + 1}_ns", t * 1e9) for i, t in enumerate(model.slow_tau)),
        ("sat_order", model.sat_order),
        ("sr_rise_v_per_us", model.sr_rise / 1e6),
        ("sr_fall_v_per_us", model.sr_fall / 1e6),
        ("vos_mv", model.vos * 1e3),
        ("in_low_v", model.in_low),
        ("in_high_v", model.in_high),
        ("out_low_v", model.out_low),
        ("out_high_v", model.out_high),
    ]
    if variant.node_p:
        figures += [("pp_mhz", model.pp_hz / 1e6), ("zp_mhz", model.zp_hz / 1e6),
                    ("p_gain", fitted["p_gain"])]
    return figures


def bench_main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shrike.model bench")
    ap.add_argument("--variant", default="", help="a or ab; empty is class A")
    args = ap.parse_args(argv)
    chosen, status = variant_cli("shrike.model bench", args.variant)
    if chosen is None:
        return status
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as exc:
        print(f"shrike.model bench: run under signoff ({exc})", file=sys.stderr)
        return 2
    try:
        figures = run_bench(Path.cwd(), folder, header, netlist, vdd, chosen)
        for name, value in figures:
            if not math.isfinite(value):
                raise ModelError(f"{name} is not finite")
    except (ModelError, ExtractError, OSError) as exc:
        print(f"shrike.model bench: {exc}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


# make model


def predict(model: Model, gain: float, vstep: float) -> dict:
    """The model's answer for an input step of vstep from STEP_FROM, closed at gain.

    The open loop is the one measured with the product's divider (80 kohm, gain 2); any other
    gain closes that same open loop at beta = 1/gain, scaled from the divider's measured ratio."""
    beta = model.beta * 2 / gain
    vin0, vin1 = STEP_FROM, STEP_FROM + vstep
    out0, out1 = model.settled(vin0, beta), model.settled(vin1, beta)
    ranges = []
    for label, v, lo, hi in (("input", vin0, model.in_low, model.in_high),
                             ("input", vin1, model.in_low, model.in_high),
                             ("output", out0, model.out_low, model.out_high),
                             ("output", out1, model.out_low, model.out_high)):
        if not lo <= v <= hi:
            ranges.append(f"the {label} at {v:.4g} V lies outside the {label} range, "
                          f"{lo:.3g} V to {hi:.3g} V")
    answer = {"vin0": vin0, "vin1": vin1, "beta": beta, "out_of_range": ranges}
    if ranges:
        return answer
    answer["settled_v"] = out1
    answer["error_mv"] = (out1 - gain * vin1) * 1e3
    answer["error_pct"] = 100 * (out1 - gain * vin1) / (gain * vin1)
    answer["settle_ns"] = model.settle_time(vin0, vin1, beta) * 1e9
    answer["out_noise_uv"] = model.output_noise(beta) * 1e6
    return answer


def predict_main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="make model")
    ap.add_argument("--gain", default="2")
    ap.add_argument("--vstep", default=str(SPEC_STEP))
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdd")
    ap.add_argument("--temp")
    ap.add_argument("--variant", default="")
    args = ap.parse_args(argv)
    chosen, status = variant_cli("make model", args.variant)
    if chosen is None:
        return status
    try:
        corner = resolve(args.corner, args.vdd, args.temp)
        gain, vstep = check_step(args.gain, args.vstep, corner["vdd"])
    except ValueError as exc:
        print(f"make model: {exc}", file=sys.stderr)
        return 2

    root = Path.cwd()
    config = root / "build" / "model" / f"{Path(chosen.config).stem}_model.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    note = f"CORNER={args.corner}" + ("" if chosen.name == DEFAULT else f" VARIANT={chosen.name}")
    config.write_text(corner_toml(chosen.config, corner, f"{note} (make model)"))
    cmd = ["signoff", "sim", str(config.relative_to(root)), "model", "--corner", SIM_CORNER,
           "-j", "1"]
    print(f"make model: {Path(chosen.macro).stem}, {corner['name']}: {corner['process']}, "
          f"{corner['vdd']:g} V, {corner['temp']:g} C, res {corner['res']}, cap {corner['cap']}",
          file=sys.stderr)
    print("make model: " + " ".join(cmd), file=sys.stderr)
    proc = subprocess.run(cmd, cwd=root, capture_output=True, text=True)
    sys.stderr.write(proc.stdout + proc.stderr)
    lines = [line for line in proc.stdout.splitlines() if line.strip()]
    try:
        if not lines:
            raise SimError("signoff sim printed nothing")
        params = spec_folder(lines[-1], root) / "model" / SIM_CORNER / "model_params.json"
        model = Model(**json.loads(params.read_text()))
        view = core_tag(lines[-1], chosen.core, root)
    except (SimError, OSError, ValueError, TypeError) as exc:
        print(f"make model: the block simulations gave no model: {exc}", file=sys.stderr)
        return 1

    if gain != 2:
        print(f"make model: GAIN {gain:g} closes the open loop measured with the gain-2 "
              f"divider at beta = 1/{gain:g}; a divider of another impedance moves its pole",
              file=sys.stderr)
    answer = predict(model, gain, vstep)
    if answer["out_of_range"]:
        for reason in answer["out_of_range"]:
            print(f"make model: the step leaves the linear range: {reason}; no linear answer "
                  f"is given", file=sys.stderr)
        return 1
    tag = f"model of {Path(chosen.macro).stem}, fitted with the core {view}"
    print(f"model.input_v = {answer['vin0']:g} to {answer['vin1']:g} V  ({tag})")
    print(f"model.settled_v = {answer['settled_v']:.6g} V  ({tag})")
    print(f"model.error_mv = {answer['error_mv']:.4g} mV  ({tag}; against {gain:g} x "
          f"{answer['vin1']:g} V)")
    print(f"model.error_pct = {answer['error_pct']:.4g} %  ({tag})")
    print(f"model.settle_ns = {answer['settle_ns']:.4g} ns  ({tag}; to 0.1 % of its final "
          f"value)")
    print(f"model.out_noise_uv = {answer['out_noise_uv']:.4g} uV  ({tag}; rms, 10 Hz to "
          f"100 MHz)")
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["bench"]:
        sys.exit(bench_main(sys.argv[2:]))
    if sys.argv[1:2] == ["predict"]:
        sys.exit(predict_main(sys.argv[2:]))
    print("usage: python3 -m shrike.model bench [--variant V] | predict [--gain G] [--vstep V] "
          "[--corner C] [--variant V]",
          file=sys.stderr)
    sys.exit(2)
