from __future__ import annotations

import argparse
import csv
import itertools
import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

from shrike.corners import PROCESSES
from shrike.results import core_view, spec_rows
from shrike.sim import bench_line, parse_items, row_line

CONFIG = "signoff/shrike.toml"
GRID = Path("build/grid")
RUNS = Path("build/signoff/grid")
GDS = Path("build/gds/shrike_core.gds")
CORE = "shrike_core"
BENCHES = ("loop", "step")

PASSIVES = ("low", "high")
SUPPLIES = (1.62, 1.98)
TEMPERATURES = (-40.0, 125.0)

STATUSES = ("met", "missed", "measured", "not measured")
_LIMIT = re.compile(r"\((at (?:least|most) [^)]*)\)")


class GridError(Exception):
    pass


def points() -> list[dict]:
    out = []
    for process, passive, vdd, temp in itertools.product(PROCESSES, PASSIVES, SUPPLIES,
                                                         TEMPERATURES):
        name = f"{process}_{passive}_{vdd:.2f}_{'cold' if temp < 0 else 'hot'}"
        out.append({"name": name.replace(".", "v"), "process": process, "res": passive,
                    "cap": passive, "vdd": vdd, "temp": temp})
    return out


def grid_toml(config: str, grid: list[dict]) -> str:
    lines = ["# written by python3 -m shrike.grid on every run; never committed",
             f"include = {json.dumps(config)}"]
    for point in grid:
        lines += ["", "[[corner]]",
                  f"name = {json.dumps(point['name'])}",
                  f"process = {json.dumps(point['process'])}",
                  f"vdd = {point['vdd']!r}",
                  f"temp = {point['temp']!r}",
                  f"res = {json.dumps(point['res'])}",
                  f"cap = {json.dumps(point['cap'])}"]
    return "\n".join(lines) + "\n"


def bench_rows(rows: list[dict], benches=BENCHES) -> list[dict]:
    for row in rows:
        if not isinstance(row.get("name"), str) or not isinstance(row.get("figure"), str):
            raise GridError(f"a [[spec]] row without a name or a figure: {row!r}")
    return [row for row in rows if row["figure"].partition(".")[0] in benches]


def figures_of(rows: list[dict]) -> list[str]:
    return list(dict.fromkeys(row["figure"] for row in rows))


def read_point(lines: list[str], rc: int, point: str, rows: list[dict], root: Path) -> dict:
    """One point's figures, row lines and core view from signoff sim's output; problems are
    what keeps the point from counting as measured."""
    problems: list[str] = []
    figures: dict[str, str] = {}
    messages: dict[str, str] = {}
    verdicts: dict[str, tuple[str, str]] = {}
    for line in lines:
        line = line.rstrip("\n")
        row = row_line(line)
        if row:
            status = row["status"].removesuffix(" on the schematic")
            if status not in STATUSES:
                problems.append(f"unread row line: {line!r}")
            verdicts[row["name"]] = (status, row["text"])
            continue
        bench = bench_line(line)
        if (bench and bench["bench"] in BENCHES and bench["corner"] == point
                and not bench["mismatch"]):
            items = parse_items(bench["rest"])
            if items is None:
                messages[bench["bench"]] = bench["rest"]
                continue
            for name, value, _ in items:
                figures[f"{bench['bench']}.{name}"] = value

    for name, message in messages.items():
        problems.append(f"bench {name} failed: {message}")
    for figure in figures_of(rows):
        if figure not in figures:
            if figure.partition(".")[0] not in messages:
                problems.append(f"figure {figure} missing")
        elif not math.isfinite(float(figures[figure])):
            problems.append(f"figure {figure} is not finite ({figures[figure]})")
    for row in rows:
        if row["name"] not in verdicts:
            problems.append(f"no line for row {row['name']}")
        elif verdicts[row["name"]][0] not in ("met", "missed"):
            problems.append(f"row {row['name']}: {verdicts[row['name']][0]}: "
                            f"{verdicts[row['name']][1]}")

    text = [line for line in lines if line.strip()]
    core = ""
    if not text or not text[-1].startswith("Not a sign-off."):
        problems.append("signoff sim did not finish: its last line is missing")
    try:
        core = core_view(root / RUNS / point, CORE)
        if core != "extracted":
            problems.append(f"{CORE} ran on its schematic, not extracted")
    except (OSError, ValueError) as exc:
        problems.append(str(exc))

    stretch = {row["name"] for row in rows if row.get("stretch")}
    missed = [name for name, (status, _) in verdicts.items()
              if status == "missed" and name not in stretch]
    if rc not in (0, 1):
        problems.append(f"signoff sim exited {rc}")
    elif rc == 1 and not missed and not problems:
        problems.append("signoff sim exited 1 with no row missed")
    elif rc == 0 and missed:
        problems.append(f"signoff sim exited 0 with {', '.join(missed)} missed")
    return {"point": point, "figures": figures, "verdicts": verdicts, "core": core,
            "missed": missed,
            "stretch_missed": [name for name, (status, _) in verdicts.items()
                               if status == "missed" and name in stretch],
            "problems": problems}


def status_of(result: dict) -> str:
    if result["problems"]:
        return "run failed"
    words = "missed " + ", ".join(result["missed"]) if result["missed"] else "met"
    if result["stretch_missed"]:
        words += "; stretch missed " + ", ".join(result["stretch_missed"])
    return words


def run_point(config: Path, point: str, jobs: int, root: Path) -> tuple[list[str], int, float]:
    cmd = ["signoff", "sim", str(config), *BENCHES, "--corner", point, "-j", str(jobs),
           "--out", str(RUNS / point)]
    start = time.monotonic()
    try:
        proc = subprocess.run(cmd, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True)
    except OSError as exc:
        return [f"cannot run signoff: {exc}\n"], 127, time.monotonic() - start
    return proc.stdout.splitlines(keepends=True), proc.returncode, time.monotonic() - start


def limits_of(results: list[dict], rows: list[dict]) -> dict[str, str]:
    """Each row's limit as signoff words it in its row lines ("at least 10")."""
    out = {}
    for row in rows:
        for result in results:
            text = result["verdicts"].get(row["name"], ("", ""))[1]
            found = _LIMIT.search(text)
            if found:
                out[row["name"]] = found[1]
                break
    return out


def markdown(grid: list[dict], results: list[dict], rows: list[dict], command: str) -> str:
    figures = figures_of(rows)
    limits = limits_of(results, rows)
    by_point = {result["point"]: result for result in results}
    lines = [
        "# PVT grid",
        "",
        f"Written by python3 -m shrike.grid. Each point is one run of `{command}`, with the "
        "core extracted (Magic, capacitance only) and the reference and the divider on their "
        "schematics. Figures are as signoff printed them, and each status is signoff's "
        "verdict on the rows below at that point.",
        "",
        "| row | figure | limit | points missed |",
        "|---|---|---|---|",
    ]
    for row in rows:
        missed = [r["point"] for r in results if row["name"] in r["missed"] + r["stretch_missed"]]
        kind = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {row['name']}{kind} | {row['figure']} | {limits.get(row['name'], '')} "
                     f"{row.get('unit', '')} | {len(missed)} of {len(results)} |")
    lines += ["", "| point | process | res, cap | VDD (V) | temp (C) | "
              + " | ".join(figures) + " | core | status |",
              "|---" * (len(figures) + 7) + "|"]
    for point in grid:
        result = by_point.get(point["name"])
        values = [result["figures"].get(f, "") if result else "" for f in figures]
        lines.append(f"| {point['name']} | {point['process']} | {point['res']} | "
                     f"{point['vdd']:g} | {point['temp']:g} | " + " | ".join(values)
                     + f" | {result['core'] if result else ''} | "
                     f"{status_of(result) if result else 'not run'} |")
    lines += ["", "## Misses", ""]
    misses = miss_lines(results)
    lines += [f"- {line}" for line in misses] or ["No row is missed at any point."]
    failed = [r for r in results if r["problems"]]
    if failed:
        lines += ["", "## Failed runs", ""]
        lines += [f"- {r['point']}: {'; '.join(r['problems'])}" for r in failed]
    return "\n".join(lines) + "\n"


def miss_lines(results: list[dict]) -> list[str]:
    out = []
    for result in results:
        for name in result["missed"] + result["stretch_missed"]:
            status, text = result["verdicts"][name]
            kind = " (stretch)" if name in result["stretch_missed"] else ""
            out.append(f"{result['point']}: row {name}{kind}, {status}: {text}")
    return out


def write_csv(path: Path, grid: list[dict], results: list[dict], rows: list[dict]) -> None:
    figures = figures_of(rows)
    by_point = {result["point"]: result for result in results}
    with path.open("w", newline="") as fh:
        out = csv.writer(fh)
        out.writerow(["point", "process", "res", "cap", "vdd", "temp", *figures, "core",
                      "status", "missed_rows"])
        for point in grid:
            result = by_point.get(point["name"])
            out.writerow([point["name"], point["process"], point["res"], point["cap"],
                          f"{point['vdd']:g}", f"{point['temp']:g}",
                          *[result["figures"].get(f, "") if result else "" for f in figures],
                          result["core"] if result else "",
                          status_of(result) if result else "not run",
                          " ".join(result["missed"] + result["stretch_missed"]) if result else ""])


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(
        prog="python3 -m shrike.grid",
        description="the loop and step benches over the 40-point PVT grid, core extracted",
        epilog="Exit status: 0 when every point ran and printed every figure that a row names, "
               "whether or not rows are missed (misses are results, written to grid.md and "
               "printed); 1 when a run failed, a figure or a row line is missing or signoff's "
               "output cannot be read; 2 for a bad command line.")
    ap.add_argument("-j", "--jobs", type=int, default=2, help="cores for each signoff sim")
    ap.add_argument("--config", default=CONFIG)
    args = ap.parse_args(argv)
    if args.jobs < 1:
        ap.error("--jobs must be 1 or more")
    root = Path.cwd()

    if not (root / GDS).is_file():
        print(f"shrike.grid: no {GDS}: make gds first", file=sys.stderr)
        return 1
    try:
        rows = bench_rows(spec_rows(args.config, root))
    except (OSError, ValueError, GridError) as exc:
        print(f"shrike.grid: cannot read {args.config}: {exc}", file=sys.stderr)
        return 1
    if not rows:
        print(f"shrike.grid: {args.config} has no row on {', '.join(BENCHES)}", file=sys.stderr)
        return 1

    grid = points()
    (root / GRID / "logs").mkdir(parents=True, exist_ok=True)
    config = GRID / "grid.toml"
    (root / config).write_text(grid_toml(args.config, grid))
    command = f"signoff sim {config} {' '.join(BENCHES)} --corner POINT -j {args.jobs}"

    results = []
    start = time.monotonic()
    for number, point in enumerate(grid, start=1):
        lines, rc, seconds = run_point(config, point["name"], args.jobs, root)
        (root / GRID / "logs" / f"{point['name']}.log").write_text("".join(lines))
        result = read_point(lines, rc, point["name"], rows, root)
        result["seconds"] = seconds
        results.append(result)
        print(f"shrike.grid: {number}/{len(grid)} {point['name']}: {status_of(result)} "
              f"({seconds:.0f} s)", file=sys.stderr, flush=True)
        for problem in result["problems"]:
            print(f"shrike.grid:   {problem}", file=sys.stderr, flush=True)
    total = time.monotonic() - start

    text = markdown(grid, results, rows, command)
    (root / GRID / "grid.md").write_text(text)
    write_csv(root / GRID / "grid.csv", grid, results, rows)
    sys.stdout.write(text)
    misses = miss_lines(results)
    print(f"\n{len(misses)} misses over {len(grid)} points" + ":" * bool(misses))
    for line in misses:
        print(f"MISSED {line}")
    failed = [r["point"] for r in results if r["problems"]]
    print(f"{len(grid)} points in {total / 60:.1f} min; tables in {GRID}/grid.md and grid.csv")
    if failed:
        print(f"shrike.grid: {len(failed)} points failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
