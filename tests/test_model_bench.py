import math

import numpy as np
import pytest

from benches import model_bench as bench


def write_spectrum(path, frequency, density, output):
    with open(path, "w") as handle:
        handle.write(" frequency inoise_spectrum onoise_spectrum\n")
        for row in zip(frequency, density, output):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_white_noise_over_a_single_pole(tmp_path):
    # 40 nV/rtHz through a 1 MHz pole, from NOISE_START up: d^2 fc (pi/2 - atan(f0/fc)).
    frequency = np.logspace(3, 9, 2401)
    path = tmp_path / "main_noise.txt"
    write_spectrum(path, frequency, np.full_like(frequency, 40e-9), np.full_like(frequency, 1e-6))
    for pole in (1e6, 4e6):
        tau_ns = 1e9 / (2 * math.pi * pole)
        expected = 40e-9 * math.sqrt(pole * (math.pi / 2 - math.atan(bench.NOISE_START / pole)))
        assert bench.ota_noise(str(path), tau_ns) == pytest.approx(expected, rel=0.01)


def test_comparator_noise_adds_the_input_kt_over_c(tmp_path):
    frequency = np.logspace(3, 9, 601)
    output = np.where(frequency < 1e7, 1e-6, 0.0)
    path = tmp_path / "preamp_noise.txt"
    write_spectrum(path, frequency, output / 10, output)
    total, preamp = bench.comparator_noise(str(path), 300.0)
    assert preamp == pytest.approx(1e-6 * math.sqrt(1e7 - 1e3) / 10, rel=0.02)
    sampled = 2 * bench.BOLTZMANN * 300.0 / bench.COMPARATOR_INPUT_CAPACITANCE
    assert total == pytest.approx(math.sqrt(preamp ** 2 + sampled), rel=1e-6)


def test_missing_or_garbled_spectrum_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.ota_noise(str(tmp_path / "none.txt"), 100.0)
    path = tmp_path / "bad.txt"
    path.write_text(" frequency inoise_spectrum onoise_spectrum\n1e3 nan 1e-6\n" * 20)
    with pytest.raises(bench.BenchError):
        bench.ota_noise(str(path), 100.0)


def test_instance_holds_the_phases_of_s2():
    pins = ["vdda", "vssa", "outp", "xz", "t1x", "b1h", "b1h_b", "b4p", "b4p_b", "b4n", "b4n_b", "cm1", "cm1b",
            "cm2", "cm2b"]
    line = bench.instance("xstage", "residue_stage", pins, {"vdda": "vdda", "vssa": "0", "outp": "outp"}, "S2")
    assert line.split() == ["xstage", "vdda", "0", "outp", "off", "on", "on", "off", "on", "off", "off", "on",
                            "on", "off", "off", "on", "residue_stage"]


def test_ports_follow_continuation_lines():
    netlist = ".subckt hold_network vdda vssa ghp\n+ ghn hop\nXA a b c tgate\n.ends\n"
    assert bench.ports(netlist, "hold_network") == ["vdda", "vssa", "ghp", "ghn", "hop"]
    with pytest.raises(bench.BenchError, match="no residue_stage"):
        bench.ports(netlist, "residue_stage")


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError, match="not set"):
        bench.environment()
