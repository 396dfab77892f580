"""The make targets' variables, checked when make reads the Makefile, before anything is built
or simulated: VARIANT for make sim, make model and make baseline, CORNER (with VDD and TEMP)
for make sim and make model, GAIN and VSTEP for make model.

    python3 -m shrike.make_args GOAL [NAME=VALUE ...]

prints "ok", or one line that says what is wrong; the Makefile stops on anything but "ok"
(make's own error line, exit status 2). Only the standard library: it runs before the
project's Python environment is built."""
from __future__ import annotations

import sys

from shrike.corners import number, resolve
from shrike.variants import variant

STEP_FROM = 0.15  # V, where make model's input step starts (the specification's 0.15 V)

# the variables that each goal reads
GOALS = {
    "sim": ("VARIANT", "CORNER", "VDD", "TEMP"),
    "model": ("VARIANT", "CORNER", "VDD", "TEMP", "GAIN", "VSTEP"),
    "baseline": ("VARIANT",),
}


def check_step(gain_text: str, vstep_text: str, vdd: float) -> tuple[float, float]:
    """make model's GAIN and VSTEP, for a step from STEP_FROM at supply vdd."""
    gain = number("GAIN", gain_text, "V/V")
    vstep = number("VSTEP", vstep_text, "V")
    if gain is None:
        raise ValueError("GAIN is empty")
    if vstep is None:
        raise ValueError("VSTEP is empty")
    if gain < 1:
        raise ValueError(f"GAIN {gain_text} is below 1, which a noninverting stage cannot give")
    if vstep == 0:
        raise ValueError("VSTEP is 0: there is no step to settle")
    if not 0 <= STEP_FROM + vstep <= vdd:
        raise ValueError(f"VSTEP {vstep_text} takes the input from {STEP_FROM} V to "
                         f"{STEP_FROM + vstep:.4g} V, past the supply (0 to {vdd:g} V)")
    return gain, vstep


def check(goal: str, values: dict[str, str]) -> None:
    """Raises ValueError with the first thing wrong in the variables that goal reads."""
    if goal not in GOALS:
        raise ValueError(f"no checks for the goal {goal!r}")
    names = GOALS[goal]
    if "VARIANT" in names:
        variant(values.get("VARIANT", ""))
    if "CORNER" in names:
        corner = resolve(values.get("CORNER", "tt"), values.get("VDD"), values.get("TEMP"))
        if "GAIN" in names:
            check_step(values.get("GAIN", "2"), values.get("VSTEP", "0.25"), corner["vdd"])


def main(argv: list[str]) -> int:
    if not argv:
        print("usage: python3 -m shrike.make_args GOAL [NAME=VALUE ...]")
        return 2
    goal, pairs = argv[0], argv[1:]
    values = {}
    for pair in pairs:
        name, sep, value = pair.partition("=")
        if not sep:
            print(f"make {goal}: {pair!r} is not NAME=VALUE")
            return 2
        values[name] = value
    try:
        check(goal, values)
    except ValueError as exc:
        print(f"make {goal}: {exc}")
        return 2
    except OSError as exc:
        print(f"make {goal}: cannot read the limits: {exc}")
        return 2
    print("ok")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
