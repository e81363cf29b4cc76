import shutil

import numpy as np
import pytest

from benches import sequencer_bench as bench
from model import charge_model

# Phase bits of P1 and of S2, read from the switch table of the architecture document
P1_BITS = (0, 2, 4, 7, 9, 10, 14, 17, 20, 22, 26, 27, 28, 30, 36, 37)
S2_BITS = (1, 3, 6, 8, 15, 18, 20, 22, 25, 26, 28, 30, 35)


def word(bits):
    return sum(1 << bit for bit in bits)


def need_simulators():
    missing = [tool for tool in ("iverilog", "vvp", "yosys") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{', '.join(missing)} not installed")


# Model decisions

def test_first_code_matches_convert():
    decisions, codes = bench.model_decisions([0.2])
    assert codes[0] == charge_model.convert(charge_model.Stage(), 0.2)
    assert abs(codes[0] - charge_model.ideal_code(0.2)) <= 1
    assert set(np.unique(decisions)) <= {-1, 1}


def test_first_decision_has_the_input_sign():
    decisions, codes = bench.model_decisions([0.3, -0.3])
    assert decisions[0, 0] == 1 and decisions[1, 0] == -1
    assert codes[0] > 767 and codes[1] < 256


def test_code_weights_b1_first():
    decisions, codes = bench.model_decisions([0.45, -0.45])
    for row in range(2):
        bits = "".join("1" if decision > 0 else "0" for decision in decisions[row])
        assert codes[row] == int(bits, 2)


# Expected words

def test_phase_word_of_p1_and_s2():
    assert bench.phase_word("P1", 1, 0) == word(P1_BITS + (34,))
    assert bench.phase_word("idle", -1, 3) == word(P1_BITS + (33,))
    assert bench.phase_word("S2", 1, 5) == word(S2_BITS + (11, 33))
    assert bench.phase_word("S2", -1, 6) == word(S2_BITS + (12, 34))


def test_r4_resets_instead_of_s4():
    r4 = bench.phase_word("R4", 1, 0)
    s4 = bench.phase_word("S4", 1, 0)
    assert r4 & word((38, 39)) == word((38, 39))
    assert s4 & word((38, 39)) == 0


def known_rows(held=(True, False)):
    decisions = np.array([[1, -1, 1, 1, -1, -1, 1, -1, 1, 1], [-1] * 10])
    codes = np.array([int("1011001011", 2), 0])
    gaps = np.array([2, 1])
    return decisions, codes, bench.expected_rows(decisions, codes, gaps, np.array(held), np.random.default_rng(1))


def test_rows_follow_conversions_and_gaps():
    decisions, codes, rows = known_rows()
    assert len(rows) == 2 + 44 + 1 + 44 + bench.TAIL
    assert [row.state for row in rows[:4]] == ["idle", "idle", "P1", "P2"]
    assert rows[2 + 43].state == "R4" and rows[2 + 44].state == "idle"
    assert rows[2].start == 1 and rows[0].start == 0 and rows[1].start == 0
    assert all(row.start == 1 for row in rows[2:46])


def test_comp_carries_each_decision_before_its_edge():
    decisions, codes, rows = known_rows()
    first = 2
    # P4 carries b1 and the S4 of cycle k carries b(k+1)
    for cycle in range(10):
        latch = rows[first + 3 + 4 * cycle]
        assert latch.state in ("P4", "S4")
        assert latch.comp == (decisions[0, cycle] > 0)


def test_registered_decision_gates_the_reference_phases():
    decisions, codes, rows = known_rows()
    first = 2
    for cycle in range(1, 11):
        s1, s2 = rows[first + 4 * cycle], rows[first + 4 * cycle + 1]
        high = decisions[0, cycle - 1] > 0
        assert bool(s1.phases >> 23 & 1) == high and bool(s1.phases >> 24 & 1) == (not high)
        assert bool(s2.phases >> 11 & 1) == high and bool(s2.phases >> 12 & 1) == (not high)


def test_word_is_published_for_one_period_after_r4():
    decisions, codes, rows = known_rows()
    valid = [index for index, row in enumerate(rows) if row.valid]
    assert valid == [2 + 44, 2 + 44 + 1 + 44]
    assert rows[46].dout == codes[0] and rows[45].dout == 0
    assert all(row.dout == codes[0] for row in rows[46:91])


def test_cmfb_toggles_every_period():
    _, _, rows = known_rows()
    for index, row in enumerate(rows):
        assert (row.phases >> 33 & 1, row.phases >> 34 & 1) == ((1, 0) if index % 2 else (0, 1))


def test_odd_gap_starts_a_conversion_in_cm1():
    _, _, rows = known_rows()
    assert bench.conversions_from_cm1(rows) == 1
    assert bench.conversions_from_cm1(rows[:47]) == 0


def test_vector_packs_inputs_then_outputs():
    row = bench.Row("S1", 0, 1, 0, 1 << 39 | 1, 0x201, 1)
    assert f"{bench.vector(row):014x}" == "16018000000001"
    assert bench.vector(row._replace(start=0, comp=1)) >> 51 == 1


# Simulator output

GOOD = "failures = 3\nwords_checked = 1033\nphase_words_checked = 45624\ndone\n"
NAMES = ("failures", "words_checked", "phase_words_checked")


def test_parse_known_output():
    assert bench.parse_figures(GOOD, NAMES) == {"failures": 3, "words_checked": 1033, "phase_words_checked": 45624}


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("done\n", ""),
    GOOD.replace("failures = 3", "failures = x"),
    GOOD.replace("failures = 3", "failures = -3"),
    GOOD.replace("words_checked = 1033\n", ""),
    GOOD + "failures = 0\n",
    "error: +vectors=FILE and +rows=N are required\n" + GOOD,
])
def test_parse_garbled_or_missing_output_fails(text):
    with pytest.raises(bench.BenchError):
        bench.parse_figures(text, NAMES)


def test_mismatch_lines_name_the_state():
    _, _, rows = known_rows()
    text = "mismatch 3 " + "0" * 40 + " " + "0" * 10 + " 0\n"
    found = bench.mismatches(text, rows)
    assert len(found) == 1 and "conversion 0, P2" in found[0]


def test_functional_cells_wire_the_delayed_inputs():
    text = ("module dff (Q, CLK, D);\n output Q; input CLK, D;\n wire delayed_CLK, delayed_D;\n"
            " ihp_dff (Q, n, delayed_CLK, delayed_D, 1'b0);\n specify\n"
            "  $setuphold (posedge CLK, posedge D, 0.0, 0.0, n,,, delayed_CLK, delayed_D);\n"
            " endspecify\nendmodule\n")
    result = bench.functional_cells(text)
    assert "specify" not in result and "$setuphold" not in result
    assert "assign delayed_CLK = CLK;" in result and "assign delayed_D = D;" in result
    assert result.rstrip().endswith("endmodule")


def test_functional_cells_need_modules():
    with pytest.raises(bench.BenchError):
        bench.functional_cells("// no cells here\n")


# Testbenches on a few periods

def test_rtl_bench_counts_a_flipped_bit(tmp_path):
    need_simulators()
    _, _, rows = known_rows(held=(True, True))
    figures, found = bench.check_rtl(str(tmp_path), rows)
    assert figures["failures"] == 0 and figures["words_checked"] == 2

    wrong = list(rows)
    wrong[10] = wrong[10]._replace(phases=wrong[10].phases ^ 1 << 5)
    figures, found = bench.check_rtl(str(tmp_path), wrong)
    assert figures["failures"] == 1 and "row 10" in found[0]


def test_rtl_bench_counts_a_wrong_word(tmp_path):
    need_simulators()
    _, _, rows = known_rows(held=(True, True))
    wrong = [row._replace(dout=row.dout ^ 0x200) if row.valid else row for row in rows]
    figures, _ = bench.check_rtl(str(tmp_path), wrong)
    assert figures["failures"] == 2


def test_gate_netlist_runs_the_vectors(tmp_path):
    need_simulators()
    _, _, rows = known_rows(held=(True, True))
    sources = bench.prepare_gates(str(tmp_path))
    assert bench.check_gates(str(tmp_path), rows, sources) == 0
    wrong = list(rows)
    wrong[20] = wrong[20]._replace(phases=wrong[20].phases ^ 1 << 39)
    assert bench.check_gates(str(tmp_path), wrong, sources) == 1


def test_reset_of_the_gate_netlist(tmp_path):
    need_simulators()
    sources = bench.prepare_gates(str(tmp_path))
    figures = bench.check_reset(str(tmp_path), np.random.default_rng(5), sources)
    assert figures["reset_unknowns"] == 0
    assert figures["power_up_unknowns"] > 0
    assert figures["reset_checks"] > 100
