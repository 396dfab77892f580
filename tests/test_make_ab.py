"""The class-AB benches are what benches/ab/make_ab.py writes from the class-A benches."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_class_ab_benches_are_current():
    proc = subprocess.run([sys.executable, "benches/ab/make_ab.py", "--check"], cwd=ROOT,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr


def test_check_finds_a_stale_copy(tmp_path):
    # a copy of the script and one bench pair, the class-AB copy edited by hand
    (tmp_path / "ab").mkdir()
    (tmp_path / "ab" / "make_ab.py").write_text((ROOT / "benches/ab/make_ab.py").read_text())
    for name in ("ac", "loop", "slew", "offset", "step", "supply", "startup", "thd", "drive",
                 "core_ac", "loop_cl"):
        (tmp_path / f"{name}.sp").write_text((ROOT / f"benches/{name}.sp").read_text())
    subprocess.run([sys.executable, "ab/make_ab.py"], cwd=tmp_path, check=True)
    ok = subprocess.run([sys.executable, "ab/make_ab.py", "--check"], cwd=tmp_path)
    assert ok.returncode == 0
    deck = tmp_path / "ab" / "ac.sp"
    deck.write_text(deck.read_text().replace("shrike_amp_ab", "shrike_amp"))
    stale = subprocess.run([sys.executable, "ab/make_ab.py", "--check"], cwd=tmp_path,
                           capture_output=True, text=True)
    assert stale.returncode == 1
    assert "ac.sp" in stale.stderr


def test_variant_renames_the_cells_only():
    sys.path.insert(0, str(ROOT / "benches" / "ab"))
    try:
        import make_ab
    finally:
        sys.path.pop(0)
    text = ("* x: shrike_amp at gain 2\n.include cells/shrike_amp.spice\n"
            "* shrike_amp in a comment stays\nXDUT a b c shrike_amp\nXC a b shrike_core\n"
            "XF a b shrike_fb\n")
    out = make_ab.variant(text, "x").splitlines()
    assert out[0] == "* x: shrike_amp_ab at gain 2 (class AB)"
    assert out[2] == ".include cells/shrike_amp_ab.spice"
    assert out[3] == "* shrike_amp in a comment stays"
    assert out[4] == "XDUT a b c shrike_amp_ab"
    assert out[5] == "XC a b shrike_core_ab"
    assert out[6] == "XF a b shrike_fb"
