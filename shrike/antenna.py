from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

SCRATCH = Path("build/antenna")
FINISHED = "antennacheck finished."
_VIOLATION = re.compile(r"^Antenna violation detected at plane (?P<plane>\S+)$")
_RATIO = re.compile(r"^Effective antenna ratio \S+ > limit \S+$")

SCRIPT = """gds readonly true
gds read {gds}
load {cell}
select top cell
extract no all
extract do local
extract all
antennacheck debug
antennacheck
quit -noprompt
"""


class AntennaError(Exception):
    """Magic's antenna check did not run to its end, or its log cannot be read."""


def violations(log: str) -> list[str]:
    """The violation lines of one antennacheck log. A log that does not reach the check's last
    line is an error, never an empty list."""
    lines = log.splitlines()
    if not any(line.strip() == FINISHED for line in lines):
        raise AntennaError(f"the log has no line '{FINISHED}'")
    if not any(line.strip() == "Running antenna checks." for line in lines):
        raise AntennaError("the log has no line 'Running antenna checks.'")
    found = []
    for number, line in enumerate(lines):
        text = line.strip()
        if "ntenna violation" in text and not _VIOLATION.match(text):
            raise AntennaError(f"unparsed line: {text!r}")
        if _VIOLATION.match(text):
            ratio = lines[number + 1].strip() if number + 1 < len(lines) else ""
            if not _RATIO.match(ratio):
                raise AntennaError(f"a violation without its ratio: {text!r}")
            found.append(f"{text}: {ratio}")
    return found


def magicrc() -> Path:
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not path.is_file():
        raise AntennaError(f"no Magic set-up at {path}")
    return path


def check(gds: Path, scratch: Path = SCRATCH) -> list[str]:
    """Magic's antennacheck on the top cell of one GDS, named as the file, in its own folder."""
    if not gds.is_file():
        raise AntennaError(f"no {gds}")
    cell = gds.stem
    folder = scratch / cell
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "antenna.tcl").write_text(SCRIPT.format(gds=gds.resolve(), cell=cell))
    try:
        proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()),
                               "antenna.tcl"], cwd=folder, capture_output=True, text=True,
                              timeout=600)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise AntennaError(f"{cell}: cannot run Magic: {exc}") from None
    log = proc.stdout + proc.stderr
    (folder / "antenna.log").write_text(log)
    if proc.returncode != 0:
        raise AntennaError(f"{cell}: Magic exited {proc.returncode}; see {folder / 'antenna.log'}")
    try:
        return violations(log)
    except AntennaError as exc:
        raise AntennaError(f"{cell}: {exc}; see {folder / 'antenna.log'}") from None


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Magic's antenna check on drawn cells")
    ap.add_argument("gds", nargs="+", type=Path)
    args = ap.parse_args(argv)
    status = 0
    for gds in args.gds:
        try:
            found = check(gds)
        except AntennaError as exc:
            print(f"antenna: {exc}", file=sys.stderr)
            status = 1
            continue
        for line in found:
            print(f"  {gds.stem}: {line}")
        print(f"{gds.stem}: {len(found)} antenna violations")
        if found:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
