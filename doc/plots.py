from __future__ import annotations

import argparse
import csv
import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from shrike.corners import limits_corners
from shrike.extract import read_loop, read_step, read_wrdata
from shrike.results import core_view, spec_rows
from shrike.sim import bench_line, parse_items

CONFIG = "signoff/shrike.toml"
LIMITS = "signoff/shrike.limits.toml"
RUNS = Path("build/signoff/plots")
LOGS = Path("build/plots")
BASELINE = Path("build/baseline/pm.csv")
BASELINE_COLUMNS = ["copy", "view", "corner", "pm_deg"]
BASELINE_COPY = "baseline"
DOC = Path("doc")
CORE = "shrike_core"
STEP_AT = 1e-6
BAND = 1e-3
FINAL_WINDOW = 100e-9


class PlotError(Exception):
    pass


# signoff runs

def signoff_sim(cmd: list[str], log: Path, prog: str, error: type[Exception]) -> str:
    """Runs signoff sim, keeps its output in log and returns it; a run that could not start or
    that signoff ended with an error (exit other than 0 or 1) raises error."""
    print(f"{prog}: " + " ".join(cmd), file=sys.stderr, flush=True)
    try:
        proc = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as exc:
        raise error(f"cannot run signoff: {exc}") from None
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(proc.stdout)
    if proc.returncode not in (0, 1):
        raise error(f"{' '.join(cmd)} exited {proc.returncode}; see {log}")
    return proc.stdout


def run(name: str, benches: list[str], corners: list[str], schematic: bool = False,
        jobs: int = 2) -> dict:
    cmd = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "-j", str(jobs),
           "--out", str(RUNS / name)]
    if schematic:
        cmd.append("--schematic")
    out = signoff_sim(cmd, LOGS / f"{name}.log", "doc.plots", PlotError)
    figures = read_figures(out.splitlines(), benches, corners)
    view = core_view(RUNS / name, CORE)
    if view != ("schematic" if schematic else "extracted"):
        raise PlotError(f"run {name} simulated the core {view}")
    return {"folder": RUNS / name / "spec", "view": view, "figures": figures}


def read_figures(lines: list[str], benches: list[str], corners: list[str]) -> dict:
    """(bench, corner) -> {figure: value} from signoff sim's bench lines; every pair must
    have printed figures."""
    figures: dict = {}
    for line in lines:
        m = bench_line(line)
        if not m or m["mismatch"] or m["bench"] not in benches or m["corner"] not in corners:
            continue
        items = parse_items(m["rest"])
        if items is None:
            raise PlotError(f"{m['bench']} {m['corner']} failed: {m['rest']}")
        figures[(m["bench"], m["corner"])] = {name: float(value) for name, value, _ in items}
    missing = [f"{b} at {c}" for b in benches for c in corners if (b, c) not in figures]
    if missing:
        raise PlotError(f"no figures for {', '.join(missing)}")
    return figures


def figure(runs: dict, bench: str, name: str, corners: list[str]) -> dict[str, float]:
    out = {}
    for corner in corners:
        value = runs["figures"][(bench, corner)].get(name)
        if value is None or not math.isfinite(value):
            raise PlotError(f"{bench}.{name} missing or not finite at {corner}")
        out[corner] = value
    return out


def trace(runs: dict, bench: str, corner: str, file: str) -> Path:
    path = runs["folder"] / bench / corner / file
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path


# what the plots compute

def extremes(values: dict[str, float]) -> tuple[str, str]:
    """The keys of the lowest and the highest value."""
    if not values:
        raise ValueError("no values")
    for key, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{key}: {value!r} is not finite")
    return min(values, key=values.get), max(values, key=values.get)


def final_value(t: np.ndarray, v: np.ndarray, window: float = FINAL_WINDOW) -> float:
    """Time-weighted mean of the piecewise-linear trace over its last window seconds."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t[-1] - t[0] < window:
        raise ValueError(f"the record is shorter than the final window ({window:g} s)")
    start = t[-1] - window
    inner = t > start
    tt = np.concatenate([[start], t[inner]])
    vv = np.concatenate([[np.interp(start, t, v)], v[inner]])
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / window)


def read_baseline(path: Path, corners: list[str]) -> dict[tuple[str, str], dict[str, float]]:
    """(copy, view) -> {corner: pm_deg}; each series must hold every corner exactly once."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file (make baseline writes it)")
    series: dict = {}
    with path.open(newline="") as fh:
        reader = csv.reader(fh)
        header = next(reader, None)
        if header != BASELINE_COLUMNS:
            raise PlotError(f"{path}: header {header!r}, not {','.join(BASELINE_COLUMNS)}")
        for number, record in enumerate(reader, start=2):
            if not record:
                continue
            try:
                copy, view, corner, pm = record
                pm = float(pm)
            except ValueError:
                raise PlotError(f"{path}:{number}: unparsed line {record!r}") from None
            if not math.isfinite(pm) or corner not in corners:
                raise PlotError(f"{path}:{number}: unparsed line {record!r}")
            if corner in series.setdefault((copy, view), {}):
                raise PlotError(f"{path}:{number}: {copy} {view} at {corner} a second time")
            series[(copy, view)][corner] = pm
    if not series:
        raise PlotError(f"{path}: no data line")
    for key, values in series.items():
        if missing := [c for c in corners if c not in values]:
            raise PlotError(f"{path}: {key[0]} {key[1]} lacks {', '.join(missing)}")
    return series


def spread(values: dict[str, float]) -> float:
    low, high = extremes(values)
    return values[high] - values[low]


def limit(name: str, key: str) -> float:
    row = next((r for r in spec_rows(LIMITS) if r.get("name") == name), None)
    if row is None or key not in row:
        raise PlotError(f"{LIMITS}: no {key} in row {name}")
    return float(row[key])


# the plots

def figure_of(height: float, rows: int = 1):
    fig = Figure(figsize=(6, height))
    FigureCanvasAgg(fig)
    return fig, fig.subplots(rows, 1, sharex=True)


def save(fig, name: str) -> Path:
    path = DOC / name
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    return path


def bode(runs: dict, corners: list[str]) -> Path:
    ugb = figure(runs, "loop", "ugb_mhz", corners)
    pm = figure(runs, "loop", "pm_deg", corners)
    low, high = extremes(ugb)
    fig, (gain, phase) = figure_of(4.6, 2)
    for corner in dict.fromkeys(["tt", low, high]):
        f, loop = read_loop(trace(runs, "loop", corner, "loop.dat"))
        label = f"{corner} (UGB {ugb[corner]:.1f} MHz, PM {pm[corner]:.1f} deg)"
        gain.semilogx(f, 20 * np.log10(np.abs(loop)), label=label)
        phase.semilogx(f, np.degrees(np.unwrap(np.angle(loop))), label=label)
    gain.axhline(0, color="grey", linewidth=0.6)
    phase.axhline(-180, color="grey", linewidth=0.6)
    gain.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_ylim(-40, None)
    phase.set_ylim(-270, 10)
    gain.legend(fontsize=7)
    gain.grid(True, which="both", linewidth=0.3)
    phase.grid(True, which="both", linewidth=0.3)
    gain.set_title("Open-loop gain, unity-gain loop, 2 pF, extracted core", fontsize=9)
    return save(fig, "bode.png")


def step(runs: dict) -> Path:
    settle = figure(runs, "step", "settle_ns", ["tt"])["tt"]
    t, v = read_step(trace(runs, "step", "tt", "step.dat"))
    final = final_value(t, v)
    half = BAND * abs(final)
    ns = (t - STEP_AT) * 1e9
    shown = (ns > -100) & (ns < 600)
    fig, (whole, error) = figure_of(4.6, 2)
    whole.plot(ns[shown], v[shown])
    whole.set_ylabel("OUT (V)")
    error.plot(ns[shown], (v[shown] - final) * 1e3)
    error.axhspan(-half * 1e3, half * 1e3, color="tab:green", alpha=0.2,
                  label=f"0.1 % of {final:.4f} V (+-{half * 1e3:.2f} mV)")
    error.axvline(settle, color="tab:red", linewidth=0.8, label=f"settled, {settle:.1f} ns")
    error.set_ylim(-5 * half * 1e3, 5 * half * 1e3)
    error.set_ylabel("OUT - final (mV)")
    error.set_xlabel("time after the input step (ns)")
    error.legend(fontsize=7, loc="upper right")
    whole.grid(True, linewidth=0.3)
    error.grid(True, linewidth=0.3)
    whole.set_title("Gain-2 step, INP 0.15 V to 0.40 V, 2 pF, tt, extracted core", fontsize=9)
    return save(fig, "step.png")


def noise(runs: dict, corners: list[str]) -> Path:
    density = figure(runs, "noise", "vn_nv_rthz", corners)
    _, worst = extremes(density)
    fig, ax = figure_of(3.6)
    for corner in dict.fromkeys(["tt", worst]):
        data = read_wrdata(trace(runs, "noise", corner, "noise.dat"))
        if data.shape[1] != 2:
            raise PlotError(f"noise.dat at {corner}: {data.shape[1]} columns, not 2")
        ax.loglog(data[:, 0], data[:, 1] * 1e9,
                  label=f"{corner} ({density[corner]:.1f} nV/rtHz at 100 kHz)")
    ax.axhline(limit("noise", "max"), color="grey", linestyle="--", linewidth=0.8,
               label=f"stretch target at 100 kHz, {limit('noise', 'max'):g} nV/rtHz")
    ax.axvline(100e3, color="grey", linewidth=0.5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input noise (nV/rtHz)")
    ax.legend(fontsize=7)
    ax.grid(True, which="both", linewidth=0.3)
    ax.set_title("Input-referred noise density, unity-gain follower, extracted core",
                 fontsize=9)
    return save(fig, "noise.png")


def pm_corners(extracted: dict, schematic: dict, corners: list[str]) -> Path:
    baseline = read_baseline(BASELINE, corners)
    series = {"shrike-amp, extracted core": figure(extracted, "loop", "pm_deg", corners),
              "shrike-amp, schematic core": figure(schematic, "loop", "pm_deg", corners)}
    # the product's own lines come from the runs above, so only the baseline copy is taken
    chosen = {key: values for key, values in baseline.items() if key[0] == BASELINE_COPY}
    if not chosen:
        raise PlotError(f"{BASELINE}: no line of copy {BASELINE_COPY}")
    for (copy, view), values in sorted(chosen.items()):
        series[f"{copy} (fixed-gate nulling), {view} core"] = values
    fig, ax = figure_of(3.6)
    x = np.arange(len(corners))
    for label, values in series.items():
        ax.plot(x, [values[c] for c in corners], marker="o",
                label=f"{label}, spread {spread(values):.2f} deg")
    ax.axhline(limit("pm", "min"), color="grey", linestyle="--", linewidth=0.8,
               label=f"limit {limit('pm', 'min'):g} deg")
    ax.set_xticks(x, corners)
    ax.set_ylabel("phase margin (deg)")
    ax.legend(fontsize=7)
    ax.grid(True, linewidth=0.3)
    ax.set_title("Unity-gain phase margin at the five corners, 2 pF", fontsize=9)
    return save(fig, "pm_corners.png")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m doc.plots",
                                 description="the datasheet's plots, from fresh signoff runs")
    ap.add_argument("-j", "--jobs", type=int, default=2, help="cores for each signoff sim")
    args = ap.parse_args(argv)
    start = time.monotonic()
    corners = list(limits_corners(LIMITS))

    made, failed = [], []

    def attempt(name, make):
        try:
            made.append(make())
        except (PlotError, OSError, ValueError) as exc:
            failed.append(f"{name}: {exc}")

    runs: dict = {}

    def sims():
        runs["extracted"] = run("extracted", ["loop", "noise"], corners, jobs=args.jobs)
        runs["schematic"] = run("schematic", ["loop"], corners, schematic=True, jobs=args.jobs)
        runs["step"] = run("step", ["step"], ["tt"], jobs=args.jobs)

    try:
        sims()
    except (PlotError, OSError, ValueError) as exc:
        print(f"doc.plots: {exc}", file=sys.stderr)
        return 1
    attempt("bode.png", lambda: bode(runs["extracted"], corners))
    attempt("step.png", lambda: step(runs["step"]))
    attempt("noise.png", lambda: noise(runs["extracted"], corners))
    attempt("pm_corners.png", lambda: pm_corners(runs["extracted"], runs["schematic"], corners))
    for path in made:
        print(f"{path}: {path.stat().st_size / 1024:.1f} kB")
    for line in failed:
        print(f"doc.plots: not made: {line}", file=sys.stderr)
    print(f"doc.plots: {time.monotonic() - start:.0f} s", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
