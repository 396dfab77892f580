from __future__ import annotations

import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")  # sky130's FET corners, as signoff names them
TYPICAL = {"vdd": 1.8, "temp": 27.0, "res": "nom", "cap": "nom"}  # a bare process's defaults
DEFAULT_LIMITS = "signoff/shrike.limits.toml"

__all__ = ["PROCESSES", "TYPICAL", "DEFAULT_LIMITS", "limits_corners", "number", "resolve",
           "resolve_cli", "main"]


def limits_corners(limits: str | Path = DEFAULT_LIMITS) -> dict[str, dict]:
    """The [[corner]] tables of the limits file, by name."""
    path = Path(limits)
    with path.open("rb") as fh:
        data = tomllib.load(fh)
    corners = {}
    for c in data.get("corner", []):
        if "name" not in c:
            raise ValueError(f"{path}: a [[corner]] without a name")
        corners[c["name"]] = c
    if not corners:
        raise ValueError(f"{path}: no [[corner]]")
    return corners


def number(label: str, value, unit: str) -> float | None:
    if value is None or (isinstance(value, str) and value.strip() == ""):
        return None
    if isinstance(value, bool):
        raise ValueError(f"{label} must be a number in {unit}, not {value!r}")
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{label} must be a number in {unit}, not {value!r}") from None
    if not math.isfinite(x):
        raise ValueError(f"{label} must be a finite number in {unit}, not {value!r}")
    return x


def _from_limits(c: dict) -> dict:
    return {
        "name": c["name"],
        "process": c["process"],
        "vdd": float(c["vdd"]),
        "temp": float(c["temp"]),
        "res": c.get("res", "nom"),
        "cap": c.get("cap", "nom"),
        "params": dict(c.get("params", {})),
    }


def resolve(corner: str, vdd=None, temp=None, limits: str | Path = DEFAULT_LIMITS) -> dict:
    """A make target's CORNER, VDD and TEMP as name, process, vdd (V), temp (C), res, cap and
    params; an empty VDD or TEMP counts as not given."""
    v = number("VDD", vdd, "V")
    t = number("TEMP", temp, "C")
    if v is not None and v <= 0:
        raise ValueError(f"VDD must be positive, not {vdd!r}")
    if t is not None and t < -273.15:
        raise ValueError(f"TEMP {temp!r} C lies below absolute zero")
    known = limits_corners(limits)
    name = corner.strip() if isinstance(corner, str) else corner
    if name in known:
        out = _from_limits(known[name])
        if name in PROCESSES:
            bare = {"process": name, **TYPICAL}
            if any(out[k] != bare[k] for k in bare) or out["params"]:
                raise ValueError(
                    f"{name!r} is both a corner of {limits} and a bare process, and they "
                    f"differ ({ {k: out[k] for k in bare} } against {bare})")
    elif name in PROCESSES:
        out = {"name": name, "process": name, **TYPICAL, "params": {}}
    else:
        names = sorted(known) + [p for p in PROCESSES if p not in known]
        raise ValueError(
            f"unknown corner {corner!r}: give a corner of {limits} "
            f"({', '.join(sorted(known))}) or a bare process ({', '.join(PROCESSES)}); "
            f"valid names: {', '.join(names)}")
    if v is not None:
        out["vdd"] = v
    if t is not None:
        out["temp"] = t
    return out


def resolve_cli(prog: str, corner: str, vdd=None, temp=None,
                limits: str | Path = DEFAULT_LIMITS) -> tuple[dict | None, int]:
    """resolve() for a command line: (the corner, 0), or (None, exit status) after saying why
    on stderr: 2 for a bad argument, 1 for a limits file that cannot be read."""
    try:
        return resolve(corner, vdd, temp, limits), 0
    except ValueError as exc:
        print(f"{prog}: {exc}", file=sys.stderr)
        return None, 2
    except OSError as exc:
        print(f"{prog}: cannot read the limits: {exc}", file=sys.stderr)
        return None, 1


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shrike.corners",
                                 description="resolve a make target's CORNER, VDD and TEMP")
    ap.add_argument("corner")
    ap.add_argument("--vdd")
    ap.add_argument("--temp")
    ap.add_argument("--limits", default=DEFAULT_LIMITS)
    ap.add_argument("--json", action="store_true", help="print one JSON object")
    args = ap.parse_args(argv)
    c, status = resolve_cli("shrike.corners", args.corner, args.vdd, args.temp, args.limits)
    if c is None:
        return status
    if args.json:
        print(json.dumps(c))
    else:
        for k in ("name", "process", "vdd", "temp", "res", "cap"):
            print(f"{k} = {c[k]:g}" if isinstance(c[k], float) else f"{k} = {c[k]}")
        for k, val in c["params"].items():
            print(f"param {k} = {val}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
