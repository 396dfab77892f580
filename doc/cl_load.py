"""shrike_amp and shrike_amp_ab against load capacitance, for the datasheet (make cl-load).

Runs the follower's loop deck (benches/loop_cl.sp and its class-AB copy) on both macros over the
loads at the five corners, both cores extracted, and the compensation's operating point
(benches/zero_op.sp, benches/ab/zero_op.sp) on the schematic cores, through doc/cl_load.toml. It
writes doc/cl_load.png and doc/cl_load.rst, the tables that the datasheet includes, and names
the commit in both.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import NullFormatter

from doc.ab_load import commit, read_runs, rst_table
from doc.plots import signoff_sim
from shrike.results import core_view

CONFIG = "doc/cl_load.toml"
RUNS = Path("build/signoff/cl_load")
LOGS = Path("build/cl_load")
DOC = Path("doc")
LOADS = ["0.5p", "1p", "2p", "3p", "5p", "7p", "10p", "15p", "20p"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
MACROS = {"a": "shrike_amp", "ab": "shrike_amp_ab"}
CORES = {"a": "shrike_core", "ab": "shrike_core_ab"}
TICKS = [0.5, 1, 2, 5, 10, 20]
PM_LEVELS = (45.0, 55.0)
UGB_LIMIT = 10.0
# the zero counts as on the output pole while z/p2 stays within 20 % of 1
BAND = 0.2
LOOP_FIGURES = ("ugb_mhz", "pm_deg", "p2_mhz")
ZERO_FIGURES = ("rzgm", "gm_ms", "cc_pf", "cx_devices_pf", "co_devices_pf")

# extracted net names of X, OUT and Cc's plate on Mz (Y), the same in both cores
NET_X, NET_OUT, NET_Y = "x", "OUT", "x2_y"

class LoadError(Exception):
    pass


def picofarads(text: str) -> float:
    """'0.5p' -> 0.5; the loads are written in pF."""
    m = re.fullmatch(r"(\d+(?:\.\d+)?)p", text)
    if not m:
        raise LoadError(f"unparsed load {text!r}")
    return float(m[1])


def read_lines(lines: list[str], wanted: dict) -> dict:
    """(bench, corner, cl) -> {figure: value} for every key of wanted, which maps each key to the
    figures that it must hold (doc.ab_load.read_runs)."""
    return read_runs(lines, wanted, "cl", LoadError)


def wiring(netlist: Path) -> dict:
    """The extraction's capacitance, pF: X and OUT each to every net but X, Y and OUT, and Y to
    OUT (beside the MIM)."""
    if not netlist.is_file():
        raise LoadError(f"{netlist}: no extracted netlist")
    total = {"x": 0.0, "out": 0.0, "y_out": 0.0}
    seen = set()
    branch = {NET_X, NET_OUT, NET_Y}
    for number, line in enumerate(netlist.read_text().splitlines(), start=1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise LoadError(f"{netlist}:{number}: unparsed capacitor {line!r}")
        try:
            farads = float(fields[3])
        except ValueError:
            raise LoadError(f"{netlist}:{number}: unparsed capacitor {line!r}") from None
        nets = {fields[1], fields[2]}
        seen |= nets
        if nets == {NET_Y, NET_OUT}:
            total["y_out"] += farads * 1e12
        for net, name in ((NET_X, "x"), (NET_OUT, "out")):
            if net in nets and not nets & (branch - {net}):
                total[name] += farads * 1e12
    for net in branch:
        if net not in seen:
            raise LoadError(f"{netlist}: no capacitance on net {net}")
    return total


def zero_ratio(cl_pf: float, zero: dict, wires: dict) -> float:
    """z/p2 at the load cl_pf: p2/z = (R_Z gm - 1) Cc^2 / (Cc (CL + C_X) + C_X CL) (design review
    R8), with CL the whole load on OUT."""
    cc, cx, c2, r = parts(zero, wires, cl_pf)
    return (cc * (c2 + cx) + cx * c2) / ((r - 1.0) * cc ** 2)


def parts(zero: dict, wires: dict, cl_pf: float) -> tuple[float, float, float, float]:
    """Cc, C_X and the whole load on OUT (pF), and R_Z gm."""
    cc = zero["cc_pf"] + wires["y_out"]
    cx = zero["cx_devices_pf"] + wires["x"]
    c2 = cl_pf + zero["co_devices_pf"] + wires["out"]
    r = zero["rzgm"]
    if r <= 1.0:
        raise LoadError(f"R_Z gm {r} is not above 1: the zero is not in the left half-plane")
    return cc, cx, c2, r


def zero_window(zero: dict, wires: dict) -> tuple[float, float]:
    """The loads (pF) between which z/p2 stays within BAND of 1; z/p2 rises linearly with CL,
    so the ends solve it exactly. The lower end is 0 where the band holds down to no load."""
    cc, cx, _, r = parts(zero, wires, 0.0)
    slope = (cc + cx) / ((r - 1.0) * cc ** 2)
    at_zero = zero_ratio(0.0, zero, wires)
    low = (1.0 - BAND - at_zero) / slope
    high = (1.0 + BAND - at_zero) / slope
    if high <= 0:
        raise LoadError(f"z/p2 is {at_zero:.3f} with no load: past the band at every load")
    return max(low, 0.0), high


def largest_load(loads_pf: list[float], pm: list[float], level: float) -> float | None:
    """The largest load (pF) at which PM stays at or above level, interpolated linearly in
    log CL between the measured loads where PM first falls under it; None where it never does."""
    if any(b <= a for a, b in zip(loads_pf, loads_pf[1:])):
        raise LoadError("loads must rise")
    if pm[0] < level:
        raise LoadError(f"PM {pm[0]:.2f} deg is under {level} deg at the lightest load, "
                        f"{loads_pf[0]} pF")
    for i in range(1, len(pm)):
        if pm[i] < level:
            x0, x1 = math.log(loads_pf[i - 1]), math.log(loads_pf[i])
            t = (pm[i - 1] - level) / (pm[i - 1] - pm[i])
            return math.exp(x0 + t * (x1 - x0))
    return None


def at_load(loads_pf: list[float], values: list[float], cl_pf: float) -> float:
    """values interpolated linearly in log CL at cl_pf, inside the measured loads."""
    if not loads_pf[0] <= cl_pf <= loads_pf[-1]:
        raise LoadError(f"{cl_pf:.3g} pF lies outside the measured loads")
    x = math.log(cl_pf)
    for i in range(1, len(loads_pf)):
        if cl_pf <= loads_pf[i]:
            x0, x1 = math.log(loads_pf[i - 1]), math.log(loads_pf[i])
            t = (x - x0) / (x1 - x0)
            return values[i - 1] + t * (values[i] - values[i - 1])
    return values[-1]


def worst_corner(loop: dict, variant: str) -> str:
    """The corner whose PM falls lowest over the loads."""
    return min(CORNERS, key=lambda c: min(loop[(f"loop_cl_{variant}", c, cl)]["pm_deg"]
                                          for cl in LOADS))


def curves(loop: dict, variant: str, corner: str) -> tuple[list[float], list[float]]:
    pm = [loop[(f"loop_cl_{variant}", corner, cl)]["pm_deg"] for cl in LOADS]
    ugb = [loop[(f"loop_cl_{variant}", corner, cl)]["ugb_mhz"] for cl in LOADS]
    return pm, ugb


def run(name: str, benches: list[str], loads: list[str] | None, schematic: bool, figures,
        jobs: int) -> dict:
    cmd = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(CORNERS), "-j", str(jobs),
           "--out", str(RUNS / name)]
    if loads:
        cmd += ["--at", "cl=" + ",".join(loads)]
    if schematic:
        cmd.append("--schematic")
    out = signoff_sim(cmd, LOGS / f"{name}.log", "doc.cl_load", LoadError)
    wanted = {(b, c, cl): figures for b in benches for c in CORNERS for cl in (loads or [None])}
    result = read_lines(out.splitlines(), wanted)
    for variant, core in CORES.items():
        try:
            view = core_view(RUNS / name, core)
        except ValueError as exc:
            raise LoadError(str(exc)) from None
        if view != ("schematic" if schematic else "extracted"):
            raise LoadError(f"run {name} simulated {core} {view}")
    return result


def plot(loop: dict, source: str) -> Path:
    fig = Figure(figsize=(7, 3.2))
    FigureCanvasAgg(fig)
    ax_pm, ax_ugb = fig.subplots(1, 2)
    x = [picofarads(cl) for cl in LOADS]
    for variant, style in zip(MACROS, ("-", "--")):
        corner = worst_corner(loop, variant)
        pm, ugb = curves(loop, variant, corner)
        label = f"{MACROS[variant]}, {corner}"
        ax_pm.semilogx(x, pm, style, marker="o", markersize=3, label=label)
        ax_ugb.semilogx(x, ugb, style, marker="o", markersize=3, label=label)
    for level in PM_LEVELS:
        ax_pm.axhline(level, color="grey", linewidth=0.8)
    ax_ugb.axhline(UGB_LIMIT, color="grey", linewidth=0.8)
    ax_pm.set_ylabel("phase margin (deg)")
    ax_ugb.set_ylabel("unity-gain bandwidth (MHz)")
    for ax in (ax_pm, ax_ugb):
        ax.set_xticks(TICKS, [f"{t:g}" for t in TICKS])
        ax.xaxis.set_minor_formatter(NullFormatter())
        ax.set_xlabel("load capacitance (pF)")
        ax.grid(True, which="both", linewidth=0.3)
        ax.legend(fontsize=7)
    fig.suptitle("Unity-gain follower, each macro at the corner of its lowest phase margin",
                 fontsize=9)
    fig.text(0.01, 0.01, source, fontsize=6, color="grey")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path = DOC / "cl_load.png"
    fig.savefig(path, dpi=100)
    return path


def largest_text(value: float | None) -> str:
    return "beyond 20" if value is None else f"{value:.1f}"


def output_pole(cl_pf: float, zero: dict, wires: dict) -> float:
    """p2 (MHz) at the load cl_pf from the expression gm Cc / (Cc (CL + C_X) + C_X CL)."""
    cc, cx, c2, _ = parts(zero, wires, cl_pf)
    return zero["gm_ms"] * 1e-3 * cc / (2 * math.pi * (cc * (c2 + cx) + cx * c2) * 1e-12) / 1e6


def beyond(x: list[float], pm: list[float], high: float) -> tuple[float, float]:
    """PM at the top of the zero's band and its fall per doubling of CL from there to the
    heaviest load."""
    top = at_load(x, pm, high)
    return top, (top - pm[-1]) / math.log2(x[-1] / high)


def table(loop: dict, zero: dict, wires: dict, source: str) -> str:
    lines = [f".. generated by doc/cl_load.py (make cl-load) on commit {source}; do not edit", "",
             f"Generated by doc/cl_load.py from doc/cl_load.toml on commit {source}. The largest "
             "loads and the phase margin at the top of the zero's band are interpolated "
             "linearly in log CL between the measured loads.", ""]
    x = [picofarads(cl) for cl in LOADS]
    head = ["macro", "corner", "PM >= 45 deg up to (pF)", "PM >= 55 deg up to (pF)",
            "least PM (deg)", "least UGB (MHz)"]
    body = []
    for variant, macro in MACROS.items():
        for corner in CORNERS:
            pm, ugb = curves(loop, variant, corner)
            body.append([macro, corner,
                         largest_text(largest_load(x, pm, PM_LEVELS[0])),
                         largest_text(largest_load(x, pm, PM_LEVELS[1])),
                         f"{min(pm):.1f}", f"{min(ugb):.2f}"])
    lines += rst_table(head, body)
    head = ["macro", "corner", "R_Z gm", "Cc (pF)", "C_X (pF)", "C_O (pF)", "z/p2 at 2 pF",
            "z within 20 % of p2 (pF)", "PM at its top (deg)", "PM fall beyond (deg/octave)",
            "p2 at 20 pF, fitted / expression (MHz)"]
    body = []
    for variant, macro in MACROS.items():
        wire = wires[variant]
        for corner in CORNERS:
            pm, _ = curves(loop, variant, corner)
            z = zero[(f"zero_{variant}", corner, None)]
            cc, cx, c_o, r = parts(z, wire, 0.0)
            low, high = zero_window(z, wire)
            top, fall = beyond(x, pm, high)
            fitted = loop[(f"loop_cl_{variant}", corner, LOADS[-1])]["p2_mhz"]
            body.append([macro, corner, f"{r:.2f}", f"{cc:.2f}", f"{cx:.2f}", f"{c_o:.2f}",
                         f"{zero_ratio(2.0, z, wire):.2f}", f"{low:.1f} to {high:.1f}",
                         f"{top:.1f}", f"{fall:.1f}",
                         f"{fitted:.1f} / {output_pole(x[-1], z, wire):.1f}"])
    lines += rst_table(head, body)
    for figure, title, fmt in (("pm_deg", "phase margin (deg)", "{:.1f}"),
                               ("ugb_mhz", "unity-gain bandwidth (MHz)", "{:.2f}")):
        head = ["macro", "corner"] + [cl + "F" for cl in LOADS]
        body = []
        for variant, macro in MACROS.items():
            for corner in CORNERS:
                body.append([macro, corner] + [
                    fmt.format(loop[(f"loop_cl_{variant}", corner, cl)][figure]) for cl in LOADS])
        lines += [f"The follower's {title} at each load:", ""] + rst_table(head, body)
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m doc.cl_load", description=__doc__)
    ap.add_argument("-j", "--jobs", type=int, default=3, help="cores for signoff sim")
    args = ap.parse_args(argv)
    try:
        source = commit(LoadError)
        loop = run("loop", [f"loop_cl_{v}" for v in MACROS], LOADS, False, LOOP_FIGURES,
                   args.jobs)
        zero = run("zero", [f"zero_{v}" for v in MACROS], None, True, ZERO_FIGURES, args.jobs)
        wires = {v: wiring(RUNS / "loop" / "netlists" / f"{core}.spice")
                 for v, core in CORES.items()}
        text = table(loop, zero, wires, source)
        print(plot(loop, f"doc/cl_load.py, doc/cl_load.toml, commit {source}"))
        path = DOC / "cl_load.rst"
        path.write_text(text)
        print(path)
    except LoadError as exc:
        print(f"doc.cl_load: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
