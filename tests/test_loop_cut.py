"""The double-injection loop measurement of the bias_loops bench, on loops with a known margin."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "loop_cut_known.sp"


def run(tmp_path, loops):
    deck = CASE.read_text()
    deck = deck.replace("set loops = ( a c )", f"set loops = ( {loops} )")
    deck = deck.replace(".include benches/loop_cut.inc", f".include {ROOT / 'benches' / 'loop_cut.inc'}")
    path = tmp_path / "known.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    return done.returncode, done.stdout + done.stderr


def figures(out):
    loops = {m[0]: (float(m[1]), float(m[2]), float(m[3])) for m in
             re.findall(r"^loop (\w+) dc_gain_db (\S+) unity_hz (\S+) margin_deg (\S+)", out, re.M)}
    worst = re.search(r"^pm_min_deg = (\S+)", out, re.M)
    return loops, float(worst.group(1)) if worst else None


def test_known_margin_includes_the_loading_pole(tmp_path):
    code, out = run(tmp_path, "a")
    assert code == 0, out
    loops, worst = figures(out)
    dc, unity, margin = loops["a"]
    assert dc == pytest.approx(60.0, abs=0.1)
    assert unity == pytest.approx(11.95e6, rel=0.02)
    # without the 15.9 MHz pole of the loaded cut the margin would read 90 degrees
    assert margin == pytest.approx(55.75, abs=0.3)
    assert worst == pytest.approx(margin)


@pytest.mark.parametrize("order", ["a c", "c a"])
def test_worst_loop_in_both_orders(tmp_path, order):
    code, out = run(tmp_path, order)
    assert code == 0, out
    loops, worst = figures(out)
    assert loops["c"][2] == pytest.approx(69.04, abs=0.3)
    assert loops["c"][1] == pytest.approx(6.75e6, rel=0.02)
    assert worst == pytest.approx(55.75, abs=0.3)


def test_positive_feedback_fails(tmp_path):
    code, out = run(tmp_path, "a w")
    assert code != 0
    assert "error: loop w feedback has the wrong sign" in out
    assert figures(out)[1] is None


@pytest.mark.parametrize("loops", ["a b", "b a", ""])
def test_missing_loop_fails(tmp_path, loops):
    code, out = run(tmp_path, loops)
    assert code != 0
    assert "error:" in out
    assert figures(out)[1] is None
