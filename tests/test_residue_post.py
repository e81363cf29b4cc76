import subprocess
import sys

import numpy as np
import pytest

from benches import measure

PERIOD = 2.2727e-6
ROOT = __import__("os").path.dirname(__import__("os").path.dirname(__import__("os").path.abspath(__file__)))


def chain_run(inputs, decisions, gain=2.0, reference=0.5, offset=0.0, period=PERIOD, warm_up=8):
    """A warm-up, then one chain per input: V(k) held through P1 to P4, then
    V(k+1) = gain V(k) - b reference + offset through S1 to S4."""
    time = np.linspace(0, period * (warm_up + 8 * len(inputs)), 20001)
    residue = np.zeros_like(time)
    for chain, (level, b) in enumerate(zip(inputs, decisions)):
        start = period * (warm_up + 8 * chain)
        residue[(time >= start) & (time < start + 4 * period)] = level
        residue[(time >= start + 4 * period) & (time < start + 8 * period)] = gain * level - b * reference + offset
    return time, residue


def test_short_recharge_reads_in_full():
    # The hold path recharges C1 to -0.998 V(k): 0.9 mV of error at 0.45 V, not the 0.5 mV that
    # reference cycles from +-0.2 V would report.
    time, residue = chain_run([0.45, -0.45, 0.0, 0.0], [1, -1, 1, -1], gain=1.998)
    errors, reference, _ = measure.residue_errors(time, residue, PERIOD, [1, -1, 1, -1])
    assert errors[0] == pytest.approx(-0.9e-3, abs=1e-6)
    assert errors[1] == pytest.approx(0.9e-3, abs=1e-6)
    assert reference == pytest.approx(0.5, abs=1e-9)


def test_reference_step_is_taken_from_the_stage():
    # A 1% larger reference step is the converter gain, not residue error.
    time, residue = chain_run([0.45, -0.45, 0.0, 0.0], [1, -1, 1, -1], reference=0.505)
    errors, reference, _ = measure.residue_errors(time, residue, PERIOD, [1, -1, 1, -1])
    assert reference == pytest.approx(0.505, abs=1e-9)
    assert errors == pytest.approx([0.0, 0.0], abs=1e-9)


def test_offset_shows_with_its_sign():
    time, residue = chain_run([0.45, -0.45, 0.0, 0.0], [1, -1, 1, -1], offset=0.3e-3)
    errors, reference, _ = measure.residue_errors(time, residue, PERIOD, [1, -1, 1, -1])
    assert reference == pytest.approx(0.5, abs=1e-9)
    assert errors == pytest.approx([0.3e-3, 0.3e-3], abs=1e-9)


def test_reference_chains_near_zero():
    # Reference chains that start a few mV off zero still give the step when V(k) is subtracted.
    # The gain error then leaks into the step by e (V_down - V_up)/2, 7 uV here.
    time, residue = chain_run([0.45, -0.45, 4e-3, -3e-3], [1, -1, 1, -1], gain=1.998)
    errors, reference, starts = measure.residue_errors(time, residue, PERIOD, [1, -1, 1, -1])
    assert reference == pytest.approx(0.5 + 0.002 * 3.5e-3, abs=1e-9)
    assert starts[2] == pytest.approx(4e-3)
    assert errors[0] == pytest.approx(-0.9e-3 + 7e-6, abs=1e-9)


def test_wrong_reference_order_fails():
    time, residue = chain_run([0.45, -0.45, 0.0, 0.0], [1, -1, -1, 1])
    with pytest.raises(measure.MeasureError, match="reference chains"):
        measure.residue_errors(time, residue, PERIOD, [1, -1, -1, 1])


def test_short_run_fails():
    time, residue = chain_run([0.45, -0.45, 0.0], [1, -1, 1])
    with pytest.raises(measure.MeasureError, match="ends before chain 4"):
        measure.residue_errors(time, residue, PERIOD, [1, -1, 1, -1])


def run_post(tmp_path, text):
    (tmp_path / "residue.txt").write_text(text)
    return subprocess.run([sys.executable, "benches/residue_post.py"], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})


def write_run(tmp_path, first, second):
    # the deck's four periods of warm-up
    time, residue = chain_run([0.45, -0.45, 0.0, 0.0], [1, -1, 1, -1], warm_up=4)
    residue[(time >= 8 * PERIOD) & (time < 12 * PERIOD)] += first
    residue[(time >= 16 * PERIOD) & (time < 20 * PERIOD)] += second
    rows = "\n".join(f"{t:.9e} {v:.9e} 0.3" for t, v in zip(time, residue))
    return run_post(tmp_path, "time residue hold_cm\n" + rows + "\n")


@pytest.mark.parametrize("first, second", [(0.2e-3, -0.35e-3), (-0.35e-3, 0.2e-3)])
def test_post_takes_the_worst_in_either_order(tmp_path, first, second):
    result = write_run(tmp_path, first, second)
    assert result.returncode == 0, result.stderr
    assert "error_mv = 0.3500" in result.stdout


def test_post_fails_on_garbled_file(tmp_path):
    result = run_post(tmp_path, "time residue hold_cm\n0 0 0.3\n1e-9 nan? 0.3\n")
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_post_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "benches/residue_post.py"], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "cannot read" in result.stderr
