import os
import shutil
import subprocess

import pytest

from model import switch_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def trace(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    binary = tmp_path / "trace.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), os.path.join(ROOT, "rtl/sequencer.sv"),
                    os.path.join(ROOT, "tests/cases/sequencer_trace.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    return [line.split() for line in output.splitlines() if line.startswith(("edge", "reset"))]


def expected_states():
    """P1 after reset, then one state a clock edge; the tenth cycle ends in R4."""
    sequence = list(switch_table.SAMPLING) + list(switch_table.BIT_CYCLE) * 9 + list(switch_table.LAST_CYCLE)
    index = 0
    while True:
        yield sequence[index % len(sequence)]
        index += 1


def phase_bits(word):
    return {position: word[-1 - position] == "1" for position in range(len(word))}


def test_phases_follow_the_switch_table(tmp_path):
    lines = trace(tmp_path)
    assert lines[0][0] == "reset"
    states = expected_states()
    state = next(states)
    decision = None
    checked = 0
    for fields in lines[1:]:
        state = next(states)
        _, _, comp, phases, _, _ = fields
        bits = phase_bits(phases)
        # comp is printed as sampled on this edge, and the state is the one the edge entered
        if state in ("S1", "P1"):
            decision = 1 if comp == "1" else -1
        if state.startswith("S") and decision is None:
            continue
        wanted = switch_table.asserted(state, decision or 1)
        for position, name, states_of in switch_table.PHASES:
            if name in switch_table.DECISION_HIGH | switch_table.DECISION_LOW and state not in states_of:
                assert not bits[position], f"{name} asserted in {state}"
                continue
            assert bits[position] == (name in wanted), f"{name} in {state} with decision {decision}"
        checked += 1
    assert checked >= 88


def test_word_holds_registered_decisions(tmp_path):
    lines = trace(tmp_path)[1:]
    states = expected_states()
    next(states)
    taken, words = [], []
    for fields in lines:
        state = next(states)
        _, _, comp, _, dout, valid = fields
        if state == "S1":
            taken.append(comp)
        if valid == "1":
            words.append((int(dout, 2), "".join(taken[-10:])))
            taken = []
    assert len(words) >= 2
    for word, decisions in words:
        assert word == int(decisions, 2)
