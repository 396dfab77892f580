from __future__ import annotations

import sys
from dataclasses import dataclass


@dataclass(frozen=True)
class Variant:
    """One macro of the project: its configuration, its core, and what make baseline and
    make model need (node_p: the model carries node P's pole and zero)."""
    name: str
    config: str
    core: str
    core_layout: str | None
    cell: str
    fixed_cell: str
    benches: tuple[str, ...]
    pm_row: str
    rz_config: str
    rz_bench: str
    rz_figure: str
    rz_label: str
    copy: str
    run_prefix: str
    macro: str
    model_deck: str
    node_p: bool


VARIANTS = {
    "a": Variant(
        name="a",
        config="signoff/shrike.toml",
        core="shrike_core",
        core_layout="build/gds/shrike_core.gds",
        cell="cells/shrike_stage2.spice",
        fixed_cell="cells/shrike_stage2_fixed.spice",
        benches=("ac", "loop", "slew", "step"),
        pm_row="pm",
        rz_config="signoff/shrike_margins.toml",
        rz_bench="headroom",
        rz_figure="rzgm6_a",
        rz_label="R_Z gm6",
        copy="build/baseline",
        run_prefix="build/signoff/baseline",
        macro="cells/shrike_amp.spice",
        model_deck="benches/model.sp",
        node_p=False,
    ),
    "ab": Variant(
        name="ab",
        config="signoff/shrike_ab.toml",
        core="shrike_core_ab",
        core_layout="build/gds/shrike_core_ab.gds",
        cell="cells/shrike_stage2_ab.spice",
        fixed_cell="cells/shrike_stage2_ab_fixed.spice",
        benches=("ac", "loop", "slew", "step"),
        pm_row="pm",
        rz_config="signoff/shrike_ab_margins.toml",
        rz_bench="tracking",
        rz_figure="rz_gm",
        rz_label="R_Z (gm6 + gm7)",
        copy="build/baseline_ab",
        run_prefix="build/signoff/baseline_ab",
        macro="cells/shrike_amp_ab.spice",
        model_deck="benches/ab/model.sp",
        node_p=True,
    ),
}
DEFAULT = "a"


def variant(name: str | None) -> Variant:
    """A make target's VARIANT; empty or not given is class A."""
    key = (name or "").strip() or DEFAULT
    if key not in VARIANTS:
        raise ValueError(f"unknown variant {name!r}: the variants are {', '.join(VARIANTS)} "
                         f"(empty is class A)")
    return VARIANTS[key]


def variant_cli(prog: str, name: str | None) -> tuple[Variant | None, int]:
    """variant() for a command line: (the variant, 0), or (None, 2) after one line on stderr."""
    try:
        return variant(name), 0
    except ValueError as exc:
        print(f"{prog}: {exc}", file=sys.stderr)
        return None, 2
