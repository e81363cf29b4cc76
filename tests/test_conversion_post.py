import os
import subprocess
import sys

import numpy as np
import pytest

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
    assert "full_scale_code = 0" in result.stdout
    assert "code_error_lsb = 0.114" in result.stdout


def test_model_half_without_a_netlist_fails(tmp_path):
    write_words(tmp_path, [0, 512])
    result = post(tmp_path, 0.6e-3, "small")
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr
    assert "model_delta_lsb" not in result.stdout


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


@pytest.mark.parametrize("codes", [[514, 511, 514], [514, 514, 511]])
def test_steady_input_takes_the_worst_later_word(tmp_path, codes):
    write_words(tmp_path, codes, "small_dc.txt")
    result = post(tmp_path, 2.75e-3, "steady")
    assert result.returncode == 0, result.stderr
    assert "code_error_lsb = 3.316" in result.stdout


def test_steady_input_leaves_the_first_word_out(tmp_path):
    write_words(tmp_path, [505, 514, 514], "small_dc.txt")
    result = post(tmp_path, 2.75e-3, "steady")
    assert "first_code = 505" in result.stdout
    assert "code_error_lsb = 0.316" in result.stdout


def test_steady_input_negative(tmp_path):
    write_words(tmp_path, [509, 509, 508], "small_dc.txt")
    result = post(tmp_path, -2.75e-3, "steady")
    assert "code_error_lsb = 0.684" in result.stdout


def test_steady_input_needs_three_words(tmp_path):
    write_words(tmp_path, [514, 514], "small_dc.txt")
    result = post(tmp_path, 2.75e-3, "steady")
    assert result.returncode != 0
    assert "3 expected" in result.stderr


def test_unknown_mode_fails(tmp_path):
    write_words(tmp_path, [0, 512])
    result = post(tmp_path, 0.6e-3, "smal")
    assert result.returncode != 0
    assert "unknown mode" in result.stderr


# model half of the DC conversion

sys.path.insert(0, os.path.join(ROOT, "benches"))
import conversion_post  # noqa: E402
from benches import measure  # noqa: E402

DECK = """* run at tt, 1.2 V, 27 C
.lib models.lib mos_tt
.option seed=1 reltol=1e-3
.temp 27
.param vdd=1.2
.include cells.spice
"""


def test_header_stops_at_the_deck_own_lines():
    assert conversion_post.header_lines(DECK) == [".lib models.lib mos_tt", ".option seed=1 reltol=1e-3", ".temp 27"]


def test_header_without_temperature_fails():
    with pytest.raises(measure.MeasureError, match="no .temp"):
        conversion_post.header_lines(DECK.replace(".temp 27\n", ""))


def test_stage_instance_turns_every_switch_off():
    netlist = ".subckt residue_stage vdda vssa outp outn hop hon vcm xz b1h b1h_b cm1 cm1b\n.ends\n"
    line = conversion_post.stage_instance(netlist)
    assert line == "xstage vdda 0 outp outn hop_fixed hon_fixed vcm off off on off on residue_stage"


def test_stage_instance_needs_the_stage():
    with pytest.raises(measure.MeasureError, match="no residue_stage"):
        conversion_post.stage_instance(".subckt ota_main a b\n.ends\n")


def test_model_code_follows_the_input():
    parameters = {"main_gain_db": 75.0, "hold_gain_db": 75.0, "main_offset_mv": 0.0, "hold_offset_mv": 0.0}
    low = conversion_post.model_code(-0.3, "tt", [], parameters)
    high = conversion_post.model_code(0.3, "tt", [], parameters)
    assert abs(low - (-0.3 * 1024 + 511.5)) <= 1
    assert abs(high - (0.3 * 1024 + 511.5)) <= 1
