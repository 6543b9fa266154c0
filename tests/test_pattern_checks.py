"""The pattern deck's level checks (tools/benches.py: compose, sample_loop) on a known answer.

A small ngspice deck with two pulse sources runs the same control lines that the pattern deck
uses; the expected levels hold planted wrong values in both directions and one sample past the
end of the run, so the count of errors is known.
"""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from benches import compose, sample_loop  # noqa: E402


def run_checks(tmp_path, x_a, x_b, times):
    """errors printed by the loop over nodes a and b: a is high from 1 to 3 ns and 6 to 8 ns, b is
    its complement."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = ["level checks, known answer",
             "V1 a 0 PULSE(0 1 1n 0.1n 0.1n 2n 5n)", "R1 a 0 1k",
             "V2 b 0 PULSE(1 0 1n 0.1n 0.1n 2n 5n)", "R2 b 0 1k",
             ".tran 0.1n 10n", ".control", "run", "let vh = 0.5"]
    lines += compose("n_t", range(len(times)))
    lines += compose("t_t", times)
    lines += compose("x_a", x_a) + compose("x_b", x_b)
    lines += ["let errors = 0"] + sample_loop("t", ["a", "b"], "t_t", "known answer")
    lines += ['echo "errors = $&errors"', ".endc", ".end"]
    deck = tmp_path / "checks.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    found = [l for l in done.stdout.splitlines() if l.startswith("errors = ")]
    assert found, done.stdout + done.stderr
    return int(float(found[-1].split("=")[1])), done.stdout


def test_right_levels_count_no_error(tmp_path):
    errors, _ = run_checks(tmp_path, [1, 0, 1], [0, 1, 0], [2e-9, 4e-9, 7e-9])
    assert errors == 0


def test_wrong_levels_count_in_both_directions(tmp_path):
    # a: expected 0 where it is 1, and 1 where it is 0; b right
    errors, out = run_checks(tmp_path, [0, 1, 1], [0, 1, 0], [2e-9, 4e-9, 7e-9])
    assert errors == 2
    assert "wrong: a in cycle 0, expected 0" in out
    assert "wrong: a in cycle 1, expected 1" in out


def test_missing_sample_counts_as_error(tmp_path):
    # the third time lies past the end of the run: no sample for a or b
    errors, out = run_checks(tmp_path, [1, 0, 1], [0, 1, 0], [2e-9, 4e-9, 12e-9])
    assert errors == 2
    assert "missing: a in cycle 2, no sample" in out
