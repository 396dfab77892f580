from __future__ import annotations

import argparse
import csv
import math
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from shrike.corners import limits_corners
from shrike.results import config_tables
from shrike.sim import SimError, bench_line, core_tag, parse_items, row_line
from shrike.variants import DEFAULT, VARIANTS, Variant, variant_cli

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CLASS_A = VARIANTS[DEFAULT]
CORE = CLASS_A.core
CELL = CLASS_A.cell
FIXED_CELL = CLASS_A.fixed_cell
NULLING = "XMZ"


class BaselineError(Exception):
    """A run failed, or a figure is missing or cannot be read."""


# cells

def subcircuit(text: str) -> tuple[list[str], dict[str, list[str]]]:
    """The ports of a netlist's one .subckt and its instances as lists of words, by name."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise BaselineError("a continuation line before any statement")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    heads = [ln for ln in lines if ln.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise BaselineError(f"{len(heads)} .subckt lines, not one")
    ports = heads[0].split()[1:]
    instances: dict[str, list[str]] = {}
    for line in lines:
        if line.startswith("."):
            continue
        words = line.split()
        key = words[0].upper()
        if key in instances:
            raise BaselineError(f"instance {words[0]} twice")
        instances[key] = words
    return ports, instances


def compare_cells(product: str, fixed: str) -> list[str]:
    """How the fixed-gate cell departs from the product's other than in its nulling device's
    gate and size; empty when it does not."""
    try:
        ports, devices = subcircuit(product)
        fixed_ports, fixed_devices = subcircuit(fixed)
    except BaselineError as exc:
        return [f"cannot read a cell: {exc}"]
    problems = []
    if [p.upper() for p in ports] != [p.upper() for p in fixed_ports]:
        problems.append(f"ports {' '.join(fixed_ports)} against the product's {' '.join(ports)}")
    if devices.keys() != fixed_devices.keys():
        problems.append(f"devices {' '.join(sorted(fixed_devices))} against the product's "
                        f"{' '.join(sorted(devices))}")
    for name in sorted(devices.keys() & fixed_devices.keys()):
        ours, theirs = devices[name], fixed_devices[name]
        if name != NULLING:
            if [w.lower() for w in ours] != [w.lower() for w in theirs]:
                problems.append(f"{name} differs from the product's")
            continue
        if len(theirs) < 6 or len(ours) < 6:
            problems.append(f"{name} is not a four-terminal device")
            continue
        if theirs[2].upper() != "VDD":
            problems.append(f"{name}'s gate is on {theirs[2]}, not VDD")
        for index, role in ((1, "drain"), (3, "source"), (4, "body")):
            if theirs[index].upper() != ours[index].upper():
                problems.append(f"{name}'s {role} is on {theirs[index]}, not {ours[index]}")
        if theirs[5].lower() != ours[5].lower():
            problems.append(f"{name} is a {theirs[5]}, not a {ours[5]}")
    if NULLING not in devices:
        problems.append(f"the product's cell has no {NULLING}")
    return problems


# the copy

def tracked_files(root: Path) -> list[str]:
    """The files that git tracks under root, build/ left out."""
    try:
        done = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True,
                              text=True, check=False)
    except OSError as exc:
        raise BaselineError(f"cannot run git: {exc}") from None
    if done.returncode:
        raise BaselineError(f"git ls-files exited {done.returncode}: {done.stderr.strip()}")
    files = [f for f in done.stdout.split("\0") if f and not f.startswith("build/")]
    if not files:
        raise BaselineError("git ls-files lists no file")
    return files


def make_copy(root: Path, copy: Path, files: list[str], cell: str = CELL,
              fixed_cell: str = FIXED_CELL) -> list[str]:
    """Fill copy (emptied first) with files from root, and the fixed-gate cell in place of the
    product's. The tracked files missing from the working tree are returned."""
    if copy.exists():
        shutil.rmtree(copy)
    missing = []
    for name in files:
        source = root / name
        if not source.exists() and not source.is_symlink():
            missing.append(name)
            continue
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target, follow_symlinks=False)
    shutil.copyfile(root / fixed_cell, copy / cell)
    return missing


# figures

def extremes(values: dict[str, float], corners=CORNERS) -> tuple[str, float, str, float]:
    """(corner, least, corner, greatest) over the corners; every corner must have a finite
    value. Ties go to the first corner listed."""
    missing = [c for c in corners if c not in values]
    if missing:
        raise BaselineError(f"no figure at {', '.join(missing)}")
    bad = [c for c in corners if not math.isfinite(values[c])]
    if bad:
        raise BaselineError(f"a figure that is not finite at {', '.join(bad)}")
    low = min(corners, key=lambda c: values[c])
    high = max(corners, key=lambda c: values[c])
    return low, values[low], high, values[high]


def spread(values: dict[str, float], corners=CORNERS) -> float:
    """Greatest less least over the corners."""
    _, low, _, high = extremes(values, corners)
    return high - low


def read_row(path: Path, row: str, corners=CORNERS) -> dict[str, float]:
    """One row's value at each corner from a run's spec/values.csv."""
    if not path.is_file():
        raise BaselineError(f"no {path}")
    out: dict[str, float] = {}
    with path.open(newline="") as fh:
        reader = csv.DictReader(fh)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise BaselineError(f"{path}: no header with row, where and value")
        for rec in reader:
            if rec.get("row") != row:
                continue
            try:
                corner = rec["where"].replace(",", " ").split()[0]
                value = float(rec["value"])
            except (AttributeError, IndexError, TypeError, ValueError):
                raise BaselineError(f"{path}: unparsed line {rec!r}") from None
            if corner in out:
                raise BaselineError(f"{path}: row {row} twice at {corner}")
            out[corner] = value
    if not out:
        raise BaselineError(f"{path}: no row {row}")
    extremes(out, corners)
    return {c: out[c] for c in corners}


def bench_figure(lines: list[str], bench: str, figure: str, corners=CORNERS) -> dict[str, float]:
    """A bench's printed figure at each corner, from signoff sim's lines "BENCH CORNER: ..."."""
    out: dict[str, float] = {}
    for line in lines:
        m = bench_line(line)
        if not m or m["bench"] != bench or m["mismatch"]:
            continue
        items = parse_items(m["rest"])
        if items is None:
            raise BaselineError(f"{bench} at {m['corner']}: {m['rest']}")
        found = [value for name, value, _ in items if name == figure]
        if len(found) != 1:
            raise BaselineError(f"{bench} at {m['corner']} printed {len(found)} values of "
                                f"{figure}")
        if m["corner"] in out:
            raise BaselineError(f"{bench} at {m['corner']} printed twice")
        out[m["corner"]] = float(found[0])
    extremes(out, corners)
    return {c: out[c] for c in corners}


def run_problems(lines: list[str], status: int, benches, corners=CORNERS) -> tuple[list[str],
                                                                                    list[str]]:
    """(problems, rows missed) of one signoff sim run. Every bench must print its figures at
    every corner; exit status 1 is allowed only when rows were missed and every run worked."""
    problems, missed = [], []
    seen: set[tuple[str, str]] = set()
    for line in lines:
        line = line.rstrip("\n")
        m = bench_line(line)
        if m and m["bench"] in benches:
            seen.add((m["bench"], m["corner"]))
            if parse_items(m["rest"]) is None:
                problems.append(f"{m['bench']} at {m['corner']}: {m['rest']}")
            continue
        r = row_line(line)
        if r and not r["status"].startswith("met"):
            missed.append(line)
    for bench in benches:
        for corner in corners:
            if (bench, corner) not in seen:
                problems.append(f"{bench} printed no line at {corner}")
    if status not in (0, 1) or status == 1 and not problems and not missed:
        problems.append(f"signoff sim exited {status}")
    return problems, missed


# runs

def signoff_sim(root: Path, config: str, benches, out: str, jobs: int, schematic: bool,
                label: str, core: str = CORE) -> tuple[list[str], str, int]:
    """Run signoff sim from root; its lines, the core's view and its exit status."""
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(CORNERS)]
    if schematic:
        command.append("--schematic")
    command += ["-j", str(jobs), "--out", out]
    print(f"baseline: {label}: {' '.join(command)}  (in {root})", file=sys.stderr, flush=True)
    try:
        proc = subprocess.Popen(command, cwd=root, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except OSError as exc:
        raise BaselineError(f"{label}: cannot run signoff: {exc}") from None
    assert proc.stdout is not None
    lines = []
    for line in proc.stdout:
        lines.append(line)
        sys.stderr.write(line)
        sys.stderr.flush()
    status = proc.wait()
    text = [ln for ln in lines if ln.strip()]
    if not text:
        raise BaselineError(f"{label}: signoff sim printed nothing (exit status {status})")
    try:
        view = core_tag(text[-1], core, root)
    except SimError as exc:
        raise BaselineError(f"{label}: {exc}") from None
    return lines, view, status


def checked(lines: list[str], status: int, benches, label: str) -> None:
    problems, missed = run_problems(lines, status, benches)
    for line in missed:
        print(f"baseline: {label}: {line}", file=sys.stderr)
    if problems:
        raise BaselineError(f"{label}: " + "; ".join(problems))


# report

def table(pm: dict[tuple[str, str], dict[str, float]],
          rzgm6: dict[tuple[str, str], dict[str, float]], variant: Variant = CLASS_A) -> str:
    """The printed table: phase margins by corner, spreads, R_Z ranges."""
    columns = list(pm)
    width = max(len(f"{copy}, {view}") for copy, view in columns) + 3
    out = ["phase margin (deg), ac loop slew step benches at the limits' five corners"]
    if variant.core_layout is None:
        out.append(f"{variant.core} has no layout yet: every run is on the schematic, and there "
                   f"is no extracted product run")
    out.append("corner".ljust(10) + "".join(f"{copy}, {view}".ljust(width)
                                            for copy, view in columns))
    for corner in CORNERS:
        out.append(corner.ljust(10) + "".join(f"{pm[key][corner]:.2f}".ljust(width)
                                              for key in columns))
    out.append("")
    out.append("phase-margin spread, greatest less least over the five corners")
    for key in columns:
        low_corner, low, high_corner, high = extremes(pm[key])
        out.append(f"  {key[0]}, {key[1]}: {high - low:.2f} deg ({high:.2f} at {high_corner}, "
                   f"{low:.2f} at {low_corner})  ({key[1]})")
    out.append("")
    out.append(f"{variant.rz_label} in the unity-gain follower ({variant.rz_bench} bench), least "
               f"and greatest")
    for key, values in rzgm6.items():
        low_corner, low, high_corner, high = extremes(values)
        out.append(f"  {key[0]}, {key[1]}: {low:.3g} ({low_corner}) to {high:.3g} "
                   f"({high_corner}), at tt {values['tt']:.3g}  ({key[1]})")
    return "\n".join(out) + "\n"


def write_pm(path: Path, pm: dict[tuple[str, str], dict[str, float]]) -> None:
    with path.open("w", newline="") as fh:
        writer = csv.writer(fh)
        writer.writerow(["copy", "view", "corner", "pm_deg"])
        for (copy, view), values in pm.items():
            for corner in CORNERS:
                writer.writerow([copy, view, corner, f"{values[corner]:.4f}"])


# plan

def bench_names(config: str, root: Path) -> set[str]:
    """The [[bench]] names of a configuration and of the files that it includes."""
    try:
        benches = config_tables(config, "bench", root)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise BaselineError(f"cannot read {config} or a file that it includes: {exc}") from None
    return {bench.get("name", "") for bench in benches}


def runs(variant: Variant, root: Path, copy: Path) -> list[tuple]:
    """The phase-margin runs as (copy, folder, configuration, benches, out, schematic): the
    product and the fixed-gate copy on the schematic, and the product extracted once its core
    is drawn."""
    schematic = f"{variant.run_prefix}.schematic"
    plan = [("product", root, variant.config, variant.benches, schematic, True)]
    if variant.core_layout is not None:
        plan.append(("product", root, variant.config, ("loop",),
                     f"{variant.run_prefix}.extracted", False))
    plan.append(("baseline", copy, variant.config, variant.benches, schematic, True))
    return plan


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shrike.baseline",
                                 description="phase-margin spread, product and fixed-gate copy")
    ap.add_argument("-j", "--jobs", type=int, default=2, help="cores for each signoff sim")
    ap.add_argument("--variant", default="", help="a or ab; empty is class A")
    args = ap.parse_args(argv)
    variant, status = variant_cli("baseline", args.variant)
    if variant is None:
        return status
    if args.jobs < 1:
        print("baseline: -j takes 1 or more", file=sys.stderr)
        return 2
    root = Path.cwd()
    copy = root / variant.copy

    try:
        known = limits_corners(root / "signoff" / "shrike.limits.toml")
        unknown = [c for c in CORNERS if c not in known]
        if unknown:
            raise BaselineError(f"corners {', '.join(unknown)} are not in the limits")
        if variant.core_layout is not None and not (root / variant.core_layout).is_file():
            raise BaselineError(f"no {variant.core_layout}: run make gds first")
        if variant.rz_bench not in bench_names(variant.rz_config, root):
            raise BaselineError(f"{variant.rz_config} has no bench {variant.rz_bench}, which "
                                f"prints {variant.rz_figure}")
        problems = compare_cells((root / variant.cell).read_text(),
                                 (root / variant.fixed_cell).read_text())
        if problems:
            raise BaselineError(f"{variant.fixed_cell} against {variant.cell}: "
                                + "; ".join(problems))

        missing = make_copy(root, copy, tracked_files(root), variant.cell, variant.fixed_cell)
        if missing:
            raise BaselineError("tracked files missing from the working tree: "
                                + ", ".join(missing))
        print(f"baseline: {variant.copy} holds the tracked files, {variant.fixed_cell} as "
              f"{variant.cell}", file=sys.stderr)

        # phase margins, then R_Z in the follower
        pm: dict[tuple[str, str], dict[str, float]] = {}
        rzgm6: dict[tuple[str, str], dict[str, float]] = {}
        for name, where, config, benches, out, schematic in runs(variant, root, copy):
            label = f"{name}, {'schematic' if schematic else 'extracted core'}"
            lines, view, status = signoff_sim(where, config, benches, out, args.jobs,
                                              schematic, label, variant.core)
            checked(lines, status, benches, label)
            if view != ("schematic" if schematic else "extracted"):
                raise BaselineError(f"{label}: the core ran {view}")
            pm[(name, view)] = read_row(where / out / "spec" / "values.csv", variant.pm_row)

        for name, where in (("product", root), ("baseline", copy)):
            label = f"{name}, {variant.rz_label}"
            lines, view, status = signoff_sim(where, variant.rz_config, (variant.rz_bench,),
                                              f"{variant.run_prefix}.{variant.rz_bench}",
                                              args.jobs, True, label, variant.core)
            checked(lines, status, (variant.rz_bench,), label)
            if view != "schematic":
                raise BaselineError(f"{label}: the core ran {view}")
            rzgm6[(name, view)] = bench_figure(lines, variant.rz_bench, variant.rz_figure)

        text = table(pm, rzgm6, variant)
    except (BaselineError, OSError, ValueError) as exc:
        print(f"baseline: {exc}", file=sys.stderr)
        return 1

    write_pm(copy / "pm.csv", pm)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
