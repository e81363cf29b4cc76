import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import first_cycle  # noqa: E402
from benches import measure  # noqa: E402

PERIOD = first_cycle.PERIOD
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def conversion_run(levels, conversions=1):
    """Residue held at levels[k] through period k of every conversion."""
    time = np.linspace(0, 44 * conversions * PERIOD, 44 * conversions * 200 + 1)
    period = np.minimum((time // PERIOD).astype(int) % 44, len(levels) - 1)
    return time, np.array(levels)[period]


def test_reads_end_of_p4_and_first_s4():
    # P1 to P4 are periods 0 to 3 and the first S4 is period 7
    time, residue = conversion_run([0.0, 0.44, 0.45, 0.4502, 0.39, 0.40, 0.40, 0.4011, 0.3])
    first, second = first_cycle.first_cycle(time, residue)
    assert first == pytest.approx(0.4502)
    assert second == pytest.approx(0.4011)


def test_second_conversion_is_44_periods_later():
    levels = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8]
    time, residue = conversion_run(levels, conversions=2)
    residue = residue + (time >= 44 * PERIOD) * 1.0
    first, second = first_cycle.first_cycle(time, residue, conversion=2)
    assert (first, second) == (pytest.approx(1.3), pytest.approx(1.7))


def test_short_run_fails():
    time, residue = conversion_run([0.1] * 9)
    with pytest.raises(measure.MeasureError):
        first_cycle.first_cycle(time[time < 7.5 * PERIOD], residue[time < 7.5 * PERIOD])


def test_error_against_reference_step(tmp_path):
    # V(2) = 2 V(1) - 0.4995 + 0.3 mV reads +0.3 mV against a 0.4995 V reference step
    time, residue = conversion_run([0.0, 0.45, 0.45, 0.45, 0.4, 0.4, 0.4, 0.4008, 0.4])
    lines = ["time v(xdut.outp) v(xdut.outn)"] + [f"{t:.9e} {0.55 + r / 2:.9e} {0.55 - r / 2:.9e}" for t, r in zip(time, residue)]
    (tmp_path / "conversion.txt").write_text("\n".join(lines) + "\n")
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "first_cycle.py"), str(tmp_path),
                           "--reference", "0.4995"], capture_output=True, text=True)
    assert done.returncode == 0
    assert "error_mv = 0.3000" in done.stdout


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "first_cycle.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "first_cycle" in done.stderr
