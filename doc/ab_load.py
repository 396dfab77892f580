"""shrike_amp and shrike_amp_ab into resistive loads, for the datasheet (make ab-load).

Runs the THD deck at gain 2 (0.6 V pp at 10 kHz at OUT, 2 pF in parallel with RL to mid-supply)
on both macros over a few loads at tt and ss_cold, and the drive deck at the five corners, through
doc/ab_compare.toml. It writes doc/thd_load.png and doc/ab_load.rst, the table that the datasheet
includes, and names the commit in both.
"""
from __future__ import annotations

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from doc.plots import signoff_sim
from shrike.sim import parse_items

CONFIG = "doc/ab_compare.toml"
RUNS = Path("build/signoff/ab_load")
LOGS = Path("build/ab_load")
DOC = Path("doc")
LOADS = ["1k", "2k", "5k", "10k", "100k"]
THD_CORNERS = ["tt", "ss_cold"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
VARIANTS = {"a": "shrike_amp (class A)", "ab": "shrike_amp_ab (class AB)"}
THD_LIMIT = -60.0

class LoadError(Exception):
    pass


def ohms(text: str) -> float:
    """'2k' -> 2000.0; the suffixes that the loads use."""
    m = re.fullmatch(r"(\d+(?:\.\d+)?)(k|meg)?", text)
    if not m:
        raise LoadError(f"unparsed load {text!r}")
    return float(m[1]) * {None: 1.0, "k": 1e3, "meg": 1e6}[m[2]]


def read_runs(lines: list[str], wanted, at: str, error: type[Exception]) -> dict:
    """(bench, corner, value of the parameter at) -> {figure: value} for every wanted key, from
    signoff sim's lines "BENCH CORNER[ AT=VALUE]: figures". wanted maps each key to the figures
    that it must hold, or is a set of keys that need none; a message in place of figures, a
    figure that must be there missing or not finite, or a key missing, is an error."""
    need = wanted if isinstance(wanted, dict) else dict.fromkeys(wanted, ())
    pattern = re.compile(rf"^(?P<bench>\S+) (?P<corner>\S+?)(?: {at}=(?P<at>\S+))?: (?P<rest>.*)$")
    out: dict = {}
    for line in lines:
        m = pattern.match(line.rstrip("\n"))
        if not m:
            continue
        key = (m["bench"], m["corner"], m["at"])
        if key not in need:
            continue
        where = " ".join(k for k in key if k)
        items = parse_items(m["rest"])
        if items is None:
            raise error(f"{where} printed no figures: {m['rest']}")
        figures = {name: float(value) for name, value, _ in items}
        for name in need[key]:
            if name not in figures:
                raise error(f"{where} printed no {name}")
            if not math.isfinite(figures[name]):
                raise error(f"{where}: {name} is {figures[name]}")
        out[key] = figures
    missing = [" ".join(k for k in key if k) for key in sorted(need, key=str) if key not in out]
    if missing:
        raise error(f"no figures for {', '.join(missing)}")
    return out


def read_lines(lines: list[str], wanted: set[tuple[str, str, str | None]]) -> dict:
    """(bench, corner, rl) -> {figure: value} for every wanted key (read_runs)."""
    return read_runs(lines, wanted, "rl", LoadError)


def run(name: str, benches: list[str], corners: list[str], loads: list[str] | None,
        jobs: int) -> dict:
    cmd = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "-j", str(jobs),
           "--out", str(RUNS / name)]
    if loads:
        cmd += ["--at", "rl=" + ",".join(loads)]
    out = signoff_sim(cmd, LOGS / f"{name}.log", "doc.ab_load", LoadError)
    wanted = {(b, c, rl) for b in benches for c in corners for rl in (loads or [None])}
    return read_lines(out.splitlines(), wanted)


def commit(error: type[Exception] = LoadError) -> str:
    """The checkout's commit, which the generated files name; error is raised outside git."""
    proc = subprocess.run(["git", "rev-parse", "--short", "HEAD"], stdout=subprocess.PIPE,
                          text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           stdout=subprocess.PIPE, text=True).stdout.strip()
    if proc.returncode != 0:
        raise error("not a git checkout: the files must name their commit")
    return proc.stdout.strip() + (" with uncommitted changes" if dirty else "")


def plot(thd: dict, source: str) -> Path:
    fig = Figure(figsize=(6, 3.6))
    FigureCanvasAgg(fig)
    ax = fig.subplots()
    x = [ohms(rl) for rl in LOADS]
    for variant, label in VARIANTS.items():
        for corner, style in zip(THD_CORNERS, ("-", "--")):
            y = [thd[(f"thd_{variant}", corner, rl)]["thd_db"] for rl in LOADS]
            ax.semilogx(x, y, style, marker="o", label=f"{label}, {corner}")
    ax.axhline(THD_LIMIT, color="grey", linewidth=0.8)
    ax.set_xlabel("load to mid-supply, in parallel with 2 pF (ohm)")
    ax.set_ylabel("THD to the 10th harmonic (dB)")
    ax.set_title("Gain 2, 0.6 V pp at 10 kHz at OUT", fontsize=9)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=7)
    fig.text(0.01, 0.01, source, fontsize=6, color="grey")
    fig.tight_layout()
    path = DOC / "thd_load.png"
    fig.savefig(path, dpi=100)
    return path


def rst_table(head: list[str], body: list[list[str]]) -> list[str]:
    """A simple reST table, each column as wide as its widest cell."""
    widths = [max(len(r[i]) for r in [head] + body) for i in range(len(head))]
    rule = "  ".join("=" * w for w in widths)

    def row(cells: list[str]) -> str:
        return "  ".join(c.ljust(w) for c, w in zip(cells, widths)).rstrip()

    return [rule, row(head), rule] + [row(r) for r in body] + [rule, ""]


def table(thd: dict, drive: dict, source: str) -> str:
    lines = [f".. generated by doc/ab_load.py (make ab-load) on commit {source}; do not edit", ""]
    head = ["load", "corner"] + [f"THD {v.upper()} (dB)" for v in VARIANTS] + \
           [f"fundamental {v.upper()} (V)" for v in VARIANTS]
    body = []
    for rl in LOADS:
        for corner in THD_CORNERS:
            cells = [rl, corner]
            cells += [f"{thd[(f'thd_{v}', corner, rl)]['thd_db']:.1f}" for v in VARIANTS]
            cells += [f"{thd[(f'thd_{v}', corner, rl)]['fundamental_v']:.3f}" for v in VARIANTS]
            body.append(cells)
    lines += rst_table(head, body)
    head = ["corner", "source A (mA)", "sink A (mA)", "source AB (mA)", "sink AB (mA)"]
    body = []
    for corner in CORNERS:
        a = drive[("drive_a", corner, None)]
        ab = drive[("drive_ab", corner, None)]
        body.append([corner, f"{a['source_ma']:.3f}", f"{a['sink_ma']:.2f}",
                     f"{ab['source_ma']:.2f}", f"{ab['sink_ma']:.2f}"])
    lines += rst_table(head, body)
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m doc.ab_load", description=__doc__)
    ap.add_argument("-j", "--jobs", type=int, default=2, help="cores for signoff sim")
    args = ap.parse_args(argv)
    try:
        source = commit()
        thd = run("thd", ["thd_a", "thd_ab"], THD_CORNERS, LOADS, args.jobs)
        drive = run("drive", ["drive_a", "drive_ab"], CORNERS, None, args.jobs)
        for key, figures in thd.items():
            if not math.isfinite(figures.get("thd_db", math.nan)):
                raise LoadError(f"{key}: no finite thd_db")
        print(plot(thd, f"doc/ab_load.py, commit {source}"))
        path = DOC / "ab_load.rst"
        path.write_text(table(thd, drive, source))
        print(path)
    except LoadError as exc:
        print(f"doc.ab_load: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
