import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUPPLY = 1.2


def write_words(path, codes, name="small_inputs.txt"):
    """A run with one valid pulse per code, the clock running and the comparator at a rail."""
    time = np.linspace(0, 10e-6 * len(codes), 1001 * len(codes))
    columns = {"v(clk)": np.where((time % 2e-6) < 1e-6, SUPPLY, 0.0), "v(valid)": np.zeros_like(time)}
    bits = np.zeros((10, len(time)))
    for index, code in enumerate(codes):
        edge = 10e-6 * index + 5e-6
        columns["v(valid)"][(time > edge) & (time < edge + 2e-6)] = SUPPLY
        for bit in range(10):
            bits[bit][time > edge - 1e-7] = SUPPLY * (code >> bit & 1)
    for bit in range(10):
        columns[f"v(dout{bit})"] = bits[bit]
    columns["v(xdut.q)"] = np.zeros_like(time)
    columns["v(xdut.xctrl.s_lat)"] = np.zeros_like(time)
    names = ["time"] + list(columns)
    with open(path / name, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def post(path, vin, *mode):
    env = {"SIGNOFF_DIR": str(path), "SIGNOFF_VIN": str(vin), "SIGNOFF_DVDD": str(SUPPLY),
           "SIGNOFF_VDD": str(SUPPLY), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "benches/conversion_post.py", *mode], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_small_input_judges_the_second_word(tmp_path):
    write_words(tmp_path, [0, 512])
    result = post(tmp_path, 0.6e-3, "small")
    assert result.returncode == 0, result.stderr
    assert "full_scale_code = 0" in result.stdout
    assert "code_error_lsb = 0.114" in result.stdout


def test_small_input_wrong_first_decision_shows(tmp_path):
    # 0.6 mV converted as 511: the first decision went the wrong way
    write_words(tmp_path, [0, 511])
    result = post(tmp_path, 0.6e-3, "small")
    assert "code_error_lsb = 1.114" in result.stdout


def test_small_input_negative(tmp_path):
    write_words(tmp_path, [1023, 511])
    result = post(tmp_path, -0.6e-3, "small")
    assert "code_error_lsb = 0.114" in result.stdout


def test_small_input_needs_two_words(tmp_path):
    write_words(tmp_path, [512])
    result = post(tmp_path, 0.6e-3, "small")
    assert result.returncode != 0
    assert "two expected" in result.stderr


def test_unknown_mode_fails(tmp_path):
    write_words(tmp_path, [0, 512])
    result = post(tmp_path, 0.6e-3, "smal")
    assert result.returncode != 0
    assert "unknown mode" in result.stderr
