import numpy as np
import pytest

from benches import measure

SUPPLY = 1.2


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def word_table(tmp_path, code, valid_at=5e-6):
    time = np.linspace(0, 10e-6, 2001)
    names = ["time", "v(valid)"] + [f"v(dout{bit})" for bit in range(10)]
    valid = np.where((time > valid_at) & (time < valid_at + 2e-6), SUPPLY, 0.0)
    bits = [np.where(time > valid_at - 1e-7, SUPPLY * (code >> bit & 1), 0.0) for bit in range(10)]
    path = tmp_path / "words.txt"
    write(path, names, [time, valid] + bits)
    return measure.read_table(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_table(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time v(valid)\n0 0\n1e-9 oops\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_table(path)


def test_file_without_names_fails(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text("0 0\n1e-9 1\n")
    with pytest.raises(measure.MeasureError, match="name the columns"):
        measure.read_table(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time v(a) v(b)\n0 0 0\n1e-9 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_rising_edges_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 0.0, 2.0])
    assert measure.rising_edges(time, signal, 0.5) == pytest.approx([0.5, 3.25])


def test_word_reads_dout9_as_msb(tmp_path):
    table = word_table(tmp_path, 0b1000000001)
    assert [code for _, code in measure.words(table, SUPPLY)] == [0b1000000001]
    table = word_table(tmp_path, 0b0110010110)
    assert [code for _, code in measure.words(table, SUPPLY)] == [0b0110010110]


def test_word_bit_between_levels_fails(tmp_path):
    table = word_table(tmp_path, 0)
    table["v(dout3)"][:] = 0.6
    with pytest.raises(measure.MeasureError, match="dout3"):
        measure.words(table, SUPPLY)


def test_word_missing_column_fails(tmp_path):
    table = word_table(tmp_path, 5)
    del table["v(dout0)"]
    with pytest.raises(measure.MeasureError, match="no column v\\(dout0\\)"):
        measure.words(table, SUPPLY)


def test_code_error_of_known_inputs():
    assert measure.code_error(512, 0.0) == pytest.approx(0.5)
    assert measure.code_error(511, 0.0) == pytest.approx(0.5)
    assert measure.code_error(972, 0.45) == pytest.approx(abs(972 - 460.8 - 511.5))
    assert measure.code_error(51, -0.45) == pytest.approx(abs(51 + 460.8 - 511.5))
    assert measure.code_error(1023, 0.5) == pytest.approx(0.5)


def comparator_table(level_at_edge):
    time = np.linspace(0, 10e-6, 10001)
    clock = np.where((time % 2e-6) < 1e-6, SUPPLY, 0.0)
    strobe = np.where((time > 3e-6) & (time < 4e-6), SUPPLY, 0.0)
    output = np.where((time > 3.5e-6) & (time < 4.5e-6), level_at_edge, 0.0)
    return {"time": time, "v(clk)": clock, "v(xdut.xctrl.s_lat)": strobe, "v(xdut.q)": output}


def test_comparator_between_levels_is_found():
    bad, decisions = measure.undecided_edges(comparator_table(0.6), SUPPLY)
    assert decisions == 1
    assert len(bad) == 1
    assert bad[0][0] == pytest.approx(4e-6, abs=2e-9)


def test_comparator_at_a_rail_passes():
    for level in (0.0, SUPPLY):
        bad, decisions = measure.undecided_edges(comparator_table(level), SUPPLY)
        assert decisions == 1 and bad == []


def test_average_power_of_a_known_current():
    time = np.linspace(0, 1e-3, 1001)
    # ngspice gives the source current into the positive node, so a drawn 10 uA reads -10 uA
    current = np.where(time < 0.5e-3, -10e-6, -30e-6)
    table = {"time": time, "i(vdda)": current}
    assert measure.average_power(table, 1.2, 0.0, 1e-3) == pytest.approx(24e-6, rel=1e-3)
    assert measure.average_power(table, 1.2, 0.6e-3, 1e-3) == pytest.approx(36e-6, rel=1e-3)
    assert measure.average_power(table, 1.2, 0.0, 0.4e-3) == pytest.approx(12e-6, rel=1e-3)


def test_average_power_window_outside_the_run_fails():
    table = {"time": np.linspace(0, 1e-3, 11), "i(vdda)": np.zeros(11)}
    with pytest.raises(measure.MeasureError, match="window"):
        measure.average_power(table, 1.2, 0.5e-3, 2e-3)


def startup_table(settle_at, final_offset=0.0):
    time = np.linspace(0, 100e-6, 20001)
    supply = np.clip(time / 10e-6, 0, 1) * SUPPLY
    clock = np.where((time % 2e-6) < 1e-6, SUPPLY, 0.0)
    error = np.where(time < settle_at, 0.05, final_offset)
    return {"time": time, "v(vdda)": supply, "v(clk)": clock, "v(vcm)": np.full_like(time, 0.55),
            "v(xdut.outp)": 0.55 + error + 0.1, "v(xdut.outn)": 0.55 + error - 0.1,
            "v(xdut.hop)": np.full_like(time, 0.55), "v(xdut.hon)": np.full_like(time, 0.55)}


def test_settle_time_counts_from_ninety_percent_supply():
    settle, last = measure.settle_time(startup_table(40.5e-6), SUPPLY)
    # supply at 90% at 9 us; first sample after 40.5 us is the edge at 42 us less 50 ns
    assert settle == pytest.approx(42e-6 - 50e-9 - 9e-6, abs=1e-8)
    assert last == pytest.approx(0.0, abs=1e-9)


def test_settle_time_uses_the_worse_amplifier():
    table = startup_table(20.5e-6)
    table["v(xdut.hop)"] = np.where(table["time"] < 60.5e-6, 0.6, 0.55)
    table["v(xdut.hon)"] = table["v(xdut.hop)"].copy()
    settle, _ = measure.settle_time(table, SUPPLY)
    assert settle == pytest.approx(62e-6 - 50e-9 - 9e-6, abs=1e-8)


def test_settle_time_needs_the_hold():
    table = startup_table(40.5e-6)
    settle, _ = measure.settle_time(table, SUPPLY, hold=10e-6)
    with pytest.raises(measure.MeasureError, match="held for only"):
        measure.settle_time(table, SUPPLY, hold=table["time"][-1] - 30e-6)


def test_settle_time_never_settled_fails():
    with pytest.raises(measure.MeasureError, match="still"):
        measure.settle_time(startup_table(20e-6, final_offset=0.02), SUPPLY)


def test_conversion_residues_read_the_ends_of_p4_and_each_s4():
    # one level a period; V(k) must come from period 4k - 1 of the conversion asked for
    period = 2.2727e-6
    time = np.linspace(0, 88 * period, 88 * 100 + 1)
    residue = np.floor(time / period) * 1e-3
    found = measure.conversion_residues(time, residue, period, 10, conversion=2)
    assert found == pytest.approx((44 + 4 * np.arange(1, 11) - 1) * 1e-3)
    with pytest.raises(measure.MeasureError, match="V\\(10\\) of conversion 3"):
        measure.conversion_residues(time, residue, period, 10, conversion=3)
