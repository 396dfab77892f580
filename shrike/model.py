from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import control
import numpy as np
from scipy.optimize import least_squares

from shrike.corners import number, resolve
from shrike.extract import ExtractError, loop_margins, read_loop, read_wrdata, settling_time
from shrike.sim import DEFAULT_CONFIG, SIM_CORNER, SimError, core_tag, corner_toml, spec_folder

STEP_FROM = 0.15  # V, where the input step starts
SPEC_STEP = 0.25  # V, the specification's step, 0.15 V to 0.40 V
T_STEP = 1e-6  # s, the step's instant in the bench and the model
T_RECORD = 2e-6  # s, recorded after the step, as the step bench
EDGE = 1e-9  # s, the input's edge
BAND = 1e-3  # settling band, relative to the final value
FINAL_WINDOW = 100e-9  # s, the final value's window at the record's end
NOISE_BAND = (10.0, 100e6)  # Hz, output noise integrated over the .noise sweep
RANGE_ERROR = 5e-3  # V, the error that bounds the input and output ranges
SUPPLY_SHIFT = 0.02  # the follower's supply current move that bounds the input range
LIVE_IDD = 20e-6  # A, least supply of a live amplifier, about I_B = 1 uA at 20 x I_B


class ModelError(Exception):
    pass


@dataclass
class Model:
    """Two poles and a zero, a slew limit on each edge, offset and input noise.

    a0       amplifier's DC gain, OUT over (INP - INN)
    beta     divider's feedback ratio, FB over OUT
    p1_hz    dominant pole, set by Cc's Miller multiplication
    p2_hz    non-dominant pole left once the zero has taken the output pole: the replica's
             R_Z with C_X, the mirror pole and (R1 || R2) C_INN, lumped
    z_hz     what is left of the zero near the crossover; > 0 right half-plane, < 0 left,
             inf when none
    sr_rise  V/s, and sr_fall: the tail current over Cc, on each edge
    vos      V, systematic input offset at the model's operating point
    vn_white V/rtHz, and vn_flicker_hz: input noise density vn^2 (1 + f_c/f)
    """

    a0: float
    beta: float
    p1_hz: float
    p2_hz: float
    z_hz: float
    sr_rise: float
    sr_fall: float
    vos: float = 0.0
    vn_white: float = 0.0
    vn_flicker_hz: float = 0.0
    in_low: float = -math.inf
    in_high: float = math.inf
    out_low: float = -math.inf
    out_high: float = math.inf

    def gbw(self) -> float:
        return self.a0 * self.p1_hz

    def open_loop(self) -> control.TransferFunction:
        s = control.TransferFunction.s
        zero = 1 if math.isinf(self.z_hz) else 1 - s / (2 * math.pi * self.z_hz)
        return self.a0 * zero / ((1 + s / (2 * math.pi * self.p1_hz))
                                 * (1 + s / (2 * math.pi * self.p2_hz)))

    def closed_loop(self, beta: float | None = None) -> control.TransferFunction:
        b = self.beta if beta is None else beta
        return control.feedback(self.open_loop(), b)

    def settled(self, vin: float, beta: float | None = None) -> float:
        b = self.beta if beta is None else beta
        return self.a0 * (vin + self.vos) / (1 + self.a0 * b)

    def step(self, vin0: float, vin1: float, beta: float | None = None,
             dt: float = 0.05e-9) -> tuple[np.ndarray, np.ndarray]:
        """OUT against time for an input step at T_STEP, slew-limited while the error is large."""
        b = self.beta if beta is None else beta
        w1 = 2 * math.pi * self.p1_hz
        w2 = 2 * math.pi * self.p2_hz
        k = 0.0 if math.isinf(self.z_hz) else self.p2_hz / self.z_hz
        gbw = self.a0 * w1
        dt = min(dt, 0.2 / w2)

        def vin(t):
            return vin0 + (vin1 - vin0) * min(max((t - T_STEP) / EDGE, 0.0), 1.0)

        def out(x):
            return -k * x[0] + (1 + k) * x[1]

        # v1: the dominant pole's node, whose rate the pair's tail current bounds as tanh
        # does a pair's current in weak inversion; v2: the second pole
        def rate(t, x):
            error = vin(t) + self.vos - b * out(x)
            slew = self.sr_rise if error > 0 else self.sr_fall
            return np.array([-w1 * x[0] + slew * math.tanh(gbw * error / slew),
                             w2 * (x[0] - x[1])])

        v0 = self.settled(vin0, b)
        x = np.array([v0, v0])
        steps = int(round(T_RECORD / dt))
        t_after = T_STEP + dt * np.arange(steps + 1)
        v_after = np.empty(steps + 1)
        v_after[0] = out(x)
        for i in range(steps):
            t = t_after[i]
            k1 = rate(t, x)
            k2 = rate(t + dt / 2, x + dt / 2 * k1)
            k3 = rate(t + dt / 2, x + dt / 2 * k2)
            k4 = rate(t + dt, x + dt * k3)
            x = x + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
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


def fit_loop_gain(f, loop) -> dict:
    """T = T0 (1 - s/z)/((1 + s/p1)(1 + s/p2)) fitted to the measured loop gain T.

    The settling error is the input step through 1/(1 + T), so that is the function matched,
    on its complex logarithm, 20 points a decade from the lowest frequency to 4 times the
    crossover. The output pole and the replica's zero nearly cancel and leave no trace there,
    so they are not asked for: p2 and z take what the band around the crossover shows."""
    f = np.asarray(f, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    fc, _ = loop_margins(f, loop)
    f_hi = min(4 * fc, float(f[-1]))
    grid = np.logspace(math.log10(f[0]), math.log10(f_hi), int(20 * math.log10(f_hi / f[0])) + 1)
    measured = np.exp(np.interp(np.log10(grid), np.log10(f), np.log(np.abs(loop)))
                      + 1j * np.interp(np.log10(grid), np.log10(f), np.unwrap(np.angle(loop))))
    target = -np.log(1 + measured)

    def loop_model(x):
        ln_t0, ln_p1, ln_p2, v = x
        jf = 1j * grid
        return (math.exp(ln_t0) * (1 - jf * v / fc)
                / ((1 + jf / math.exp(ln_p1)) * (1 + jf / math.exp(ln_p2))))

    def residual(x):
        r = -np.log(1 + loop_model(x)) - target
        return np.concatenate([r.real, r.imag])

    t0 = float(np.abs(loop[0]))
    best = None
    for p2 in (fc, 3 * fc, 10 * fc):
        for v in (-0.3, 0.0, 0.3):
            x0 = [math.log(t0), math.log(fc / t0), math.log(p2), v]
            sol = least_squares(residual, x0, method="lm", max_nfev=3000)
            if np.all(np.isfinite(sol.x)) and (best is None or sol.cost < best.cost):
                best = sol
    if best is None:
        raise ModelError("the loop-gain fit gave no finite result")
    ln_t0, ln_p1, ln_p2, v = best.x
    r = np.log(loop_model(best.x) / measured)
    return {"t0": math.exp(ln_t0), "p1_hz": math.exp(ln_p1), "p2_hz": math.exp(ln_p2),
            "z_hz": fc / v if v != 0 else math.inf, "crossover_hz": fc,
            "err_db": float(np.sqrt(np.mean(np.abs(r) ** 2)) * 20 / math.log(10))}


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


def fit(folder: Path, op: dict) -> tuple[Model, dict]:
    f, loop = read_loop(folder / "model_loop.dat")
    fitted = fit_loop_gain(f, loop)
    beta = op["vfb"] / op["vout"]
    a0 = fitted["t0"] / beta
    vos = op["vout"] / a0 + beta * op["vout"] - op["vin"]

    slew = read_wrdata(folder / "model_slew.dat")
    sr_rise, sr_fall = slew_rates(slew[:, 0], slew[:, 1], T_STEP, 2 * T_STEP)

    noise = read_wrdata(folder / "model_noise.dat")
    vn_white, corner = noise_fit(noise[:, 0], noise[:, 1])

    # the input range ends where the follower errs or where its tail current starves, which
    # a DC error alone hides: a starved pair still follows at DC, with no bandwidth
    inputs = read_wrdata(folder / "model_in_range.dat")
    if inputs.shape[1] != 4:
        raise ModelError("model_in_range.dat needs the time, the input, V(OUT) and I(VDD) of the "
                         "follower's ramp")
    _, vin_sweep, follow, supply = inputs.T
    supply_mid = np.interp(0.5, vin_sweep, supply)
    starved = np.abs(supply / supply_mid - 1) / SUPPLY_SHIFT * RANGE_ERROR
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
                  z_hz=fitted["z_hz"], sr_rise=sr_rise, sr_fall=sr_fall, vos=vos,
                  vn_white=vn_white, vn_flicker_hz=corner, in_low=in_low, in_high=in_high,
                  out_low=out_low, out_high=out_high)
    return model, fitted


def run_bench(root: Path, folder: Path, header: str, netlist: str, vdd: float) -> list:
    deck = (root / "benches" / "model.sp").read_text().splitlines()
    text = "\n".join([deck[0], f".include {header}", f".include {netlist}",
                      f".include {root / 'cells' / 'shrike_amp.spice'}", *deck[1:]]) + "\n"
    (folder / "model_run.sp").write_text(text)
    proc = subprocess.run(["ngspice", "-b", "model_run.sp"], cwd=folder, capture_output=True,
                          text=True)
    (folder / "model_run.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise ModelError(f"ngspice exited {proc.returncode}; see {folder / 'model_run.log'}")
    op = read_log(proc.stdout)
    check_alive(op, vdd)
    model, fitted = fit(folder, op)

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
    return [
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
        ("fit_err_db", fitted["err_db"]),
        ("sr_rise_v_per_us", model.sr_rise / 1e6),
        ("sr_fall_v_per_us", model.sr_fall / 1e6),
        ("vos_mv", model.vos * 1e3),
        ("in_low_v", model.in_low),
        ("in_high_v", model.in_high),
        ("out_low_v", model.out_low),
        ("out_high_v", model.out_high),
    ]


def bench_main() -> int:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as exc:
        print(f"shrike.model bench: run under signoff ({exc})", file=sys.stderr)
        return 2
    try:
        figures = run_bench(Path.cwd(), folder, header, netlist, vdd)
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


def _argument(name: str, text: str, unit: str) -> float:
    value = number(name, text, unit)
    if value is None:
        raise ValueError(f"{name} is empty")
    return value


def check_arguments(gain_text: str, vstep_text: str, vdd: float) -> tuple[float, float]:
    gain = _argument("GAIN", gain_text, "V/V")
    vstep = _argument("VSTEP", vstep_text, "V")
    if gain < 1:
        raise ValueError(f"GAIN {gain_text} is below 1, which a noninverting stage cannot give")
    if vstep == 0:
        raise ValueError("VSTEP is 0: there is no step to settle")
    if not 0 <= STEP_FROM + vstep <= vdd:
        raise ValueError(f"VSTEP {vstep_text} takes the input from {STEP_FROM} V to "
                         f"{STEP_FROM + vstep:.4g} V, past the supply (0 to {vdd:g} V)")
    return gain, vstep


def predict_main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="make model")
    ap.add_argument("--gain", default="2")
    ap.add_argument("--vstep", default=str(SPEC_STEP))
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdd")
    ap.add_argument("--temp")
    args = ap.parse_args(argv)
    try:
        corner = resolve(args.corner, args.vdd, args.temp)
        gain, vstep = check_arguments(args.gain, args.vstep, corner["vdd"])
    except ValueError as exc:
        print(f"make model: {exc}", file=sys.stderr)
        return 2

    root = Path.cwd()
    config = root / "build" / "model" / "shrike_model.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(corner_toml(DEFAULT_CONFIG, corner, f"CORNER={args.corner} (make model)"))
    cmd = ["signoff", "sim", str(config.relative_to(root)), "model", "--corner", SIM_CORNER,
           "-j", "1"]
    print(f"make model: {corner['name']}: {corner['process']}, {corner['vdd']:g} V, "
          f"{corner['temp']:g} C, res {corner['res']}, cap {corner['cap']}", file=sys.stderr)
    print("make model: " + " ".join(cmd), file=sys.stderr)
    proc = subprocess.run(cmd, cwd=root, capture_output=True, text=True)
    sys.stderr.write(proc.stdout + proc.stderr)
    lines = [line for line in proc.stdout.splitlines() if line.strip()]
    try:
        if not lines:
            raise SimError("signoff sim printed nothing")
        params = spec_folder(lines[-1], root) / "model" / SIM_CORNER / "model_params.json"
        model = Model(**json.loads(params.read_text()))
        view = core_tag(lines[-1], "shrike_core", root)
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
    tag = f"model, fitted with the core {view}"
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
        sys.exit(bench_main())
    if sys.argv[1:2] == ["predict"]:
        sys.exit(predict_main(sys.argv[2:]))
    print("usage: python3 -m shrike.model bench | predict [--gain G] [--vstep V] [--corner C]",
          file=sys.stderr)
    sys.exit(2)
